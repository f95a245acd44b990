# motive-spread

motive-spread is a spread-spectrum core-clock generator for IHP SG13G2 at 1.2 V. A 4 GHz pn-complementary
LC oscillator is divided by two into two 2 GHz core-clock phases and locked to a 150 MHz reference by a
type-II charge-pump loop of 1.5 MHz bandwidth. A multi-modulus divider set every reference cycle by a MASH 1-1
modulator gives the fractional ratio (13 + 1/3 at reset), and the same modulator spreads the clock 0.5 % down
at 32 kHz. Logic clocked by the reference takes the part from reset to lock with no register write: it starts
the bias, searches the oscillator band, measures the oscillator's gain to set the pump current, closes the
loop and watches lock. A Johnson prescaler on a monitor tap lets the logic read the core clock's frequency.
The oscillator is sized by a design window fitted to device simulations at each corner.

```
        +------------------------------- logic, ref_clk domain (SystemVerilog, rtl/) --------------------------------+
        | MASH 1-1, sequencer, band search and gain check, lock detector, frequency monitor, registers (APB)          |
        +---+---------------------+------------------+-----------------+--------------------------+--------------+
            | p[2:0] = N - 8      | icp[3:0]         | band[2:0]       | hold, vsel[1:0], en      ^ fm[3:0]      ^ ready
            v                     v                  v                 v                          |              |
 ref --> PFD --up/dn--> CP --cp_out--> LPF3 --vtune--> VCO 4 GHz --> CML /2 --> CLKBUF --> clk_p, clk_n (2 GHz)
 150 MHz  ^               ^                            ^ (LC tank)                  |  |
          |               +--- vset, ib_cp -- BIAS ----+ ib_vco                     |  +--> mon_p --> FMON_DIV /8 (Johnson)
          +------------------------- div_clk <--- MMD /8..15 <------- fb ---------+       mon_n (duty monitor, to come)
```

## Results

Every figure below comes from the sign-off run of this commit (`signoff run signoff/sscg.toml`, as CI runs
it), from the bench named in its row, on schematics with junction areas and estimated wire loads (nothing
is drawn yet). The loop figures come from the two-run form that the specification allows
when the whole transistor loop would take over 30 minutes a corner (see the run-time note in
`doc/runtime.rst`).

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| `osc_low` lowest frequency (GHz) | ≤ 3.90 | 3.649 | 3.680 | 3.600 | `vco` bench | schematic |
| `osc_high` highest frequency (GHz) | ≥ 4.10 | 4.297 | 4.396 | 4.169 | `vco` bench | schematic |
| `band_overlap` least overlap (MHz) | ≥ 1 | 233.7 | 229.1 | 226.5 | `vco` bench | schematic |
| `osc_fine` least fine range (%) | ≥ 6 | 7.20 | 7.17 | 6.95 | `vco` bench | schematic |
| `startup_gain` start-up loop gain | ≥ 3 | | 3.42 | | `vco_startup` bench | schematic |
| `loop_lock_tt`, `loop_lock` frequency error (ppm) | ≤ 100 | 4.44 | 3.57 | 5.07 | `loop` bench, settling run | fitted oscillator and dividers, transistor PFD, pump, filter, bias |
| `loop_vtune` tune voltage at lock (V) | 0.30–0.85 | 0.566 | 0.567 | 0.537 | `loop` bench, settling run | as above |
| `power` whole loop (mW) | ≤ 24 | 7.20 | | | `loop` bench, ten-cycle run | schematic, every block in transistors |
| divider counts wrong / correction sign right | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | `loop` bench, ten-cycle runs | schematic, every block in transistors |
| `duty_low` least duty cycle, 20 samples (%) | ≥ 48 | 49.30 | 49.15 | 49.39 | `duty` bench | schematic (row asks for extracted) |
| `duty_high` greatest duty cycle, 20 samples (%) | ≤ 52 | 50.65 | 50.68 | 50.65 | `duty` bench | schematic (row asks for extracted) |
| `phase_skew` (stretch) worst skew (ps) | ≤ 5 | 5.73 | 6.07 | 5.20 | `duty` bench | schematic, unmet |
| `window_grid` grid points | ≥ 16 | 16 | 16 | 16 | `window` bench | schematic |
| `window_disagree` (stretch) disagreements | ≤ 0 | 0 | 0 | 1 | `window` bench | schematic, unmet |

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

## Commands

You run the main job with:

```
make loop
```

It builds the logic and the model, runs the model's lock from reset at tt (the oscillator, dividers, detector,
pump and bias fitted to their transistors at tt, the filter cell itself, and the whole logic co-simulated),
prints the lock time and the time spent in each state of the sequencer, and draws `doc/lock_tt.png` (vtune,
band and state against time). It takes about 3 minutes of one core and exits non-zero when the loop does
not lock.

You run the project's tests and the sign-off with:

```
make test
```

`.ci/run` installs what the project needs and calls `make test`. The test command builds the model and the
logic from source, runs the project's own tests, and then runs `signoff run` on every configuration in
`signoff/`, printing the wall and CPU time of each stage.

Other targets run single benches at tt, each a few minutes to a quarter of an hour of one core:

| Target | What it runs |
|---|---|
| `make transistor-loop` | the `loop` bench: the model's fits, ten reference cycles on transistors and the settling run |
| `make tuning` | the `vco` bench and the tuning curves in `doc/tuning_tt.png` |
| `make phase-noise` | the `model` bench and the phase noise by source in `doc/phase_noise_tt.png` |
| `make filter` | the loop filter's search against the modulator's own sequence |
| `make unit` | the logic's and the measurement scripts' own tests, without sign-off |

## Tools

The project needs the machine's sign-off command, `signoff`. It judges every row of the specification on the
project's benches, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failed only on rows listed in `signoff/pending`.

The benches and the model use ngspice 45 with the PDK's compiled PSP models, OpenVAF for the oscillator
model, Verilator for the co-simulated logic (through ngspice's `d_cosim`), Icarus Verilog for the logic's
testbench, Yosys for elaboration, Python 3 with NumPy for the window, the fits and the measurements, and Tcl
for the glue. The plots and their tests need matplotlib, which `.ci/run` and the plotting targets install
from PyPI when it is missing.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the loop top `pll.spice` |
| `models/` | the coil's pi model |
| `benches/` | ngspice testbenches of the blocks and the window's device benches |
| `model/` | the design window, the block fits, the behavioural loop, the noise budget, the model and loop benches |
| `rtl/` | the logic, one module a file under `sscg_logic.sv` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the deliberate test bugs in `tests/faults/` |
| `doc/` | the design review, the datasheet, the run-time note, the design-failure notes and the plots |
