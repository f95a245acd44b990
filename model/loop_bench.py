"""Loop bench"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
START_ERROR = 0.5e-9
PUMP_CODE = 8
KVCO_PLAN = 500e6
TRANSISTOR_CYCLES = 10
SETTLE_TIME = 12e-9

TRANSISTOR_DECK = """Transistor loop, {title}
.include {header}
.include {netlist}
.include {top}

* supplies: the IP's own and the bench's drivers
Vdd vdd 0 {{vdd}}
Vbench bench 0 {{vdd}}

* reference with real edges through a CMOS driver and 50 ohm
* Start it high with a falling edge at 0.2 ns, because the two-state modulator loads its reset
* word only on a reference edge, and the divider takes p from its first edge on. An early
* extra edge, where needed, pairs the detector's edges as they are paired at the release.
Vclock clock wake PULSE(0 {{vdd}} {ref_delay} 50p 50p {ref_high} {ref_period})
Vwake wake 0 PWL({wake})
Xdrive1n clock_b clock 0 0 sg13_lv_nmos w=2u l=0.13u
Xdrive1p clock_b clock bench bench sg13_lv_pmos w=4u l=0.13u
Xdrive2n ref_drive clock_b 0 0 sg13_lv_nmos w=4u l=0.13u
Xdrive2p ref_drive clock_b bench bench sg13_lv_pmos w=8u l=0.13u
Rref ref_drive ref 50

* modulator in the logic, through bridges with set delays
{reset}
Asense [ref rst_src] [ref_d rst_d] sense
.model sense adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p
Alogic [ref_d rst_d] [p2_d p1_d p0_d] null modulator
.model modulator d_cosim simulation="{mash_library}" delay=1p
Awords [p2_d p1_d p0_d] [p2_a p1_a p0_a] word
.model word dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise=50p t_fall=50p
Rp2 p2_a p2 1k
Rp1 p1_a p1 1k
Rp0 p0_a p0 1k

* preset codes through the logic's output impedance
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vsel1 vsel1_src 0 0
Rsel1 vsel1_src vsel1 1k
Vsel0 vsel0_src 0 {{vdd}}
Rsel0 vsel0_src vsel0 1k
{hold}
Rhold hold_src hold 1k
Vband2 band2_src 0 {band2}
Rband2 band2_src band2 1k
Vband1 band1_src 0 {band1}
Rband1 band1_src band1 1k
Vband0 band0_src 0 {band0}
Rband0 band0_src band0 1k
{pump_code}

* the loop and its loads
Xpll vdd 0 ref en ready vsel1 vsel0 hold band2 band1 band0 icp3 icp2 icp1 icp0
+ p2 p1 p0 clk_p clk_n div_clk mon_p mon_n vtune {top_name}
Xload_p clk_p 0 cap_cmim w=8.1u l=8.1u
Xload_n clk_n 0 cap_cmim w=8.1u l=8.1u
Xmon_p 0 mon_p 0 0 sg13_lv_nmos w=4u l=0.13u
Xmon_n 0 mon_n 0 0 sg13_lv_nmos w=4u l=0.13u

.ic v(xpll.tank_p)={kick_p} v(xpll.tank_n)={kick_n}

{initial}

* Shunt every node with 10 GOhm, because the divider's dynamic nodes leave the operating point singular.
.options method=trap rshunt=1e10
.control
set num_threads=1
{analysis}
.endc
.end
"""

TRANSIENT = """tran 5p {stop} 0 5p
wrdata {name}.txt v(ref) v(div_clk) v(clk_p) v(vtune) v(xpll.cp_out) v(p2) v(p1) v(p0) i(vdd)
+ v(xpll.tank_p) v(xpll.tank_n)"""

# The whole loop has no operating point that Newton finds reliably, because the detector's
# reset loop and the divider's dynamic nodes form rings at DC. The loop is first solved with
# the divider's clock and the detector's inputs cut to ground. Those node voltages hold the
# logic's nodes during the whole loop's operating point and seed every other node, and the
# cut resolves within picoseconds of the start.
LOGIC_NODES = ("xpll.xmmd.", "xpll.xpfd.")
CUTS = (("Xmmd vdd vss fb ", "Xmmd vdd vss vss "),
        ("Xpfd vdd vss div_clk ref_clk ", "Xpfd vdd vss vss vss "))


def cut_top(folder):
    """Write a copy of the loop top with the divider's clock and the detector's inputs cut."""
    with open(os.path.join(spice.ROOT, "analog", "pll.spice")) as handle:
        text = handle.read()
    for line, cut in CUTS:
        if text.count(line) != 1:
            raise spice.SimulationError(f"the loop top has no single line starting {line.strip()!r}")
        text = text.replace(line, cut)
    text = text.replace(".subckt pll ", ".subckt pll_cut ").replace(".ends pll", ".ends pll_cut")
    path = os.path.join(folder, "pll_cut.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def initial_conditions(path):
    """.ic lines for the logic's nodes and .nodeset lines for the rest, from an ngspice `print all` listing."""
    forced, guessed = [], []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split("=")
                if len(fields) != 2:
                    continue
                name = fields[0].strip()
                if "#" in name or name.startswith(("i(", "l.", "n.")) or "_src" in name:
                    continue
                if name in ("xpll.tank_p", "xpll.tank_n"):
                    continue
                value = f"v({name})={float(fields[1]):.6g}"
                logic = name.startswith(LOGIC_NODES) or name in ("xpll.fb", "div_clk")
                (forced if logic else guessed).append(value)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the cut operating point {path}: {error}") from None
    if len(forced) < 10 or len(guessed) < 50:
        raise measure.MeasureError(f"the cut operating point {path} holds too few nodes")
    lines = [".ic " + " ".join(forced[index:index + 8]) for index in range(0, len(forced), 8)]
    lines += [".nodeset " + " ".join(guessed[index:index + 8]) for index in range(0, len(guessed), 8)]
    return "\n".join(lines)


