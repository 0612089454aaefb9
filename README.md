# Forwarded-clock PLL on SKY130

A type-II charge-pump PLL for the transmit side of a die-to-die link, designed at transistor level on SKY130 at 1.8 V. It multiplies a 75 MHz reference by N = 8, 10, 12, 14 or 16 to give a 600 to 1200 MHz forwarded clock, from a three-stage current-starved ring with eight switched-capacitor bands. Two things set it apart. The pump current is a mirrored eighth of the ring's tuning current, so the loop bandwidth and damping follow neither N, nor the band, nor where Vctrl sits in it. An on-chip frequency monitor counts the prescaled output, so that the chip calibrates its band at start-up and can test its own clock. A control logic in SystemVerilog brings the PLL up from reset release: it settles the bias, searches the band with Vctrl pinned to mid-rail, closes the loop and declares lock, and a watchdog clocked by the feedback divider flags a stopped reference.

```
 ref_in ─► refbuf ─► PFD ─UP/DN─► pump ─► Vctrl ─┬─► V-to-I ─┬─► ring (band[2:0]) ─┬─► outbuf ─► clk_out (0.5 pF)
                      ▲          (idle branch    │           │                      ├─► TSPC ÷2 ─► ÷4..8 ─► fb ─┐
                      │           held at Vctrl) filter      └─ I_ring/8 ─► pump    └─► TSPC ÷16 ─► mon ───┐    │
                      └──────────────────────────────────────────────────────────────────── fb ◄──────────┼────┘
 bias (beta multiplier, start-up, vmid) feeds the amplifiers                                 logic ◄──────┘
 logic (rtl/): sequencer, band search, monitor, lock detector, loss-of-lock watchdog on fb, registers
```

## Results

