# Forwarded-clock PLL datasheet

The PLL multiplies a 75 MHz reference by N = 8, 10, 12, 14 or 16 and forwards a 600 to 1200 MHz clock. It is a type-II charge-pump loop with a three-stage current-starved ring on SKY130 at 1.8 V, brought up from reset by its own control logic. The pump current is an eighth of the ring's tuning current, taken by a mirror from the V-to-I converter, so that I_CP·K_v/N follows neither N nor Vctrl, and the unity-gain frequency depends mainly on the ratio R_Z/R_v of two resistors of one kind. An eight-band capacitor bank sets the range, and a monitor that counts the prescaled output picks the band at start-up and lets the chip test its own clock.

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. The ring, the divide-by-2, the monitor prescaler and the output buffer are drawn, and every transistor run of the PLL simulates their extracted netlists (Magic, capacitance only) with the schematics of the other blocks and the estimated wires of the shared levels. The model is fitted to those same netlists. Unless stated otherwise, the figures come from the clean-clone runs of `.ci/run` on 8 cores of revision 06aef57 and on 2 cores of revision bb7f30c, which gave the same figures and ran `signoff run` on `signoff/pll.toml` and on the four drawn cells' configurations, and each table names the bench that printed its figures. The 8-core run of revision a6ccd5c, which added the supply benches, the reference and the regulator (named under Status), gave the same figures for every earlier row. The drawn cells' own figures are also those of the run of revision 1d2f01b, whose cells these revisions keep.

## Pins

The PLL is two parts: the analog macro `pll` (circuits/pll.spice) and the control logic `pll_ctrl` (rtl/pll_ctrl.sv), which drives the macro's control pins. The logic is clocked by the reference, with its own synchronised domains on fb and on the prescaled clock.

