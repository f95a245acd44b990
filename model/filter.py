"""Loop filter and loop transfer"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# Loop at the design point
ICP = 100e-6
KVCO = 500e6
FREF = 150e6
FVCO = 4e9
FCORE = FVCO / 2
N = FVCO / FREF
FC = 1.5e6
BAND = (1e4, 30e6)

# The sampling adds no delay of its own to a charge-pump loop (the time-domain model below shows
# the same closed-loop response as the continuous one with no delay), so only the divider's is kept.
DELAY = 0.5e-9

# Kit values for sizing. The varactors load vtune with 1.2 pF at 0.38 V (tt) to 2.3 pF at 0.56 V
# (ff_cold), read from the noise bench's transimpedance on the oscillator's schematic.
RSH = 260.0
CAREA = 1.5e-15
CVAR = 1.8e-12
CVAR_RANGE = (1.2e-12, 2.4e-12)

# Loads beside the filter on cp_out: the pump idle, 0.39 pF at 1.5 MHz at every corner (0.18 pF of it the trim
# filter's 2 MOhm), and the cancelling DAC's 50 kOhm and 1 pF sense filter, read from AC runs of the cells at 0.57 V
# with the pump's hold low at code 8 and the DAC between pulses at word 0 (the lpf3 bench's loaded copy carries the
# cells themselves)
PUMP_LOAD = 0.39e-12
SENSE_R = 50e3
SENSE_C = 1e-12

# Spread of rppd and cap_cmim at ss_hot and ff_cold, from the lpf3 bench
PASSIVES = ((1.0, 1.0), (1.12, 1.10), (0.89, 0.90))

# Least phase margin that a candidate must keep over the gain range, the passives' spread and the varactors'
# load, with the pump's and the DAC's loads: 3 deg above the 45 deg that the phase-step row stands for, for what
# this linear sizing leaves out (the varactors' gate network and the sampled loop)
MARGIN = 48.0

# Gain after calibration that the filter is designed for, and the ratios judged
GAIN_RANGE = (0.75, 1.25)
RATIOS = ((12.94, 12), (13 + 1 / 3, 13), (13.67, 13))
FRACTION_BITS = 24


def impedances(f, r1, c1, c2, r3, c3, cvar=CVAR, loads=False):
    """Input impedance at cp_out and transimpedance to vtune, with the varactors on vtune and, with loads,
    the pump's and the cancelling DAC's loads on cp_out."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c3 = c3 + cvar

    # Y = s C2 + 1 / (R1 + 1 / s C1) + 1 / (R3 + 1 / s C3), and with loads + s Cpump + 1 / (Rsense + 1 / s Csense)
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    if loads:
        y = y + s * PUMP_LOAD + 1 / (SENSE_R + 1 / (s * SENSE_C))
    zin = 1 / y

    # Z_t = Z_in / (1 + s R3 C3)
    return zin, zin / (1 + s * r3 * c3)


def open_loop(f, zt, gain=1.0, icp=ICP, kvco=KVCO, n=N, delay=DELAY):
    """G = gain Icp Kvco Z_t e^(-s delay) / (s N), with Kvco in Hz/V at the oscillator."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return gain * icp * abs(kvco) * zt * np.exp(-s * delay) / (s * n)


def loop_figures(f, g):
    """Crossover, phase margin and closed-loop peaking of an open loop sampled on a rising grid."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(g)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open loop does not cross unity inside the grid")
    k = below[0]

    # Interpolate |G| = 1 on a log scale
    x = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    fc = f[k - 1] * (f[k] / f[k - 1]) ** x

    # PM = 180 deg + arg G at the crossover
    phase = np.unwrap(np.angle(g))
    pm = 180 + np.degrees(phase[k - 1] + x * (phase[k] - phase[k - 1]))

    # peaking = max |G / (1 + G)|
    peaking = 20 * np.log10(np.max(np.abs(g / (1 + g))))
    return fc, pm, peaking


def integrate(f, density, band=BAND):
    """Root of the integral of a one-sided density over a band, by the trapezoid rule on the grid."""
    f = np.asarray(f, dtype=float)
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two grid points in the band")
    return float(np.sqrt(np.trapezoid(np.asarray(density)[inside], f[inside])))


def mash_density(f, g, fref=FREF, fclock=FCORE):
    """One-sided time density (s^2/Hz) of MASH 1-1 quantisation at the clock the divider counts.

    The divider's phase error is (1 - z^-1) e in clock cycles, with e uniform and white, so
    S = 2 (1/12) / fref |2 sin(pi f / fref)|^2 / fclock^2, which the loop passes as G / (1 + G).
    """
    shaping = (2 * np.sin(np.pi * np.asarray(f) / fref)) ** 2
    return 2 * (1 / 12) / fref * shaping / fclock ** 2 * np.abs(g / (1 + g)) ** 2


