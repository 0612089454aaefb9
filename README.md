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

The table holds every row of the specification, the project's own rows and the rows of the four drawn cells (`ring_top`, `tspc2_top`, `prescaler_top`, `outbuf_edge`), on the extracted netlists of the ring, the divide-by-2, the monitor prescaler and the output buffer (drawn by the scripts in `layout/`, extracted by Magic with capacitance only) with the schematics of the other blocks and the estimated wires of the shared `tuning`, `ring_loads` and `oscillator` levels. `doc/results.py` generates it from the `spec/values.csv` files of the clean-clone run of `.ci/run` on 8 cores of revision b3e0c26, which runs `signoff run` on `signoff/pll.toml` and on the four drawn cells' configurations; the two-core clean-clone run of revision 2a2d00a gave the same figures. In that run the PLL's configuration ended SIGNOFF OPEN, with 37 of its 39 rows met at every corner, the two supply rows open on the pending list and its four faults caught (in the 8-core run of revision b3e0c26 the stale-set fault's patch did not apply, see the CI times below). The configurations of the ring, the divide-by-2, the prescaler and the output buffer ended SIGNOFF PASS, with no DRC violation and an LVS match for each. The logic's figures come from the `flow` bench (stock OpenROAD flow, timed at the slow and fast corners) and the `logic` bench, and stand in the tt column because those benches run once. The duty cycle spans the 20 mismatch samples at tt. `signoff/pending` lists the two supply rows, whose benches come with the oscillator's regulator, and the rows of the pump and the phase detector's flip-flop, which are not drawn yet.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 261.731 | 200.991 | 359.146 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| range_high | ≥ 1200 | MHz | 1794.14 | 1416.64 | 2339.06 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| band_overlap | ≥ 10 | % | 51.8737 | 49.2922 | 57.8457 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz | 4.85639 | 4.80105 | 5.12575 | model | model fitted to the extracted cells and the schematics | met |
| peaking | ≤ 2 | dB | 1.15613 | 1.08773 | 1.30588 | model | model fitted to the extracted cells and the schematics | met |
| jitter | ≤ 12 | ps |  | 5.83916 |  | model | estimate from the extracted cells and the schematics | met |
| jitter_stretch | ≤ 9 | ps |  | 5.83916 |  | model | estimate from the extracted cells and the schematics | met (stretch) |
| lock_time | ≤ 16 | us | 8.22 | 8.22 | 8.22 | model | model fitted to the extracted cells and the schematics | met |
| settling_formula | ≥ 0.5 and ≤ 2 |  | 1.42547 | 1.61608 | 1.34255 | model | model fitted to the extracted cells and the schematics | met |
| lock_typical | ≤ 300 | ps | 12.3296 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_corners | ≤ 300 | ps | 12.3296 | 26.2155 | 28.7269 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_settled | ≤ 50 | ps | 5.15156 | 18.4616 | 3.70885 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| loop_start | ≥ 1000 | ps | 1655.93 | 1681.14 | 1636.31 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| model_agreement | ≤ 20 | % | 2.80862 | 8.00503 | 4.07235 | loop | model and transistors with the extracted cells | met |
| ref_spur | ≤ -35 | dBc |  | -51.37 |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| power | ≤ 15 | mW | 10.3148 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| duty_cycle | ≥ 48 and ≤ 52 | % | 48.4755 to 51.7693 (20 samples) |  |  | duty | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, mismatch samples | met (stretch) |
| logic_checks | ≤ 0 |  | 0 |  |  | logic | model | met |
| calibration_fail_case | ≥ 1 |  | 1 |  |  | logic | model | met |
| monitor_count | ≤ 1 | counts | 0 |  |  | logic | model | met |
| loss_of_lock | ≤ 2 | us | 0.380644 |  |  | logic | model | met |
| reset_unknowns | ≤ 0 |  | 0 |  |  | logic | model | met |
| route_violations | ≤ 0 |  | 0 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_slow | ≥ 0 | ns | 0.3619 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_slow | ≥ 0 | ns | 0.0753 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_fast | ≥ 0 | ns | 2.0423 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_fast | ≥ 0 | ns | 0.0807 |  |  | flow | routed logic, stock OpenROAD flow | met |
| flow_derate | ≥ 5 | % | 5 |  |  | flow | routed logic, stock OpenROAD flow | met |
| supply_pushing | ≤ 0.1 |  |  |  |  | supply |  | not measured |
| supply_tone | ≤ 10 | ps |  |  |  | supply_tone |  | not measured |
| fb_divides_low | ≥ 1 |  | 1 | 1 | 1 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| fb_divides_high | ≥ 1 |  | 1 | 1 | 1 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| monitor_locked | ≥ 15 and ≤ 17 |  | 16 | 16 | 16 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| fit_current | ≤ 1 | % | 0.154504 | 0.113085 | 0.103703 | model | model fitted to the extracted cells and the schematics | met |
| divider_ratios | ≤ 0 |  | 0 | 0 | 0 | model | model fitted to the extracted cells and the schematics | met |
| temperature_low | ≥ 0.45 | V | 0.5871 |  |  | temperature | model | met |
| temperature_high | ≤ 1.35 | V | 1.1199 |  |  | temperature | model | met |
| temperature_no_search | ≤ 0 |  | 0 |  |  | temperature | model | met |
| temperature_sets_tt | ≤ 1 | % | 0.0185211 at -40 C; 0.030248 at 125 C |  |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ss_cold | ≤ 1 | % |  | 0.0302582 at -40 C |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ff_hot | ≤ 1 | % |  |  | 0.0191172 at 125 C | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| ring_top | ≥ 1200 | MHz | 1784.38 | 1407.12 | 2329.63 | ring_alone | extracted ring | met |
| tspc2_top | ≥ 1800 | MHz | 3900 | 3000 | 4800 | tspc2_alone | extracted divide-by-2 | met |
| prescaler_top | ≥ 1800 | MHz | 3250 | 2600 | 4150 | prescaler_alone | extracted prescaler | met |
| outbuf_edge | ≤ 200 | ps | 90.513 | 108.377 | 75.2605 | outbuf_alone | extracted outbuf | met |