| Pin | Part | Direction | Function |
|---|---|---|---|
| `ref_in` | both | input | 75 MHz reference (the logic's `ref_clk`) |
| `clk_out` | pll | output | forwarded clock, drives 0.5 pF |
| `fb` | pll to logic | output | divided feedback clock, f_out/N |
| `mon` | pll to logic | output | prescaled clock, f_out/16, for the band search and the self-test |
| `vctrl` | pll | analog | control voltage, on the loop filter |
| `bias_en` | logic to pll | input | enables the bias generator |
| `en` | logic to pll | input | enables the phase detector; low holds UP and DN low |
| `rn` | logic to pll | input | active-low reset of the feedback counter, released on a reference edge |
| `pin` | logic to pll | input | holds Vctrl at vmid through the pump's buffer |
| `mon_en` | logic to pll | input | enables the monitor prescaler |
| `band[2:0]` | logic to pll | input | ring band, 0 the fastest |
| `m[2:0]` | logic to pll | input | counter ratio m+1, so N = 2(m+1) |
| `trim[2:0]` | logic to pll | input | pump current, 60 % (code 0) to 130 % (code 7) of I_ring/8 |
| `rst_n` | logic | input | asynchronous reset, active low; the start-up sequence begins when it is released |
| `addr[2:0]`, `wdata[7:0]`, `we` | logic | input | register write port, sampled on the rising edge of the reference |
| `rdata[7:0]` | logic | output | register read data, combinational from `addr` |
| `lock` | logic | output | loop locked; gated by the watchdog's live flag with no reference-clocked stage |
| `lol` | logic | output | sticky loss of lock, from the fb domain; set until written clear |
| `vdd`, `vss` | both | supply | 1.8 V ± 5 % |

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | ratio | [4:0] N: 8, 10, 12, 14 or 16 | 16 | read and write |
| 1 | band | [2:0] override band, [3] override enable | 0 | read and write |
| 2 | trim | [2:0] pump trim code | 4 | read and write |
| 3 | window | [1:0] self-test window of 64·2^code reference cycles | 2 (256 cycles) | read and write |
| 4 | control | [0] restart the start-up sequence, [1] start a self-test, [2] clear the sticky loss-of-lock flags; each bit is a strobe | 0 | write |
| 5 | status | [0] lock, [1] lol, [2] cal_fail, [3] self-test done, [4] self-test pass, [7:5] sequencer state | 0 | read |
| 6 | count low | read: measured count [7:0]; write: expected count [7:0] | expected 0 | read and write |
| 7 | count high | read: measured count [9:8] in [1:0]; write: expected count [9:8] in [1:0] | expected 1 (256) | read and write |

Sequencer states in status[7:5]: RESET 0, BIAS 1, SEARCH 2, CLOSE 3, WAIT_LOCK 4, LOCKED 5, FAIL 6. With the override enabled, BIAS goes straight to CLOSE in the override band.

## Start-up

| State | Pins | Length | Ends when |
|---|---|---|---|
| RESET | all low | one cycle after `rst_n` rises | always |
| BIAS | `bias_en`, `pin`, `mon_en` high; divider and watchdog held | 200 reference cycles (2.67 us) | the pump's buffer has settled Vctrl to vmid and the oscillator's regulator has started |
| SEARCH | `pin` and `mon_en` high; divider held | four windows of 64 counted cycles, each after a 4-cycle guard, then two cycles to choose | the band is chosen, or CAL_FAIL |
| CLOSE | `pin` low, `en` and `rn` high on a reference edge | one cycle | always |
| WAIT_LOCK | `en`, `rn` high | until the lock detector agrees, or 256 cycles | lock; a timeout returns to BIAS, and the third sets CAL_FAIL |
| LOCKED | `en`, `rn` high | until loss of lock | a live watchdog flag or a detector loss returns to BIAS |
| FAIL | `bias_en` and `pin` high, pump and divider off | until a restart or reset | a restart |

The band search is a binary search on the monitor count over 64 reference cycles, with the target 4N (band 0 is the fastest), followed by a window on the next slower band. The faster band is kept while its count lies within a fifth over the target, since it locks below vmid, where its curve is steep, and leaves the top of the control range to the slow corner's drift on cooling. Beyond that the closer of the two is kept, the faster on a tie. An end band is kept when its count lies within 15 % of the target, and beyond that CAL_FAIL is set and lock is never declared. A reference cycle that sees more than 3 monitor edges shows a gap in the reference, and the window starts again.

The lock detector keeps a running count of fb edges less reference edges. Lock is declared when that difference moves by at most 1 over four windows of 32 cycles, and lost once it has moved by more than 2 since lock. Each window is judged two reference cycles after its end, so that its sums meet the slow corner. The watchdog runs on fb while the divider runs. It flags a loss of lock after 16 fb cycles with no edge of a divide-by-4 reference toggle. Its live flag gates `lock` at once and sends the sequencer back to BIAS once the reference returns; lol is ignored for 16 cycles after CLOSE. Its sticky copy drives `lol` and status bit 1 until a write to control bit 2, so a dropout is still visible after the loop has locked again.

## Self-test

A write of control bit 1 starts a self-test. The monitor counts prescaled edges over the window (256 reference cycles at reset), which reads 16·N in lock, and compares the count with the expected value of registers 6 and 7. Status bit 3 rises when the count is done and bit 4 when it lies within one count of the expected value. The count reads back from registers 6 and 7.

The count starts after a guard of 4 reference cycles that lets the enabled prescaler start, and status bit 3 rises the window plus 7 cycles after the write, 3.51 us at the reset window of 256 cycles (from the RTL). A band search preempts a self-test, which then starts again, and a reference cycle that sees more than 3 monitor edges restarts the guard.

## Blocks

| Block | Design | Figures and their runs |
|---|---|---|
| `refbuf` | two inverters | 2 uA at 75 MHz (`pfd` deck of the model bench at tt, schematic) |
| `pfd` | two `dffr`, NAND reset through one inverter and a NOR with the enable | reset overlap 356 ps (tt), 462 ps (ss), 273 ps (ff), from the model bench's fit at each corner (schematic); 483 ps at ss and -40 C in the crossings |
| `pump` | cascoded NMOS banks copied from `itune`, cascoded PMOS mirror for UP, current steering, unity-gain buffer holding the idle branch at Vctrl | I_UP/itune 1.000, 1.059, 0.962 and I_DN/itune 1.002, 1.060, 0.965 at Vctrl 1.05 V (tt, ss, ff); output range 0.20 to 1.63 V at tt (model bench's fit, schematic) |
| `filter` | R_Z (res_high_po) in series with C_Z, shunted by C_I (cap_mim_m3_1) | R_Z 9.80, 11.63, 8.27 kohm; C_Z 24.8, 27.9, 22.0 pF; C_I 0.371, 0.419, 0.325 pF (tt, ss, ff, AC run of the model bench, schematic) |
| `vtoi` | low-threshold NMOS pair driving a PMOS pass device onto R_v = 4.2 kohm, I_x = (VDD/2)/(3 R_v) from a resistor divider; ring bias through separate low-flicker mirror chains into an NMOS reference of eight starving units and a PMOS reference of two; itune = I_ring/8 | 2.18, 1.80, 2.65 mA with the bias, at Vctrl = 0.9 V; pole from Vctrl to ring current 273, 202, 365 MHz (tt, ss, ff; `ring` bench and model bench, schematic V-to-I with the extracted ring as its load) |
| `ring` | three current-starved stages, starving devices at L = 0.3 um, binary MIM bank of 52 fF units on each node, buffered output; drawn (see Layout) | 1.24, 0.99, 1.63 mA (tt, ss, ff, `ring` bench at 0.9 V in band 0, extracted) |
| `tspc2`, `counter` | TSPC divide-by-2, drawn (see Layout), then a static divide-by-(m+1) from `dffr` | ring edge to fb 593, 778, 464 ps (tt, ss, ff, model bench, extracted divide-by-2 and schematic counter) |
| `prescaler` | four TSPC divide-by-2 stages, gated by `mon_en`; drawn (see Layout) | divides 1200 MHz by 16 at every corner and crossing; ring edge to `mon` 1002, 1391, 755 ps (tt, ss, ff, model bench, extracted) |
| `outbuf` | tapered inverter chain into 0.5 pF, first-stage pull-up 2.6 times its pull-down so that each edge takes as long; drawn (see Layout) | duty cycle at clk_out 48.48 to 51.77 % over 20 mismatch samples at tt (`duty` bench, extracted cells); 50.95, 53.41, 49.64 % for a 50 % input and slower edge 90.5, 108.4, 75.3 ps (tt, ss, ff, `outbuf_alone`, extracted); 116 to 173 ps rise into 0.5 pF over the crossings (divider bench, extracted) |
| `bandgap` | bandgap on a 24 to 1 PNP pair, one PMOS source splitting between two equal resistors, NMOS amplifier, start-up and enable; the oscillator regulator's reference, not in the PLL yet | vref 1.2315, 1.2288, 1.2261 V, within 0.48 % over -40 to 125 C and 1.71 to 1.89 V; 24 to 28 uA (tt, ss, ff, `reference` bench, schematic) |
| `ldo` | native NMOS follower with its body on vreg, folded error amplifier on vdd with a 5 V cascoded pull-up from `vboost`, 360 pF of 5 V oxide on the gate, 460 pF on vreg, filter buffer and kick for start-up; the oscillator's regulator, not in the PLL yet | see Oscillator supply (`regulator` bench, schematic) |
| `boost` | cross-coupled voltage doubler on 5 V switches, clocked by the reference buffer's output, 20 pF reservoir; supplies the regulator's pull-up, not in the PLL yet | see Oscillator supply (`regulator` bench, schematic) |
| `ring_rail`, `banddec` | three stages starved on both sides for the 1.45 V rail, low-threshold starving PMOS and pull-up share, seven growing bank units behind a thermometer decoder on vreg, level restorer; drawn, not in the PLL yet | see Oscillator supply (`stage` bench, schematic) |
| `vtoi_rail` | V-to-I on vdd with cascoded copies and a drain-matched reference, I_x from `vref_filt`, the PMOS reference on vreg; not in the PLL yet | see Oscillator supply (`vtoi` bench, schematic) |
| `bias` | beta multiplier with start-up, 10 uA tail units, vmid from a resistor divider | current metered with the V-to-I's (its row); 69, 68, 73 uA alone in the `ring` bench of revision 684a4b2; currents within 5 % 23, 31, 16 ns after `bias_en` (model bench); schematic |

The blocks join in three levels, each holding the estimated wires between its blocks, and every bench that runs the oscillator instantiates them rather than stating wires of its own. `tuning` is the bias and the V-to-I (tail_nbias 30 fF, tail_pbias 10, vmid 20, itune 20, ring_pbias and ring_nbias 15 each). `ring_loads` is what the ring's output drives, the output buffer, the feedback divider and the monitor prescaler (the ring's output 15 fF, fb 15, mon 10). `oscillator` is the tuning level, the ring and its loads, with supply pins of its own for the tuning level and the ring, which the PLL ties to vdd and the ring bench meters. The PLL netlist adds the reference buffer, the phase detector, the pump and the filter with the wires of the detector's outputs and of Vctrl.

## Layout

The ring, the divide-by-2, the monitor prescaler and the output buffer are drawn, and every bench of the PLL simulates their extracted netlists. The ring is the largest. `layout/ring.py` writes it with klayout.db into `build/layout/ring.gds` (`make layout`), and `doc/layout_plot.py` draws `doc/ring_layout.png` from that file. The three stages are identical columns 14.7 um apart. Each column stacks, from the bottom, its band switches, the vss rail, the NMOS starving and input devices, the node's met1 comb, the PMOS input and starving devices and the vdd rail, with the dummy or output inverter at its right. The column's bank of seven 5 × 5 um MIM units lies over the devices: four units on band 2's plate, two on band 1's and one on band 0's, with met4 as the common top plate. The node reaches its top plate through a via stack in the bank's eighth slot. The three node tracks, the band lines and `ring_nbias` run along the bottom edge, with each node track between two quiet lines, and `ring_pbias` runs along the top edge. The starving devices are drawn as 12 fingers of 4 um (PMOS) and 2 um (NMOS), the input devices as 8 fingers of 3.5 um and 1.75 um, and each band switch as one finger of 1.5 um per unit.

| Figure | Value | Run |
|---|---|---|
| area | 1197 um² (43.9 × 27.3 um) | `signoff run signoff/ring.toml` in the CI run of revision 1d2f01b, LVS |
| wiring capacitance, all nets | 353 fF | same run, Magic extraction, capacitance only |
| wiring capacitance of each ring node | 54 fF, of which 23 fF to the node's own bottom plates | extracted netlist of that run |
| coupling between two ring nodes | 1.3 to 1.9 fF | extracted netlist of that run |
| DRC | no violation in the kit's KLayout deck and in Magic's full rules | same run |
| LVS | 36 merged devices and 8 ports match | same run |
| band 0 at Vctrl = 1.35 V (`ring_top`) | 1784, 1407, 2329 MHz (tt, ss, ff) | `ring_alone` bench of that run, extracted |

The 23 fF to the bottom plates is the perimeter of the MIM units, which Magic extracts as wiring beside the device. The schematic had estimated 10 fF for each node's wiring. With the V-to-I as it was then, the extracted ring ran at 1670 MHz in band 0 at 1.35 V and tt, against 2534 MHz for the bare schematic and 2133 MHz for the schematic with the old estimate (`ring_alone` and `ring` benches), and the V-to-I's ring bias was raised by 7/6 to restore the band plan at ss and -40 C (design failures).

The divide-by-2, the monitor prescaler and the output buffer are drawn too, each by its own script in `layout/`, which takes the layer numbers and the device helpers from `layout/ring.py`. The divide-by-2 places its NMOS devices below a channel of seven met1 tracks and its PMOS devices above it. The clock runs on the two outer tracks, and the static output and a vss shield lie between the clock and the dynamic nodes, so that no dynamic node runs beside the clock, and each track ends at its last pin. The prescaler is its input gate followed by four copies of that stage, with the enable on an eighth track. The output buffer's three stages stand side by side between vdd and vss rails of 1.2 um met1. Its last stage is drawn as two halves, each fed from its outer end, which halves the length of its poly gate bars, and its NMOS as eight fingers of 2.5 um. The rails and the output strap are twice as wide as the electromigration figures of the kit's technology LEF need for the extracted cell's currents at ff (met1 2.8 mA/um average and 6.1 mA/um rms at 90 C), since the kit gives no peak figure.

| Drawn cell | Area | Wiring capacitance | DRC and LVS | Row on the cell alone, tt / ss / ff (extracted) |
|---|---|---|---|---|
| `tspc2` | 110.4 um² | 17.2 fF | clean in KLayout and Magic; LVS match | `tspc2_top`: divides by 2 up to 3900 / 3000 / 4800 MHz (4800 is the sweep's top), limit 1800 |
| `prescaler` | 623.2 um² | 88.9 fF | clean in KLayout and Magic; LVS match | `prescaler_top`: divides by 16 up to 3250 / 2600 / 4150 MHz, limit 1800 |
| `outbuf` | 162.6 um² | 39.3 fF | clean in KLayout and Magic; LVS match | `outbuf_edge`: slower 20 to 80 % edge 90.5 / 108.4 / 75.3 ps into 0.5 pF at 1200 MHz, limit 200 |

Each figure comes from the cell's own configuration (`signoff/tspc2.toml`, `signoff/prescaler.toml`, `signoff/outbuf.toml`) in the clean-clone CI run of revision 1d2f01b (the same frequencies and edges as the run of revision 7ec9778, where these cells were first drawn), and the runs of revisions 06aef57 and bb7f30c gave the same areas, frequencies and edges with the shorter sweeps described next. The `tspc2_alone` and `prescaler_alone` benches drive the `ring_loads` level (output buffer, feedback divider and prescaler with their wires, as the PLL has them) from an inverter of the ring's output size. Each sweep steps up from 1.2 GHz in steps of 400 MHz, in short runs (21 input periods for the divide-by-2, 49 for the prescaler) that each judge at least one output period as the row does, to the first failure or to the sweep's top of 4.8 GHz. A bisection on the 50 MHz grid then finds the last frequency below that failure at which a short run passes, and that run goes on to the full length (51 and 291 input periods, 17 judged output periods), which must pass too, or the sweep steps down in full runs. The divide-by-2's output is the divider's net `half`, and the prescaler's is `mon`. Before the shared level, the prescaler's bench stood 40 fF in for the divider's counter. The `outbuf_alone` bench also prints the rise and fall times and the duty cycle at `clk_out`. Its driver's edges are uneven, so the bench first trims the high time of the driver's source until the buffer's input, measured over five cycles, runs at 50 % within 0.01 %. The first run stops at 8 ns, once those five cycles are measured, and a whole run that needs no further trim is the one measured. Where four runs do not reach that, the bench fails.

| `outbuf_alone` (extracted; runs of revisions 1d2f01b and 06aef57) | tt | ss | ff |
|---|---|---|---|
| rise, 20 to 80 % (ps) | 90.5 | 108.4 | 75.3 |
| fall, 20 to 80 % (ps) | 78.8 | 106.5 | 62.3 |
| duty cycle at the buffer's input, over ten cycles (%) | 50.04 | 49.95 | 50.04 |
| duty cycle at `clk_out` (%) | 50.95 | 53.41 | 49.64 |

For a 50 % input the buffer adds 1.0 % (tt), 3.4 % (ss) and -0.3 % (ff) to the duty cycle. Its skew is largest at ss and 125 C, which the duty row, judged at tt under mismatch, does not see. At ss its 53.41 % for a 50 % input lies 1.41 % above the stretch row's 52 %. Should the duty row one day be judged at every corner, the first stage's pull-up ratio would need a setting for ss, or a duty-cycle corrector would follow the buffer.

## Logic implementation

The `flow` bench (`flow/run.sh`) takes `rtl/` through the kit's stock OpenROAD flow on sky130hd, from synthesis to detailed routing and extraction, with the slow and the fast Liberty in the flow's repair (ss at -40 C and ff at -40 C). The core is 25 % full with a free site on each side of a cell, the global router counts only a fifth of met1's capacity (the platform's default keeps four fifths of every layer), since the rails and the pins' vias crowd met1, the detailed router reuses the access points that global routing stored, and antennas are repaired after routing by the flow's own commands (`flow/post_route.tcl`), with the access points found again for any diode added. OpenROAD runs on jemalloc where the machine has it. Each corner is then timed in an OpenROAD session of its own on the routed database, the flow's parasitics and `flow/constraints.sdc` with the clock tree built and a 5 % on-chip derate. The constraints run the reference at 75 MHz, fb at 350 MHz and the prescaled clock at 175 MHz, the rates they reach while unlocked, and bound each crossing into its synchroniser's first stage. The slow figures are the worse of ss at 100 C and at -40 C, both at 1.60 V, and the fast ones come from ff at -40 C and 1.95 V.

| Figure | Value | Where |
|---|---|---|
| route violations (detailed-route DRC and antenna) | 0 | route log |
| setup slack, slow | +0.30 ns | ss at -40 C (+0.53 ns at 100 C) |
| hold slack, slow | +0.072 ns | ss at -40 C (+0.185 ns at 100 C) |
| setup slack, fast | +2.05 ns | ff at -40 C |
| hold slack, fast | +0.082 ns | ff at -40 C |
| standard cells | 2351, of which 356 flip-flops, 1657 other logic cells, 104 inverters, 153 repair buffers and 81 clock buffers and inverters, besides 1070 tap cells | the flow's `6_report.json` |
| cell area | 24497 um² with the tap cells, 30 % of the 81979 um² that all cells cover with the fill cells | the flow's `6_report.json` |
| logic power | 3.51 mW (ss, 100 C), 3.39 mW (ss, -40 C), 5.16 mW (ff, -40 C, 1.95 V) | OpenSTA's `report_power` in each corner's timing session, at its default activity and the constraints' clock rates |

The figures come from the `flow` bench of the 8-core CI run named at the top (the 2-core run of revision bb7f30c gave the same slacks and had no power report yet). The cell counts and area are read from the flow's own report of that run, which the bench does not parse. The power estimate assumes fb at 350 MHz and the prescaled clock at 175 MHz, where in lock at 1200 MHz both run at 75 MHz, so it bounds the logic's share from above. The power row judges the analog macro on transistors (10.31 mW at tt). The logic's power was not simulated. With the fast corner's estimate the macro and the logic together reach 15.5 mW, over the row's 15 mW, but that estimate runs fb and the prescaled clock at their unlocked rates, twice to four times their rates in lock. With the slow corner's estimate they reach 13.8 mW.

The logic bench also synthesises the logic with Yosys, maps it to sky130hd cells with the tt Liberty and runs the register and reset case of its testbench on that netlist with the kit's cell models, so that a synthesis which changes the behaviour at reset fails the `reset_unknowns` row.

## Performance

The table holds every row of the specification, the project's own rows and the rows of the four drawn cells from the run named above, with the bench that printed each figure. The duty-cycle cell gives the span of the 20 mismatch samples at tt, and the figures of the `logic`, `flow` and `temperature` benches, which run once, stand in the tt column. The temperature-set rows give each temperature at which they ran. Model figures come from the real-number models and the sampled loop model, with parameters fitted at the same corner from block simulations of the extracted ring and the other blocks' schematics. The jitter is an estimate from `.noise` runs and the ring's impulse sensitivity, since ngspice has no periodic noise analysis.

| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 261.731 | 200.991 | 359.146 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| range_high | ≥ 1200 | MHz | 1794.14 | 1416.64 | 2339.06 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| band_overlap | ≥ 10 | % | 51.8737 | 49.2922 | 57.8457 | ring | extracted ring, divide-by-2, prescaler and outbuf, schematic V-to-I and bias | met |
| loop_bw | ≥ 2.5 and ≤ 6 | MHz | 4.85639 | 4.80105 | 5.12575 | model | model fitted to the extracted cells and the schematics | met |
| peaking | ≤ 2 | dB | 1.15613 | 1.08773 | 1.30588 | model | model fitted to the extracted cells and the schematics | met |
| jitter | ≤ 12 | ps |  | 5.82665 |  | model | estimate from the extracted cells and the schematics | met |
| jitter_stretch | ≤ 9 | ps |  | 5.82665 |  | model | estimate from the extracted cells and the schematics | met (stretch) |
| lock_time | ≤ 16 | us | 8.22 | 8.22 | 8.22 | model | model fitted to the extracted cells and the schematics | met |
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
| loss_of_lock | ≤ 2 | us | 0.380644 |  |  | logic | model | met |
| reset_unknowns | ≤ 0 |  | 0 |  |  | logic | model | met |
| route_violations | ≤ 0 |  | 0 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_slow | ≥ 0 | ns | 0.2972 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_slow | ≥ 0 | ns | 0.072 |  |  | flow | routed logic, stock OpenROAD flow | met |
| setup_slack_fast | ≥ 0 | ns | 2.05 |  |  | flow | routed logic, stock OpenROAD flow | met |
| hold_slack_fast | ≥ 0 | ns | 0.0819 |  |  | flow | routed logic, stock OpenROAD flow | met |
| flow_derate | ≥ 5 | % | 5 |  |  | flow | routed logic, stock OpenROAD flow | met |
| supply_pushing | ≤ 0.1 |  |  |  |  | supply |  | not measured |
| supply_tone | ≤ 10 | ps |  |  |  | supply_tone |  | not measured |
| duty_monitor_error | ≤ 0.5 | % |  |  |  | dcm |  | not measured |
| duty_monitor_mismatch | ≤ 0.5 | % |  |  |  | dcm_mismatch |  | not measured |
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

### Loop on transistors

The `loop` bench runs the ring in every band at vmid and picks the band from those counts as the band search does, then measures that band over the Vctrl grid and fits the parameter set, in which the other bands' tables are those of the committed set, since the loop never leaves the picked band. It starts the whole transistor PLL at N = 16 in that band, with Vctrl 20 mV above the lock point and about 1.65 ns of phase error, and runs it for 0.7 us. The fit gives the lock point and Kv.

| Loop at N = 16, 1200 MHz (`loop` bench; transistors, extracted drawn cells and other blocks' schematics) | tt | ss | ff |
|---|---|---|---|
| band | 1 | 0 | 2 |
| Vctrl at lock (V) | 1.032 | 0.921 | 0.989 |
| Kv at lock (MHz/V) | 641 | 571 | 759 |
| initial phase error (ps) | 1656 | 1681 | 1636 |
| largest phase error, last 20 reference cycles (ps) | 12.3 | 26.2 | 28.7 |
| drift of the phase error across those cycles (ps) | 5.2 | 18.5 | 3.7 |
| largest model-to-transistor difference of the phase error, share of the initial error (%) | 2.8 | 8.0 | 4.1 |
| Vctrl ripple at 75 MHz, locked (mV) | 0.279 | 0.710 | 0.118 |
| reference spur from that ripple and Kv (dBc) | -58.5 | -51.4 | -64.5 |
| supply power, locked, clk_out into 0.5 pF (mW) | 10.31 | 8.04 | 12.42 |
| prescaled count over 16 locked reference cycles | 16 | 16 | 16 |

The phase errors are those of a noiseless transient, so they hold no random jitter. The transistor loop settles to a static offset of up to 29 ps, which the model does not show, because the parameter set has no term for the switch charge of the pump. At ss the loop is still settling by 18.5 ps across its last 20 cycles of the 0.7 us run (12.0 ps in the 0.8 us run of revision 684a4b2), and the ripple read over them holds part of that settling, so the spur is an upper bound. With the run stopped at 1.2 us instead (the clean-clone run of revision f24c58b, extracted ring and schematic dividers) the figures at ss were 2.6 ps, 4.3 ps of drift, 0.27 mV and -59.8 dBc. With the drawn divide-by-2, prescaler and buffer the locked power rose from 10.13 to 10.30 mW at tt and the ss spur bound from -55.1 to -53.2 dBc, both within their rows, stopping the run at 0.7 us instead of 0.8 moved the ss spur bound to -51.2 dBc, and a time step of 35 points a ring cycle instead of 50 (revision b3e0c26) to -51.4 dBc. With 35 points the figures of this table moved by at most 3.0 ps of final phase (ff), 0.9 ps of drift and 0.6 dB of spur against 50 points (the 8-core runs of revisions 1d2f01b and b3e0c26). With 25 points they moved by far more (final phase 23.8 ps instead of 12.3 at tt, spur -85.7 dBc instead of -51.4 at ss, single `loop` runs), so 35 is the coarsest step used.

### Loop dynamics and start-up (model)

| `model` bench | tt | ss | ff |
|---|---|---|---|
| -3 dB bandwidth, the N of 8 to 16 nearest a limit (MHz) | 4.86 | 4.80 | 5.13 |
| peaking, worst N (dB) | 1.16 | 1.09 | 1.31 |
| lock from reset release at N = 16, band search included (us) | 8.22 | 8.22 | 8.22 |
| settling time over ln(Δf/f_err)/(ζω_n), phase-aligned frequency step | 1.43 | 1.62 | 1.34 |
| fit against the committed parameter set (%) | 0.155 | 0.113 | 0.104 |
| N of 8 to 16 at which fb does not divide by N | 0 | 0 | 0 |

Lock takes 2.13 us of BIAS, four search windows of about 0.9 us and about 2.2 us from CLOSE to the lock detector's fourth agreeing window. The settling ratio is read from a frequency step, as the formula assumes: the model closes the loop at vmid in the searched band with its first reference edge on the first feedback edge, so that it starts with no phase error, and the ring's frequency is read from each feedback period. Read from the run from reset instead, it followed the reference's phase at CLOSE (0.63 and 0.58 at ff for two search lengths, 0.43 with the set fitted at ff and 125 C). From the step, the model bench runs of `make fit` that made the parameter sets committed in revision b3e0c26 give 1.43, 1.62 and 1.34 at tt, ss and ff, and 1.42, 1.66, 1.52, 1.62, 1.34 and 1.47 at tt -40 C, tt 125 C, ss -40 C, ss 125 C, ff -40 C and ff 125 C (model); the CI run's fresh fits gave 1.43, 1.62 and 1.34. The plot `doc/lock_from_reset.png` shows the band code, Vctrl and the sequencer state of the tt run.

### Random jitter (estimate)

Integrated from 100 kHz to 37.5 MHz at 1200 MHz, N = 16, in the band the search picks, by source (ps rms). `doc/jitter.py` integrates each column of the phase-noise table that the `model` bench writes at each corner.

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.67 | 2.04 | 1.55 |
| V-to-I | 4.38 | 5.27 | 4.09 |
| bias | 0.18 | 0.23 | 0.17 |
| pump | 0.80 | 1.02 | 0.68 |
| R_Z | 0.76 | 0.95 | 0.68 |
| PFD and dividers | 0.06 | 0.07 | 0.06 |
| total | 4.82 | 5.83 | 4.48 |

The V-to-I's ring bias dominates. Its reference devices set the current of every starving device of the ring together, so their flicker noise is not averaged the way the ring's own is. On the extracted ring the search picks band 0 at ss with the lock point at 0.92 V. The schematic with estimated wire loads locked at 0.65 V there and gave 9.20 ps in all, 8.32 ps of it from the V-to-I. The plot `doc/phase_noise.png` shows the phase noise by source at ss.

The ring's own share comes from its impulse sensitivity, read by 20 charge kicks of 2 fC spread over the cycle in steps of the golden fraction of a period, each against an unkicked copy of the oscillator on the same time grid. Until revision 709c39b the run held 24 kicks, which read the ring's share at tt 1.5 % higher and the total 0.2 % higher (single model runs at tt), for 15 % more time steps. The committed parameter sets keep the ring's per-cycle jitter read with 24 kicks. The logic and temperature benches' oscillator model adds that jitter to each edge, and no row compares it with a fresh fit.

### Logic (`logic` bench, model)

The logic bench runs the RTL in Icarus around the block models with the committed parameter sets, in 169 self-checking checks, of which 35 run the register and reset case on the gate netlist, and synthesises the top with Yosys (1811 generic cells, no latch, and 1705 sky130hd cells when mapped with the tt Liberty). Cold start locks at every N in 8.22 us at tt, with bands 3, 2, 2, 1 and 1 for N = 8 to 16 on the committed tt set, where the search keeps the faster band within a fifth over the target. The band search's own testbench checks the rule on 2000 random geometric band tables. At ff the search picks band 6 at N = 8 and at ss band 0 at N = 16. Two scaled sets on which only an end band reaches the target within 15 % lock in bands 7 and 0. A set that no band reaches sets CAL_FAIL and never declares lock. A stopped reference raises `lol` after 0.38 us, with status readable during the stop, and after 1 us and 5 us stops the loop relocks within 8.24 us of the reference's return with no register write. A band forced away from lock drops lock and sets `lol` within 1 us, and with the override cleared after that microsecond the loop locks again 8.54 us after the band was forced. The self-test reads 16·N exactly at every N.

### Temperature (`temperature` bench, model)

The model searches with the parameter set fitted at one temperature extreme, locks at each N, and ramps the ring and V-to-I tables to the set fitted at the other extreme while holding lock: 30 holds, for three processes, two directions and five ratios. The tables move over 10 us, far faster than a die warms, and the hold goes on 2 us after the ramp. Over all 30 holds the locked Vctrl stays within 0.587 V (tt, N = 12, searched at -40 C and warmed to 125 C) and 1.120 V (ss, N = 12, searched at 125 C and cooled to -40 C), at least 137 mV inside the window of 0.45 to 1.35 V, and the loop neither searches again nor loses lock. With the 20 us ramp of revision 684a4b2 the extremes were 0.589 and 1.109 V. Before the search's rule changed, ss at N = 10 searched at 125 C locked in band 2 and cooled to 1.353 V in this bench (design failures). `doc/band_rule_mix.py` repeats the static check on tables mixed between the tt set and the ss or ff set in steps of 5 % (model): the smallest margin of any mix is 86 mV with the search's rule (60 % of the way to ss, N = 10 searched at -40 C), where the nearer count alone would keep 7 mV at 85 % of the way to ss (on the sets of revision 684a4b2 it fell to -40 mV at 90 %).

The `tempset` bench holds each temperature set to its circuit: it runs the ring (extracted, with the schematic V-to-I and bias) in every band at 1.05 V at the set's temperature and prints the largest difference from the set's table there (rows `temperature_sets_tt`, `temperature_set_ss_cold` and `temperature_set_ff_hot`, at most 1 %). The sets at ss and 125 C and at ff and -40 C are the corners' own sets, which `fit_current` holds. A set that kept the 27 C ring tables as its 125 C tables differs by 3.44 % at 125 C, and the planted fault of that case fails `temperature_sets_tt` (fault run of the CI run named at the top).

## Oscillator supply

The ring, the V-to-I and the bias run from vdd, so a supply tone above the loop's bandwidth reaches the ring's phase unsuppressed. Two rows beyond the specification judge this, `supply_pushing` and `supply_tone`, and both are measured on the current design, where they miss by about tenfold. A regulator for the oscillator's rail, with a bandgap reference of its own, is designed and judged alone below, and so are a ring and a V-to-I redesigned for that rail, which the PLL does not use yet. The headroom table at the end of this section shows why the released ring and V-to-I could not simply move onto the rail.

### Supply rows on the current design

| `supply` bench (transistors, extracted cells and schematics) | tt | ss | ff |
|---|---|---|---|
| band at N = 16 (search on the committed set) | 1 | 0 | 2 |
| Vctrl held at the N = 16 lock point (V) | 1.032 | 0.921 | 0.989 |
| clk_out at vdd = 1.71, 1.80 and 1.89 V (MHz) | 1121.5, 1198.5, 1260.9 | 1197.6, 1257.6, 1307.0 | 1061.2, 1139.0, 1199.0 |
| pushing, relative frequency change over relative supply change (limit 0.1) | 1.16 | 0.87 | 1.21 |

The `supply` bench runs the PLL's netlist with Vctrl held by a source at the N = 16 lock point of the corner's committed parameter set and the phase detector disabled, at the three supplies with the corner's process and temperature. It reads clk_out over 16 cycles (one fb period) from 10 ns, at 35 points a ring cycle, and prints ((f(1.89 V) - f(1.71 V))/f(1.80 V))/(0.18/1.80). At each corner's own supply the ring lies within 0.2 % of 1200 MHz, so the committed lock points hold. The figures come from single runs of the bench at each corner on revision 3931e5b, whose netlists are those of the CI runs named at the top.

| `supply_tone` bench (transistors, extracted cells and schematics) | tt | ss |
|---|---|---|
| 10 MHz component of clk_out's edge-time error, peak (limit 10 ps) | 125.0 ps | 109.3 ps |
| the same, rms | 88.4 ps | 77.3 ps |
| 75 MHz component, peak | 1.3 ps | 1.4 ps |
| residual of the fit, rms | 4.3 ps | 3.7 ps |

The `supply_tone` bench starts the transistor PLL in lock at N = 16, with the band and Vctrl of the committed set, the filter preset there and the reference's first edge on fb's first edge, and adds 10 mV peak at 10 MHz to vdd. It fits an offset, a drift and the 10 and 75 MHz components to clk_out's edge-time error against the reference's ideal grid, over 400 ns (four tone periods and 30 reference cycles) that start 10 reference cycles after the first reference edge. With no tone the fit reads 0.28 ps at tt, and with 22 cycles of settling instead of 10 the figure moved by under 0.5 ps. The ring's pushing alone predicts about 100 ps at tt (1.16 × 1200 MHz/1.8 V × 10 mV, over 2π × 10 MHz, as time at 1200 MHz), and the loop's own response at 10 MHz, about twice its bandwidth, is left out of that estimate. The figures come from single runs at tt and ss on revision 2b455ad, each about 200 s of CPU.

### Reference

`bandgap` (`circuits/bandgap.spice`, ports vdd, vss, en, vref) is a bandgap on the kit's PNP (`sky130_fd_pr__pnp_05v5_W3p40L3p40`) in a ratio of 24 to 1, with a 5 by 5 array around the unit device. One PMOS source drives vref, and from vref two equal res_high_po resistors feed the unit PNP and the 24 PNP behind R1, so that no mirror ratio enters vref. An NMOS amplifier (low-threshold, 160 um² a side for its offset) holds the two resistor ends equal. A weak start-up pull-down acts on the source's gate until vref rises, and `en` (the bias enable) turns every source off and pulls vref to vss. The `reference` bench sweeps temperature from -40 to 125 C at 1.71 and 1.89 V, measures the rejection and starts the block from `en` at the corner's temperature and at -40 and 125 C.

| `reference` bench (schematic) | tt | ss | ff |
|---|---|---|---|
| vref at the corner's temperature and supply (V) | 1.2315 | 1.2288 | 1.2261 |
| largest deviation from 1.2315 V, -40 to 125 C, 1.71 and 1.89 V (row `reference_drift`, limit 2 %) | 0.36 % | 0.27 % | 0.48 % |
| supply sensitivity (ppm/V) | 147 | 204 | 154 |
| rejection at DC, 1 MHz and 10 MHz (dB) | 74.8, 38.3, 13.7 | 70.8, 31.9, 11.8 | 74.8, 41.8, 15.9 |
| start to within 1 % after `en`, worst of -40 C, the corner's temperature and 125 C (ns) | 428 | 503 | 363 |
| supply current (uA) | 25.7 | 27.8 | 24.4 |

The figures come from single runs of the bench on revision b0a6040. The spread is the kit's corner models', which move the PNP's base-emitter voltage little, and there is no trim. Under mismatch, 24 fixed-seed samples at tt of a scratch copy of the bench gave a standard deviation of 8.2 mV (0.67 %), mostly from the amplifier's low-threshold PMOS loads. No row judges mismatch. The rejection at 10 MHz is poor, so the regulator filters its reference.


### Regulator

`ldo` (`circuits/ldo.spice`, ports vdd, vss, en, vboost, vref_in, vref_filt, vreg) regulates the oscillator's rail at 20/17 of the reference, 1.44 to 1.45 V. Its pass device is a native 5 V NMOS follower (`sky130_fd_pr__nfet_05v0_nvt`, 16000 um by 2 um) with its drain on vdd and its body on vreg, so that vdd reaches vreg only through the follower's drain conductance and its gate-drain overlap. At 1.45 V the follower's gate must reach 1.70 V at 3 mA at ss and -40 C, within 10 mV of vdd, so the gate is pulled up from a doubled supply. The error amplifier is an NMOS pair at 300 uA on vdd, folded onto the gate through a 5 V NMOS cascode that sinks the gate, and a 40 uA source of 5 V PMOS devices, cascoded from a divider tap, pulls the gate up from `vboost`. 360 pF of 5 V gate oxide on the gate (fifty times the follower's overlap) sets the loop's dominant pole, and 150 kohm from the gate to vss gives the gate node a defined conductance. The filtered reference (30 kohm and 30 pF) drives the amplifier and comes out as `vref_filt` for the V-to-I. At start-up a 200 uA buffer holds the filter's capacitor at the bandgap's output until about 2 us after `en`, and from about 0.7 us a low-threshold PMOS kick lifts the gate from vdd until a comparator sees vreg 3 % under its target. 460 pF of MIM on vreg carries the ring's edge currents, and 150 uA of standing load holds the follower's gm at the ring's lightest load. With `en` low the gate is held at vss and every source is off.

`boost` (`circuits/boost.spice`, ports vdd, vss, en, clk, vboost) is a cross-coupled voltage doubler clocked by the reference buffer's output: two 2 pF flying capacitors driven from vdd by 5 V inverters, cross-coupled 5 V NMOS and PMOS switches and a 20 pF reservoir. Its load is the pull-up and its bias, about 45 uA, and `vboost` sits 0.2 to 0.3 V under twice vdd. Every device that sees the top plates or `vboost` is a 5 V device. With `en` low its clock is gated off.

| `regulator` bench (schematic; regulator, doubler, bandgap, reference buffer) | tt | ss | ff |
|---|---|---|---|
| vreg at 0.15 and 3 mA (V) | 1.4504, 1.4500 | 1.4476, 1.4469 | 1.4447, 1.4444 |
| rejection, worst from 1 kHz to 10 MHz at 0.15 and 3 mA (row `regulator_rejection`, at least 30 dB) | 36.0 dB | 34.6 dB | 36.4 dB |
| rejection at DC, 1 MHz and 10 MHz (dB) | 36.4, 41.2, 36.8 | 35.2, 38.6, 35.9 | 36.9, 39.7, 36.7 |
| phase margin at 0.15 and 3 mA (row `regulator_phase_margin`, at least 45 deg) | 74.1, 82.7 | 73.1, 83.3 | 75.4, 82.3 |
| loop crossover at 0.15 and 3 mA (MHz) | 0.46, 0.46 | 0.35, 0.35 | 0.57, 0.58 |
| start to within 1 % of the loaded operating point after `en`, 3 mA, at the corner's temperature and at -40 C (ns; row `regulator_start`, at most 2.67 us) | 1388, 1575 | 2084, 2144 | 935, 934 |
| settling after a step between 0.15 and 3 mA (ns), and its peak (mV) | 572, 92 | 723, 114 | 492, 73 |
| vboost (V) and its ripple, peak to peak (mV) | 3.37, 1.86 | 3.15, 1.33 | 3.56, 2.66 |
| 75 MHz component on vreg from the doubler (uV) | 1.7 | 2.1 | 0.12 |
| reference stopped for 2 us: vreg's sag (mV), vboost's lowest value (V), recovery to 0.5 % (ns) | 20.6, 2.02, 464 | 26, 1.96, 834 | 21.4, 2.03, 356 |
| the ring's edge currents at 0.15 mA (120 MHz) and 3 mA (3.1 GHz): ripple on vreg, peak to peak (mV) | 0.43, 0.32 | 0.38, 0.28 | 0.48, 0.36 |
| the follower's gate, highest value (V) | 1.681 | 1.570 | 1.746 |
| largest voltage on a 1.8 V device and on a 5 V device (V); devices over their limit (row `device_overstress`) | 1.88, 3.61, 0 | 1.93, 3.34, 0 | 1.97, 3.68, 0 |
| own current from vdd at 3 mA, with the doubler and the reference buffer (uA) | 471 | 428 | 529 |

The figures come from the `regulator` bench in the clean-clone CI run of revision 51c8a52, on schematics. The bench starts the bandgap, the doubler and the regulator from `en` at 3 mA with the reference clock running, steps the load to 0.15 mA and back, stops the reference for 2 us and lets it return, then, with the doubler replaced by its averaged output (ngspice linearises a switched circuit at a standing clock), takes the loop gain by a voltage and a current injection at the feedback tap and the rejection of an AC source on vdd at both ends of the load. Its last runs put the ring's edge currents on vreg as a pulsed load, three pulses a ring period, each a sixth of the period at twice the average, at the two ends of the ring's range (0.15 mA at 120 MHz, band 7 at Vctrl = 0 at ss, and 3 mA at 3.1 GHz, band 0 at the pump's upper limit at ff and -40 C). These ends come from the first design of the ring on a rail, which drew 0.15 to 2.5 mA, and from the released ring's band 0 at 1.5 V at ff, and are set again when the ring is redesigned for this rail. The ripple is read less its running mean over one ring period. A second start runs at -40 C, and `start_us` is the worse of the two. `measure.stress` reads every node in every run of the bench and holds each device to the limit of its type. The bench takes about 3 minutes of CPU a corner.

The follower's body on vreg needs an isolated p-well in deep n-well around a native device, which is not drawn, and the kit's rules for that arrangement have not been checked. The regulator's area, from its devices' drawn sizes before any layout, is set by three capacitors: the follower (32000 um² of gate), the gate's 5 V oxide (128000 um², which can lie under the MIM of vreg) and the MIM on vreg (225000 um²), with about 15000 um² of MIM in the reference filter and 12300 um² in the doubler.

### Ring and V-to-I for the rail

The ring and V-to-I that are to move onto `vreg` stand beside the PLL as cells of their own, with their own benches, while the PLL keeps the ring on vdd. `ring_rail` (`circuits/ring_rail.spice`, ports vdd, vreg, vss, ring_pbias, ring_nbias, bank1 to bank7, out) keeps the released ring's three stages, starved on both sides. On 1.45 V the regular PMOS keeps only 0.4 to 0.6 V of gate drive at -40 C, so the starving PMOS devices are low-threshold devices (12 fingers of 12 um at L = 0.35 um), and the pull-up of each stage is a low-threshold input device at L = 0.35 um beside a regular one at L = 0.15 um, whose opposite temperature slopes hold the drift. The input NMOS is a low-threshold device and the starving NMOS devices are 12 fingers of 12 um at L = 0.3 um. Each node carries seven MIM units of growing size (3.1 to 7.3 um square), each switched to vss by its own NMOS, and `banddec` (`circuits/banddec.spice`, on vreg, so that the switches' resistance does not follow vdd) turns on bank k for every band from k up, so that every band steps down by a similar ratio. An inverter on vreg buffers each node, and a level restorer on vdd (regular PMOS, low-threshold NMOS) takes the third to `out`.

`vtoi_rail` (`circuits/vtoi_rail.spice`, ports vdd, vreg, vss, vctrl, vref_filt, tail_nbias, ring_pbias, ring_nbias, itune) stays on vdd apart from the PMOS reference. It forces Vctrl across R_v (5.25 kohm) and 0.075 of `vref_filt` across 40/3 units of R_v, so that I_tot = (Vctrl + 0.075 vref_filt)/R_v. Every copy from vdd is cascoded from one bias that follows vdd, and the reference's own cascode is driven by an amplifier that holds the reference's drain at a replica copy's, so that the reference keeps its copies' source-drain voltage when its cascode runs out of room at the top of the window. One copy of 1.38 I_tot feeds the NMOS reference (two units of the ring's starving NMOS), and a copy into an NMOS mirror sinks 1.724 I_tot from the PMOS reference (two units of the ring's starving PMOS), which stands on vreg. itune is 0.146 I_tot.

The `stage` bench (`make stage`, outside CI) runs the tuning level, the decoder, the ring and the ring's loads on an ideal 1.445 V rail and reference, in every band at 0.45, 0.9 and 1.35 V at the corner's temperature, and in bands 0 and 7 at -40 and 125 C. It runs once on the schematic, whose ring nodes carry the drawn cell's extracted wiring (26 fF a node, 28 fF on each PMOS starving node, 26 fF on each NMOS one), against the criteria that the stage must meet before it is drawn, and once on the extracted ring (`crossings/stage_drawn.toml`) against the band plan with 10 % to spare at both ends. The duty cycle counts in runs between 540 and 1320 MHz.

| `stage` bench | Criterion | tt | ss | ff |
|---|---|---|---|---|
| band 0 at 1.35 V, -40 and 125 C, schematic (MHz) | at least 1560 at ss | 2242, 2193 | 1818, 1840 | 2833, 2669 |
| the same, extracted ring (MHz) | at least 1320 at ss | 1977, 1981 | 1611, 1658 | 2454, 2397 |
| band 7 at 0.45 V, -40 and 125 C, schematic (MHz) | at most 540 at ff | 308, 356 | 219, 259 | 451, 511 |
| the same, extracted ring (MHz) | at most 540 at ff | 302, 351 | 215, 257 | 433, 497 |
| drift of bands 0 and 7 at 0.9 V from -40 to 125 C, schematic (%) | -7 to +12 | +1.6, +7.8 | +4.9, +11.4 | -2.2, +4.6 |
| the same, extracted ring (%) | | +3.4, +9.9 | +6.1, +13.0 | +0.8, +7.6 |
| least overlap of adjacent bands at the corner's temperature, schematic and extracted (%) | at least 10 | 35.7, 41.9 | 18.2, 31.7 | 43.1, 46.5 |
| range at the corner's temperature, extracted ring (MHz) | | 325 to 1989 | 257 to 1658 | 433 to 2454 |
| duty cycle at clk_out before trim, 540 to 1320 MHz, schematic (%) | 48 to 52 | 48.80 to 50.86 | 51.44 to 51.76 | 46.56 to 50.23 |
| the same, extracted ring (%) | | 49.31 to 51.41 | 52.30 to 53.00 | 46.76 to 49.92 |

The figures come from `signoff sim crossings/stage.toml stage` and `signoff sim crossings/stage_drawn.toml stage` on the circuits of revision 5823c43 (the first on the schematic, the second on the extracted ring with the other blocks' schematics). On the schematic every criterion is met but the duty cycle at ff, where it falls with frequency to 46.56 % at 1227 MHz (band 3 at 0.45 V). The output buffer alone moves a 50 % input by +3.4 % at ss and -0.3 % at ff (`outbuf_alone`, above). The extracted ring runs at 0.87 to 0.90 of the schematic at the top of band 0 and meets the band plan with its 10 %, but drifts +13.0 % in band 7 at ss and misses the duty cycle at ss and ff. The ring was drawn before the schematic's criteria were met. Its stack's headroom at the rail's lowest value was not measured.

| `vtoi` bench, schematic, vreg 1.445 V and vref_filt 1.2315 V held | tt | ss | ff |
|---|---|---|---|
| supply sensitivity of the ring's copy currents, worst of DC and 10 MHz at 0.45, 0.9 and 1.35 V (row `vtoi_supply`, at most 0.05 %/%) | 0.040 | 0.064 | 0.045 |
| NMOS and PMOS copy currents at 0.9 V, ring-sized (uA) | 1564, 1962 | 1320, 1691 | 1855, 2324 |
| I_n/I_tot and I_p/I_tot at 0.9 V | 1.382, 1.736 | 1.383, 1.748 | 1.381, 1.733 |
| current at 0.9 V from vdd and from vreg (uA) | 786, 333 | 687, 281 | 907, 397 |
| pole from Vctrl to the ring's current, lowest (MHz) | 48.3 | 47.9 | 44.1 |
| overshoot on a Vctrl step (%) | 72 | 92 | 63 |
| least spare voltage of a stack at 1.35 V (mV) | 49 | -3 | 76 |

The figures come from `signoff sim signoff/pll.toml vtoi` on revision 5823c43. The row is unmet at ss and pending: at Vctrl = 1.35 V the reference's cascode is in triode by design, and the drain-matching amplifier that holds the reference's drain at its copies' holds it only to about 1.7 %. The least spare voltage at ss is that cascode's. At 0.45 V the input pair's tail is in triode, which keeps the pole under the plan's 150 MHz (design failures).

`layout/ring_rail.py` draws `ring_rail` (2249.6 um², 49.3 by 45.6 um), with three identical stages 15.2 um apart, each bank's seven units over its NMOS devices, the three node tracks between quiet lines, and the restorer in its own n-well on vdd. In a scratch configuration (`signoff run --only drc,lvs,pex`) against `ring_rail.spice` without its wire-load capacitors, which the drawn cell replaces, DRC was clean in the kit's KLayout deck and in Magic's full rules, and LVS matched 65 devices and 13 ports. The extracted nodes carry 26.1 to 26.3 fF of wiring each (54 fF in the ring on vdd), 1.1 fF between two nodes, 27.7 fF on each PMOS starving node and 26.4 fF on each NMOS one. The committed configurations do not check this cell, since its name has no locked limits file and the PLL does not use it yet.

### Headroom on a lower rail

The `headroom` bench (`make headroom`, outside CI) puts the tuning level and the ring on a rail of their own, while the ring's loads and the pump stay on vdd, and reads what each stack needs: a diode-connected device its gate-source voltage, a current source its saturation voltage and 50 mV, and R_v the voltage across it. The V-to-I's stacks come from operating points, and the ring's from its starving devices at each switching crossing over a 20 ns transient in band 0, since a running ring has no static operating point. Each figure is the rail less what the stack needs, at ss and -40 C (1.71 V on the loads), with Vctrl at the pump's upper limit there (1.552 V).

| Rail (V) | xdp over xnc (mV) | xdn over xpn (mV) | ring stage (mV) | xpa over R_v (mV) | band 0 (MHz) | ring current (uA) | tuning level current (uA) |
|---|---|---|---|---|---|---|---|
| 1.30 | -226 | -52 | -157 | -499 | 461 | 272 | 1756 |
| 1.35 | -223 | -35 | -149 | -455 | 583 | 360 | 1957 |
| 1.40 | -217 | -15 | -141 | -411 | 707 | 455 | 2152 |
| 1.45 | -209 | 7 | -152 | -365 | 832 | 556 | 2336 |
| 1.50 | -200 | 31 | -167 | -320 | 956 | 663 | 2514 |
| 1.71 | -146 | 147 | -220 | -124 | 1465 | 1164 | 3218 |

The figures come from the `headroom` bench of revision 145c504 (schematic V-to-I and bias, extracted ring). No rail up to 1.71 V leaves 100 mV in every stack. The PMOS reference branch fails first, because xdp needs 1.31 to 1.55 V of gate drive at its current and leaves xnc in triode even on vdd, where the V-to-I's comment already places it at the edge of saturation. The ring's starving devices need more than the rail gives them during each edge at any rail, and the converter's input (xpa over R_v) holds the voltage across R_v about 0.22 V below its rail, so on a 1.40 V rail any Vctrl above about 1.18 V has no effect. At Vctrl = 1.35 V the figures are within a few millivolts of these for the first three stacks, and at tt they are worse. The floor for vreg therefore comes from a V-to-I and a ring redesigned for the lower rail, with about 0.55 V less gate drive in the PMOS reference unit and the ring's starving PMOS, about 0.2 V less in the NMOS reference unit, and the converter's input on vdd or fed a scaled Vctrl. The rail is therefore chosen from the regulator's ceiling, given in the section above.


## Crossings

Each block's shortest bench was run once at the crossing corners, outside CI, by `make crossings` (`signoff sim crossings/crossings.toml ring pump pfd divider`, 5 jobs on 8 cores) on revision 36750a7, whose circuits, levels and decks are those of the CI runs below. The crossings ran on the extracted ring, divide-by-2, monitor prescaler and output buffer, the schematics of the other blocks and the wires of the shared levels. The ring bench's rows include the divider's: `fb_divides_low` and `fb_divides_high` count the ring edges in each fb period in every band at 0 V and at 1.5 V. The first run of this series, on revision f433406, printed `fb_divides_low = 0` at `ff_rc_high`, where the counter miscounted at 0 V in bands 5 to 7 with the end runs' 385 ps steps and counted right with steps of 300 ps and less. The ring bench now holds those steps to 200 ps (design failures), and the figures below come from the run with that deck.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| `ss_cold` | ss | high | 1.71 V | -40 C |
| `ff_hot` | ff | low | 1.71 V | 125 C |
| `ss_rc_low` | ss | low | 1.71 V | 125 C |
| `ff_rc_high` | ff | high | 1.89 V | -40 C |
| `ss_rc_low_cold` | ss | low | 1.71 V | -40 C |

| ring | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high | ss_rc_low_cold |
|---|---|---|---|---|---|---|
| lowest frequency, any band, 0.45 to 1.35 V (MHz) | at most 600 | 173.2 (holds) | 357.2 (holds) | 307.2 (holds) | 227.7 (holds) | 269.3 (holds) |
| highest frequency, any band, 0.45 to 1.35 V (MHz) | at least 1200 | 1390.3 (holds) | 1948.6 (holds) | 1511.2 (holds) | 2057.7 (holds) | 1494.9 (holds) |
| least overlap of adjacent bands (%) | at least 10 | 46.04 (holds) | 56.12 (holds) | 46.67 (holds) | 51.25 (holds) | 44.39 (holds) |
| fb divides by 16 at 0 V, every band | at least 1 | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) |
| fb divides by 16 at 1.5 V, every band | at least 1 | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) |
| band 0 at 0.9 V (MHz) |  | 1144.4 | 1663.4 | 1341.7 | 1594.8 | 1305.4 |
| band 7 at 0.9 V (MHz) |  | 266.8 | 516.0 | 420.3 | 355.5 | 385.2 |
| Kv, band 0 at 0.9 V (MHz/V) |  | 685.6 | 755.6 | 492.3 | 1059.3 | 578.0 |
| ring current, band 0 at 0.9 V (mA) |  | 0.898 | 1.442 | 1.106 | 1.374 | 1.029 |
| bias and V-to-I current at 0.9 V (uA) |  | 1875 | 2406 | 2354 | 2035 | 2435 |

