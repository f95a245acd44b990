# Tank equations of the design window

import math
from bisect import bisect_right

import numpy as np

SWING_ITERATIONS = 6

# Equation numbers below are those of A Highly Efficient Design Window Technique for LC-VCO
# Realization, section 2 (the design window technique), whose half circuit this module follows.


# Worst cases

def worst_low(cases, key):
    """The case with the smallest value of key, whatever order the cases come in."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases to pick a worst from")
    return min(cases, key=lambda case: (key(case), repr(case)))


def worst_high(cases, key):
    cases = list(cases)
    if not cases:
        raise ValueError("no cases to pick a worst from")
    return max(cases, key=lambda case: (key(case), repr(case)))


# Coil

def coil_from_ports(omega, y11, y21):
    """Half-circuit coil (Ls, Rs, C_L, Rp) from the two-port admittances of a pi model, port 2 grounded."""
    series = -y21
    shunt = y11 + y21
    impedance = 1 / series
    if impedance.real <= 0 or impedance.imag <= 0 or shunt.real <= 0:
        raise ValueError(f"coil admittances make no pi model: y11={y11}, y21={y21}")
    return {"Ls": impedance.imag / omega / 2, "Rs": impedance.real / 2,
            "CL": shunt.imag / omega, "Rp": 1 / shunt.real}


def coil_conductance(coil, omega):
    """Equation 17 of section 2.3 for one side, g_L = 1/R_p + R_s/(L omega)^2."""
    return 1 / coil["Rp"] + coil["Rs"] / (coil["Ls"] * omega) ** 2


# Cross-coupled devices

def fit_mucox(widths, gm, current, length):
    """Equations 21 and 22 solved for muCox by least squares over the widths."""
    widths, gm, current = map(np.asarray, (widths, gm, current))
    basis = np.sqrt(2 * widths / length * current)
    scale = float(basis @ gm / (basis @ basis))
    return scale ** 2


def transconductance(mucox, width, current, length):
    """Equations 21 and 22 of section 2.4, g_m = sqrt(2 muCox (w/L) I)."""
    return math.sqrt(2 * mucox * width / length * current)


def mucox_at(pair, kind, width):
    """muCox of equation 21 or 22 at this width, from the per-width fit when the core bench gave one.

    The lv devices leave the square law, so one muCox over every width reads gm up to 14 % low at
    narrow pairs and 8 % high at the widest."""
    table = pair.get(f"mucox_{kind}_width")
    if table is None:
        return pair[f"mucox_{kind}"]
    return float(np.interp(width, pair["widths"], table))


def fit_lambda(widths, gds, current, length):
    """Equations 18 and 19 solved for lambda by least squares over the widths."""
    widths, gds, current = map(np.asarray, (widths, gds, current))
    basis = current ** 0.6 / length * widths ** 0.4
    return float(basis @ gds / (basis @ basis))


def output_conductance(lam, width, current, length):
    """Equations 18 and 19 of section 2.3, g_o = lambda I^0.6 L^-1 w^0.4."""
    return lam * current ** 0.6 / length * width ** 0.4


def fit_line(x, y):
    slope, offset = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(offset), float(slope)


def rms_error(model, measured):
    model, measured = np.asarray(model, float), np.asarray(measured, float)
    return float(np.sqrt(np.mean(((model - measured) / measured) ** 2)))


# Varactor

def varactor_branch(varactor, end, wvar, amplitude):
    """Fundamental capacitance per side of the varactor network at this tune end, width and tank swing.

    The driven-swing bench gives it as a line over the width at each amplitude. Without that bench
    the small-signal line at rest stands in, as for an ideal varactor."""
    swing = varactor.get("swing", {}).get(end)
    if swing is None:
        table = varactor["table"][end]
        return table["c0"] + table["c1"] * wvar
    return interp(amplitude, swing["amplitudes"], swing["c0"]) + interp(amplitude, swing["amplitudes"], swing["c1"]) * wvar


def varactor_conductance(varactor, end, wvar, amplitude, capacitance, omega):
    """Equation 16 of section 2.3, g_v = C_v omega / Q_v, or the driven-swing bench's own conductance."""
    swing = varactor.get("swing", {}).get(end)
    if swing is None:
        return capacitance * omega / varactor["table"][end]["q"]
    return max(interp(amplitude, swing["amplitudes"], swing["g0"]) + interp(amplitude, swing["amplitudes"], swing["g1"]) * wvar, 0.0)