The `loop` bench runs the ring in every band at vmid, picks the band from those counts as the logic's search does, and measures that band over the Vctrl grid, so that it measures only what its band choice and the model comparison need. It then starts the whole transistor PLL at N = 16 in that band, with Vctrl 20 mV from lock and about 1.65 ns of phase error, runs it for 0.7 us, and compares the model's phase-error trajectory from the same preset with the transistors'. The `model` bench measures every block on the same corner's netlist, fits the parameter set, and runs the sampled loop model, the jitter estimate and the real-number model from reset release. The `logic` bench runs the RTL around the block models in Icarus, and the `temperature` bench holds lock in the model at every N while the ring and V-to-I tables ramp from one temperature extreme to the other. The `tempset` bench runs the ring in every band at 1.05 V at the temperature of each committed temperature set and compares it with the set, so that the temperature rows never judge an old circuit. The `duty` bench runs the extracted ring and output buffer at 1200 MHz with 20 fixed-seed mismatch samples at tt and prints the duty cycle at clk_out. Each drawn cell's configuration runs DRC, LVS and extraction and one bench on the cell alone (`ring_alone`, `tspc2_alone`, `prescaler_alone`, `outbuf_alone`). The `flow` bench takes the logic through the kit's stock OpenROAD flow and times the routed block at the slow and fast corners.

Further documents: `doc/datasheet.md` (pins, registers, start-up and self-test, blocks, layout, the logic's implementation, performance at every corner, crossings and the release status), `doc/design_review.rst` (the reviews of the plan, of the first loop, of the layout and of the logic's flow, and what covers each finding), and `doc/failures.md` (design failures met, and where the circuits moved the plan).