The table holds every row of the specification, the project's own rows and the rows of the four drawn cells (`ring_top`, `tspc2_top`, `prescaler_top`, `outbuf_edge`), on the extracted netlists of the ring, the divide-by-2, the monitor prescaler and the output buffer (drawn by the scripts in `layout/`, extracted by Magic with capacitance only) with the schematics of the other blocks and the estimated wires of the shared `tuning`, `ring_loads` and `oscillator` levels. `doc/results.py` generates it from the `spec/values.csv` files of the clean-clone run of `.ci/run` on 8 cores of revision 5823c43, which runs `signoff run` on `signoff/pll.toml` and on the four drawn cells' configurations. In that run the PLL's configuration ended SIGNOFF OPEN, with 42 of its 47 rows met at every corner and its four faults caught. The five rows left open are on the pending list: the two supply rows, measured on today's design, where the ring still runs from vdd, `vtoi_supply`, measured on the V-to-I for the rail and unmet at ss, and the duty-cycle monitor's two rows, whose benches come with that monitor. Every figure of the rows that revision 51c8a52 had was the same. The configurations of the ring, the divide-by-2, the prescaler and the output buffer ended SIGNOFF PASS, with no DRC violation and an LVS match for each. The logic's figures come from the `flow` bench (stock OpenROAD flow, timed at the slow and fast corners) and the `logic` bench, and stand in the tt column because those benches run once. The duty cycle spans the 20 mismatch samples at tt. `signoff/pending` also lists the rows of the pump and the phase detector's flip-flop, which are not drawn yet. The oscillator's regulator, its doubler and its reference are designed and judged alone (`reference_drift`, `regulator_rejection`, `regulator_phase_margin`, `regulator_start`, `device_overstress`), and so are the ring and the V-to-I for the regulated rail (`vtoi_supply`, and the `stage` bench outside CI), which the PLL does not use yet.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 261.731 | 200.991 | 359.146 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| range_high | ≥ 1200 | MHz | 1794.14 | 1416.64 | 2339.06 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| band_overlap | ≥ 10 | % | 51.8737 | 49.2922 | 57.8457 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz | 4.85639 | 4.80105 | 5.12575 | model | model fitted to the extracted cells and the schematics | met |
| peaking | ≤ 2 | dB | 1.15613 | 1.08773 | 1.30588 | model | model fitted to the extracted cells and the schematics | met |
| jitter | ≤ 12 | ps |  | 5.82665 |  | model | estimate from the extracted cells and the schematics | met |
| jitter_stretch | ≤ 9 | ps |  | 5.82665 |  | model | estimate from the extracted cells and the schematics | met (stretch) |
| lock_time | ≤ 16 | us | 8.75333 | 8.75333 | 8.75333 | model | model fitted to the extracted cells and the schematics | met |
| settling_formula | ≥ 0.5 and ≤ 2 |  | 1.42547 | 1.61586 | 1.34256 | model | model fitted to the extracted cells and the schematics | met |
| lock_typical | ≤ 300 | ps | 12.3296 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_corners | ≤ 300 | ps | 12.3296 | 26.2155 | 28.7269 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_settled | ≤ 50 | ps | 5.15156 | 18.4616 | 3.70885 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| loop_start | ≥ 1000 | ps | 1655.93 | 1681.14 | 1636.31 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| model_agreement | ≤ 20 | % | 2.80862 | 8.00503 | 4.07235 | loop | model and transistors with the extracted cells | met |
| ref_spur | ≤ -35 | dBc |  | -51.37 |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| power | ≤ 15 | mW | 10.3148 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| duty_cycle | ≥ 48 and ≤ 52 | % | 48.4623 to 51.7536 (20 samples) |  |  | duty | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, mismatch samples | met (stretch) |
| logic_checks | ≤ 0 |  | 0 |  |  | logic | model | met |
| calibration_fail_case | ≥ 1 |  | 1 |  |  | logic | model | met |
| monitor_count | ≤ 1 | counts | 0 |  |  | logic | model | met |
| loss_of_lock | ≤ 2 | us | 0.358277 |  |  | logic | model | met |
| reset_unknowns | ≤ 0 |  | 0 |  |  | logic | model | met |
| route_violations | ≤ 0 |  | 0 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_slow | ≥ 0 | ns | 0.2934 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_slow | ≥ 0 | ns | 0.168 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_fast | ≥ 0 | ns | 2.0354 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_fast | ≥ 0 | ns | 0.0883 |  |  | flow | routed logic, stock OpenROAD flow | met |
| flow_derate | ≥ 5 | % | 5 |  |  | flow | routed logic, stock OpenROAD flow | met |
| supply_pushing | ≤ 0.1 |  | 1.16291 | 0.870285 | 1.20989 | supply | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | missed |
| supply_tone | ≤ 10 | ps | 124.963 | 109.305 |  | supply_tone | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | missed |
| duty_monitor_error | ≤ 0.5 | % |  |  |  | dcm |  | not measured |
| duty_monitor_mismatch | ≤ 0.5 | % |  |  |  | dcm_mismatch |  | not measured |
| fb_divides_low | ≥ 1 |  | 1 | 1 | 1 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| fb_divides_high | ≥ 1 |  | 1 | 1 | 1 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| monitor_locked | ≥ 15 and ≤ 17 |  | 16 | 16 | 16 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| fit_current | ≤ 1 | % | 0.154504 | 0.113085 | 0.103703 | model | model fitted to the extracted cells and the schematics | met |
| divider_ratios | ≤ 0 |  | 0 | 0 | 0 | model | model fitted to the extracted cells and the schematics | met |
| temperature_low | ≥ 0.45 | V | 0.5871 |  |  | temperature | model | met |
| temperature_high | ≤ 1.35 | V | 1.1204 |  |  | temperature | model | met |
| temperature_no_search | ≤ 0 |  | 0 |  |  | temperature | model | met |
| temperature_sets_tt | ≤ 1 | % | 0.0185211 at -40 C; 0.030248 at 125 C |  |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ss_cold | ≤ 1 | % |  | 0.0302582 at -40 C |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ff_hot | ≤ 1 | % |  |  | 0.0191172 at 125 C | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| reference_drift | ≤ 2 | % | 0.355197 | 0.265978 | 0.478737 | reference | schematic bandgap | met |
| regulator_rejection | ≥ 30 | dB | 36.0063 | 34.5748 | 36.4067 | regulator | schematic regulator, doubler and bandgap | met |
| regulator_phase_margin | ≥ 45 | deg | 74.1303 | 73.0823 | 75.4273 | regulator | schematic regulator, doubler and bandgap | met |
| regulator_start | ≤ 2.67 | us | 1.57474 | 2.1436 | 0.935144 | regulator | schematic regulator, doubler and bandgap | met |
| device_overstress | ≤ 0 |  | 0 | 0 | 0 | regulator | schematic regulator, doubler and bandgap | met |
| vtoi_supply | ≤ 0.05 | %/% | 0.0403459 | 0.0643534 | 0.0451002 | vtoi | schematic V-to-I for the rail and bias | missed |
| ring_top | ≥ 1200 | MHz | 1784.38 | 1407.12 | 2329.63 | ring_alone | extracted ring | met |
| tspc2_top | ≥ 1800 | MHz | 3900 | 3000 | 4800 | tspc2_alone | extracted divide-by-2 | met |
| prescaler_top | ≥ 1800 | MHz | 3250 | 2600 | 4150 | prescaler_alone | extracted prescaler | met |
| outbuf_edge | ≤ 200 | ps | 90.513 | 108.377 | 75.2605 | outbuf_alone | extracted outbuf | met |