| pump | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high | ss_rc_low_cold |
|---|---|---|---|---|---|---|
| largest UP to DN mismatch, 0.45 to 1.35 V (%) | at most 10 | 0.80 (holds) | 2.05 (holds) | 1.91 (holds) | 0.48 (holds) | 0.80 (holds) |
| output range, bottom (V) | at most 0.45 | 0.169 (holds) | 0.260 (holds) | 0.275 (holds) | 0.160 (holds) | 0.169 (holds) |
| output range, top (V) | at least 1.35 | 1.552 (holds) | 1.514 (holds) | 1.506 (holds) | 1.746 (holds) | 1.552 (holds) |
| pin settling to 10 mV of vmid (ns) | at most 2133 | 1966 (holds) | 1149 (holds) | 1261 (holds) | 1424 (holds) | 1577 (holds) |
| I_UP over itune at 0.9 V (%) |  | 88.6 | 112.8 | 105.9 | 96.2 | 88.6 |
| trim code 0 (%) |  | 60.4 | 60.4 | 60.3 | 60.5 | 60.4 |
| trim code 7 (%) |  | 129.4 | 129.5 | 129.6 | 129.3 | 129.4 |
| idle branch offset, 0.45 to 1.35 V (mV) |  | 21.2 | 47.2 | 35.5 | 22.1 | 21.2 |

