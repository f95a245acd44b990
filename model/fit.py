"""Oscillator fit at the run's corner"""

import os

import numpy as np

import measure
import spice

CORE_TARGET = 2.0e9
VCO_TARGET = 2 * CORE_TARGET
WINDOW = (0.30, 0.85)
TUNE_POINTS = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
MIDDLE = 0.57

DECK = """Oscillator fit
.include {header}
.include {netlist}

* supplies and static controls
Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vsel1 vsel1 0 0
Vsel0 vsel0 0 0
Vband2 band2_src 0 {band2}
Vband1 band1_src 0 {band1}
Vband0 band0_src 0 {band0}
Rband2 band2_src band2 1k
Rband1 band1_src band1 1k
Rband0 band0_src band0 1k

* tune voltage through the filter's output resistance
Vtune tune_src 0 {vtune}
Rtune tune_src vtune 10k

* bias, oscillator and its loads
Xbias vdd 0 en ready vsel1 vsel0 vset ib_vco ib_div ib_buf ib_cp bias
Xvco vdd 0 tank_p tank_n vtune band2 band1 band0 ib_vco vco
Xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n ib_div div2_cml
Xbuf vdd 0 i_p i_n clk_p clk_n fb mon_p mon_n ib_buf clkbuf
Cclk_p clk_p 0 100f
Cclk_n clk_n 0 100f
Cfb fb 0 10f
Cmon_p mon_p 0 10f
Cmon_n mon_n 0 10f
Xpump_load ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u

.ic v(tank_p)={kick_p} v(tank_n)={kick_n} v(vtune)={vtune}
.options method=trap
.control
set num_threads=1
tran 5p {stop}n
wrdata {name}.txt v(tank_p) v(tank_n) i(vdd)
.endc
.end
"""


def band_levels(band, vdd):
    """Supply levels of the three band bits, most significant first."""
    return [vdd if band >> bit & 1 else 0.0 for bit in (2, 1, 0)]


def oscillation(path, settle):
    """Frequency and single-ended amplitude of the tank after settle seconds."""
    data = measure.read_wrdata(path, ["v(tank_p)", "v(tank_n)"])
    time = data["time"]
    differential = data["v(tank_p)"] - data["v(tank_n)"]
    keep = time >= settle
    edges = measure.crossings(time[keep], differential[keep], 0.0)
    if len(edges) < 5:
        raise measure.MeasureError(f"{path}: the oscillator did not start ({len(edges)} edges)")
    amplitude = 0.25 * (np.max(differential[keep]) - np.min(differential[keep]))
    return measure.mean_frequency(edges), amplitude


def point(corner, band, vtune, stop=6.0):
    """Simulate one band and tune voltage and return frequency and amplitude."""
    name = f"fit_b{band}_v{int(round(vtune * 1000))}"
    levels = band_levels(band, corner.vdd)
    deck = DECK.format(header=corner.header, netlist=corner.netlist, band2=levels[0], band1=levels[1],
                       band0=levels[2], vtune=vtune, kick_p=0.5 * corner.vdd + 0.1,
                       kick_n=0.5 * corner.vdd - 0.1, stop=stop, name=name)
    spice.run(corner.folder, name, deck)
    return oscillation(os.path.join(corner.folder, name + ".txt"), settle=0.5 * stop * 1e-9)


def choose_band(frequencies):
    """Band whose middle frequency lies nearest the target, from a dict band -> Hz."""
    if not frequencies:
        raise measure.MeasureError("no band was measured")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - VCO_TARGET))


def fit_tuning(voltages, frequencies, order=2):
    """Polynomial f(vtune), highest power first, checked to be monotonic over the window."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(voltages) < order + 2:
        raise measure.MeasureError(f"{len(voltages)} points cannot fit order {order}")
    coefficients = np.polyfit(voltages, frequencies, order)
    slope = np.polyval(np.polyder(coefficients), np.linspace(*WINDOW, 12))
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise measure.MeasureError("the fitted tuning curve is not monotonic over the window")
    return coefficients


def lock_voltage(coefficients, target=VCO_TARGET):
    """Tune voltage at which the fitted curve meets the target, inside the window."""
    grid = np.linspace(*WINDOW, 2001)
    error = np.polyval(coefficients, grid) - target
    if error[-1] < error[0]:
        grid, error = grid[::-1], error[::-1]
    if error[0] > 0 or error[-1] < 0:
        raise measure.MeasureError("the target lies outside the band's tune window")
    index = np.nonzero(error >= 0)[0][0]
    return float(np.interp(0.0, error[index - 1:index + 1], grid[index - 1:index + 1]))


def fit_oscillator(corner):
    """Measure the bands near the target and fit the chosen band's tuning curve."""
    middles = {}

    # Search the bands from the middle outwards, the way a binary search would start
    for band in (3, 4):
        middles[band], _ = point(corner, band, MIDDLE)
    for _ in range(6):
        best = choose_band(middles)
        neighbour = best + (1 if middles[best] < VCO_TARGET else -1)
        if neighbour in middles or not 0 <= neighbour <= 7:
            break
        middles[neighbour], _ = point(corner, neighbour, MIDDLE)
    band = choose_band(middles)
    print(f"fit: band {band} at {middles[band] / 1e9:.4f} GHz at {MIDDLE} V", flush=True)

    # Sweep the chosen band over the tune window
    frequencies, amplitudes = [], []
    for vtune in TUNE_POINTS:
        frequency, amplitude = point(corner, band, vtune)
        frequencies.append(frequency)
        amplitudes.append(amplitude)
    coefficients = fit_tuning(TUNE_POINTS, frequencies)
    residual = np.max(np.abs(np.polyval(coefficients, TUNE_POINTS) - frequencies))
    vlock = lock_voltage(coefficients)
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    print(f"fit: f(vtune) residual {residual / 1e6:.2f} MHz, lock at {vlock:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
    return {"band": band, "coefficients": coefficients, "vlock": vlock, "kvco": kvco,
            "amplitude": min(amplitudes), "points": list(zip(TUNE_POINTS, frequencies))}
