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

The table holds every row of the specification, the project's own rows and the rows of the four drawn cells (`ring_top`, `tspc2_top`, `prescaler_top`, `outbuf_edge`), on the extracted netlists of the ring, the divide-by-2, the monitor prescaler and the output buffer (drawn by the scripts in `layout/`, extracted by Magic with capacitance only) with the schematics of the other blocks and the estimated wires of the shared `tuning`, `ring_loads` and `oscillator` levels. `doc/results.py` generates it from the `spec/values.csv` files of the clean-clone run of `.ci/run` on 8 cores of revision 1d2f01b, which runs `signoff run` on `signoff/pll.toml` and on the four drawn cells' configurations. The PLL's configuration ended SIGNOFF OPEN, with 37 of its 39 rows met at every corner, the two supply rows open on the pending list and its four faults caught. The configurations of the ring, the divide-by-2, the prescaler and the output buffer ended SIGNOFF PASS, with no DRC violation and an LVS match for each. The logic's figures come from the `flow` bench (stock OpenROAD flow, timed at the slow and fast corners) and the `logic` bench, and stand in the tt column because those benches run once. The duty cycle spans the 20 mismatch samples at tt. `signoff/pending` lists the two supply rows, whose benches come with the oscillator's regulator, and the rows of the pump and the phase detector's flip-flop, which are not drawn yet.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 261.976 | 201.184 | 359.464 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| range_high | ≥ 1200 | MHz | 1795.66 | 1417.89 | 2341.18 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| band_overlap | ≥ 10 | % | 51.8979 | 49.3035 | 57.8669 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz | 4.85961 | 4.80176 | 5.12861 | model | model fitted to the extracted cells and the schematics | met |
| peaking | ≤ 2 | dB | 1.1551 | 1.0867 | 1.30457 | model | model fitted to the extracted cells and the schematics | met |
| jitter | ≤ 12 | ps |  | 5.8537 |  | model | estimate from the extracted cells and the schematics | met |
| jitter_stretch | ≤ 9 | ps |  | 5.8537 |  | model | estimate from the extracted cells and the schematics | met (stretch) |
| lock_time | ≤ 16 | us | 8.22 | 8.22 | 8.22 | model | model fitted to the extracted cells and the schematics | met |
| settling_formula | ≥ 0.5 and ≤ 2 |  | 1.43015 | 1.62795 | 1.35269 | model | model fitted to the extracted cells and the schematics | met |
| lock_typical | ≤ 300 | ps | 12.1609 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_corners | ≤ 300 | ps | 12.1609 | 26.3972 | 25.7012 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| lock_settled | ≤ 50 | ps | 5.79441 | 17.5901 | 2.8614 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| loop_start | ≥ 1000 | ps | 1656.31 | 1680.94 | 1637.01 | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| model_agreement | ≤ 20 | % | 2.63339 | 7.92853 | 4.20656 | loop | model and transistors with the extracted cells | met |
| ref_spur | ≤ -35 | dBc |  | -51.2039 |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| power | ≤ 15 | mW | 10.3029 |  |  | loop | extracted ring, divide-by-2, prescaler and outbuf, other blocks' schematics | met |
| duty_cycle | ≥ 48 and ≤ 52 | % | 48.4755 to 51.7693 (20 samples) |  |  | duty | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, mismatch samples | met (stretch) |
| logic_checks | ≤ 0 |  | 0 |  |  | logic | model | met |
| calibration_fail_case | ≥ 1 |  | 1 |  |  | logic | model | met |
| monitor_count | ≤ 1 | counts | 0 |  |  | logic | model | met |
| loss_of_lock | ≤ 2 | us | 0.380547 |  |  | logic | model | met |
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
| fit_current | ≤ 1 | % | 0.028155 | 0.0259371 | 0.0275943 | model | model fitted to the extracted cells and the schematics | met |
| divider_ratios | ≤ 0 |  | 0 | 0 | 0 | model | model fitted to the extracted cells and the schematics | met |
| temperature_low | ≥ 0.45 | V | 0.5857 |  |  | temperature | model | met |
| temperature_high | ≤ 1.35 | V | 1.1175 |  |  | temperature | model | met |
| temperature_no_search | ≤ 0 |  | 0 |  |  | temperature | model | met |
| temperature_sets_tt | ≤ 1 | % | 0.0184791 at -40 C; 0.00372494 at 125 C |  |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ss_cold | ≤ 1 | % |  | 0.00791276 at -40 C |  | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| temperature_set_ff_hot | ≤ 1 | % |  |  | 0.00158225 at 125 C | tempset | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias, against the committed set | met |
| ring_top | ≥ 1200 | MHz | 1784.38 | 1407.12 | 2329.63 | ring_alone | extracted ring | met |
| tspc2_top | ≥ 1800 | MHz | 3900 | 3000 | 4800 | tspc2_alone | extracted divide-by-2 | met |
| prescaler_top | ≥ 1800 | MHz | 3250 | 2600 | 4150 | prescaler_alone | extracted prescaler | met |
| outbuf_edge | ≤ 200 | ps | 90.513 | 108.377 | 75.2605 | outbuf_alone | extracted outbuf | met |

