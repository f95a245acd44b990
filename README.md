# motive-spread

motive-spread is a spread-spectrum core-clock generator for IHP SG13G2 at 1.2 V. A 4 GHz pn-complementary
LC oscillator is divided by two into two 2 GHz core-clock phases and locked to a 150 MHz reference by a
type-II charge-pump loop of 1.5 MHz bandwidth. A multi-modulus divider set every reference cycle by a MASH 1-1
modulator gives the fractional ratio (13 + 1/3 at reset), and the same modulator spreads the clock 0.5 % down
at 32 kHz. A current DAC beside the pump puts in the opposite of the modulator's phase error in the same
reference cycle, from the step of its second accumulator, over a pulse of four core-clock periods that the
divider gives. Logic clocked by the reference takes the part from reset to lock with no register write: it starts
the bias, searches the oscillator band, measures the oscillator's gain to set the pump current, closes the
loop and watches lock. A Johnson prescaler on a monitor tap lets the logic read the core clock's frequency.
The oscillator is sized by a design window fitted to device simulations at each corner. The CML divider and
the core-clock buffer are drawn in KLayout from the kit's PCells, and every bench that holds them simulates
their extracted netlist.

```
        +------------------------------- logic, ref_clk domain (SystemVerilog, rtl/) ----------------------------------+
        | MASH 1-1 and its cancelling word, sequencer, band search and gain check, lock detector,                      |
        | frequency monitor, duty search, registers                                                                    |
        +---+---------------------+------------------+-----------------+--------------------------+--------------+-----+
            | p[2:0] = N - 8      | icp[3:0], qnc    | band[2:0]       | hold, vsel[1:0], en      ^ fm[3:0]      ^ ready
            v                     v                  v                 v                          |              |
 ref --> PFD --up/dn--> CP --cp_out--> LPF3 --vtune--> VCO 4 GHz --> CML /2 --> CLKBUF --> clk_p, clk_n (2 GHz)
 150 MHz  ^               ^        ^                   ^ (LC tank)                  |  |
          |               |        +-- QNC DAC <-- qnc_clk (MMD)                    |  |
          |               +--- vset, ib_cp -- BIAS ----+ ib_vco                     |  +--> mon_p --> FMON_DIV /8 (Johnson)
          +------------------------- div_clk <--- MMD /8..15 <------- fb ---------+  +--> mon_p, mon_n --> DUTY_DET --+
                                                                                                                   |
                              mon_code[5:0] --> RSTRING (40-60 % of vdd) --tap--> COMP <--average-------------------+
                              mon_sel, mon_pol, mon_swap, cmp_clk of the search --^  +--> cmp_out to the duty search
```

## Results

Every figure below comes from the clean-clone CI run of commit fd219bc (`.ci/run`, which installs what the
project needs and calls `make test`), from the bench named in its row. That commit gives the pump's trim a
replica branch and chooses the filter again with the pump's and the DAC's loads on cp_out, which moves the
pump's, the filter's, the loop's and the model's figures; every other figure is the same as in the runs
since edf67d3. `make test` runs `signoff run` on `signoff/sscg.toml`, `signoff/div2_cml.toml` and
`signoff/clkbuf.toml` at once, so the drawn cells' stages run beside the main one, and then prints each
bench's CPU time at each corner from the runs' own `cpu_s` lines. The run took 1103.5 s (18.4 minutes) of
wall time and 100.7 core-minutes on 8 cores with nothing else running, within CI's aims of 30 minutes and
120 core-minutes. The fit store lets the benches at one corner fit the blocks once and read each other's
fits. The Run time note gives each bench's cost against its budget, and three lines are over it (`runtime`
in `signoff/pending`).

| Stage | Wall time | CPU time | Result |
|---|---|---|---|
| build | 34.5 s | 0.6 min | ok |
| python | 11.2 s | 0.3 min | ok |
| rtl | 44.4 s | 0.7 min | ok |
| `signoff run signoff/clkbuf.toml` | 46.5 s | 2.4 min | ok |
| `signoff run signoff/div2_cml.toml` | 44.7 s | 1.0 min | ok |
| `signoff run signoff/sscg.toml` | 1012.1 s | 95.7 min | ok, SIGNOFF OPEN |
| costs | 0.1 s | 0.0 min | ok |
| the three configurations at once | 1013.3 s | | |
| total | 1103.5 s | 100.7 min | 894 tests passed, 0 failed, exit 0 |

