# Forwarded-clock PLL on SKY130

A type-II charge-pump PLL for the transmit side of a die-to-die link, designed at transistor level on SKY130 at 1.8 V. It multiplies a 75 MHz reference by N = 8, 10, 12, 14 or 16 to give a 600 to 1200 MHz forwarded clock, from a three-stage current-starved ring with eight switched-capacitor bands. Two things set it apart. The pump current is a mirrored eighth of the ring's tuning current, so the loop bandwidth and damping follow neither N, nor the band, nor where Vctrl sits in it. An on-chip frequency monitor counts the prescaled output so that the chip can test its own clock. Both run in the closed transistor loop below.

```
 ref_in ─► refbuf ─► PFD ─UP/DN─► pump ─► Vctrl ─┬─► V-to-I ─┬─► ring (band[2:0]) ─┬─► outbuf ─► clk_out (0.5 pF)
                      ▲          (idle branch    │           │                      ├─► TSPC ÷2 ─► ÷4..8 ─► fb ─┐
                      │           held at Vctrl) filter      └─ I_ring/8 ─► pump    └─► TSPC ÷16 ─► mon ───┐    │
                      └──────────────────────────────────────────────────────────────────── fb ◄──────────┼────┘
 bias (beta multiplier, start-up, vmid) feeds the amplifiers                                 logic ◄──────┘
```

## Results

The table holds every row of the specification from one run of `signoff run signoff/pll.toml`, made by `.ci/run` on a clean clone with the circuits and benches of this revision, on the schematic netlists and estimated wire loads. `doc/results.py` generates it from the run's `spec/values.csv`. The Bench column names the bench in that run. Rows marked "not measured" belong to parts not built yet (the loop model, the logic and its flow, the duty-cycle bench) and are listed in `signoff/pending`.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 252.9 | 194.379 | 349.156 | ring | schematic | met |
| range_high | ≥ 1200 | MHz | 2151.55 | 1718.22 | 2895.77 | ring | schematic | met |
| band_overlap | ≥ 10 | % | 50.5924 | 50.8279 | 57.0377 | ring | schematic | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz |  |  |  | model |  | not measured |
| peaking | ≤ 2 | dB |  |  |  | model |  | not measured |
| jitter | ≤ 12 | ps |  |  |  | model |  | not measured |
| jitter_stretch | ≤ 9 | ps |  |  |  | model |  | not measured (stretch) |
| lock_time | ≤ 16 | us |  |  |  | model |  | not measured |
| settling_formula | ≥ 0.5 and ≤ 2 |  |  |  |  | model |  | not measured |
| lock_typical | ≤ 300 | ps | 14.4 |  |  | loop | schematic | met |
| lock_corners | ≤ 300 | ps | 14.4 | 4.8 | 19.9 | loop | schematic | met |
| lock_settled | ≤ 50 | ps | 2 | 6.9 | 0.1 | loop | schematic | met |
| loop_start | ≥ 1000 | ps | 1656.3 | 1680.9 | 1637.1 | loop | schematic | met |
| model_agreement | ≤ 20 | % |  |  |  | loop |  | not measured |
| ref_spur | ≤ -35 | dBc |  | -56.7 |  | loop | schematic | met |
| power | ≤ 15 | mW | 6.386 |  |  | loop | schematic | met |
| duty_cycle | ≥ 48 and ≤ 52 | % |  |  |  | duty |  | not measured (stretch) |
| logic_checks | ≤ 0 |  |  |  |  | logic |  | not measured |
| calibration_fail_case | ≥ 1 |  |  |  |  | logic |  | not measured |
| monitor_count | ≤ 1 | counts |  |  |  | logic |  | not measured |
| loss_of_lock | ≤ 2 | us |  |  |  | logic |  | not measured |
| reset_unknowns | ≤ 0 |  |  |  |  | logic |  | not measured |
| route_violations | ≤ 0 |  |  |  |  | flow |  | not measured |
| setup_slack_slow | ≥ 0 | ns |  |  |  | flow |  | not measured |
| hold_slack_slow | ≥ 0 | ns |  |  |  | flow |  | not measured |
| setup_slack_fast | ≥ 0 | ns |  |  |  | flow |  | not measured |
| hold_slack_fast | ≥ 0 | ns |  |  |  | flow |  | not measured |
| flow_derate | ≥ 5 | % |  |  |  | flow |  | not measured |

The loop bench starts the whole transistor PLL at N = 16 from the band that a search would pick, with Vctrl 20 mV from lock and about 1.65 ns of phase error, and runs it for 1.2 us. It measures the oscillator gain on the ring of the same netlist first, because benches share no results. The monitor count is taken over 16 locked reference cycles and reads 16 at every corner. The model, the logic, its flow and the drawn ring are not built yet, and their rows stand in `signoff/pending` with the reason.

Further documents: `doc/datasheet.md` (pins, blocks and performance), `doc/design_review.rst` (the review of the plan and what covers each finding), and `doc/failures.md` (design failures met, and where the circuits moved the plan).

## Use

| Command | What it does |
|---|---|
| `make` | runs the `ring` and `loop` benches at tt through `signoff sim`, then writes the tt results table and the plots in `doc/` |
| `make test` | runs the unit tests of the measurement scripts, then `signoff run` on every configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR |

CI runs `.ci/run`, which installs what the project uses and calls `make test`. On this machine, with 8 cores, `make test` took 820 s (14 minutes) in the run that made the table above; the ring and loop benches run their three corners in parallel. The benches hold about 80 minutes of single-core CPU in all, so a 2-core machine needs about 40 to 45 minutes, which was not measured.

## Tools

The project needs ngspice (45), GNU Make, Python 3 with numpy, scipy, matplotlib and pytest (installed by `.ci/run` into `.venv`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool of this workplace. `signoff run` judges every row of the specification at the tt, ss and ff corners and ends with a verdict line. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every row that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits on sky130_fd_pr devices; `pfd`, `divider` and `pll` are the parents |
| `benches/` | ngspice decks and the loop bench script; `benches/behavioural/` holds the behavioural loop that was closed first |
| `measure/` | measurement scripts (frequency, phase error, spur, power, band overlap) |
| `tests/` | unit tests of the measurement scripts, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots and their generators |