def grid(points=4000):
    return np.logspace(4, 9, points)


def design_values(c1, c2_ratio, pole3, c3, cvar=CVAR, fc=FC):
    """Filter with C1, C2 = ratio C1, R3 for the R3 (C3 + Cvar) pole, and R1 moved until G crosses at fc with
    the pump's and the DAC's loads on cp_out."""
    c2 = c2_ratio * c1
    r3 = 1 / (2 * np.pi * pole3 * (c3 + cvar))
    r1 = 5e3
    f = grid()
    for _ in range(20):
        values = (r1, c1, c2, r3, c3)
        crossing, _, _ = loop_figures(f, open_loop(f, impedances(f, *values, cvar=cvar, loads=True)[1]))
        r1 *= (fc / crossing) ** 0.9
    return (r1, c1, c2, r3, c3)


# ---- time-domain loop for the modulator's own pattern


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def state_space(values, gain, cvar=CVAR, icp=ICP, kvco=KVCO):
    """States v(C1), v(cp_out), v(vtune) and the core clock's excess phase in cycles; input the pump current.

    C1 v1' = (v_cp - v1) / R1, C2 v_cp' = i - (v_cp - v1) / R1 - (v_cp - v_t) / R3,
    (C3 + Cvar) v_t' = (v_cp - v_t) / R3, phi' = gain Kvco / 2 v_t (core cycles). The gain
    scales the oscillator, which moves Icp Kvco as calibration leaves it.
    """
    r1, c1, c2, r3, c3 = values
    c3 = c3 + cvar
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1 / (r1 * c1), 1 / (r1 * c1)
    a[1, 0], a[1, 1], a[1, 2] = 1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)
    a[2, 1], a[2, 2] = 1 / (r3 * c3), -1 / (r3 * c3)
    a[3, 2] = gain * abs(kvco) / 2
    b = np.array([0.0, 1 / c2, 0.0, 0.0])
    return a, b


def propagator(a, b, h):
    """State map e^(A h) and the state reached from rest by a unit current held for h."""
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a * h
    augmented[:4, 4] = b * h
    exponential = expm(augmented)
    return exponential[:4, :4], exponential[:4, 4]


def simulate_loop(divides, values, gain=1.0, mismatch=0.0, reset=0.3e-9, offset=0.0, icp=ICP,
                  reference=None, cvar=CVAR):
    """Core clock's time deviation (s) at each reference edge for a sequence of divide values.

    Each reference period runs from half a period before its edge to half after. The divider's
    edge lags the reference by dt = (E - phi) / fcore, where E is the running sum of N - mean(N)
    and phi the excess phase. The up current flows from the reference edge to the reset, the down
    current from the divider edge to the reset, and the offset current sinks all the time. A
    current held from tau to the period's end moves the state by F(end) - F(tau), which is tabled.
    """
    period = 1 / FREF
    a, b = state_space(values, gain, cvar=cvar, icp=icp)
    half, _ = propagator(a, b, period / 2)
    whole, held = propagator(a, b, period)
    taus = np.linspace(-period / 2, period / 2, 2001)
    table = np.array([held - propagator(a, b, period / 2 - tau)[1] for tau in taus])
    step = taus[1] - taus[0]

    def moved(tau):
        position = np.clip((tau - taus[0]) / step, 0, len(taus) - 1.000001)
        index = int(position)
        weight = position - index
        return table[index] * (1 - weight) + table[index + 1] * weight

    up = icp * (1 + mismatch / 2)
    down = icp * (1 - mismatch / 2)
    divides = np.asarray(divides, dtype=float)
    excess = np.cumsum(divides - np.mean(divides))
    reference = np.zeros(len(divides)) if reference is None else np.asarray(reference)

    # Start from the balance point of the offset, so the loop has no transient to settle
    state = np.zeros(4)
    lag = offset * period / up
    state[3] = -lag * FCORE
    deviation = np.zeros(len(divides))
    for n in range(len(divides)):
        middle = half @ state
        edge = (excess[n] - middle[3]) / FCORE
        end = max(reference[n], edge) + reset
        state = (whole @ state + up * (moved(end) - moved(reference[n]))
                 - down * (moved(end) - moved(edge)) - offset * held)
        deviation[n] = -middle[3] / FCORE
    return deviation


def deviation_jitter(deviation, skip=3000, band=BAND):
    """Rms of a time deviation sampled at the reference rate, within a band, from its Hann-windowed spectrum."""
    samples = np.asarray(deviation[skip:], dtype=float)
    if len(samples) < 1024:
        raise ValueError(f"{len(samples)} samples cannot resolve the band")
    index = np.arange(len(samples))
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft(samples * window)
    f = np.fft.rfftfreq(len(samples), 1 / FREF)
    density = 2 * np.abs(spectrum) ** 2 / (np.sum(window ** 2) * FREF)
    inside = (f >= band[0]) & (f <= band[1])
    return float(np.sqrt(np.sum(density[inside]) * (f[1] - f[0])))