| Configuration | Verdict of that run |
|---|---|
| `signoff/clkbuf.toml` | SIGNOFF PASS |
| `signoff/div2_cml.toml` | SIGNOFF PASS |
| `signoff/sscg.toml` | SIGNOFF OPEN, which is not a sign-off: 94 of 97 rows and the goal passed, and the three rows that failed are listed in `signoff/pending`; 3 of 3 deliberate faults were caught |

`signoff run --release`, the release bars with nothing open, was last run on each configuration outside CI
at commit 5ae6a87, before the cancelling DAC. `signoff/clkbuf.toml` and `signoff/div2_cml.toml` ended in
SIGNOFF PASS, and `signoff/sscg.toml` in SIGNOFF FAIL, because unmet rows may not stay open at a release.

The CML divider and the core-clock buffer are drawn. Every bench that holds them simulates their merged
extraction (capacitance only, parallel fingers merged into multi-finger devices) with the kit's
`pre_layout=1`, the slower of the two gate readings, and the drawn cells' configurations print the tool's
own `pre_layout=0` reading beside it as stretch rows (see the Drawn cells note). The other circuits are
schematics with the junction areas that the kit's models compute and estimated wire loads. The loop
figures come from the two-run form that the specification allows when the whole transistor loop would take
over 30 minutes a corner (see the Run time note). Ten reference cycles run on transistors, the cancelling
DAC among them, and are repeated on the fitted blocks, and a settling run in the model's deck holds the
bias, detector, pump and filter in transistors beside the fitted DAC. The model's figures come from the
fitted behavioural loop, whose pump delivers the currents that its cell delivers in the filter's load,
with the whole logic co-simulated, and its jitter, spur and phase noise are estimates. The logic's figures come from the kit's stock OpenROAD
flow. A dash marks a corner at which the row is not judged, and ≥ 6.0 marks a divider that halves the top
of its bench's sweep.

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| `osc_low` lowest frequency (GHz) | ≤ 3.90 | 3.647 | 3.671 | 3.604 | `vco` bench | schematic oscillator, extracted divider |
| `osc_high` highest frequency (GHz) | ≥ 4.10 | 4.284 | 4.35 | 4.188 | `vco` bench | schematic oscillator, extracted divider |
| `band_overlap` least band overlap (MHz) | ≥ 1 | 305.7 | 294.6 | 309 | `vco` bench | schematic oscillator, extracted divider |
| `osc_fine` least fine range (%) | ≥ 6 | 8.808 | 8.594 | 8.868 | `vco` bench | schematic oscillator, extracted divider |
| `tail_current` oscillator tail (mA) | ≤ 4.0 | 2.522 | 2.424 | 2.651 | `vco` bench | schematic oscillator, extracted divider |
| `tail_margin` tail's Vsd above its Vsd,sat (mV) | ≥ 30 | 181.9 | 74.18 | 294 | `vco` bench | schematic oscillator, extracted divider |
| `kvco_min` least local Kvco (MHz/V) | ≥ 440 | 486.5 | 452.6 | 459.3 | `vco` bench | schematic oscillator, extracted divider |
| `kvco_spread` local Kvco from its band mean (%) | ≤ 25 | 22.95 | 24.49 | 24.49 | `vco` bench | schematic oscillator, extracted divider |
| `startup_gain` start-up loop gain | ≥ 3 | — | 3.052 | — | `vco_startup` bench | schematic oscillator, extracted divider |
| `drift_room` tuning room after −40 ↔ 125 °C (%) | ≥ 0.1 | 2.405 | 2.011 | 1.053 | `drift` bench | schematic oscillator, extracted divider |
| `window_grid` window grid points | ≥ 16 | 16 | 16 | 16 | `window` bench | schematic oscillator, extracted divider |
| `window_lines` window lines against the committed point (%) | ≤ 1 | 0.66 | 0.55 | 0.62 | `window` bench | schematic oscillator, extracted divider |
| `window_disagree` (stretch) window disagreements | ≤ 0 | 0 | 0 | 0 | `window` bench | schematic oscillator, extracted divider |
| `div2_fmax` highest frequency the drawn divider halves (GHz) | ≥ 4.6 | ≥ 6.0 | 4.8 | ≥ 6.0 | `div2` bench, `signoff/div2_cml.toml` | extracted divider and buffer, pre_layout=1 |
| `div2_fmax_tool` (stretch) the same on the tool's reading (GHz) | ≥ 4.6 | ≥ 6.0 | ≥ 6.0 | ≥ 6.0 | `div2` bench, `signoff/div2_cml.toml` | extracted divider and buffer, pre_layout=0 |
| `buf_duty` buffer's worst duty error, 20 samples (points) | ≤ 1 | 0.5903 | — | — | `clkbuf` bench, `signoff/clkbuf.toml` | extracted buffer, pre_layout=1 |
| `buf_duty_corners` the same at the extreme corners (points) | ≤ 1 | — | 0.7687 | 0.4947 | `clkbuf` bench, `signoff/clkbuf.toml` | extracted buffer, pre_layout=1 |
| `buf_duty_tool` (stretch) the same on the tool's reading (points) | ≤ 1 | 0.665 | 1.012 | 0.5072 | `clkbuf` bench, `signoff/clkbuf.toml` | extracted buffer, pre_layout=0, missed at ss_hot |
| `duty_low` least duty cycle, 20 samples (%) | ≥ 48 | 49.41 | 49.18 | 49.45 | `duty` bench | extracted divider and buffer |
| `duty_high` greatest duty cycle, 20 samples (%) | ≤ 52 | 50.21 | 49.91 | 50.26 | `duty` bench | extracted divider and buffer |
| `phase_skew` (stretch) worst phase skew, 20 samples (ps) | ≤ 5 | 5.119 | 6.034 | 4.115 | `duty` bench | extracted divider and buffer, missed at tt and ss_hot |
| `pump_current` pump current at code 8 (µA) | 95–105 | 99.39 | — | — | `pfd_cp` bench | schematic |
| `pump_mismatch` pump up/down mismatch (%) | ≤ 2 | 0.7307 | 0.914 | 0.6271 | `pfd_cp` bench | schematic |
| `icp_r1_drift` Icp·R1 drift over temperature (%) | ≤ 3 | 0.207 | 0.05813 | 0.5831 | `pfd_cp` bench | schematic |
| `pfd_reset` detector reset pulse (ps) | ≥ 120 | 362.4 | 508.2 | 260.7 | `pfd_cp` bench | schematic |
| `pump_source_margin_low` source above saturation, code 15 at 0.30 V (mV) | ≥ 50 | 343.8 | 258.4 | 434.6 | `pfd_cp` bench | schematic |
| `pump_source_margin_high` source above saturation, code 15 at 0.85 V (mV) | ≥ 50 | 155.1 | 64.66 | 238.4 | `pfd_cp` bench | schematic |
| `pump_sink_margin_low` sinks above saturation, code 15 at 0.30 V (mV) | ≥ 50 | 110.6 | 61.57 | 139.3 | `pfd_cp` bench | schematic |
| `pump_sink_margin_high` sinks above saturation, code 15 at 0.85 V (mV) | ≥ 50 | 350.8 | 260.4 | 437.8 | `pfd_cp` bench | schematic |
| `qnc_gain` cancelling DAC's step against Icp·T/16, 20 samples (%) | ≤ 5 | 4.231 | 4.367 | 4.592 | `qnc` bench | schematic, cp_out held |
| `qnc_halves` its positive against its negative words, 20 samples (%) | ≤ 2 | 1.823 | 1.843 | 1.818 | `qnc` bench | schematic, cp_out held |
| `qnc_pulse` cancelling pulse against four core periods (ps) | ≤ 25 | 2.244 | 7.417 | 3.461 | `mmd` bench | schematic |
| `qnc_pulses` cancelling pulses checked over every divide value | ≥ 12 | 18 | 18 | 19 | `mmd` bench | schematic |
| `vset_ripple` vset ripple with the pump open (mV) | ≤ 5 | 0.03946 | 0.09741 | 0.1621 | `bias` bench | schematic |
| `bias_startup` bias starts that end ready | ≥ 1 | 1 | 1 | 1 | `bias` bench | schematic |
| `bias_start_vset` vset from its settled level at a start's end (mV) | ≤ 5 | 0.2683 | 0.4992 | 0.3656 | `bias` bench | schematic |
| `bias_start_current` output currents from settled at a start's end (%) | ≤ 1 | 0.0007788 | 0.0006403 | 0.001309 | `bias` bench | schematic |
| `bias_ready_time` enable to ready (µs) | ≤ 0.98 | 0.3891 | 0.4298 | 0.3423 | `bias` bench | schematic |
| `bias_ready_margin` ready after the currents settle (µs) | ≥ 0 | 0.106 | 0.089 | 0.092 | `bias` bench | schematic |
| `fmon_reach` prescaler starts reaching the sequence | ≥ 16 | 16 | 16 | 16 | `fmon` bench | schematic |
| `comp_swap` comparator offset left after the swap, 5 samples (mV) | ±0.5 | −0.09748 | — | — | `comp` bench | schematic |
| `loop_count` divider counts wrong, ten cycles | ≤ 0 | 0 | 0 | 0 | `loop` bench, ten-cycle run | every block in transistors, divider and buffer extracted |
| `power` whole loop power (mW) | ≤ 24 | 10.1 | — | — | `loop` bench, ten-cycle run | every block in transistors, divider and buffer extracted |
| `loop_oscillator` fitted oscillator against transistors, ten cycles (%) | ≤ 10 | 189.9 | 182.5 | 37.36 | `loop` bench, ten-cycle run repeated on the fitted blocks | transistor run (schematic oscillator, extracted divider and buffer) against the fitted blocks, unmet |
| `loop_lock` frequency error at lock (ppm) | ≤ 100 | 2.27 | −15.98 | 17.83 | `loop` bench, settling run | model deck: fits of the extracted divider and buffer, transistor bias, detector, pump, filter |
| `loop_held` lock detector held | ≥ 1 | 1 | 1 | 1 | `loop` bench, settling run | as above, logic co-simulated |
| `loop_vtune` vtune at lock (V) | 0.30–0.85 | 0.5653 | 0.5853 | 0.5151 | `loop` bench, settling run | as above |
| `model_match` detector-and-pump comparison, phase step (%) | ≤ 20 | 2.31 | 5.927 | 13.38 | `loop` bench | model against the settling run |
| `step_overshoot` phase-error swing past zero after a 0.5 ns step (%) | ≤ 33.6 | 27.14 | 25.06 | 28.84 | `step` bench | model fitted to the blocks, divider and buffer extracted |
| `lock_time` lock time from reset (µs) | ≤ 10 | 6.833 | 7.387 | 6.453 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `spread_depth` spread depth (%) | 0.45–0.55 | 0.5013 | 0.5016 | 0.501 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `spread_rate` spread rate (kHz) | 31–33 | 31.95 | 31.93 | 31.96 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `spread_lock` lock drops while spreading | ≤ 0 | 0 | 0 | 0 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `spread_off` error after spreading off (ppm) | ±100 | −0.711 | −1.046 | 2.071 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `drift_cold_hot` lock held, calibrated cold, run hot | ≥ 1 | 1 | 1 | 1 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `drift_hot_cold` lock held, calibrated hot, run cold | ≥ 1 | 1 | 1 | 1 | `model` bench | model fitted to the blocks, divider and buffer extracted |
| `jitter` jitter at 13.33, 10 kHz–30 MHz (ps) | ≤ 3.5 | 1.317 | 1.267 | 1.306 | `model` bench | rtl/mash2.sv record through the fitted loop, cancellation on, and noise.py estimate |
| `jitter_ratios` worst jitter of 12.94, 13.33, 13.67 (ps) | ≤ 3.5 | 1.317 | 1.267 | 1.315 | `model` bench | rtl/mash2.sv record through the fitted loop, cancellation on, and noise.py estimate |
| `ref_spur` (stretch) reference spur (dBc) | ≤ −45 | −74.53 | −71.75 | −75.11 | `model` bench | noise.py estimate |
| `vco_pn` (stretch) oscillator noise at 1 MHz (dBc/Hz) | ≤ −108 | −110.3 | — | — | `model` bench | noise.py estimate |
| `logic_bench` logic bench failed checks | ≤ 0 | 0 | — | — | `logic` bench | RTL in the model fitted at tt |
| `logic_checks` logic bench checks made | ≥ 20 | 185 | — | — | `logic` bench | RTL in the model fitted at tt |
| `reset_unknowns` unknown outputs after reset | ≤ 0 | 0 | — | — | `reset` bench | RTL, Icarus |
| `flow_setup_slow` setup slack, slow corner (ns) | ≥ 0 | 0.1931 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_hold_slow` hold slack, slow corner (ns) | ≥ 0 | 0.175 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_setup_fast` setup slack, fast corner (ns) | ≥ 0 | 0.2841 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_hold_fast` hold slack, fast corner (ns) | ≥ 0 | 0.09 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_derate` derate the timing used (%) | ≥ 5 | 5 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_route` detailed-route violations | ≤ 0 | 0 | — | — | `flow` bench | routed logic |
| `flow_clock_gates` clock gates in the routed logic | ≥ 13 | 13 | — | — | `flow` bench | routed logic |
| `flow_gating_setup_slow` clock-gating setup slack, slow corner (ns) | ≥ 0 | 1.65 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_gating_hold_slow` clock-gating hold slack, slow corner (ns) | ≥ 0 | 0.9361 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_gating_setup_fast` clock-gating setup slack, fast corner (ns) | ≥ 0 | 3.408 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_gating_hold_fast` clock-gating hold slack, fast corner (ns) | ≥ 0 | 0.3499 | — | — | `flow` bench | routed logic, OpenSTA |
| `flow_*_slow`, `flow_*_fast` check_setup warnings, seven classes at slow and fast (14 rows) | 0 | 0 | — | — | `flow` bench | routed logic, OpenSTA |
| `logic_power` routed logic power (mW) | ≤ 24 | 12.25 | — | — | `flow` bench | routed logic, typical Liberty, 0.2 transitions a cycle |
| `whole_power_mw` (goal) loop and logic power (mW) | ≤ 24 | 22.35 | — | — | `power` plus `logic_power` | as the two rows |
| `monitor_duty` monitor's duty reading error, 20 samples (points) | ≤ 1 | 1.558 | 2.708 | 0.9 | `monitor` bench, the search replayed on each sample's detector and string | schematic, trips and kicks from the corner tables, unmet at tt and ss_hot |
| `chop_residual` detector's chop residual, 20 samples (points) | ≤ 0.4 | 1.441 | — | — | `monitor` bench, detector deck | schematic, unmet |