| pfd | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high | ss_rc_low_cold |
|---|---|---|---|---|---|---|
| reset overlap (ps) | 150 to 500 | 482.9 (holds) | 334.6 (holds) | 462.0 (holds) | 273.4 (holds) | 482.9 (holds) |
| reference edge to UP (ps) |  | 307.6 | 223.4 | 316.9 | 183.7 | 307.6 |
| static phase offset (ps) |  | -31.9 | -37.1 | -33.6 | -38.9 | -31.9 |

| divider | limit | ss_cold | ff_hot | ss_rc_low | ff_rc_high | ss_rc_low_cold |
|---|---|---|---|---|---|---|
| fb divides 1200 MHz by 16 and by 8 | at least 1 | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) |
| prescaler divides 1200 MHz by 16 | at least 1 | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) | 1 (holds) |
| clk_out rise into 0.5 pF (ps) |  | 173.0 | 136.4 | 167.3 | 116.4 | 173.0 |
| clk_out fall into 0.5 pF (ps) |  | 122.4 | 125.9 | 157.4 | 91.4 | 122.4 |

The regulator bench ran once at three crossings (`signoff sim crossings/crossings.toml regulator --corner C`), on the schematics of revision 51c8a52 (regulator, doubler, bandgap and reference buffer), with a deck that differed from that revision's only by a dropout sweep, whose figure the measurement no longer reads. ff_hot_high is ff at 1.89 V and 125 C, a crossing added for the regulator.

