# Loop filter values
import numpy as np

ICP = 100e-6
KVCO = 500e6
N = 4e9 / 150e6
FREF = 150e6
FVCO = 4e9
FC = 1.5e6
DELAY = 1 / FREF + 0.5e-9
GAIN_TRIM = 0.15
RSH = 260.0
CAREA = 1.5e-15
CVAR = 1.2e-12


def impedances(f, r1, c1, c2, r3, c3):
    # The oscillator's varactors add CVAR to C3 (measured from vtune, 1.1 to 1.25 pF over the window).
    s = 2j * np.pi * f
    c3 = c3 + CVAR
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    zin = 1 / y
    return zin, zin / (1 + s * r3 * c3)


def open_loop(f, values, gain=1.0):
    s = 2j * np.pi * f
    _, zt = impedances(f, *values)
    return gain * ICP * KVCO * zt / (s * N) * np.exp(-s * DELAY)


def loop_figures(values, gain=1.0):
    f = np.logspace(4, 9, 4000)
    g = open_loop(f, values, gain)
    k = np.argmax(np.abs(g) < 1)
    fc = np.interp(0, -np.log(np.abs(g[k - 1:k + 1])), f[k - 1:k + 1])
    pm = 180 + np.degrees(np.angle(open_loop(np.array([fc]), values, gain)[0]))
    peaking = 20 * np.log10(np.max(np.abs(g / (1 + g))))
    return fc, pm, peaking


def mash_jitter(values, gain=1.0):
    f = np.logspace(4, np.log10(30e6), 4000)
    g = open_loop(f, values, gain)
    phase = (2 * np.pi) ** 2 / (12 * FREF) * (2 * np.sin(np.pi * f / FREF)) ** 2 * np.abs(g / (1 + g)) ** 2
    return np.sqrt(2 * np.trapezoid(phase, f)) / (2 * np.pi * FVCO)


def scale_to_crossover(c1, c2, c3, tau3, zero):
    # Start R1 at the zero, then move R1 alone until the crossover lands on FC.
    r1 = 1 / (2 * np.pi * zero * c1)
    for _ in range(12):
        fc, _, _ = loop_figures((r1, c1, c2, tau3 / (c3 + CVAR), c3))
        r1 *= (FC / fc) ** 0.9
    return r1


# search over the capacitor split, the zero and the R3C3 pole
print("filter: searching C2/C1, zero and R3C3 pole for PM, peaking and MASH jitter")
found = []
for c1 in (50e-12, 55e-12, 60e-12):
    for ratio in (0.015, 0.02, 0.03, 0.04):
        for zero_ratio in (0.2, 0.25, 0.3):
            for pole3 in (12e6, 16e6, 20e6, 25e6):
                for c3 in (0.5e-12, 1e-12, 2e-12):
                    c2 = ratio * c1
                    tau3 = 1 / (2 * np.pi * pole3)
                    r1 = scale_to_crossover(c1, c2, c3, tau3, zero_ratio * FC)
                    values = (r1, c1, c2, tau3 / (c3 + CVAR), c3)
                    pm_nominal = loop_figures(values)[1]
                    spread = [loop_figures(tuple(v * k for v in values), g) for k in (0.9, 1, 1.1) for g in (1 - GAIN_TRIM, 1, 1 + GAIN_TRIM)]
                    jitter = mash_jitter(tuple(v * 1.1 for v in values), 1 + GAIN_TRIM)
                    found.append((jitter, values, pm_nominal, spread))

# lowest MASH jitter that meets the margin and peaking everywhere, else the most margin
meets = [x for x in found if x[2] >= 55 and min(y[1] for y in x[3]) >= 45 and max(y[2] for y in x[3]) <= 3]
print(f"filter: {len(meets)} of {len(found)} candidates meet PM 55 deg nominal, 45 deg and 3 dB everywhere")
best = min(meets, key=lambda x: x[0]) if meets else max(found, key=lambda x: x[2] - 10 * max(0, max(y[2] for y in x[3]) - 3))
jitter, values, pm_nominal, spread = best
r1, c1, c2, r3, c3 = values
print(f"filter: R1 {r1 / 1e3:.2f} kohm  C1 {c1 * 1e12:.1f} pF  C2 {c2 * 1e12:.2f} pF  R3 {r3 / 1e3:.2f} kohm  C3 {c3 * 1e12:.2f} pF")
print(f"filter: zero {1 / (2 * np.pi * r1 * c1) / 1e6:.3f} MHz  R3C3 pole with the varactors {1 / (2 * np.pi * r3 * (c3 + CVAR)) / 1e6:.2f} MHz")
print(f"filter: rppd squares R1 {r1 / RSH:.1f}  R3 {r3 / RSH:.1f}; cap_cmim area C1 {c1 / CAREA:.0f} um2")

# spread of the gain after trim and of the passives at the corners
print("filter: corner      gain   fc (MHz)  PM (deg)  peaking (dB)  MASH jitter (ps)")
for corner, k in (("typical", 1.0), ("wcs", 1.1), ("bcs", 0.9)):
    spread = (r1 * k, c1 * k, c2 * k, r3 * k, c3 * k)
    for g in (1 - GAIN_TRIM, 1, 1 + GAIN_TRIM):
        fc, pm, pk = loop_figures(spread, g)
        print(f"filter: {corner:8s}  {g:5.2f}  {fc / 1e6:8.3f}  {pm:8.1f}  {pk:12.2f}  {mash_jitter(spread, g) * 1e12:10.2f}")