Three rows are unmet in this run: `monitor_duty`, `chop_residual` and `loop_oscillator`. Each stands in
`signoff/pending` with its reason, and sign-off prints it as open. Two stretch rows
missed, which gates nothing: `phase_skew` at tt and ss_hot (5.119 and 6.034 ps against 5) and the tool's
reading of the buffer, `buf_duty_tool`, at ss_hot (1.012 points against 1).

`jitter` and `jitter_ratios` hold at every corner with the modulator's error cancelled. The model bench
runs `rtl/mash2.sv` itself for 2^22 reference cycles from reset at 12.94, 13.33 and 13.67 and passes the
divider's phase error, less the DAC's fitted charge and folded by the pump's up/down ratio in the filter's
load, through the loop fitted at that corner, at both ends of the gain that calibration leaves, scaled by
the pump's mean current in that load. The low end of the gain, where the random estimate is largest, sets
the row at every corner. At the high end of the gain at tt the modulator's part reads 0.639 ps, and 5.79 ps
with cancellation off (Jitter and phase noise in the datasheet). The DAC is fitted from the charge its cell
adds to the pump's train in the filter's load, where its charge a step is 0.89 to 1.00 of the pump's step
(`qnc-loop-gain`). The modulator's part takes the DAC's gain from one pass of the pump's train, which a
second pass read 14 to 19 % lower at tt and ss_hot with the cell before the pump's replica branch
(`qnc-train-repeat`), so it is not a bound.