# ---- design entry point


def modulator_sequence(folder, ratio, integer, cycles):
    """Divide values of rtl/mash2.sv from an Icarus run of its testbench in dump mode."""
    fraction = int(round((ratio - integer) * (1 << FRACTION_BITS)))
    name = f"mash2_{integer}_{fraction:06x}"
    image = os.path.join(folder, "mash2_tb.vvp")
    if not os.path.isfile(image):
        sources = [os.path.join(ROOT, "rtl", "reset_sync.sv"), os.path.join(ROOT, "rtl", "mash2.sv"),
                   os.path.join(ROOT, "tests", "rtl", "mash2_tb.sv")]
        subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "mash2_tb"] + sources, check=True)
    dump = os.path.join(folder, name + ".txt")
    subprocess.run(["vvp", "-n", image, f"+dump={dump}", f"+integer={integer}", f"+fraction={fraction:x}",
                    f"+cycles={cycles}"], check=True, stdout=subprocess.DEVNULL)
    values = np.loadtxt(dump, dtype=int)
    if len(values) != cycles or values.min() < 8 or values.max() > 15:
        raise ValueError(f"{dump}: {len(values)} values from {values.min()} to {values.max()}")
    return values


def modulator(fraction, integer, cycles, shaped_bits=0, seed=1):
    """Copy of rtl/mash2.sv's divide values, one cycle earlier, with an optional shaped dither.

    With shaped_bits = 0 it is the RTL's own LSB dither from the x^15 + x^14 + 1 LFSR. Otherwise a
    random word d of that many bits enters the first stage as d[n] - d[n-1], so it reaches the
    divider's phase as d itself, white.
    """
    one = 1 << FRACTION_BITS
    generator = np.random.default_rng(seed)
    words = generator.integers(0, 1 << shaped_bits, cycles + 1) if shaped_bits else np.zeros(cycles + 1, int)
    acc1 = acc2 = carry1_last = carry2_last = 0
    lfsr = 0x2B5D
    divides = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        dither = 0 if shaped_bits else lfsr & 1
        lfsr = ((lfsr << 1) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)) & 0x7FFF
        sum1 = acc1 + fraction + dither + int(words[n + 1]) - int(words[n])
        sum2 = acc2 + acc1
        divides[n] = integer + carry1_last + sum2 // one - carry2_last
        acc1, acc2, carry1_last, carry2_last = sum1 % one, sum2 % one, sum1 // one, sum2 // one
    return divides


def extremes(values):
    """Least margin and most peaking over the gain range, the passives' spread and the varactors' load, with the
    pump's and the DAC's loads on cp_out, and the linear MASH estimate at the highest gain with the heaviest load."""
    f = grid(2000)
    margin, peaking = 180.0, -100.0
    for resistance, capacitance in PASSIVES:
        r1, c1, c2, r3, c3 = values
        spread = (r1 * resistance, c1 * capacitance, c2 * capacitance, r3 * resistance, c3 * capacitance)
        for cvar in CVAR_RANGE:
            zt = impedances(f, *spread, cvar=cvar, loads=True)[1]
            for gain in GAIN_RANGE:
                _, pm, peak = loop_figures(f, open_loop(f, zt, gain))
                margin, peaking = min(margin, pm), max(peaking, peak)
    band = f <= BAND[1]
    g = open_loop(f, impedances(f, *values, cvar=CVAR_RANGE[1], loads=True)[1], GAIN_RANGE[1])
    return margin, peaking, integrate(f[band], mash_density(f[band], g[band]))