The `loop` bench runs the ring in every band at vmid, picks the band from those counts as the logic's search does, and measures that band over the Vctrl grid, so that it measures only what its band choice and the model comparison need. It then starts the whole transistor PLL at N = 16 in that band, with Vctrl 20 mV from lock and about 1.65 ns of phase error, runs it for 0.7 us, and compares the model's phase-error trajectory from the same preset with the transistors'. The `model` bench measures every block on the same corner's netlist, fits the parameter set, and runs the sampled loop model, the jitter estimate and the real-number model from reset release. The `logic` bench runs the RTL around the block models in Icarus, and the `temperature` bench holds lock in the model at every N while the ring and V-to-I tables ramp from one temperature extreme to the other. The `tempset` bench runs the ring in every band at 1.05 V at the temperature of each committed temperature set and compares it with the set, so that the temperature rows never judge an old circuit. The `duty` bench runs the extracted ring and output buffer at 1200 MHz with 20 fixed-seed mismatch samples at tt and prints the duty cycle at clk_out. Each drawn cell's configuration runs DRC, LVS and extraction and one bench on the cell alone (`ring_alone`, `tspc2_alone`, `prescaler_alone`, `outbuf_alone`). The `flow` bench takes the logic through the kit's stock OpenROAD flow and times the routed block at the slow and fast corners.

Further documents: `doc/datasheet.md` (pins, registers, start-up and self-test, blocks, layout, the logic's implementation, performance at every corner, crossings and the release status), `doc/design_review.rst` (the reviews of the plan, of the first loop, of the layout and of the logic's flow, and what covers each finding), and `doc/failures.md` (design failures met, and where the circuits moved the plan).

CI time of `.ci/run` on a clean clone, with CI=true and an empty HOME, on this project's current machine, whose cores take about 2.3 times as long for the same simulation as those of the machine of the earlier runs, and whose speed moved by about a factor of two during the day of the runs of revision 1d2f01b (the ring bench at tt took 15 minutes of wall time at 15:20, one of about seven runs on six cores, and 30 minutes in the 8-core CI run at 17:50):

| Revision | Cores | Wall time of `make test` | CPU time of `make test` | Verdicts |
|---|---|---|---|---|
| 1d2f01b | 8 | 4432 s (74 minutes) | 378.0 core-minutes | PLL SIGNOFF OPEN (the supply rows pending, 37 of 39 rows met, 4 of 4 faults caught); ring, divide-by-2, prescaler and output buffer SIGNOFF PASS |
| 1d2f01b | 2 (`taskset -c 0,1`) | not measured: the run alone on cores 0 and 1 was stopped after 48 minutes, when the ring benches at tt and ss had 40 of their 56 runs each, since it could not end within the session. The 378.0 core-minutes of the 8-core run would need at least 189 minutes on two of that evening's cores, over CI's limit of 120 | | |
| c16520d | 8 | 3866 s (64 minutes) | 342.4 core-minutes | the same verdicts |
| 684a4b2 | 8 | 4904 s (82 minutes) | 432.6 core-minutes | the same verdicts |
| a04bbde (earlier machine, ring alone drawn) | 8 | 2792 s (47 minutes) | 219.7 core-minutes | SIGNOFF PASS on both configurations |
| a04bbde (earlier machine, ring alone drawn) | 2 (`taskset -c 0,1`) | 6192 s (103 minutes) | 191.2 core-minutes | SIGNOFF PASS on both configurations |

Revision 1d2f01b cuts the benches' work without touching a row or a check (a 10 Gohm node shunt that ends each operating point's gmin stepping in a few hundred iterations instead of about 1400, ring windows sized from each band's own points, a 10 us temperature ramp and a 0.7 us transistor loop), but its 8-core run on the slower machine of that evening took longer than the run of revision c16520d, so the wall times of the two do not measure the cut. The two-core time of this revision is not measured and stays open: three earlier two-core runs shared their cores with simulations of stopped runs, and the last was stopped (see `doc/failures.md`). In the 8-core run the PLL's spec check took 47 minutes and its faults 25, beside the drawn cells' configurations. The spec check's nine long runs share eight slots, and its critical path at each corner is:

| Corner | Longest runs (minutes of wall time, 8 cores, revision 1d2f01b) |
|---|---|
| tt | `loop` 31.3, `ring` 30.2, `model` 21.9 |
| ss | `ring` 36.7, `loop` 31.0, `model` 23.7 |
| ff | `ring` 36.2, `model` 24.4, `loop` 22.1 (started at 21.9 minutes, once the tt model run freed a slot) |
| once | `flow` 14.1 (started at 30.2 minutes, behind the 20 duty samples), `temperature` 6.9 (30 holds, two at a time), `logic` 3.0, `tempset` 0.9 to 1.4 a temperature |

The check ends with the flow (44.3 minutes) and the loop bench at ff (44.0). The faults' 25 minutes are the filter fault's three model runs, each of which repeats the model bench at its corner.

## Use

| Command | What it does |
|---|---|
| `make` | runs the `loop`, `model`, `flow`, `ring`, `logic`, `temperature`, `tempset` and `duty` benches at tt in one `signoff sim` call on every core (`JOBS=N` sets the count), then writes the tt results table |
| `make layout` | writes the GDS of the drawn cells (`ring`, `tspc2`, `prescaler`, `outbuf`) into `build/layout/` from their scripts in `layout/` |
| `make test` | draws the cells, runs the unit tests of the measurement scripts and models, then `signoff run` on every configuration in `signoff/` side by side (`pll.toml` for the PLL, one for each drawn cell), and fails on SIGNOFF FAIL or ERROR |
| `make fit` | regenerates the committed parameter sets in `model/params/` from model-bench runs at tt, ss and ff and at -40 and 125 C; run it after any circuit change, because the `fit_current` row and the temperature-set rows fail on a stale set |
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
