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

The table holds every row of the specification, and the project's own rows after it, from one run of `signoff run signoff/pll.toml`, made by `.ci/run` on a clean clone of this revision, on the schematic netlists with estimated wire loads. `doc/results.py` generates it from the run's `spec/values.csv`. The Bench column names the bench in that run, and the Source column says whether a figure comes from the transistors of the schematic, from the models fitted to the schematic at the same corner, or from the jitter estimate. The run ended SIGNOFF OPEN, with the three planted faults caught (a patch to R_Z's width fails `loop_bw`, one to the counter's load fails `divider_ratios`, and one to the lock detector fails `logic_checks`). Rows marked "not measured" belong to parts not built yet (the logic's flow through OpenROAD and the duty-cycle bench), and they stand in `signoff/pending` with the stretch row that is missed.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 254.479 | 193.528 | 357.098 | ring | schematic | met |
| range_high | ≥ 1200 | MHz | 2132.67 | 1699.92 | 2881.02 | ring | schematic | met |
| band_overlap | ≥ 10 | % | 47.0899 | 47.8773 | 52.7177 | ring | schematic | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz | 4.44025 | 3.29782 | 4.82711 | model | model fitted to the schematic | met |
| peaking | ≤ 2 | dB | 1.17373 | 1.1148 | 1.37061 | model | model fitted to the schematic | met |
| jitter | ≤ 12 | ps |  | 9.20485 |  | model | estimate from the schematic | met |
| jitter_stretch | ≤ 9 | ps |  | 9.20485 |  | model | estimate from the schematic | missed (stretch) |
| lock_time | ≤ 16 | us | 8.16667 | 8.16667 | 8.16667 | model | model fitted to the schematic | met |
| settling_formula | ≥ 0.5 and ≤ 2 |  | 1.56668 | 1.68356 | 1.22206 | model | model fitted to the schematic | met |
| lock_typical | ≤ 300 | ps | 15.201 |  |  | loop | schematic | met |
| lock_corners | ≤ 300 | ps | 15.201 | 14.097 | 20.3385 | loop | schematic | met |
| lock_settled | ≤ 50 | ps | 3.21679 | 8.83412 | 0.406283 | loop | schematic | met |
| loop_start | ≥ 1000 | ps | 1656.34 | 1680.93 | 1637.14 | loop | schematic | met |
| model_agreement | ≤ 20 | % | 3.28422 | 4.45927 | 1.65983 | loop | model and schematic | met |
| ref_spur | ≤ -35 | dBc |  | -54.4294 |  | loop | schematic | met |
| power | ≤ 15 | mW | 8.75695 |  |  | loop | schematic | met |
| duty_cycle | ≥ 48 and ≤ 52 | % |  |  |  | duty |  | not measured (stretch) |
| logic_checks | ≤ 0 |  | 0 |  |  | logic | model | met |
| calibration_fail_case | ≥ 1 |  | 1 |  |  | logic | model | met |
| monitor_count | ≤ 1 | counts | 0 |  |  | logic | model | met |
| loss_of_lock | ≤ 2 | us | 0.368279 |  |  | logic | model | met |
| reset_unknowns | ≤ 0 |  | 0 |  |  | logic | model | met |
| route_violations | ≤ 0 |  |  |  |  | flow |  | not measured |
| setup_slack_slow | ≥ 0 | ns |  |  |  | flow |  | not measured |
| hold_slack_slow | ≥ 0 | ns |  |  |  | flow |  | not measured |
| setup_slack_fast | ≥ 0 | ns |  |  |  | flow |  | not measured |
| hold_slack_fast | ≥ 0 | ns |  |  |  | flow |  | not measured |
| flow_derate | ≥ 5 | % |  |  |  | flow |  | not measured |
| fb_divides_low | ≥ 1 |  | 1 | 1 | 1 | ring | schematic | met |
| fb_divides_high | ≥ 1 |  | 1 | 1 | 1 | ring | schematic | met |
| monitor_locked | ≥ 15 and ≤ 17 |  | 16 | 16 | 16 | loop | schematic | met |
| fit_current | ≤ 1 | % | 0.0118329 | 0.0553934 | 0.0142285 | model | model fitted to the schematic | met |
| divider_ratios | ≤ 0 |  | 0 | 0 | 0 | model | model fitted to the schematic | met |
| temperature_low | ≥ 0.45 | V | 0.6472 |  |  | temperature | model | met |
| temperature_high | ≤ 1.35 | V | 0.9165 |  |  | temperature | model | met |
| temperature_no_search | ≤ 0 |  | 0 |  |  | temperature | model | met |

The `loop` bench starts the whole transistor PLL at N = 16 in the band that the search picks on the fitted model, with Vctrl 20 mV from lock and about 1.65 ns of phase error, runs it for 1.2 us, and compares the model's phase-error trajectory from the same preset with the transistors'. The `model` bench measures every block on the same corner's netlist, fits the parameter set, and runs the sampled loop model, the jitter estimate and the real-number model from reset release. The `logic` bench runs the RTL around the block models in Icarus, and the `temperature` bench holds lock in the model while the ring and V-to-I tables ramp from one temperature extreme to the other. The drawn ring is not built yet.

Further documents: `doc/datasheet.md` (pins, registers, start-up, blocks and performance at every corner, crossings), `doc/design_review.rst` (the reviews of the plan and of the first loop, and what covers each finding), and `doc/failures.md` (design failures met, and where the circuits moved the plan).

On this machine, with 8 cores, `make test` took 1859 s (31 minutes) in that run, and the processes it ran used 147.5 core-minutes, as `.ci/run` prints. The three corners of each bench run in parallel, and the faults rerun only the model and logic benches. A 2-core machine would need about 75 to 85 minutes, which was not measured.

## Use

| Command | What it does |
|---|---|
| `make` | runs the `ring`, `model`, `loop`, `logic` and `temperature` benches at tt through `signoff sim`, then writes the tt results table |
| `make layout` | writes the drawn ring's GDS, `build/layout/ring.gds`, from `layout/ring.py` |
| `make test` | draws the ring, runs the unit tests of the measurement scripts and models, then `signoff run` on every configuration in `signoff/` (`pll.toml` for the PLL, `ring.toml` for the drawn ring), and fails on SIGNOFF FAIL or ERROR |
| `make fit` | regenerates the committed parameter sets in `model/params/` from model-bench runs at tt, ss and ff and at -40 and 125 C; run it after any circuit change, because the `fit_current` row fails on a stale set |
| `make crossings` | runs each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI (about 30 minutes on 3 cores) |
| `make plots` | draws the plots in `doc/` and prints the jitter by source from the run folders of the last `signoff run` (or of `RUN=...`), and draws the layout |

CI runs `.ci/run`, which installs what the project uses, calls `make test`, and prints the wall time, the CPU time of `make test` and the pending list.

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys with `read_slang`, GNU Make, Python 3 with numpy, scipy, matplotlib, pytest and klayout (installed by `.ci/run` into `.venv`, klayout for the layout script and its plot), Magic and Netgen (which `signoff` runs for DRC, LVS and extraction), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. `signoff run` judges every row of the specification at the tt, ss and ff corners and ends with a verdict line. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every row that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits on sky130_fd_pr devices; `pfd`, `divider` and `pll` are the parents |
| `layout/` | the klayout.db script that draws the ring |
| `rtl/` | the control logic in synthesisable SystemVerilog, one module a file, with the top `pll_ctrl` |
| `model/` | real-number SystemVerilog models of the analog blocks, the parameter reader and the fit, the sampled loop model (`loop.py`), the jitter estimate (`noise.py`) and the committed parameter sets |
| `benches/` | ngspice decks, the model and loop bench script (`pll_model.py`), the logic and temperature benches and their testbenches; `benches/behavioural/` holds the behavioural loop that was closed first |
| `measure/` | measurement scripts (frequency, phase error, spur, power, band overlap, delays, settling, fit drift) |
| `tests/` | unit tests of the measurement scripts, models and bench scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `doc/` | datasheet, design review, design failures, plots and their generators |