def main(argv):
    folder = os.path.abspath(argv[0] if argv else os.path.join(ROOT, "build", "filter"))
    os.makedirs(folder, exist_ok=True)
    cycles = 1 << 14
    print(f"filter: modulator patterns from rtl/mash2.sv, {cycles} cycles a ratio, in {folder}", flush=True)
    sequences = {ratio: modulator_sequence(folder, ratio, integer, cycles + 3000) for ratio, integer in RATIOS}

    # Search the upper poles with C1 at its largest
    print(f"filter: gain {GAIN_RANGE[0]} to {GAIN_RANGE[1]} after calibration, varactors "
          f"{CVAR_RANGE[0] * 1e12:.1f} to {CVAR_RANGE[1] * 1e12:.1f} pF, passives at their corners, the pump's "
          f"{PUMP_LOAD * 1e12:.2f} pF and the DAC's {SENSE_R / 1e3:.0f} kOhm and {SENSE_C * 1e12:.0f} pF on cp_out; "
          f"the margin must stay >= {MARGIN:.0f} deg")
    found = []
    for c2_ratio in (0.005, 0.01, 0.02):
        for c3 in (2e-12, 3e-12, 4e-12, 6e-12):
            for pole3 in (7e6, 10e6, 14e6, 20e6):
                values = design_values(60e-12, c2_ratio, pole3, c3)
                margin, peaking, term = extremes(values)
                if margin >= MARGIN:
                    found.append((margin, values, term, peaking, c2_ratio, pole3))

    # Rank by the least margin, because the cancelling DAC removes most of the MASH term that the time-domain
    # patterns below show without it; the patterns carry C2 alone on cp_out, so they only compare candidates
    found.sort(key=lambda row: -row[0])
    print(f"filter: {len(found)} candidates keep the margin; the six with the most:")
    print("filter:  C2/C1  pole3 (MHz)  C3 (pF)  least PM (deg)  most peaking (dB)  MASH linear (ps)"
          "  12.94  13.33  13.67 (ps, time domain, highest gain, heaviest load, no cancellation)")
    for margin, values, term, peaking, c2_ratio, pole3 in found[:6]:
        pattern = [deviation_jitter(simulate_loop(sequences[ratio], values, GAIN_RANGE[1], cvar=CVAR_RANGE[1]))
                   * 1e12 for ratio, _ in RATIOS]
        print(f"filter:  {c2_ratio:5.3f}  {pole3 / 1e6:11.0f}  {values[4] * 1e12:7.1f}  {margin:14.1f}  "
              f"{peaking:17.2f}  {term * 1e12:16.2f}  " + "  ".join(f"{x:5.2f}" for x in pattern), flush=True)
    if not found:
        raise ValueError(f"no candidate keeps a margin of {MARGIN:.0f} deg")
    best = (found[0][0], found[0][1])

    # Detector and pump non-linearity on the chosen filter
    values = best[1]
    print("filter: chosen filter, pump mismatch and offset (time domain, high gain, ps)")
    print("filter:  mismatch  offset (uA)   12.94  13.33  13.67")
    for mismatch, offset in ((0.0, 0.0), (0.02, 0.0), (0.02, 5e-6), (0.02, 10e-6)):
        pattern = [deviation_jitter(simulate_loop(sequences[ratio], values, GAIN_RANGE[1], mismatch=mismatch,
                                                  offset=offset, cvar=CVAR_RANGE[1])) * 1e12
                   for ratio, _ in RATIOS]
        print(f"filter:  {mismatch:8.2f}  {offset * 1e6:11.1f}   " + "  ".join(f"{x:5.2f}" for x in pattern),
              flush=True)

    # Check the copy against the RTL, then try shaped dither on it
    for ratio, integer in RATIOS:
        fraction = int(round((ratio - integer) * (1 << FRACTION_BITS)))
        copy = modulator(fraction, integer, 4000)
        if not np.array_equal(copy[:-1], sequences[ratio][1:4000]):
            raise ValueError(f"the modulator copy differs from rtl/mash2.sv at {ratio:.4f}")
    print("filter: chosen filter, shaped dither on a copy of the modulator that matches the RTL with LSB dither "
          "(time domain, high gain, ps)")
    print("filter:  dither bits   12.94  13.33  13.67")
    for bits in (12, 16, 18):
        pattern = []
        for ratio, integer in RATIOS:
            fraction = int(round((ratio - integer) * (1 << FRACTION_BITS)))
            divides = modulator(fraction, integer, cycles + 3000, shaped_bits=bits)
            pattern.append(deviation_jitter(simulate_loop(divides, values, GAIN_RANGE[1], cvar=CVAR_RANGE[1]))
                           * 1e12)
        print(f"filter:  {bits:11d}   " + "  ".join(f"{x:5.2f}" for x in pattern), flush=True)

    r1, c1, c2, r3, c3 = values
    print(f"filter: R1 {r1 / 1e3:.2f} kohm  C1 {c1 * 1e12:.1f} pF  C2 {c2 * 1e12:.2f} pF  R3 {r3 / 1e3:.2f} kohm  "
          f"C3 {c3 * 1e12:.2f} pF")
    print(f"filter: zero {1 / (2 * np.pi * r1 * c1) / 1e6:.3f} MHz, R3 (C3 + Cvar) pole "
          f"{1 / (2 * np.pi * r3 * (c3 + CVAR)) / 1e6:.2f} MHz")
    print(f"filter: rppd squares R1 {r1 / RSH:.1f}, R3 {r3 / RSH:.1f}; cap_cmim C1 {c1 / CAREA:.0f} um2, "
          f"C2 {c2 / CAREA:.0f} um2, C3 {c3 / CAREA:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