# Half circuit at one band code and tune end

def evaluate(fit, width, cvmax, code, end):
    """Frequency, conductance, swing and loop gain of one side of the tank.

    The loop gain is the start-up row's: the pair's net negative conductance over the loss of
    everything else on the tank.

    The swing is iterated because the varactor's large-signal capacitance and the losses that
    set the swing depend on each other and on the frequency."""
    pair, varactor, coil, rest = fit["pair"], fit["varactor"], fit["coil"], fit["rest"]
    current = float(np.interp(width, pair["widths"], pair["current"]))
    wvar = varactor_width(fit, cvmax)
    gon = output_conductance(pair["lambda_n"], width, current, pair["length_n"])
    gop = output_conductance(pair["lambda_p"], width, current, pair["length_p"])
    gmn = transconductance(mucox_at(pair, "n", width), width, current, pair["length_n"])
    gmp = transconductance(mucox_at(pair, "p", width), width, current, pair["length_p"])
    amplitude = 0.3
    for _ in range(SWING_ITERATIONS):
        # Equation 4 of section 2, C_tank = C_PMOS + C_NMOS + C_L + C_v + C_load per side, with
        # the bank, wiring and divider in C_load and the coil's Rs in the resonance
        cv = varactor_branch(varactor, end, wvar, amplitude)
        cpair = pair_capacitance(pair, width, amplitude)
        cload, gload = divider_load(fit, amplitude)
        capacitance = cpair + cv + coil["CL"] + cload + rest["c"][code]
        omega = resonance(coil, capacitance)

        # Equation 1 of section 2, g_tank = g_on + g_op + g_v + g_L per side, with the bank's and divider's loss
        gv = varactor_conductance(varactor, end, wvar, amplitude, cv, omega)
        conductance = gon + gop + gv + coil_conductance(coil, omega) + rest["g"][code] + gload
        # Equation 15 of section 2.3, V_tank = I_bias/g_tank. The pn pair commutates the whole
        # tail current, so the tank sees its 4/pi fundamental.
        swing = 4 / math.pi * 2 * current / conductance
        amplitude = running_amplitude(pair, width, conductance - gon - gop, fallback=min(swing, fit["vdd"] / 2))
    # Equation 20 of section 2.4, g_active >= alpha_min g_tank, read as the start-up row reads it
    gain = (gmn + gmp - gon - gop) / (conductance - gon - gop)
    return {"f": omega / 2 / math.pi, "c": capacitance, "g": conductance, "cv": cv, "cpair": cpair,
            "cload": cload, "cbank": rest["c"][code],
            "swing": swing, "amplitude": amplitude, "gain": gain, "gm": gmn + gmp, "go": gon + gop}


def resonance(coil, capacitance):
    """Angular frequency where the tank's susceptance crosses zero, with the coil as Ls and Rs in series.

    omega^2 = 1/(Ls C) - (Rs/Ls)^2, which lies about 1/(2 Q^2) below 1/sqrt(Ls C), 0.4 % for the
    coil's Q of 10."""
    square = 1 / (coil["Ls"] * capacitance) - (coil["Rs"] / coil["Ls"]) ** 2
    if square <= 0:
        raise ValueError(f"a tank of {capacitance:.3g} F with this coil does not resonate")
    return math.sqrt(square)


def divider_load(fit, amplitude):
    """Divider capacitance and conductance per side at this swing, or the fixed load where no divider bench ran."""
    divider = fit.get("divider")
    if divider is None:
        return fit["rest"]["load"], 0.0
    return (interp(amplitude, divider["amplitudes"], divider["c"]),
            max(interp(amplitude, divider["amplitudes"], divider["g"]), 0.0))


def pair_capacitance(pair, width, amplitude):
    """Pair capacitance per side at this swing when a driven-swing fit is there, else the balanced one."""
    if "swing" not in pair:
        return pair["c0"] + pair["c1"] * width
    swing = pair["swing"]
    if "c" in swing:
        at_amplitude = rows_at(amplitude, swing["amplitudes"], swing["c"])
        return interp(width, swing["widths"], at_amplitude)
    return float(np.interp(amplitude, swing["amplitudes"], swing["c0"]) + np.interp(amplitude, swing["amplitudes"], swing["c1"]) * width)