The `ring` bench runs the oscillator level (V-to-I, bias, ring and its loads) in every band at Vctrl = 0, 0.45, 0.9, 1.35 and 1.5 V, and in band 0 at 0.75 and 1.05 V for its Kv, and counts fb's divide at both ends. The `loop` bench runs the ring in every band at vmid, picks the band from those counts as the logic's search does, and measures that band over the Vctrl grid, so that it measures only what its band choice and the model comparison need. It then starts the whole transistor PLL at N = 16 in that band, with Vctrl 20 mV from lock and about 1.65 ns of phase error, runs it for 0.7 us, and compares the model's phase-error trajectory from the same preset with the transistors'. The `model` bench measures every block on the same corner's netlist, fits the parameter set, and runs the sampled loop model, the jitter estimate and the real-number model from reset release. The `logic` bench runs the RTL around the block models in Icarus, and the `temperature` bench holds lock in the model at every N while the ring and V-to-I tables ramp from one temperature extreme to the other. The `tempset` bench runs the ring in every band at 1.05 V at the temperature of each committed temperature set and compares it with the set, so that the temperature rows never judge an old circuit. The `duty` bench runs the extracted ring and output buffer at 1200 MHz with 20 fixed-seed mismatch samples at tt and prints the duty cycle at clk_out. Each drawn cell's configuration runs DRC, LVS and extraction and one bench on the cell alone (`ring_alone`, `tspc2_alone`, `prescaler_alone`, `outbuf_alone`). The `flow` bench takes the logic through the kit's stock OpenROAD flow and times the routed block at the slow and fast corners. The `supply` bench holds Vctrl at the N = 16 lock point and reads the ring at clk_out at 1.71, 1.80 and 1.89 V, and the `supply_tone` bench starts the transistor PLL in lock with a 10 mV, 10 MHz tone on vdd and fits the 10 MHz component of clk_out's edge-time error. The `reference` and `regulator` benches judge the oscillator regulator's bandgap and the regulator with its doubler alone, which the ring does not use yet: the `regulator` bench starts them from `en` with the reference clock, steps the load, stops the reference for 2 us, runs a second start at -40 C, takes the loop gain and the rejection with the doubler's averaged output, puts the ring's edge currents on the rail, and holds every device's largest terminal voltage to the limit of its type (`measure/stress.py`). In single runs at one corner beside other runs (revisions 2b455ad, 3931e5b and b0a6040), the `supply_tone` bench took about 200 s of CPU at tt and at ss, the `supply` bench about 45 s a corner and the `reference` bench about 2 s, and the `regulator` bench of revision 51c8a52 about 3 minutes of wall time a corner beside two others.

Further documents: `doc/datasheet.md` (pins, registers, start-up and self-test, blocks, layout, the logic's implementation, performance at every corner, crossings and the release status), `doc/design_review.rst` (the reviews of the plan, of the first loop, of the layout and of the logic's flow, and what covers each finding), and `doc/failures.md` (design failures met, and where the circuits moved the plan).

CI time of `.ci/run` on a clean clone, with CI=true and an empty HOME, on this project's machine of 22 December 2026 (8 cores). The runs of revisions 06aef57 and bb7f30c ran alone on the machine, and the later ones beside one other simulation on the other cores:

| Revision | Cores | Wall time of `make test` | CPU time of `make test` | PLL's spec check and faults | Verdicts |
|---|---|---|---|---|---|
| 5823c43 | 8 | 1136 s (19 minutes) | 109.1 core-minutes | 777 s and 318 s | PLL SIGNOFF OPEN (42 of 47 rows met, the two supply rows and `vtoi_supply` measured and unmet and the duty-cycle monitor's two rows not built, all five pending; 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS; alone on the machine of 23 December 2026 |
| d395452 | 8 | 1222 s (20 minutes) | 124.2 core-minutes | 881 s and 296 s | the same verdicts, and the same `values.csv` as 51c8a52 |
| 51c8a52 | 8 | 1477 s (25 minutes) | 150.6 core-minutes | 1127 s and 292 s | PLL SIGNOFF OPEN (42 of 46 rows met, the two supply rows measured and unmet and the duty-cycle monitor's two rows not built, all four pending; 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| fbfd1c3 | 8 | 1068 s (18 minutes) | 110.0 core-minutes | 811 s and 217 s | PLL SIGNOFF OPEN (40 of 44 rows met, the two supply rows measured and unmet and the duty-cycle monitor's two rows not built, all four pending; 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| d1005db | 2 (`taskset -c 0,1`) | 3041 s (51 minutes) | 99.4 core-minutes | 2673 s and 317 s | the same verdicts and figures |
| a6ccd5c | 8 | 988 s (16 minutes) | 97.8 core-minutes | 729 s and 219 s | the same verdicts and figures |
| 06aef57 | 8 | 910 s (15 minutes) | 78.4 core-minutes | 650 s and 230 s | before the supply benches, the reference and the regulator: PLL SIGNOFF OPEN (37 of 41 rows met, the four others not built yet and pending, 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| bb7f30c | 2 (`taskset -c 0,1`) | 2299 s (38 minutes) | 74.8 core-minutes | 1996 s and 271 s | the same verdicts and figures as 06aef57 |

Revision 5823c43 adds the `vtoi` bench, about 4 s of CPU a corner, and its run took 15.1 core-minutes less than that of d395452, which lies within the spread of runs on this machine, so no cut was made for it. The runs of revisions 51c8a52 (the boosted regulator, its doubler, the longer BIAS phase and the regulator bench with its stress measurement) and d395452 (documents and a label of the results generator after it) were made on this project's machine of 23 December 2026. The first overlapped three single regulator runs on other cores for its first minutes, and the second ran alone, 14.2 core-minutes over fbfd1c3's. The regulator bench's own share was not measured apart, and no two-core run of these revisions was made. The tables below come from the earlier run of fbfd1c3. Of what runs, revision 06aef57 differs from bb7f30c only in the flow bench's power report, d1005db from a6ccd5c only in documents, and fbfd1c3 from them in the regulator bench's last transient with the oscillator on vreg. The earlier runs were made on a machine about 2.7 times slower for the same benches (revision e277e7c took 2416 s and 214.7 core-minutes on 8 cores there). Their times and the cuts that they led to are in the design failures. The longest runs of the PLL's spec check at each corner, in the 8-core run of revision fbfd1c3, whose long runs share eight slots:

| Corner | Longest runs (minutes of wall time) |
|---|---|
| tt | `loop` 9.2, `ring` 9.1, `model` 6.9, `supply_tone` 3.6 (started at 9.4 minutes) |
| ss | `ring` 10.7, `loop` 8.8, `model` 7.9, `supply_tone` 3.3 |
| ff | `ring` 11.1, `model` 7.7, `loop` 5.8 (started at 6.9 minutes, once the tt model run freed a slot), `regulator` 2.4 |
| once | `flow` 4.2 (started at 8.9 minutes), `duty` 1.3 for its 20 samples, `temperature` 0.9, `logic` 0.5, `tempset` 0.3 to 0.6 a temperature, `supply` 0.5 to 0.6 a corner, `reference` under 0.1 |

The spec check ends with the regulator bench at ff (13.5 minutes), the flow (13.1), the tone bench at tt (13.0) and the loop bench at ff (12.7), and the faults' 3.5 minutes are the filter fault's model run at ss. On two cores the spec check took 44.6 minutes and the faults 5.3, and the drawn cells' configurations ended within 12 minutes beside it.

## Use

| Command | What it does |
|---|---|
| `make` | runs the `loop`, `model`, `flow`, `ring`, `logic`, `temperature`, `tempset`, `duty`, `supply`, `supply_tone`, `reference` and `regulator` benches at tt in one `signoff sim` call on every core (`JOBS=N` sets the count), writes the tt results table whenever the benches ran, with each missed row marked as missed, and then ends with the status of `signoff sim`, which is 0 when every row judged at tt holds and 1 when one misses; make reports the latter as `Error 1` and exits with status 2. Today it does, since the two supply rows are measured and missed (they are on the pending list, which only `make test` judges). A fresh clone of revision 6a9f0f1 (the circuits and benches of 5823c43) ran it in 491 s of wall time on 8 cores with an empty HOME, making `.venv` included, and exited with status 2 after writing the table |
| `make layout` | writes the GDS of the drawn cells (`ring`, `tspc2`, `prescaler`, `outbuf`, and `ring_rail`, the ring for the regulated rail, which the PLL does not use yet) into `build/layout/` from their scripts in `layout/` |
| `make test` | draws the cells, runs the unit tests of the measurement scripts and models, then `signoff run` on every configuration in `signoff/` (`pll.toml` for the PLL beside the drawn cells' configurations, which run one after another, each with the cores that `nproc` gives the job), and fails on SIGNOFF FAIL or ERROR |
| `make fit` | regenerates the committed parameter sets in `model/params/` from model-bench runs at tt, ss and ff and at -40 and 125 C; run it after any circuit change, because the `fit_current` row and the temperature-set rows fail on a stale set, and make the stale-set fault's patch again from the new 125 C set |
| `make crossings` | runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI, on every core (`JOBS=N`), in 40 minutes with 3 jobs on 3 cores of the earlier, slower machine beside other runs |
| `make stage` | runs the `stage` bench outside CI at tt, ss and ff, first on the schematic (`crossings/stage.toml`: the ring and V-to-I for the regulated rail against the criteria that the stage must meet before it is drawn, band ends at -40 and 125 C, drift, band overlap, duty cycle before trim), then on the extracted `ring_rail` (`crossings/stage_drawn.toml`: the band plan with 10 % to spare), about 10 minutes of one core a corner and run; it ends with status 2 while a criterion misses |
| `make headroom` | runs the `headroom` bench outside CI at ss and -40 C and at tt: the spare voltage of each stack of the V-to-I and the ring on a rail of 1.30 to 1.71 V |
| `make plots` | draws the plots in `doc/` and prints the jitter by source from the run folders of the last `signoff run` (or of `RUN=...`), and draws each layout |
| `make distclean` | removes `build/` and `.venv/` |

Every target makes `.venv` from `requirements.txt` on first use, with the system's `python3 -m venv` and pip, and runs its Python from there. CI runs `.ci/run`, which installs the system packages, calls `make test`, and prints the wall time, the CPU time of `make test` and the pending list.

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys with `read_slang`, GNU Make, Python 3 with numpy, scipy, matplotlib, pytest and klayout at the versions pinned in `requirements.txt` (installed by the Makefile into `.venv`, klayout for the layout scripts and their plots), Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the `flow` bench, which `.ci/run` checks for, since neither has a Debian package), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. `signoff run` judges every row of the specification at the tt, ss and ff corners and ends with a verdict line. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every row that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits on sky130_fd_pr devices; `pfd`, `divider` and `pll` are the parents |
| `layout/` | the klayout.db scripts that draw the ring, the divide-by-2, the monitor prescaler, the output buffer and the ring for the regulated rail |
| `rtl/` | the control logic in synthesisable SystemVerilog, one module a file, with the top `pll_ctrl` |
| `flow/` | the script, configuration and constraints that take `rtl/` through the stock OpenROAD flow and time it at each corner |
| `model/` | real-number SystemVerilog models of the analog blocks, the parameter reader and the fit, the sampled loop model (`loop.py`), the jitter estimate (`noise.py`) and the committed parameter sets |
| `benches/` | ngspice decks, the model and loop bench script (`pll_model.py`), the logic and temperature benches and their testbenches; `benches/behavioural/` holds the behavioural loop that was closed first |
| `measure/` | measurement scripts (frequency, phase error, spur, power, band overlap, delays, settling, fit drift, duty cycle, edge times, the dividers' top frequency, the flow's reports) |
| `tests/` | unit tests of the measurement scripts, models and bench scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the PLL and each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners and that of the stage bench, run outside CI |
| `doc/` | datasheet, design review, design failures, plots and their generators |