CI time of `.ci/run` on a clean clone, with CI=true and an empty HOME, on this project's current machine, whose cores take about 2.3 times as long for the same simulation as those of the machine of the earlier runs, and whose speed moved by about a factor of two during the day of the runs of revision 1d2f01b (the ring bench at tt took 15 minutes of wall time at 15:20, one of about seven runs on six cores, and 30 minutes in the 8-core CI run at 17:50). The runs of revisions b3e0c26 and 2a2d00a were made one after the other on a quiet machine, with no other run beside them:

| Revision | Cores | Wall time of `make test` | CPU time of `make test` | Verdicts |
|---|---|---|---|---|
| 2a2d00a | 2 (`taskset -c 0,1`) | 7064 s (118 minutes; 1:57:45 for the whole `.ci/run`) | 229.2 core-minutes | PLL SIGNOFF OPEN (the supply rows pending, 37 of 39 rows met, 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| b3e0c26 | 8 | 3030 s (51 minutes) | 280.3 core-minutes | PLL SIGNOFF FAIL on its faults check alone: the stale-set fault's patch no longer applied to the refitted 125 C set (fixed in 2a2d00a, which changes only that patch and a comment); its spec check met 37 of 39 rows (the supply rows pending) and 3 of its 4 faults were caught; ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| 1d2f01b | 8 | 4432 s (74 minutes) | 378.0 core-minutes | PLL SIGNOFF OPEN (the supply rows pending, 37 of 39 rows met, 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| 1d2f01b | 2 (`taskset -c 0,1`) | not measured: the run alone on cores 0 and 1 was stopped after 48 minutes, since it could not end within the session | | |
| c16520d | 8 | 3866 s (64 minutes) | 342.4 core-minutes | the same verdicts |
| 684a4b2 | 8 | 4904 s (82 minutes) | 432.6 core-minutes | the same verdicts |
| a04bbde (earlier machine, ring alone drawn) | 8 | 2792 s (47 minutes) | 219.7 core-minutes | SIGNOFF PASS on both configurations |
| a04bbde (earlier machine, ring alone drawn) | 2 (`taskset -c 0,1`) | 6192 s (103 minutes) | 191.2 core-minutes | SIGNOFF PASS on both configurations |

Revision b3e0c26 cuts the benches' time steps and runs, with every row and check in place: the model and loop benches take 35 points a ring cycle instead of 50 (25 moved the transistor loop's figures too far, see `doc/failures.md`), the ring bench 35 in its mid runs and 20 in its end runs, which only count edges; the filter fault is caught by the jitter row at ss, so that it runs the model bench once instead of three times; and the drawn cells' configurations run one after another beside the PLL's, each with the cores that the job is given (`nproc`), so that on two cores a cell bench does not share them with nine other runs. Alone at tt on a quiet machine a bench takes, in seconds of CPU: loop 977, ring 893, model 952, flow 955, temperature 722, duty 607 (20 samples), prescaler_alone 309, tempset 215 (four temperatures), logic 147, tspc2_alone 95 and outbuf_alone 87 (the loop and ring with the steps of revision b3e0c26, each on cores of its own but beside other runs, the others as in revision ceec57f, the model at 50 points a cycle, `signoff sim ... --corner tt` under `/usr/bin/time`; at 35 points the model bench's block measurements took 385 s of CPU at tt in the two-core run, against 615 s alone at 50). The two-core run of revision 2a2d00a ended within CI's limit of 120 minutes by 2 minutes, which leaves no margin for a slower machine, and it took well over 90 minutes, so the two-core time stays open and the next cuts are listed in `doc/failures.md`. On two cores the PLL's spec check took 100.2 minutes and its faults 16.5, and the drawn cells' configurations ended within 40 minutes beside it. Its rows' figures equal those of the 8-core run of revision b3e0c26 (the two `spec/values.csv` files are identical). In the 8-core run the PLL's spec check took 41.5 minutes and its faults 8.1, beside the drawn cells' configurations, which ended within 19 minutes. The spec check's nine long runs share eight slots, and its critical path at each corner is:

| Corner | Longest runs (minutes of wall time, 8 cores, revision b3e0c26) |
|---|---|
| tt | `ring` 26.1, `loop` 25.1, `model` 17.3 |
| ss | `ring` 30.7, `loop` 23.1, `model` 19.8 |
| ff | `ring` 32.2, `model` 20.0, `loop` 19.1 (started at 17.3 minutes, once the tt model run freed a slot) |
| once | `flow` 12.4 (started at 25.1 minutes, behind the 20 duty samples), `temperature` 7.2 (30 holds, two at a time), `logic` 2.9, `tempset` 0.8 to 1.5 a temperature |

The check ends with the flow (37.5 minutes) and the loop bench at ff (36.4). The faults' 8.1 minutes are the filter fault's model run at ss.

## Use

| Command | What it does |
|---|---|
| `make` | runs the `loop`, `model`, `flow`, `ring`, `logic`, `temperature`, `tempset` and `duty` benches at tt in one `signoff sim` call on every core (`JOBS=N` sets the count), then writes the tt results table |
| `make layout` | writes the GDS of the drawn cells (`ring`, `tspc2`, `prescaler`, `outbuf`) into `build/layout/` from their scripts in `layout/` |
| `make test` | draws the cells, runs the unit tests of the measurement scripts and models, then `signoff run` on every configuration in `signoff/` (`pll.toml` for the PLL beside the drawn cells' configurations, which run one after another, each with the cores that `nproc` gives the job), and fails on SIGNOFF FAIL or ERROR |
| `make fit` | regenerates the committed parameter sets in `model/params/` from model-bench runs at tt, ss and ff and at -40 and 125 C; run it after any circuit change, because the `fit_current` row and the temperature-set rows fail on a stale set, and make the stale-set fault's patch again from the new 125 C set |
| `make crossings` | runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI, on every core (`JOBS=N`); on this machine 40 minutes with 3 jobs on 3 cores beside other runs |
| `make plots` | draws the plots in `doc/` and prints the jitter by source from the run folders of the last `signoff run` (or of `RUN=...`), and draws each layout |
| `make distclean` | removes `build/` and `.venv/` |

Every target makes `.venv` from `requirements.txt` on first use, with the system's `python3 -m venv` and pip, and runs its Python from there. CI runs `.ci/run`, which installs the system packages, calls `make test`, and prints the wall time, the CPU time of `make test` and the pending list.

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys with `read_slang`, GNU Make, Python 3 with numpy, scipy, matplotlib, pytest and klayout at the versions pinned in `requirements.txt` (installed by the Makefile into `.venv`, klayout for the layout scripts and their plots), Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the `flow` bench, which `.ci/run` checks for, since neither has a Debian package), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. `signoff run` judges every row of the specification at the tt, ss and ff corners and ends with a verdict line. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every row that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits on sky130_fd_pr devices; `pfd`, `divider` and `pll` are the parents |
| `layout/` | the klayout.db scripts that draw the ring, the divide-by-2, the monitor prescaler and the output buffer |
| `rtl/` | the control logic in synthesisable SystemVerilog, one module a file, with the top `pll_ctrl` |
| `flow/` | the script, configuration and constraints that take `rtl/` through the stock OpenROAD flow and time it at each corner |
| `model/` | real-number SystemVerilog models of the analog blocks, the parameter reader and the fit, the sampled loop model (`loop.py`), the jitter estimate (`noise.py`) and the committed parameter sets |
| `benches/` | ngspice decks, the model and loop bench script (`pll_model.py`), the logic and temperature benches and their testbenches; `benches/behavioural/` holds the behavioural loop that was closed first |
| `measure/` | measurement scripts (frequency, phase error, spur, power, band overlap, delays, settling, fit drift, duty cycle, edge times, the dividers' top frequency, the flow's reports) |
| `tests/` | unit tests of the measurement scripts, models and bench scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the PLL and each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `doc/` | datasheet, design review, design failures, plots and their generators |