def interp(x, xp, fp):
    """np.interp(x, xp, fp) for one point in plain floats, the same to the last bit at a third of the cost."""
    if math.isnan(x):
        return math.nan
    last = len(xp) - 1
    if x < xp[0]:
        return float(fp[0])
    if x >= xp[last]:
        return float(fp[last])
    j = bisect_right(xp, x) - 1
    return float((fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]) * (x - xp[j]) + fp[j])


def rows_at(x, xp, table):
    """np.interp(x, xp, row) for every row of table at once.

    The window map calls this some 10^5 times, where a call of np.interp per row costs most of the
    map. It takes the same bracket and the same slope arithmetic as np.interp, so every value is
    the same to the last bit."""
    xp, table = np.asarray(xp, float), np.asarray(table, float)
    if math.isnan(x):
        return np.full(table.shape[0], math.nan)
    if x < xp[0]:
        return table[:, 0].copy()
    if x >= xp[-1]:
        return table[:, -1].copy()
    j = bisect_right(xp, x) - 1
    slope = (table[:, j + 1] - table[:, j]) / (xp[j + 1] - xp[j])
    return slope * (x - xp[j]) + table[:, j]


def running_amplitude(pair, width, load, fallback):
    """Swing where the pair's driven large-signal conductance just cancels the rest of the tank's loss.

    This amplitude sets the large-signal capacitances and the tail's headroom on the maximum
    tank-voltage line. The minimum line keeps the swing of equation 15, which reads low."""
    if "swing" not in pair:
        return fallback
    swing = pair["swing"]
    own = rows_at(width, swing["widths"], np.asarray(swing["g"]).T)
    net = own + load
    if net[0] >= 0:
        return float(swing["amplitudes"][0])
    for step in range(1, len(net)):
        if net[step] >= 0:
            share = -net[step - 1] / (net[step] - net[step - 1])
            low, high = swing["amplitudes"][step - 1], swing["amplitudes"][step]
            return float(low + share * (high - low))
    return float(swing["amplitudes"][-1])


def varactor_width(fit, cvmax):
    """Varactor width per side whose branch has this small-signal capacitance at the high-capacitance tune end."""
    top = fit["varactor"]["table"][fit["varactor"]["high_c"]]
    return (cvmax - top["c0"]) / top["c1"]


def varactor_cvmax(fit, wvar):
    top = fit["varactor"]["table"][fit["varactor"]["high_c"]]
    return top["c0"] + top["c1"] * wvar


# Constraint lines

def lines(fit, width, cvmax, targets):
    """Margin to every line at one point, each relative to its own limit (positive inside).

    The high line is equation 5 of section 2.2, L_tank C_tank,min <= 1/omega_max^2, taken at the
    top of band 7 at the low-capacitance tune end, and the low line is equation 6,
    L_tank C_tank,max >= 1/omega_min^2, at the bottom of band 0 at the high-capacitance end. Both
    use the varactor's large-signal capacitance at the running swing in place of C_v,max and
    C_v,max/k of equations 12 and 13. The fine line holds the tune range of equation 7 in the
    narrowest band. The tank-voltage lines follow equation 15 of section 2.3 and the start-up line
    equation 20 of section 2.4. Conductance, swing, tail headroom and loop gain take the worst of
    every band and tune end."""
    varactor = fit["varactor"]
    low_c, high_c = varactor["low_c"], varactor["high_c"]
    codes = sorted(fit["rest"]["c"])
    cases = {(code, end): evaluate(fit, width, cvmax, code, end) for code in codes for end in (low_c, high_c)}
    top = cases[(codes[-1], low_c)]["f"]
    bottom = cases[(codes[0], high_c)]["f"]
    fine = worst_low(codes, lambda code: tune_range(cases[(code, low_c)]["f"], cases[(code, high_c)]["f"]))
    fine_range = tune_range(cases[(fine, low_c)]["f"], cases[(fine, high_c)]["f"])
    lossy = worst_high(cases, lambda case: cases[case]["g"])
    light = worst_low(cases, lambda case: cases[case]["g"])
    weak = worst_low(cases, lambda case: cases[case]["gain"])
    squeezed = worst_low(cases, lambda case: tail_margin(fit, width, cases[case]["amplitude"]))
    margins = {
        "high": top / targets["f_high"] - 1,
        "low": 1 - bottom / targets["f_low"],
        "fine": fine_range / targets["fine"] - 1,
        "vmin": cases[lossy]["swing"] / targets["swing_min"] - 1,
        "vmax": tail_margin(fit, width, cases[squeezed]["amplitude"]),
        "startup": cases[weak]["gain"] / targets["gain"] - 1,
    }
    figures = {"f_top": top, "f_bottom": bottom, "fine": fine_range, "fine_code": fine,
               "swing_min": cases[lossy]["swing"], "swing_max": cases[light]["swing"],
               "amplitude": cases[squeezed]["amplitude"], "tail_peak": tail_peak(fit, width, cases[squeezed]["amplitude"]),
               "gain": cases[weak]["gain"], "wvar": varactor_width(fit, cvmax)}
    return margins, figures