The monitor's row `monitor_duty` is judged over 20 samples at each corner by replaying the search exactly on
each sample's detector and string in transistors, with the comparator's trips and the code steps' kicks from
one run a corner. It reads within 0.90 points at ff_cold but 1.558 points at tt and 2.708 points at ss_hot,
because the detector's phase gates and input stage threshold the tap's own 30 to 60 ps edges before the
chop, so their mismatch reaches the reading (row `chop_residual`, see the Duty-cycle monitor note). The row
`loop_oscillator` repeats the ten-cycle transistor run on the fitted blocks from the same vtune, codes and
reference edges. At tt the fitted oscillator held at the transistor run's vtune runs about 6,640 ppm from
the transistor's, and the divider corrections differ by 494 % of the transistor's largest. The transistor
oscillator's varactor gates relax for tens of nanoseconds after any change of swing, and the fitted
oscillator has no such pole on its tuning input (Loop failure note). The row `step_overshoot` reads the model's
phase step: 27.14, 25.06 and 28.84 % past zero at tt, ss_hot and ff_cold against 33.6. `make step-cells` runs
the same step on the transistor bias, detector, pump and cancelling DAC outside CI and read 25.90, 24.54 and
26.83 % on fd219bc (row `step_overshoot_cells` of `benches/step/step_cells.toml`). The pump's trim holds a
replica branch that no pulse reaches, and the filter is chosen with the pump's and the DAC's loads on
cp_out, with which the `lpf3` bench reads 52.5, 52.7 and 50.4° of margin at the design gain (Loop response
in the datasheet). At half the planned pump code's current the model's step swings past the row at tt and
ff_cold (`step-gain-range`).