def pump_sources(code):
    """Sources for the pump code."""
    lines = []
    for bit in (3, 2, 1, 0):
        lines.append(f"Vicp{bit} icp{bit}_src 0 {'{vdd}' if code >> bit & 1 else '0'}")
        lines.append(f"Ricp{bit} icp{bit}_src icp{bit} 1k")
    return "\n".join(lines)


def hold_source(release):
    """Hold asserted from the start, released at a time or never."""
    if release is None:
        return "Vhold hold_src 0 {vdd}"
    return f"Vhold hold_src 0 PWL(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)"


def reset_source(release):
    """Modulator reset asserted by a falling edge at 0.1 ns, released with hold or never.

    The two-state logic loads its reset values only on a falling edge of rst_n. Until the release
    the modulator holds N = 13, whatever the reference's phase, so a held run and a released run
    give the same divider edges up to the release.
    """
    edges = "PWL(0 {vdd} 0.1n {vdd} 0.15n 0"
    if release is not None:
        edges += f" {release:.6e} 0 {release + 50e-12:.6e} {{vdd}}"
    return f"Vrst rst_src 0 {edges})"


def build_logic(folder):
    """Build the modulator's d_cosim library from source into the run folder."""
    script = os.path.join(spice.ROOT, "model", "cosim", "build.tcl")
    result = subprocess.run(["tclsh", script, folder, "mash2_cosim"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise spice.SimulationError("the modulator library did not build")
    return os.path.join(folder, "mash2_cosim.so")


def pending_edge(reference, divider, release):
    """Input of the detector left waiting at the release (ref, div or none), pairing edges as it does."""
    waiting = None
    for _, source in sorted([(edge, "ref") for edge in reference if edge < release]
                            + [(edge, "div") for edge in divider if edge < release]):
        if waiting is None:
            waiting = source
        elif waiting != source:
            waiting = None
    return waiting


def wake_edges(ref_delay, divider, release):
    """Wake waveform: the reset edge at 0.2 ns, and an extra rising edge at 0.3 ns if it leaves the detector idle at release."""
    regular = ref_delay + REF_PERIOD * np.arange(0, int(release / REF_PERIOD) + 2)
    reset = "0 {vdd} 0.2n {vdd} 0.25n 0"
    if pending_edge(regular, divider, release) is None:
        return reset
    if pending_edge(np.concatenate(([0.3e-9], regular)), divider, release) is None and ref_delay > 1.4e-9:
        return reset + " 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0"
    raise measure.MeasureError("no start of the reference leaves the detector idle at the release")


def transistor_run(corner, oscillator, library, name, title, stop, ref_delay, release, divider=None):
    """One run of the whole loop in transistors, preset through hold and released at a time."""
    levels = fit.band_levels(oscillator["band"], corner.vdd)
    wake = "0 {vdd} 0.2n {vdd} 0.25n 0" if release is None else wake_edges(ref_delay, divider, release)
    values = dict(
        wake=wake, title=title, header=corner.header, netlist=corner.netlist,
        ref_delay=f"{ref_delay:.6e}", ref_high=f"{REF_PERIOD / 2 - 50e-12:.6e}",
        ref_period=f"{REF_PERIOD:.6e}", mash_library=library, band2=levels[0], band1=levels[1],
        band0=levels[2], pump_code=pump_sources(oscillator["pump_code"]), hold=hold_source(release),
        reset=reset_source(release),
        kick_p=0.5 * corner.vdd + 0.1, kick_n=0.5 * corner.vdd - 0.1)

    # Solve the cut loop, then the whole loop from its node voltages
    listing = os.path.join(corner.folder, name + "_cut.txt")
    cut = TRANSISTOR_DECK.format(**values, top=cut_top(corner.folder), top_name="pll_cut", initial="",
                                 analysis=f"op\nprint all > {listing}")
    spice.run(corner.folder, name + "_cut", cut)
    deck = TRANSISTOR_DECK.format(**values, top=os.path.join(spice.ROOT, "analog", "pll.spice"), top_name="pll",
                                  initial=initial_conditions(listing),
                                  analysis=TRANSIENT.format(stop=f"{stop:.6e}", name=name))
    log, seconds = spice.run(corner.folder, name, deck)
    data = measure.read_wrdata(os.path.join(corner.folder, name + ".txt"),
                               ["v(ref)", "v(div_clk)", "v(clk_p)", "v(vtune)", "v(xpll.cp_out)",
                                "v(p2)", "v(p1)", "v(p0)", "i(vdd)", "v(xpll.tank_p)",
                                "v(xpll.tank_n)"])
    data["seconds"] = seconds
    return data


def edges(data, signal, vdd):
    return measure.crossings(data["time"], data[signal], 0.5 * vdd)


def aligned_delay(free_run, vdd):
    """Reference delay that puts a reference edge START_ERROR ahead of a divider edge after settling."""
    divider = edges(free_run, "v(div_clk)", vdd)
    divider = divider[divider > SETTLE_TIME]
    if len(divider) == 0:
        raise measure.MeasureError("the free-running loop gave no divider edge after settling")
    target = divider[0] - START_ERROR
    delay = target % REF_PERIOD
    if delay < 0.5e-9:
        delay += REF_PERIOD
    return delay, target


def check_counts(data, vdd):
    """Divider periods whose core-clock count differs from the modulator's word."""
    divider = edges(data, "v(div_clk)", vdd)
    divider = divider[divider > SETTLE_TIME]
    counts = measure.cycle_counts(edges(data, "v(clk_p)", vdd), divider)
    words = []
    for start in divider[:-1]:
        bits = [np.interp(start, data["time"], data[f"v(p{bit})"]) > 0.5 * vdd for bit in (2, 1, 0)]
        words.append(8 + 4 * bits[0] + 2 * bits[1] + bits[2])
    words = np.array(words)

    # The divider takes its word at its own load point, one period late at most
    errors = min(int(np.sum(counts != words)), int(np.sum(counts[1:] != words[:-1])))
    return errors, len(counts), counts


def divider_delay(data, vdd, start):
    """Delay from the tank's edge to the divider's edge, as the behavioural divider takes it."""
    keep = data["time"] >= start
    time = data["time"][keep]
    tank = measure.crossings(time, (data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"])[keep], 0.0)
    clock = measure.crossings(time, data["v(clk_p)"][keep], 0.5 * vdd)
    divider = measure.crossings(time, data["v(div_clk)"][keep], 0.5 * vdd)
    if len(tank) < 2 or len(clock) < 2 or len(divider) < 2:
        raise measure.MeasureError("too few edges to measure the divider delay")

    # Add the buffer's delay from the tank and the retimer's from the core clock
    buffer = [edge - tank[tank < edge][-1] for edge in clock[1:] if np.any(tank < edge)]
    retimer = [edge - clock[clock < edge][-1] for edge in divider if np.any(clock < edge)]
    return float(np.median(buffer) + np.median(retimer))


def settling_run(corner, oscillator, transistors):
    """Settle the loop with the fitted oscillator and dividers around the transistor detector, pump, filter and bias."""
    poly = np.poly1d(oscillator["coefficients"])
    reference = 0.57
    slope = poly.deriv()
    curve = slope.deriv()
    band = oscillator["band"]
    settings = os.path.join(corner.folder, "settling.tcl")
    with open(settings, "w") as handle:
        handle.write(f"set band {band}\n")
        handle.write(f"set vset {reference}\n")
        handle.write(f"set fit({band}) [list {poly(reference):.6e} {slope(reference):.6e} "
                     f"{curve(reference) / 2:.6e} {curve.deriv()(reference) / 6:.6e}]\n")
        handle.write(f"set delay {transistors['delay']:.4e}\n")
        handle.write(f"set icp_code {oscillator['pump_code']}\n")
        handle.write("set blocks(bias) bias\nset blocks(pfd) pfd\nset blocks(cp) cp\n")
    print(f"loop: settling run with the oscillator fitted in band {band} and a divider delay of "
          f"{transistors['delay'] * 1e12:.0f} ps", flush=True)
    script = os.path.join(spice.ROOT, "model", "behav_loop.tcl")
    result = subprocess.run(["tclsh", script, settings], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise spice.SimulationError("the settling run failed")


def first_comparison(data, vdd, release):
    """Starting phase error, positive where the reference leads, and cp_out's step over the first comparison."""
    reference = edges(data, "v(ref)", vdd)
    divider = edges(data, "v(div_clk)", vdd)
    ref_first = reference[reference > release][0]
    div_first = divider[divider > release - 1e-9][0]
    stop = max(ref_first, div_first) + 1e-9
    step = np.interp(stop, data["time"], data["v(xpll.cp_out)"]) - np.interp(release, data["time"],
                                                                             data["v(xpll.cp_out)"])
    return div_first - ref_first, float(step)


def transistor_loop(corner, oscillator, library):
    """Ten reference cycles on transistors, started in lock with a phase error of either sign."""
    free_stop = SETTLE_TIME + 2 * REF_PERIOD
    free_run = transistor_run(corner, oscillator, library, "free_run", "held", free_stop, 1e-9, None)
    delay, first = aligned_delay(free_run, corner.vdd)

    # Release hold between two detector cycles, ahead of the first aligned edge
    release = first - 2e-9
    stop = release + TRANSISTOR_CYCLES * REF_PERIOD
    divider = edges(free_run, "v(div_clk)", corner.vdd)
    closed = transistor_run(corner, oscillator, library, "closed", "reference leading", stop, delay, release,
                            divider)

    # Repeat the first comparison with the reference lagging by as much
    lagging = transistor_run(corner, oscillator, library, "lagging", "reference lagging", release + 2 * REF_PERIOD,
                             delay + 2 * START_ERROR, release, divider)

    # Compare the two, because releasing hold moves cp_out by itself at some corners
    lead_error, lead_step = first_comparison(closed, corner.vdd, release)
    lag_error, lag_step = first_comparison(lagging, corner.vdd, release)
    speeding = np.sign((lead_step - lag_step) * oscillator["kvco"])
    correction_ok = int(lead_error > 0 > lag_error and speeding > 0 and abs(lead_step - lag_step) > 1e-4)

    vtune_release = float(np.interp(release, closed["time"], closed["v(vtune)"]))
    count_errors, periods, counts = check_counts(closed, corner.vdd)
    delay = divider_delay(closed, corner.vdd, release)
    power = measure.mean_power(closed["time"], -closed["i(vdd)"], corner.vdd, release, closed["time"][-1])
    print(f"loop: transistor runs took {closed['seconds']:.0f} s for {stop * 1e9:.0f} ns and "
          f"{lagging['seconds']:.0f} s; starting errors {lead_error * 1e12:.0f} and {lag_error * 1e12:.0f} ps, "
          f"cp_out stepped {lead_step * 1e3:.2f} and {lag_step * 1e3:.2f} mV, "
          f"counts {' '.join(str(count) for count in counts)}", flush=True)
    return {"start_error_ps": lead_error * 1e12, "correction_ok": correction_ok,
            "count_errors": count_errors, "periods": periods, "power_mw": power * 1e3,
            "delay": delay, "vtune_release": vtune_release}


def main():
    corner = spice.Corner()
    spice.write_spiceinit(corner.folder)
    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # Fit the oscillator to its transistors at this corner
    oscillator = fit.fit_oscillator(corner)

    # Set the pump code as calibration does, holding Icp times Kvco at the filter's design value
    oscillator["pump_code"] = int(np.clip(round(PUMP_CODE * KVCO_PLAN / abs(oscillator["kvco"])), 1, 15))
    print(f"loop: pump code {oscillator['pump_code']} for Kvco {oscillator['kvco'] / 1e6:.0f} MHz/V", flush=True)
    library = build_logic(corner.folder)

    # Ten cycles on transistors
    transistors = transistor_loop(corner, oscillator, library)
    print("loop: figures below from the transistor run (every block in transistors, ten reference cycles)")
    print(f"count_errors = {transistors['count_errors']}")
    print(f"periods_checked = {transistors['periods']}")
    print(f"correction_ok = {transistors['correction_ok']}")
    print(f"start_error_ps = {transistors['start_error_ps']:.1f}")
    print(f"power_mw = {transistors['power_mw']:.3f}")
    print(f"vtune_release_v = {transistors['vtune_release']:.4f}")
    print(f"kvco_mhz_v = {oscillator['kvco'] / 1e6:.1f}")
    print(f"band = {oscillator['band']}")

    # Settle with fitted oscillator and dividers
    print("loop: figures below from the settling run (fitted oscillator and dividers, transistor "
          "detector, pump, filter and bias)")
    settling_run(corner, oscillator, transistors)


if __name__ == "__main__":
    if sys.argv[1:] != ["loop"]:
        print("usage: loop_bench.py loop", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