def tune_range(f_one, f_other):
    """Tune range as a share of the band's centre frequency, omega_center = (omega_max + omega_min)/2 (equation 7 of section 2.2)."""
    if f_one <= 0 or f_other <= 0:
        raise ValueError("a tune range needs two positive frequencies")
    return abs(f_one - f_other) / ((f_one + f_other) / 2)


def tail_peak(fit, width, amplitude):
    """Highest tail node voltage over a cycle at this single-ended swing.

    The driven-swing bench measures it at each width and amplitude. Without that bench the tail is
    taken to sit at its balanced voltage until the high tank node's peak lifts it."""
    pair = fit["pair"]
    swing = pair.get("swing", {})
    if "tail_peak" in swing:
        peaks = rows_at(amplitude, swing["amplitudes"], swing["tail_peak"])
        return interp(width, swing["widths"], peaks)
    balance = float(np.interp(width, pair["widths"], pair["vtail"]))
    return max(balance, float(np.interp(width, pair["widths"], pair["vcm"])) + amplitude)


def tail_margin(fit, width, amplitude):
    """Tail headroom at the swing's extremes over the tail's saturation voltage, less one.

    It is positive while the tail stays saturated through the whole cycle, zero at the largest
    swing that equation 15 allows, and falls to -1 as the tail node reaches the supply."""
    headroom = fit["vdd"] - tail_peak(fit, width, amplitude)
    return headroom / fit["tail"]["vsat"] - 1


def tank_voltage_max(fit, width, top=None, steps=261):
    """Largest single-ended swing with the tail saturated at its extremes, 0 if there is none."""
    swing = fit["pair"].get("swing", {})
    if top is None:
        top = float(swing["amplitudes"][-1]) if "amplitudes" in swing else fit["vdd"] / 2
    amplitudes = np.linspace(0.0, top, steps)
    kept = [amplitude for amplitude in amplitudes if tail_margin(fit, width, amplitude) >= 0]
    if not kept:
        return 0.0
    index = int(np.searchsorted(amplitudes, kept[-1]))
    if index + 1 >= steps:
        return float(top)
    low, high = amplitudes[index], amplitudes[index + 1]
    above, below = tail_margin(fit, width, low), tail_margin(fit, width, high)
    return float(low + (high - low) * above / (above - below))


def window_map(fit, widths, cvmaxes, targets):
    """Margins over the whole plane, as arrays indexed [cvmax, width]."""
    names = ("high", "low", "fine", "vmin", "vmax", "startup")
    margins = {name: np.zeros((len(cvmaxes), len(widths))) for name in names}
    for row, cvmax in enumerate(cvmaxes):
        for column, width in enumerate(widths):
            point, _ = lines(fit, width, cvmax, targets)
            for name in names:
                margins[name][row, column] = point[name]
    return margins


def choose(margins, widths, cvmaxes):
    """Point with the largest least margin, and that margin; it is negative when the window is empty."""
    least = np.min(np.stack(list(margins.values())), axis=0)
    row, column = np.unravel_index(int(np.argmax(least)), least.shape)
    return float(widths[column]), float(cvmaxes[row]), float(least[row, column])


def verdict(margins):
    failed = sorted(name for name, margin in margins.items() if margin <= 0)
    return not failed, failed