Two findings on the oscillator stand open beside the rows. The `vco` bench measures each point in 3.4 ns
runs, and scratch 150 ns transients of its own circuit settle 1.1 % lower at tt (band 6 at 0.57 V) and
1.8 % lower at ff_cold (band 7 at 0.30 V). On the settled figure `osc_high` at ff_cold keeps about 0.3 %
of margin, and the gain rows `kvco_min` and `kvco_spread` are not confirmed (`vco-bench-settling`). With
the bias block's own current on the tail, the oscillator's frequency rests on its tail gate, which sits
behind a filter of some 26 µs and keeps the level its start gives it: band 7 at 0.30 V at ff_cold runs at
4.0676 GHz from a small kick and at 4.1333 GHz from a start near full swing, 6 mV of tail gate apart
(`vco-two-states`). The model's fit starts near full swing, so in this run it reads band 7 up to
4.133 GHz at ff_cold, and its loop at ratio 13.67 there stays in band 7 and reads 1.305 ps. At the lower
level band 7 does not reach the 4.10 GHz of `osc_high` at ff_cold.

The goal `whole_power_mw` is met at 22.35 mW, the loop's 10.10 mW and the routed logic's 12.25 mW. The
ten-cycle run at tt holds the IP's top whole, so the loop's figure includes the monitor's string and
comparator and the cancelling DAC (about 0.33 mW). From its own simulated activity in LOCK the routed logic
draws 5.32 mW (`power_lock_mw` of the `flow` bench, no row). `doc/phase_noise_tt.png` shows the random part
of the jitter by source, `doc/tuning_tt.png` the tuning curves, and `doc/lock_tt.png` the lock from reset.
`make loop` and `make phase-noise` drew the lock and phase-noise plots at tt on commit fd219bc, and
`make tuning` the tuning curves on commit 354afbe, whose oscillator is the one of this run. The tuning
curves come from the `vco` bench, which reads above the settled oscillator (`vco-bench-settling`). The motive-spread datasheet carries every
figure, the pins, the registers and the open items.