| regulator | limit | ss_cold | ff_hot | ff_hot_high |
|---|---|---|---|---|
| rejection, worst from 1 kHz to 10 MHz (dB) | at least 30 | 28.0 (misses) | 32.3 (holds) | 33.9 (holds) |
| rejection at DC, 1 MHz and 10 MHz (dB) |  | 32.8, 28.8, 36.6 | 32.4, 43.1, 35.2 | 34.0, 37.6, 36.8 |
| phase margin (deg) | at least 45 | 75.3 (holds) | 74.6 (holds) | 74.5 (holds) |
| start from `en`, worse of the corner and -40 C (us) | at most 2.67 | 2.15 (holds) | 1.58 (holds) | 1.17 (holds) |
| devices over their voltage limit | 0 | 0 (holds) | 0 (holds) | 1 (misses: the bandgap's xa1, 2.10 V during start-up) |
| vboost (V), its lowest with the reference stopped (V) |  | 3.25, 2.23 | 3.08, 1.73 | 3.46, 1.79 |
| vreg's sag with the reference stopped (mV) |  | 5.3 | 44.0 | 43.7 |

The two misses stand as listed misses in the design failures, not fixed.

Every block holds what its design needs at every crossing, and fb divides by 16 in every band at both ends of the control range at every crossing. The ring's range is narrowest at ss and -40 C (173 to 1390 MHz), where the band overlap is 46.0 %. The pin settling at ss and -40 C, 1.97 us, leaves 170 ns of the BIAS phase before the bias start-up's 30 ns, and the pump's UP current ranges over 88.6 to 112.8 % of itune across the crossings, against 96 to 106 % at the CI corners. The output buffer, driven by the divider bench's inverter, rises in up to 173.0 ps at ss and -40 C.

## Plots

| Plot | Content | Run |
|---|---|---|
| `doc/tuning_curves.png` | ring frequency against Vctrl in every band, tt | `ring` bench, extracted cells |
| `doc/lock_transient.png` | Vctrl and phase error of the transistor loop, tt | `loop` bench, extracted cells and schematics |
| `doc/lock_from_reset.png` | band code, Vctrl and sequencer state from reset release, tt | `model` bench, model |
| `doc/phase_noise.png` | phase noise by source at 1200 MHz, ss | `model` bench, estimate on the extracted cells and schematics |
| `doc/ring_layout.png` | the drawn ring | `layout/ring.py`, drawn by `doc/layout_plot.py` |
| `doc/tspc2_layout.png`, `doc/prescaler_layout.png`, `doc/outbuf_layout.png` | the drawn divide-by-2, prescaler and output buffer | `layout/tspc2.py`, `layout/prescaler.py`, `layout/outbuf.py`, drawn by `doc/layout_plot.py` |

`doc/plots.py` draws the first four from the run folders of a `signoff run` (`make plots RUN=...`), which also redraws every layout. The first four committed plots come from the 8-core clean-clone CI run of revision 06aef57 (`make plots RUN=...` pointed at its run folders); redrawn from that run, the lock plots came out byte for byte as those of revision b3e0c26. The layout plots come from the scripts of revision 06aef57, unchanged since revision 684a4b2.

## Status

The clean-clone run of `.ci/run` of revision 5823c43 on 8 cores exited 0 after 1136 s. The PLL's configuration ended SIGNOFF OPEN with 42 of its 47 rows met, the four rows below open and pending together with `vtoi_supply` (the V-to-I for the rail, unmet at ss, 0.064 %/% against 0.05), its four faults caught, and every figure of the earlier rows the same as in the run of revision 51c8a52. The ring, divide-by-2, prescaler and output buffer ended SIGNOFF PASS. The ring for the rail (`ring_rail`) is drawn but checked only in a scratch configuration (see Oscillator supply).

The clean-clone run of `.ci/run` of revision 51c8a52 on 8 cores exited 0 after 1477 s. The PLL's configuration ended SIGNOFF OPEN with 42 of its 46 rows met, the same four rows open and pending as below, and its four faults caught, and the ring, divide-by-2, prescaler and output buffer ended SIGNOFF PASS. Its log also noted that one of the regulator bench's operating points converged only through ngspice's transient fallback, which was not looked into further. The lines below come from the earlier run of revision a6ccd5c, before the rows `regulator_start` and `device_overstress` existed.

The clean-clone run of `.ci/run` of revision a6ccd5c on 8 cores ran `signoff run` on the PLL's configuration beside the four drawn cells' configurations, which ran one after another, after `make layout` and the unit tests (471 passed), and exited 0 after 988 s of `make test`. The PLL's configuration ended SIGNOFF OPEN: its spec check met 40 of its 44 rows at every corner, and its four faults were caught. The four rows left are `supply_pushing` and `supply_tone`, measured on today's design and unmet, since the ring still runs from vdd, and `duty_monitor_error` and `duty_monitor_mismatch`, not built yet, all four on the pending list. The four drawn cells' configurations ended SIGNOFF PASS. Every figure of the rows that revision 06aef57 had was the same in this run. The two-core run of revision d1005db (`taskset -c 0,1`, 3041 s of `make test`), which differs from a6ccd5c only in documents, gave the same figures for every row and the same verdicts. The lines of the 8-core run, without the notes that give each row's corner reason, were these.

```
signoff 1.6c: pll (models, sky130); logs in build/signoff/pll
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         40 of 44 items passed, 729 s
        fail supply_pushing: 1.20989 (at most 0.1) at ff; 3 values from 0.87028 to 1.2099, 3 outside [open: measured and unmet: 1.16 at tt, 0.87 at ss and 1.21 at ff (supply bench), since the ring, the V-to-I and the bias run from vdd until the ring moves onto the regulator's rail]
        fail supply_tone: 124.963 ps (at most 10) at tt; 2 values from 109.31 to 124.96, 2 outside [open: measured and unmet: 125.0 ps at tt and 109.3 ps at ss (supply_tone bench), since the ring runs from vdd until it moves onto the regulator's rail]
        fail duty_monitor_error: there is no [[bench]] named dcm yet [open: not built yet: the duty-cycle monitor of the self-test (slicer, averaging filter, resistor string and comparator) and its dcm bench do not exist]
        fail duty_monitor_mismatch: there is no [[bench]] named dcm_mismatch yet [open: not built yet: the duty-cycle monitor and its dcm_mismatch bench with 20 fixed-seed samples do not exist]
PASS  faults       4 of 4 items passed, 219 s
SIGNOFF OPEN pll (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
signoff 1.6c: ring (analog, sky130); logs in build/signoff/ring
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 6 s
PASS  spec         2 of 2 items passed, 13 s
PASS  faults       1 of 1 items passed, 3 s
figures: ring.area_um2=1197.2
SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals
signoff 1.6c: tspc2 (analog, sky130); logs in build/signoff/tspc2
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 6 s
PASS  spec         2 of 2 items passed, 68 s
figures: tspc2.area_um2=110.37
SIGNOFF PASS tspc2: 5 passed; not applicable: lef, rebuilt, goals, faults
signoff 1.6c: prescaler (analog, sky130); logs in build/signoff/prescaler
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 9 s
PASS  spec         2 of 2 items passed, 205 s
figures: prescaler.area_um2=623.21
SIGNOFF PASS prescaler: 5 passed; not applicable: lef, rebuilt, goals, faults
signoff 1.6c: outbuf (analog, sky130); logs in build/signoff/outbuf
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 8 s
PASS  spec         2 of 2 items passed, 65 s
figures: outbuf.area_um2=162.6
SIGNOFF PASS outbuf: 5 passed; not applicable: lef, rebuilt, goals, faults
```

`signoff run --release` ran on each configuration of revision 06aef57, before the supply benches and the regulator, in a clean clone (`make layout`, then one configuration after another with 8 jobs). The release allows nothing open, so the PLL's configuration ended SIGNOFF FAIL on the same four rows, whose benches are not built yet, with every other row met and its four faults caught (the same `values.csv` as the CI run). The ring, the divide-by-2, the prescaler and the output buffer ended SIGNOFF PASS. The release run's lines were these.

```
signoff 1.6c: pll (models, sky130); logs in build/signoff/pll
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the blocks are analog, so the [[spec]] rows judge the loop model, the transistor benches and the logic instead of Liberty
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         37 of 41 items passed, 695 s
        fail supply_pushing: there is no [[bench]] named supply yet [open: not built yet: the supply bench (ring pushing from 1.71 to 1.89 V at the N = 16 lock point) comes with the oscillator's regulator]
        fail supply_tone: there is no [[bench]] named supply_tone yet [open: not built yet: the supply-tone bench (10 mV at 10 MHz on the supply, locked at 1200 MHz) comes with the oscillator's regulator]
        fail duty_monitor_error: there is no [[bench]] named dcm yet [open: not built yet: the duty-cycle monitor of the self-test (slicer, averaging filter, resistor string and comparator) and its dcm bench do not exist]
        fail duty_monitor_mismatch: there is no [[bench]] named dcm_mismatch yet [open: not built yet: the duty-cycle monitor and its dcm_mismatch bench with 20 fixed-seed samples do not exist]
PASS  faults       4 of 4 items passed, 261 s
SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
signoff 1.6c: ring (analog, sky130); logs in build/signoff/ring
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 5 s
PASS  spec         2 of 2 items passed, 11 s
PASS  faults       1 of 1 items passed, 3 s
figures: ring.area_um2=1197.2
SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals
signoff 1.6c: tspc2 (analog, sky130); logs in build/signoff/tspc2
PASS  lock         2 of 2 items passed, 0 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 4 s
PASS  spec         2 of 2 items passed, 44 s
figures: tspc2.area_um2=110.37
SIGNOFF PASS tspc2: 5 passed; not applicable: lef, rebuilt, goals, faults
signoff 1.6c: prescaler (analog, sky130); logs in build/signoff/prescaler
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 4 s
PASS  spec         2 of 2 items passed, 113 s
figures: prescaler.area_um2=623.21
SIGNOFF PASS prescaler: 5 passed; not applicable: lef, rebuilt, goals, faults
signoff 1.6c: outbuf (analog, sky130); logs in build/signoff/outbuf
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 4 s
PASS  spec         2 of 2 items passed, 30 s
figures: outbuf.area_um2=162.6
SIGNOFF PASS outbuf: 5 passed; not applicable: lef, rebuilt, goals, faults
```

The N/A lines for a missing LEF, rebuilt view, goal or fault are left out above. Of the notes that the runs print, these say what the sign-off leaves out.

```
note: refbuf, dffr, pump, filter, vtoi and 2 more: simulated from the SPICE netlist, with no layout extracted
note: bandgap, ldo: simulated from the SPICE netlist, with no layout extracted
note: dffr, bias, vtoi, counter: simulated from the SPICE netlist, with no layout extracted
note: wire resistance is extracted only where parasitics = "rc"
note: density rules run only on cells with density = true
note: antenna rules are not run
note: decks with kit devices that are in no layout: ring_alone (208), tspc2_alone (144), prescaler_alone (101), outbuf_alone (149)
note: mismatch was not simulated
```

Every row of the specification that has its bench, the four drawn cells' rows and the project's own rows are met at every corner, with the two stretch rows (jitter 5.83 ps at ss, duty cycle 48.46 to 51.75 % over 20 samples). What stands beside that, and why:

- `signoff/pending` holds `supply_pushing` (1.16, 0.87 and 1.21 at tt, ss and ff) and `supply_tone` (125.0 and 109.3 ps at tt and ss), measured on today's design, where the ring, the V-to-I and the bias run from vdd, until the ring moves onto the regulator's rail, `duty_monitor_error` and `duty_monitor_mismatch`, whose benches come with the duty-cycle monitor of the self-test, and the rows of the pump's and the phase detector's flip-flop's configurations, which are not drawn yet. No row stands open as out of reach.
- The ring, the divide-by-2, the monitor prescaler and the output buffer are drawn. The other blocks are simulated as their schematics with estimated wire loads, and the extraction has capacitance only. Each wire between blocks is stated once, in the `tuning`, `ring_loads` and `oscillator` levels or in the PLL netlist, and every bench that runs the oscillator instantiates those levels (review finding RV-10).
- The drawn cells were not checked against the antenna or density rules, and their configurations run no mismatch. In the PLL's configuration the duty bench is the one mismatch run, at tt, with the drawn cells among its devices.
- The margins are thinnest on the duty cycle (0.25 % under its upper limit in sample 19; the span moved from revision 684a4b2's 49.03 to 51.78 % with the shared levels, which added the detector's flip-flop and the monitor's wire as loads and put the devices in another order for each fixed-seed sample, and which of the two moved it was not separated, and by 0.015 % at most with the duty bench's step of 16 ps instead of 8), on the slow corner's hold slack (+0.072 ns) and, outside the rows, on the output buffer at ss, which turns a 50 % input into 53.41 %.
- The band search keeps the faster band within a fifth over the target, which holds every temperature case of the committed sets at least 137 mV inside the control window through a 10 us ramp (138 mV through the 20 us ramp of revision 684a4b2), and at least 86 mV on tables mixed between the corner sets (`doc/band_rule_mix.py`, model, not a simulation of an intermediate die). A band plan with smaller steps would widen that margin.
- The reference spur at ss is read from the last 20 cycles of a 0.7 us run in which the loop still moves by 18.5 ps, so -51.4 dBc is an upper bound.
- The logic's power is OpenSTA's estimate at the unlocked clock rates, not a simulation. With the fast corner's estimate the macro and the logic together would reach 15.5 mW, over the power row's 15 mW, which judges the macro alone.
- The clean-clone CI run took 18 minutes on 8 cores (revision fbfd1c3) and 51 minutes on 2 cores (revision d1005db, without the regulator bench's run with the oscillator on vreg), on the project's machine of 22 December 2026, which runs the same benches about 2.7 times faster than the machine of the earlier runs (README, design failures).
- A duty-cycle monitor for the self-test is later work, as the specification says. Its two rows are locked and pending.