The two drawn cells pass DRC in the kit's KLayout deck and LVS by Magic and netgen in their own
configurations. Their areas and wiring come from the same run:

| Cell | Area (µm²) | Wiring (fF) | Picture |
|---|---|---|---|
| `div2_cml` CML divide-by-two | 2396.1 | 122.4 | `doc/div2_cml_layout.png` |
| `clkbuf` core-clock buffer | 2641.2 | 131.3 | `doc/clkbuf_layout.png` |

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
logic from source, draws, extracts and merges the two layouts, and runs the project's own tests. It then
runs `signoff run` on the three configurations in `signoff/` at once, each with its log in `build/ci/`,
and prints the wall and CPU time of each stage and the CPU time of every bench at every corner, faults
included (`tests/costs.tcl`, from each run's own `cpu_s` line). A run whose cost cannot be read fails that
stage.

Other targets run single benches at tt, most of them a few minutes to a quarter of an hour of one core:

| Target | What it runs |
|---|---|
| `make transistor-loop` | the `loop` bench: the model's fits, ten reference cycles on transistors and on the fitted blocks, and the settling run |
| `make tuning` | the `vco` bench at 12 tune points a band and the tuning curves in `doc/tuning_tt.png` |
| `make layout` | the divider's and buffer's GDS, extraction and merged netlists in `build/layout` |
| `make layout-png` | the layout pictures `doc/div2_cml_layout.png` and `doc/clkbuf_layout.png` |
| `make phase-noise` | the `model` bench and the phase noise by source in `doc/phase_noise_tt.png` |
| `make monitor` | the `monitor` bench at tt without mismatch, the search replayed on the detector and string (about a quarter of a CPU-minute) |
| `make monitor-parts` | the comparator's trip deck and the code steps' kick deck once at tt, ss_hot and ff_cold, written into the committed tables `benches/monitor/parts/` (about 20 CPU-minutes, the corners at once, not in CI) |
| `make monitor-chain` | the whole monitor chain at ss_hot, straight and inverted, against the replay (about 30 CPU-minutes, not in CI) |
| `make step-cells` | the `step` bench's phase step on the transistor bias, detector, pump and cancelling DAC at tt, ss_hot and ff_cold, judged by the row `step_overshoot_cells` of `benches/step/step_cells.toml` (about 11 CPU-minutes a corner, the corners at once, not in CI) |
| `make corners` | the `vco`, `bias`, `duty` and `lock` benches once at each of ten corners outside sign-off, `JOBS` at once (about 60 core-minutes, not in CI) |
| `make filter` | the loop filter's search against the modulator's own sequence |
| `make unit` | the logic's and the measurement scripts' own tests, without sign-off |

## Tools

The project needs the machine's sign-off command, `signoff`. It judges every row of the specification on the
project's benches, and only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failed only on rows listed in `signoff/pending`.

The logic goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, with OpenROAD and OpenSTA) by
`flow/flow.tcl`. The layouts are drawn with KLayout's Python module (`$PYTHON_EXE`), and `signoff extract` gives their
extracted netlists. The benches and the model use ngspice 45 with the PDK's compiled PSP models, OpenVAF for the oscillator
model, Verilator for the co-simulated logic (through ngspice's `d_cosim`), Icarus Verilog for the logic's
testbench, Yosys for elaboration, Python 3 with NumPy for the window, the fits and the measurements, and Tcl
for the glue. The plots and their tests need matplotlib. `.ci/run` installs Debian's `python3-matplotlib` and
`python3-numpy` with its other packages, and takes them from PyPI only for a Python that still lacks them.
It also puts `/usr/local/bin` first on the path, because Debian's older Icarus Verilog and Verilator
packages in `/usr/bin` would otherwise shadow the machine image's own.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, the loop top `pll.spice` and the IP's analog top `sscg_analog.spice` |
| `models/` | the coil's pi model |
| `benches/` | ngspice testbenches of the blocks, the design window with its device benches in `benches/window/`, and the configuration of the corners outside sign-off in `benches/corners/` |
| `model/` | the block fits and their store, the behavioural loop, the noise budget, the model and loop benches |
| `layout/` | the KLayout scripts of the drawn cells, their drawing primitives, the finger merge and the picture script |
| `rtl/` | the logic, one module a file under `sscg_logic.sv` |
| `flow/` | the OpenROAD flow script of the logic, its constraints and its settings |
| `signoff/` | the sign-off configurations (the loop and the two drawn cells), their locked limits and the pending list |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the deliberate test bugs in `tests/faults/` |
| `doc/` | the design review, the datasheet, the run-time and corner notes, the design-failure notes and the plots |
