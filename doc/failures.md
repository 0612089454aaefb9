# Design failures

Each entry gives what failed, its cause and its fix, in the order met.

## Behavioural loop did not pump

The first behavioural loop (benches/behavioural/loop_behavioural.sp) ran with Vctrl fixed at its preset value while the phase error grew by 250 ps a cycle. The XSPICE flip-flops had their reset on the set input, and the set input tied high, so the phase detector never produced an UP or DN pulse. The AND of the two outputs now drives the reset inputs through 300 ps, and the set inputs are tied low. The loop then settled from -0.9 ns to -8 ps within the 1.2 us run.

## Counter too slow for band 0

The first counter used the flip-flop with two local clock inverters (176 ps from clock to output at tt) and a four-level next-state path, and the divider failed above 2.9 GHz at tt. The flip-flop now has one local inverter, so the clock drives half the pass gates directly (97 ps). The terminal count is registered and drives the load select, and bit 2 counts down through one complex gate. Found with the `divider` bench at tt.

## TSPC divide-by-2 duty cycle at the top

At 3.35 GHz and tt the divide-by-2 output was low for only 33 % of the cycle, because its inner node falls in one stage and rises in two. The counter's master latches missed data and fb stopped, although the counter worked alone at that clock. A wider pull-up, a narrower pull-down and a smaller output inverter give 50 ± 3 % up to 3.35 GHz at tt and 2.8 GHz at ss.

## Counter at ss held back by the fb load

At ss the load select came from the output flip-flop, which the fb wire and the phase detector slowed, and bit 0 had three gate levels, so the divider failed at 2.74 GHz instead of the needed margin. fb is now buffered from an internal register node, bit 0's next state is one AOI22, and the first-level inverters and the state-one detector are wider. Widening the flip-flop's output stage instead made ss worse and was reverted.

## Prescaler's first period after enable

The first edge after `mon_en` rises ripples through all four stages at once, so the first prescaled period is short and the divider bench judged it as a miscount. The prescaler is now judged from its second output edge, and the loop bench counts monitor edges only in the locked window.

## Divider bench over its time limit

The first divider deck took over 5 minutes at one corner (about 8 ms a time point with 550 transistors). It now uses 52-cycle windows, releases rn and en at 0.4 ns and stops its frequency sweep at the first failure, which brings it to about 3.5 minutes a corner.

## Pump buffer stopped tracking above 1.1 V

The n-input half of the unity-gain buffer had a standard-threshold PMOS mirror as its load, whose threshold of about 1 V pushed the input pair out of saturation above 1.1 V, so the idle node no longer followed Vctrl. A low-threshold PMOS mirror fixed it, and the idle node now tracks within 38 mV over 0.45 to 1.35 V at every corner (`pump` bench).

## Pump cascode bias with a zero-current state

The NMOS cascode bias came from a PMOS on a bias line that only conducted once the cascode bias itself was up. ngspice needed gmin stepping at every DC point, and the circuit could stay off at start-up. The cascode current is now copied from the PMOS cascode diode, which runs from `itune`.

## Phase detector reset path too slow

Two long-channel inverters and separate enable gating gave a reset overlap of 750 ps at tt, and 618 ps at ss with minimum length. The flip-flop's own reset-to-output time is about 220 ps at tt. One inverter followed by a NOR with the disable now gives 369 ps at tt and 477 ps at ss (`pfd` bench).

## Early-feedback case of the phase detector bench slipped a cycle

`en` was released after the first feedback edge, so UP stayed high for most of every cycle. The reference and feedback edges now start at 3 ns and `en` is released at 1 ns.

## Pump bench DC sweep slow

With seven pump copies in one deck every DC point needed gmin stepping and the sweep took about 2 minutes. The trim codes 0 and 7 moved into the transient on the UP-only copy, and the DC points converge directly.

## Pump UP current low at the top of the range at ss

The first PMOS mirror of the UP current (m = 16, cascode m = 8) gave -2.4 % mismatch at 1.35 V and -7.3 % at trim code 7 with 64 uA at ss. Larger mirror devices (m = 24, cascode m = 12) and a stronger cascode diode give -1.9 % and -5.0 %. The -5.0 % at code 7 and the top of a band remains.

## Ring frequency barely followed its current

With narrow inverters the ring's span was 1.27 to 1 for a current ratio of 1.8, because the starving devices sat in triode during each edge. The inverters were widened to 14/28 um. Even then the ring frequency goes as about I^0.7, so I_x was lowered (see the plan changes below).

## V-to-I amplifier failed at both ends of the range

The first V-to-I amplifier had complementary input pairs. At low Vctrl the PMOS half's output device conducted in reverse and clamped the pass gate, so the current stayed flat below 0.6 V. At high Vctrl the standard-threshold PMOS load of the NMOS half capped the input range, and the resistor voltage stopped at 1.2 V. One low-threshold NMOS pair with low-threshold loads and a low-threshold PMOS pass device replaced it, and the resistor top now follows Vctrl within 7 mV from 0.15 to 1.5 V at every corner.

## Bias start-up latched at ss and -40 C

During a supply ramp at ss and -40 C the beta multiplier settled at 0.39 uA. The start-up injector, from the PMOS gate line to the NMOS gate line, held the core in its low-current state. The injector now pulls the PMOS gate line to vss, and the bias starts at tt, ss, ff, ss at -40 C and ff at 125 C.

## Devices outside the kit's model bins

A pfet_01v8 of W = 0.42 um and L = 20 um failed the BSIM parameter check at ss, so the long start-up device of the bias is now L = 8 um. pfet_01v8_lvt has no model below L = 0.35 um, so every low-threshold PMOS is L = 0.5 um.

## Band 0 below 1.6 GHz after honest wire loads

With 3 fF on each starved node and 1, 2 and 4 fF on the capacitor bottom plates, band 0 fell to 1.58 GHz at tt. Inverters of 14/28 um instead of 16/32 um and band switches of W = 1.5 um for each unit capacitor brought it back to 1.73 GHz.

## Ring bench over its time limit

The first ring bench timed out at 15 minutes, at about 5.5 ms a time step with some 400 BSIM4 devices and 1.4 s for each operating point. The windows are now sized from the frequency measured in each band, and the end runs, which only count fb edges, use 30 points a cycle. The bench takes 10.5 to 14 minutes a corner, and its limit is 30 minutes.

## ngspice control-language traps in the benches

`destroy all` also removed the vectors that held the results, so they live in the constants plot. `<` and `>` inside `let` are read as redirection, so `lt` and `gt` are used. `.meas` results of the DC plot are not visible after a transient, so they are named with the `dc1.` prefix. Unredirected `meas` lines were taken as figures by the sign-off tool, so they go to `/dev/null`. Values set with `let` before a `tran` are gone after it, so they are kept with `set`.

## Jitter estimate over its limit, from the V-to-I's ring bias

The first jitter estimate at 1200 MHz (model/noise.py, schematic, band 1) gave 16.0 ps at ss, 18.8 ps at tt and 17.7 ps at ff against 12 ps, with 15.7, 18.5 and 17.5 ps of it from the V-to-I. The ring's own share was 2.5 to 2.9 ps. The ring-bias reference xdn was one unit of the ring's starving NMOS, so its flicker noise reached all 36 starving units fully correlated, and it also set the PMOS reference through xnc, so the same noise entered both halves of the ring in phase. The ring bias now has separate chains from ga and gb to an NMOS reference of eight starving units and a PMOS reference of two, with the current gain in low-threshold mirrors, which have about a quarter of the standard devices' flicker at the same size and current. The V-to-I share fell to 6.2 ps at ss, 6.7 ps at tt and 6.1 ps at ff in the same estimate, and the V-to-I now draws 1.94 mA at tt instead of 0.56 mA.

## V-to-I pole halved by the first noise fix

The first fix copied four times the current straight from ga. It met the noise aim but halved the V-to-I pole at Vctrl = 0.45 V (120 to 55 MHz at tt), because each copy unit loads the amplifier's output. A larger amplifier tail won back only 10 %. ga now carries four copy units, three before, and the current gain comes after them.

## Ring current off by 15 % at the ends of the tuning range

The first low-threshold mirror chain set the ring's NMOS current 15 % high at 0.45 V and right at 1.35 V at ss, because each mirror's diode voltage rises with current while its copy's drain voltage falls. A PMOS mirror of L = 1 um halved the slope, and width trims of 5 % (xpn) and 12 % (xnc) took out the offset. The ring frequency now stays within -1.6 to +1.9 % of the earlier bias at tt and ss, and within +4.0 % at ff.

## Impulse-sensitivity kicks covered half the cycle

The ring share of the jitter estimate at ss fell from 2.9 to 1.9 ps with the new bias, which its devices could not explain. The ring ran at 1187 MHz at the parameter set's lock point, and the 24 kicks stepped by 1/24 of the nominal 1200 MHz period on top of two whole cycles, so the 1 % error cancelled most of each step and the kicks covered half of the cycle. The kicks now step by the golden fraction of a cycle, which spreads them over the cycle for any ring a few per cent off, and the estimate fails when a tenth or more of the cycle is left unsampled.

## Impulse-sensitivity transient over its CPU allowance

The first transient of the kicked and unkicked ring, as two decks at 200 points a cycle, took over 4 minutes of one core. The two copies now share one deck and so one time grid, which lets 100 points a cycle agree with the finer run within about 2 %, and the kicks come two cycles apart, since the edge shift settles within one. The estimate takes 45 to 70 s of one core a corner.

## Noise run aborted without a plot

An ngspice `.noise` whose input source has no AC value aborts without a plot, and the next `setplot noise1` fails. Every noise input source carries `ac 1`, and the run fails on "aborted" in its log.

## Bandwidth and peaking margin of the first loop

In the sampled loop model, the first filter (R_Z 7.9 kohm, C_Z 29 pF, C_I 0.45 pF) gave 2.92 (ss) to 3.98 (ff) MHz and up to 1.67 dB of peaking on sets built from the first loop bench's figures, because the ring's frequency goes as about I^0.7 and f_u came out at three quarters of the plan's figure. The exact sampled model also gives less bandwidth and peaking than a continuous loop with half a reference period of delay (3.98 MHz and 1.65 dB against 4.40 MHz and 1.94 dB at ff), because the pump delivers charge impulses rather than a held value. R_Z of 9.0 kohm with C_I of 0.37 pF then gave 3.0 MHz at ss on the fitted sets, under the 3.2 MHz aimed for, and R_Z of 9.8 kohm brought ss to 3.23 MHz but raised the settling ratio at ss to 1.96 against the limit of 2, because the loop there is overdamped and settles on its slow real pole rather than on the envelope that the formula assumes. C_Z went from 29 to 25 pF, which lowers the damping at the same bandwidth. In the model with the fitted sets, the bandwidth then lies within 3.3 to 4.8 MHz, the peaking under 1.4 dB and the settling ratio within 1.2 to 1.7 at every corner.

## Operating points of the whole PLL deck too slow for the ring table

The whole PLL deck with the pump needs 7 to 10 s of CPU for each transient's operating point, because the pump's idle-node buffer gives Newton no good start and dynamic gmin stepping fails. A ring table of 50 runs on `pll.spice` would have spent 8 minutes in operating points alone. `.nodeset` from a solved point and `rshunt` did not help. The model bench's ring, V-to-I and bias runs now use a deck of the leaves joined as `pll.spice` joins them, with every load of the ring and the pump's input device on itune behind an ammeter, whose operating point takes about 1.6 s.

## Ring frequency still moving after the start-up kick

The ring's frequency after the kick settles in two steps. The bias network follows the ring's current within about 1 ns, and then the bottom plates of the band capacitors whose switches are off drift for more than 100 ns, because they float and the ring's swing pumps them through the switch junctions. The period moved by 0.4 % between a start from the solved operating point and one from the metastable point. The model bench reads the frequency over an even number of periods from 4 ns after the kick, the same start as the transistor loop bench, so the table matches what the loop sees. A weak path that parks each off bottom plate would remove the drift and is not in the ring yet.

## Model bench's ring windows three times too long

The first model-bench run spent 410 s of CPU on the blocks, 240 s of it on one ring deck, because windows sized for an unknown corner take three times the steps that a known one needs. The windows now come from the committed set of the corner, and a run that misses its window is rerun at the frequency it measured.

## Ring frequency depends on the time step

With method=trap the ring ran at 1245, 1248, 1249 and 1251 MHz at 25, 35, 50 and 100 points a cycle (band 1, 0.9 V, tt). The table keeps 50 points a cycle, as the transistor loop bench does, so that the model and the loop see the same ring.

## Pump bench slowed by a pin-mode copy

A pin-mode copy of the pump in the DC sweep, with its output forced by the swept source, made every sweep point at ff and -40 C fall back to gmin stepping, and the bench took 82 s of CPU instead of 5 s, because the buffer's amplifiers saturate against the source. The buffer's output resistance and current limit are read from the existing transient that pulls an empty filter to vmid.

## Committed parameter sets went stale

The typical set committed in the morning went stale within 15 minutes when the filter was retuned, and the model bench's drift figure read 17.8 % at filter_ci_f against it. Each later change of the filter, the V-to-I or the phase detector moved the drift by 3 to 9 %. The sets are regenerated by `make fit` after every circuit change, and the `fit_current` row fails CI on a stale set.

## Ring bench hung at ss, res and cap low, -40 C

At ss transistors with res and cap low, -40 C and 1.71 V, the ring bench's transient operating point at Vctrl = 0.75 V in band 0 failed every stepping method and ran for 17 minutes. No block has a second operating point there. The bench's kick, `.ic v(xring.n1)=0`, left the ring output high at the operating point, and with their clock held high the evaluate nodes of the TSPC divide-by-2 and the prescaler stages have no DC path. At ss and -40 C an off NMOS leaks about 3e-17 A, five decades under the current of gmin, so those nodes sat on gmin at levels that were neither 0 nor 1 (qb near 0.44 V, y near 0.82 V). The kick now starts n1 at VDD, so the ring output starts low and the TSPC stages start in precharge. The same case then passed in 5 s, the ring bench at tt, ss and ff moved by 0.2 % at most, and the case stays as the `ss_rc_low_cold` corner of the crossings configuration. The jitter estimate's ring transient hung the same way at ss and -40 C and now starts the same way.

## Phase-detector overlap over its budget at ss and -40 C

In the crossings, the `pfd` bench measured a reset overlap of 506.4 ps at ss and -40 C, over the spur budget's 500 ps, although the pump mismatch there was only 0.79 %. The reset path's inverter (xboth_i, xboth_j) is now twice minimum width, which gives 483 ps there and 273 ps at ff with res and cap high.

## Lock detector case that did not drop lock

A logic-bench case meant to drive the lock detector's drift path changed N from 16 to 12 while locked and expected lock to drop. The phase-frequency detector pulled the loop to the new ratio within a window, so the running fb-minus-reference count moved by less than 2 and lock rightly held. The case now forces band 7 while locked, which the loop cannot follow, and checks that lock drops with the watchdog's live flag clear and that the loop relocks once the override is cleared.

## Icarus ran the wrong case of the logic bench

The testbench chose its case with a `case` statement on a string plusarg. Icarus 13 compiled it but ran the first item whatever the string, with a `%cmp/u operand width mismatch` error at run time. The case is chosen by an if-else chain on string equality, and the bench script fails a run on any run-time error line.

## Unknown logic after reset in the lock bench

The first lock bench left the control logic unknown after reset, because `rst_n` took its low value in its declaration, which gives no negedge, so every flop with an asynchronous reset kept X. The bench declares `rst_n` unknown and drives it low at time zero. The logic bench counts lock drops only after lock has risen once, because the lock pin's change from unknown to 0 at reset counted as a falling edge.

## Model filter too slow while Vctrl was pinned

Holding Vctrl at vmid through the buffer at a 100 ps refresh cost 1.3 s of CPU per simulated microsecond, and a longer step made the explicit update unstable, because the buffer's 1 kohm switch on C_I gives a 0.45 ns time constant. The pump model now hands the filter a current and a conductance, and the filter solves the two-node network exactly. A lock from reset at N = 16 fell from 10.5 s to 2.4 s of CPU. The ring model plans rising edges only, which halved its work, and the step bench prints edge times to 1e-10 relative rather than 1 ps.

## Watchdog flagged loss of lock at the top of band 0

With 8 fb cycles allowed between edges of the divide-by-4 reference toggle, which come every 26.7 ns, fb above 300 MHz flags a loss while the reference runs. Band 0 drives fb to 350 MHz at ff at the pump's limit. The watchdog now allows 16 fb cycles, and loss of lock is flagged 0.34 us after the reference stops in the logic bench.

## Ring nodes coupled in the first drawing

The first layout ran the three node tracks side by side under the stages at 0.3 um spacing, and each stage's input line beside its own node line in the left margin. Magic put 6.9 fF between adjacent node tracks and 3.5 fF between the input and node lines, so every node carried up to 10 fF between ring nodes, which swing in opposite directions, and n2 carried twice what n1 and n3 did. Band 0 at Vctrl = 1.35 V ran at 1278 MHz at ss (`ring_alone`, extracted), 6.5 % above its 1200 MHz limit. Each node track now lies between two quiet lines (the band lines and ring_nbias), and the band lines run between the input and node lines. The coupling between nodes fell to 1.3 to 1.9 fF, equal for the three pairs within 0.6 fF, and band 0 reached 1331 MHz at ss and 1670 MHz at tt.

## Extracted ring slower than its wire-load estimate

The schematic carried 10 fF of estimated wire on each ring node. Magic gives about 54 fF per node, of which 23 fF lies between each top plate and its bottom plates: the perimeter of the 7 MIM units that Magic extracts as wiring next to the device. With the wire loads removed from the schematic, the bare ring runs at 2534 MHz in band 0 at 1.35 V and tt, and the extracted ring at 1670 MHz (0.66 of it). Against the old schematic with estimated loads, the extracted ring is 22 % slower at the top of band 0 at tt (2133 to 1670 MHz) and band 0's gain falls from 989 to 816 MHz/V (ring bench at tt). The band plan still closes, since range_high, range_low and band_overlap hold on the extracted ring at every corner (ring bench), and the model was refitted to the extracted ring (`make fit`).

## Divider ratio miscounted when fb's delay matched a ring period

The model bench's refit at tt and 125 C reported fb dividing by 7, 8, 8 at N = 8 (and likewise at N = 12 and 16) in band 0 at 1.6 V. The fb edges came 8 ring periods apart within 6 ps, but fb's delay from its ring edge was within 0.3 ps of one ring period, and the first edge after reset came 5.6 ps later than the rest. Counting ring edges between fb edges moved one count from the first period into the run-up. The ratio is now each fb period over the median ring period inside it, rounded, which reads 8, 8, 8 on the same run, and the known-answer tests hold a case with the delay one period long.

## Band search failed at ss and -40 C on the extracted ring

The first clean-clone run on the extracted ring failed the `temperature` bench, because the model never closed the loop with the set fitted at ss and -40 C. Band 0 ran at about 1004 MHz with Vctrl pinned at mid-rail (0.855 V), 16 % below 1200 MHz, outside the 15 % within which the search keeps an end band, so the search gave up. The extracted ring is slowest at ss and -40 C, not at the hot ss corner of CI. The V-to-I's ring-bias mirrors now carry 7/6 of their former current (xpn 28 units instead of 24, xnc 7 instead of 6), and the two itune devices are 7/6 wider, so that the pump current stays an eighth of the ring current. With the mirrors changed and itune not, the model bench's bandwidth fell from 3.08 to 2.96 MHz at ss and from 4.38 to 3.66 MHz at tt, so itune followed. Band 0 at mid-rail now runs at 1107 MHz at ss and -40 C (7.8 % below the target), and `ring_top` went from 1331 to 1407 MHz at ss and from 1670 to 1784 MHz at tt (`ring_alone`, extracted).

## Ring bench over its time-out at ff

The extracted ring has about 360 more capacitors than the schematic, and the ring bench took 20.5 minutes at tt alone against 15 before. In the clean-clone run its ff corner had not finished after 30 minutes under the load of the other benches. The bench now sweeps 7 Vctrl points a band instead of 10 (the 0.3, 0.6 and 1.2 V points only drew the tuning curves), and its two end runs hold fb's start-up edge and three more periods (60 ring cycles instead of 85). Its time-out is 40 minutes.

## Model bench over its time-out on the extracted ring

In the second clean-clone run the model bench had not finished after 20 minutes at any corner. Its block measurements took 16.5 minutes under the load of the other benches, against 6 minutes alone, and the impulse-sensitivity run of two extracted rings was cut off. The model bench's time-out is now 40 minutes, the loop bench's 60 and the ring bench's 60, which leaves room for a loaded machine. The CPU time is what the two-core budget counts, and it did not change.

## Output duty cycle below 48 % at clk_out

The `duty` bench (extracted ring in band 1 at 1.03 V, tt, 20 mismatch samples) gave 47.2 % on average at clk_out (45.7 to 48.6 %), with the ring's own output at 50.5 %. The outbuf's stages rise later than they fall, by 14.6, 2.0 and 6.3 ps from its first stage to its last, which delays clk_out's rising edge by 18.9 ps, 2.3 % of the period. Fix: the first stage's pull-up is 2.6 um instead of 2 um, so that its output rises as fast as it falls into the second stage. The nominal run then gave 50.04 % at tt (1194 MHz) and 48.41 % at ff (1553 MHz at the same Vctrl, where the fixed skew of the last stage weighs more), for 5 uW, and the refitted parameter sets moved by under 0.06 %. Over the 20 mismatch samples at tt (`signoff sim -j 2 signoff/pll.toml duty --corner tt --samples 20`, extracted ring) the duty cycle is 49.96 % on average with a sigma of 0.73 %, from 48.40 to 51.22 %, which meets the stretch row with 0.4 % to spare at its low end. A continuous corrector (a 1 us RC of clk_out against VDD/2, a 20 uA amplifier and a starved leg beside the first stage) was estimated by hand at about 0.08 mW and under 0.05 ps of added jitter, limited to about 0.14 % by the amplifier's offset.

## Gate-level reset test hung under signoff

A first gate-level reset test mapped the logic to sky130hd cells with Yosys (Liberty read with `read_liberty -lib` first, `synth`, `dfflibmap`, `abc -liberty`) and ran the register and reset case on that netlist in Icarus with the kit's cell models and a 100 ps clock-to-output. Run by hand it passed, and a planted netlist with the reset taken off a state flop gave 21 unknown bits. In the third clean-clone run the same Yosys script hung at the ABC pass inside `synth`, in the bench and in the logic fault's copy, and the test was taken out.

The cause is the terminal, not `signoff`. Yosys keeps yosys-abc running on two pipes, sends it `source <TMPDIR>/yosys-abc-XXXXXX/abc.script`, and waits for ABC to echo that command before it takes the line that ends the script. ABC echoes through readline, which assumes an 80-column screen when TERM is unset or `dumb` and then scrolls a longer line sideways, so the echo arrives without the word `source`. Yosys reads past the end line and waits on the pipe while ABC waits for its next command. The gate run gave Yosys a TMPDIR inside its run folder, 75 characters long, to keep ABC's converted Liberty private, and with TERM unset a TMPDIR of 36 characters or more hangs, one of 35 does not. The plain synthesis inherited `/tmp` and never hung. An strace of a hung run showed ABC's echo as a carriage return and the tail of the path.

Fix: both Yosys runs of the logic bench get COLUMNS=10000, which readline takes as the screen width when no terminal answers, and `flow/run.sh` sets the same for the stock flow's synthesis. With TERM unset, the `logic` bench then passed under `signoff sim` with 169 checks and no unknown output on the gate netlist, in about 2 minutes of CPU, of which the gate-level part takes about 6 s.

## Logic misses the slow corner in the stock flow

The first run of `flow/run.sh` (stock OpenROAD flow, sky130hd, slow corner ss at -40 C, 5 % derate) ended at -17.1 ns of setup slack on the reference clock, from the lock detector's Gray count to its drift, and -1.93 ns on fb at its 10-bit count. The platform's adder map turns every adder and comparator into a ripple chain of full-adder cells, at 0.9 to 1.1 ns a bit at ss and -40 C. With the map left empty, ABC maps the arithmetic, and the routed netlist missed by 2.80 ns on the band search's final choice (two absolute differences, their comparison and the end-band test in one reference cycle), by 2.33 ns on the lock detector's window arithmetic (Gray to binary, subtraction, clamp, four running sums, their span and the drift), and by 0.26 ns on the fb count at 350 MHz. Sizing across footprints, the slow Liberty for ABC and a tighter ABC period changed nothing.

Fix in the logic. The band search registers both distances when the last window ends, compares them and tests both for the end-band limit in the next cycle, and sets the band in the one after. The lock detector registers the binary fb count, takes a window's slip at its end, sums it with the three before in the next cycle and judges lock in the one after, and it tests the span of the sums against the range -1 to 1 instead of taking their minimum and maximum. The fb count's upper five bits step on a carry registered one cycle ahead, and its Gray copy follows the count a cycle late. Each change adds two reference cycles (27 ns) to the search or to a lock decision, and the logic bench's 169 checks pass unchanged. The `flow` bench then met every row (`signoff sim signoff/pll.toml flow`): 0 route violations, setup slack +0.37 ns at ss and -40 C (the watchdog's fb idle count) and +0.61 ns at ss and 100 C, hold +0.06 ns, and +2.05 and +0.07 ns at ff.

## Antenna diodes missing from the final netlist

The first `flow` bench under `signoff sim` with the new logic failed on its own warning check: OpenSTA, reading `6_final.v` and the flow's parasitics, reported a net and an instance `ANTENNA_1` not found. The flow's antenna repair had placed a diode, and the flow writes `6_final.v` without the antenna diodes, while the parasitics still name them. Fix: each corner's timing session reads the routed database (`6_final.odb`) in OpenROAD instead of the Verilog netlist, and the warning is gone with the same slacks.

## Impulse-sensitivity run lost its last edge at ff

The first refit at ff on the extracted ring stopped with "kicked copy gave 61 edges, unkicked 62". The unkicked ring's last edge fell 0.3 ps before the end of the transient, and the kicked copy, a few picoseconds behind after its kicks, had not crossed yet. The two copies' edges are now compared only up to half a period before the end of the run, and a known-answer test holds an edge missing at the end (dropped from both) and one missing in the middle (which fails).

## Measurement scripts that took a garbled input as a figure

Known-answer tests written for every measurement script found five places where a garbled or missing input gave a figure instead of an error. `measure/drift.py` compared a NaN as no drift, `measure/flow.py` skipped a last router DRC count that did not parse and reported an earlier iteration's, `measure/figures.py` dropped a garbled line and kept an earlier value of the same name, `model/noise.py` loaded a NaN sample and then missed the edge beside it, and `model/loop.py` took a pump trim code missing from the parameter set as 100 %. Each script now fails on such an input, and its test holds the case. No committed figure had come from such an input: the model bench writes its fitted set through a reader that already rejects a NaN, and only the reset trim code is used.

## CI over the two-core budget

The first complete clean-clone run with every bench in place (revision f24c58b, 8 cores) took 2745 s and 232.8 core-minutes, about 116 minutes on two cores, against 90. From the run folders, the ring bench took about 20 minutes a corner, the loop bench 22 to 25 (9.3 of them in its own block measurements, which benches do not share), the model bench 12, the duty bench 16.5 for its 20 samples, the flow 14 (10 of them in the detailed router) and the faults 22. The benches were shortened without touching a row or a check. The ring bench reads each mid-range frequency over 10 cycles instead of 15, the duty bench averages 10 cycles instead of 20 and stops at 16 ns, the transistor loop stops at 0.9 us instead of 1.2 us, where its last 20 reference cycles were already within 13 ps at every corner in that run, and the logic's core is 25 % full instead of 35 %, which cut the router's time by a third. At tt the ring bench then took 9.9 minutes of CPU, the duty bench 8.3 and the loop bench 17.9, and the flow 10.3, with every row still met (range_high 1789 against 1785 MHz, duty 48.42 to 51.23 %, lock 14.2 ps, spur -62.7 dBc, setup slack at the slow corner +0.34 ns). The clean-clone run on two cores (`taskset -c 0,1`, revision a04bbde) then took 6192 s and 191.2 core-minutes: 80 minutes for the spec check and 22 for the faults, whose two circuit faults rerun the model bench at every corner. That is still over the 90 minutes, and not fixed yet. The largest share left is the block measurement at the start of each model and loop bench, 9 to 10 minutes of CPU a run, six runs in the spec check and up to six more in the faults. The loop bench needs only the picked band's table and the mid-rail point of each band from it, so a loop bench that measures only those would save about 20 core-minutes, and a loop run that stops at 0.8 us about 6 more.

The project then moved to a machine whose cores take about 2.3 times as long for the same simulation (the ring bench at tt took 23.4 minutes of CPU alone against 9.9). The loop bench now measures only what its band choice and the model comparison need (every band at vmid, then the picked band over the grid: 331 s of CPU for its blocks at tt against 1203 s), and its transistor run stops at 0.8 us. With the three newly drawn cells, the temperature hold at every N and the temperature-set rows, the clean-clone run of revision 684a4b2 took 4904 s on 8 cores and 432.6 core-minutes, so a two-core run would take about 3.6 hours, over CI's 120 minutes. Not fixed. The ring bench holds the most (about 40 minutes a corner), then the loop bench (31 to 37), the model bench (22 to 24) and the filter fault's three model runs (27 minutes of wall time). The next cuts to try are in the ring bench, whose 16 end runs at 0 and 1.5 V (60 cycles at 30 points each, for the divider rows) hold about 60 % of its time steps and its 40 mid-range runs (10 cycles at 48 points) the other 40 %, as counted from its deck, and a circuit fault aimed at a shorter bench than the model bench.

Revision 1d2f01b cut the work of the benches without touching a row or a check: every operating point's gmin stepping ends quickly (the 10 Gohm shunt of the note below; in the model bench's oscillator deck 215 iterations instead of 1414 for each of its 45 runs), the ring bench reads each mid-range frequency over 8 cycles and sizes each end run from its own band's nearest point (57 cycles, from about 65 and up to 93), the temperature ramp takes 10 us instead of 20, and the transistor loop stops at 0.7 us. Counted from the decks and the run folders, the ring bench's time steps fell from about 61,000 to 54,000 a corner (53,638 to 55,622 in the 8-core run), with as many operating points as runs. Wall times on this machine did not show the same cut, because the machine's own speed moved by about a factor of two during the day: the ring bench at tt took 15 minutes of wall time with a core to itself at 15:20 and 30 minutes in the 8-core CI run at 17:50, and two identical ngspice runs of the same deck took 25 to 36 s of CPU at different times. The two-core run was started four times and finished none. The first three shared cores 0 and 1 with earlier runs whose simulations outlived their stop (stopping `.ci/run` left its `signoff run` processes, which went on starting benches), and in one of them the divide-by-2's bench ran out of its 10 minutes (note below). The fourth, alone on those cores, was stopped after 48 minutes, when the ring benches at tt and ss had 40 of their 56 runs each, so that it could not have ended within the session, and the 8-core run was made instead. The two-core time of this revision is therefore not measured, and the miss stays open: the 8-core run's 378.0 core-minutes would need at least 189 minutes on two of that evening's cores. The next cuts, in order of size: run the configurations one after another where the machine has few cores, and let the model and loop benches' two simulations and the temperature bench's two holds follow the cores they are given; aim the filter fault at a row that the model bench judges at one corner; and measure the two-core time on a quiet machine, reading the CPU time of each bench rather than the wall time alone.

The CPU time of each bench was then read on a quiet machine, each bench alone at tt with a core or two of its own under `/usr/bin/time` (`signoff sim signoff/pll.toml BENCH --corner tt`, revision ceec57f): ring 1139 s, loop 1215 s (16 minutes of it the transistor run), model 952 s (its oscillator sweep 537 s and the ring's impulse-sensitivity run 190 s), flow 955 s, temperature 722 s, duty 607 s for its 20 samples, prescaler_alone 309 s, tempset 215 s for its four temperatures, logic 147 s, tspc2_alone 95 s and outbuf_alone 87 s. Over the corners, and with the filter fault's three model runs, that is about 280 core-minutes, or 140 minutes on two cores. Every time step of the oscillator costs about 20 ms of CPU (the extracted ring alone holds 153 transistor fingers, each a device of its own, and its loads about 150 more devices), so the cuts went at the number of time steps and runs. In revision b3e0c26 the model and loop benches take 35 points a ring cycle instead of 50: band 0 at 0.45 V and tt then reads 0.25 % below a run of 100 points, against 0.12 % with 50, and the transistor loop's figures moved by at most 3.0 ps of final phase, 0.9 ps of drift and 0.6 dB of spur. With 25 points they moved far more (23.8 ps of final phase instead of 12.3 at tt, a spur of -85.7 dBc instead of -51.4 at ss), so 35 is the coarsest step used. The parameter sets were fitted again from the bench as it now runs (`make fit`). The ring bench takes 35 points a cycle in its mid runs and 20 in its end runs, which only count edges (0.7 % low in frequency). The filter fault became R_Z's decimal slip, a tenth of its resistance, which the jitter row catches at ss alone (16.1 ps against 12 in a single model run at ss), so the fault runs the model bench once instead of three times. The drawn cells' configurations run one after another beside the PLL's, each with the cores that the job is given, so that on two cores no cell bench shares them with nine others. At tt, each on cores of its own but beside other runs, the loop bench took 977 s of CPU with 35 points, against 1215 s, and the ring bench 893 s, against 1139 s. The 8-core clean-clone run of revision b3e0c26 took 3030 s and 280.3 core-minutes, against 4432 s and 378.0 for revision 1d2f01b. Its spec check met every row that it met before, and its faults check failed on the stale-set fault, whose patch no longer applied (note below). The two-core clean-clone run of revision 2a2d00a, alone on cores 0 and 1 of a quiet machine, exited 0 after 7064 s of `make test` (1:57:45 for the whole `.ci/run`) and 229.2 core-minutes, with the same figures as the 8-core run and its four faults caught. That is within CI's limit of 120 minutes by 2 minutes, with no margin for a slower machine, and over 90 minutes, so the miss stays open. The next cuts, with their CPU at tt alone: the flow's 955 s, of which the global route's repair pass over 2373 nets that repaired nothing took 200 s and the detailed router's pin access 212 s and four passes from 1054 violations about 400 s; the temperature bench's 722 s, where the model spends about 1.3 s of CPU for each microsecond of the ramp against 0.5 s before it; the ring's impulse-sensitivity run, 190 s at each corner of the model bench (two copies of the oscillator with its loads at 100 points a cycle); the 8 s in which ngspice reads the kit's models for each of about 120 decks; and the prescaler's sweep, whose two long runs near its top hold about half of its 309 s.

## Operating points found by slow gmin stepping

Each transient run starts from a DC operating point, and in every deck with the TSPC dividers, the counter or the detector's flip-flop, whose dynamic and latch nodes have no DC path, Newton's method failed and ngspice fell back to dynamic gmin stepping. In one run of the model bench's oscillator deck at tt (revision f55a610's netlist, one core), the operating point took 1414 iterations and about 7.6 s, more than the 450-point ring run after it, and the pump and support decks stepped gmin at each of their 89 and 166 DC sweep points. Not raising Newton's limit (300 or 1000 iterations) nor a larger gmin helped. Fix: the decks that start many runs (ring, model and loop oscillator and support decks, pump, detector, divider and the drawn cells' own benches) add `rshunt=1e10`, a 10 Gohm shunt from every node to ground, which leaks 0.18 nA at 1.8 V, four orders under the smallest current that the benches measure. ngspice still falls back to gmin stepping, but the operating point then took 215 iterations and 0.4 s in all, two ring runs moved by under 6 ppm (1052.9248 against 1052.9184 MHz, 1594.9518 against 1594.9490 MHz), and the model bench's block measurements at tt took 440 s of CPU against 714 to 843 s in the 8-core CI run of revision 684a4b2, with `fit_drift_pct` at 0.028 %. The closed-loop deck keeps no shunt, since it starts one run and its Vctrl node integrates any leak, and so do the duty and noise decks.

## fb's first edge left to the operating point

With the ring bench's end runs cut to 57 cycles, `make crossings` on revision cba1dfd printed `fb_divides_high = 0` at `ff_hot`, although every fb period in every band spanned 16 ring periods. The bench held the divider's reset high from the start, so the counter began where the operating point had left it, and fb's first edge came at the 15th or 16th ring edge there (and at 0 V at ss in the CI run of revision c16520d) instead of the 3rd or 4th, which left three fb edges in the window where the measurement needs four. The check failed rather than passing. Fix: the ring bench releases the divider's reset at 0.3 ns, as the logic does, so that fb's first edge comes at the 4th or 5th ring edge in every run (ss: bands 0 at 0 V and 1.5 V), and an end run that holds fewer than four fb edges runs again 30 % longer.

## Shared levels missing from two decks

The first runs of the model and loop benches on the shared levels stopped with `unknown subckt`: the support deck included no `tuning` level, and the closed-loop deck took its parents from a default list in `benches/spice.py` that still named only the detector, the divider and the PLL. The checks failed rather than passing. The support deck now includes the tuning level, and the default list names the divider, `ring_loads`, `tuning`, `oscillator` and the PLL. No CI run saw either.

## Stopped runs that went on simulating

Stopping a clean-clone `.ci/run` with `pkill -f` on its folder's name killed only the processes whose command line held that name. The `signoff run` processes, started from the folder with relative paths, went on starting benches on the same two cores, so three two-core runs of this session shared their cores with up to two earlier runs. Their times are not used. A run is now stopped by killing every process whose working folder lies in the run's folder.

## Divide-by-2 bench out of time on two cores

The first two-core run of revision cba1dfd (`taskset -c 0,1`) stopped the divide-by-2's bench at ss after its 10 minutes: the five configurations start side by side, so at first up to ten simulations shared the two cores, and the sweep's wall time grew several times over its CPU time. The check failed rather than passing. The time-outs are wall-clock limits and now allow for that sharing: 30 minutes for the divide-by-2 and prescaler benches, 15 and 20 for the output buffer and ring benches, and in the PLL's configuration 90 for the ring and loop benches, 60 for the model bench and the flow, 40 for the temperature bench, 30 for the logic and temperature-set benches and 20 for each duty sample. No bench or row changed.

## Settling ratio under 0.5 at ff and 125 C

After the band search and the lock detector each gained two reference cycles, the model's settling ratio moved from 0.63 to 0.58 at ff and from 0.50 to 0.43 with the set fitted at ff and 125 C (`make fit`), which is not a CI corner. The ratio depends on the reference's phase at CLOSE, which the two cycles moved, and a ratio under 1 means the loop settles faster than the formula predicts. Fixed: the model bench now reads the ratio from a frequency step with the phase aligned, as the formula assumes (the model closes at vmid in the searched band with its first reference edge on the first feedback edge), which gives 1.35 to 1.68 over the nine committed sets, 1.47 with the ff, 125 C set.

## Prescaler too slow with full-width tracks

In the first drawing of the prescaler every track ran the whole width of its stage, so each clock net carried about 10 fF of wiring and each qb about 7 fF, and the extracted prescaler divided only up to 1850 MHz at ss (`prescaler_alone`), 50 MHz over its row. Each track now ends at its last pin. The prescaler's wiring fell from 116 to 89 fF and the divide-by-2's, drawn the same way, from 21.8 to 17.2 fF, and the prescaler divides up to 2600 MHz at ss.

## Reduced-swing output counted as a divide

The first drawn divide-by-2 at ff and 4.0 GHz gave an output that never fell below 0.64 V, and a count of crossings at half the supply still found one edge every two input periods. The sweep's steering counts edges at 50 % and at 30 % of the supply, and `measure/divide_max.py` takes an output edge only after the output has fallen below 30 % of the supply.

## Start-up from rest judged as a failure

Near 3 GHz at ss the divide-by-2 started from rest skipped an edge and its period wobbled for several output periods, and a judgement that began after two output periods called that frequency a failure. The bench judges after the first 16 input periods, and where a full run fails at a frequency that its short run passed, the sweep steps down by 50 MHz.

## Layout errors in the drawn divider cells and output buffer

DRC and LVS found three errors in the first drawings. A vss tap in the divide-by-2 overlapped the output's drop and shorted `out` to vss. The prescaler's `in` label lay off its trimmed track and left the port open. In all three cells the tap row's contacts fell off the 5 nm grid (KLayout x.1b, li.5, ct.1_b), so the cell widths are now rounded to 10 nm.

## Post command broken by the shell

The output buffer bench's post command passed `v(ring)` unquoted, and signoff runs the command through bash, which stopped on a syntax error. The check failed rather than passing. The argument is quoted.

## fb_divides_low missed at ss with the drawn dividers

The first clean-clone run with the drawn divide-by-2, prescaler and output buffer (revision 7ec9778) printed `fb_divides_low = 0` at ss. Bands 1 and 2 at Vctrl = 0 V ran at 312 and 230 MHz, slower than the windows guessed from band 0's ratio, so their runs held 53 and 61 ring edges and only three fb edges, although every fb period spanned exactly 16 ring periods. This is the case of RV-6, seen at `ff_hot` before. The ring bench now measures each end run's frequency, and a run that held fewer than 1.05 times its 60 cycles runs again for 1.1 times its cycles at that frequency.

## Vctrl 10 mV from the top of its window at ss, N = 10

Run at every N instead of N = 16 alone, the temperature hold at ss searched at 125 C picked band 2 at N = 10, whose count at vmid lay 4.45 under the target of 40 against 7.19 over it for band 1. Band 2 locks there at 1.060 V, on the flat top of its curve (374 MHz/V), and the slow ring cools into 1.340 V at -40 C, 10 mV inside the 1.35 V window. The model's ramp from 125 to -40 C reached 1.3528 V. The two bands' lock points lie 0.21 and 0.22 V either side of vmid, so the nearer count was a coin toss with an uneven cost: cooling at ss raises Vctrl by 0.17 V in band 1 and 0.28 V in band 2. A weight on the slower band's distance cannot fix it, since at ss N = 12 searched at -40 C the same choice must go the other way (band 0 would lock at 0.589 V and warm into 0.488 V). Fix: the search keeps the faster band whenever its count lies within a fifth over the target, and compares distances only beyond that (RTL `band_search`, `model/loop.py`, the logic bench's reference). On the committed sets every N, process and direction then keeps at least 138 mV to either end of the window (tt N = 12 from -40 C, 0.677 to 0.588 V). At the CI corners this moves N = 8 and 10 at tt, N = 10 at ss and N = 10 and 14 at ff into the faster band, never N = 16, and every bandwidth stays within 3.43 to 5.13 MHz. The rule's boundary lies 0.8 counts from the ss N = 10 case and 1.4 counts from the ss N = 12 case at -40 C, so dies between the corner sets were checked too: `doc/band_rule_mix.py` mixes the ring, tuning-current and vmid tables of the tt set with those of the ss or ff set in steps of 5 %, at both temperatures, and repeats the check (model). With the new rule every mix keeps at least 85 mV (60 % of the way to ss, N = 10 searched at -40 C, 0.656 to 0.535 V). With the nearer count alone the margin fell to 9 mV at 85 % and to -40 mV at 90 %, where N = 14 searched at 125 C would cool to 1.390 V, out of the window. A band plan with smaller steps would widen the margins further. It needs the ring's band capacitors drawn again.

## Two Icarus compiles writing one file

The first run of the temperature bench with two holds at a time stopped with `iverilog failed on tb_lock (exit 0)`. Both threads compiled the same image into one folder, and the image was written aside under a name made from the process number alone, which the two threads share, so one thread renamed the other's half-written file. The check failed rather than passing. The aside name now holds the thread too, and each process's runs have their own folder.

## Ring runs out of time at two crossings

The first `make crossings` on the four drawn cells ran five jobs beside the temperature and flow benches, and the ring bench ran out of its 30 minutes at `ff_rc_high` and `ss_rc_low_cold`, where it needs about 40 minutes of CPU on this machine. The crossings' ring bench now has an hour, as in the PLL's configuration, and those two corners were run again.

Revisions f433406 to e277e7c cut the benches again, each cut read alone at tt against the bench before it, with every row and check in place and every figure unchanged except where stated. The ring bench measures Kv in band 0 alone, at 0.75 and 1.05 V (38,200 time steps at tt instead of 40,900). The duty bench steps at 16 ps instead of 8 (about 264 s of CPU for its 20 samples instead of 768, with one sample moved by 0.015 %, so that the span went from 48.48 to 51.77 % to 48.46 to 51.75 %). The model bench's divide runs below N = 16 take 20 points a ring cycle (1750 fewer time steps), and its divider deck runs first, so that the counter fault ends the bench early. The loop bench's first-edge run stops at 15 ns and runs to 40 ns only where fb has not yet risen. The temperature-set bench runs its eight bands in one deck. The impulse-sensitivity run holds 20 kicks instead of 24 (15 % fewer time steps, with the ring's jitter share at tt 1.5 % lower and the total 0.2 % lower). The dividers' sweeps bisect their last 400 MHz in the shortest runs that their judgement takes, and the output buffer's first trim run stops at 8 ns (about a third less CPU for the three cell benches, the same figures at every corner). The temperature bench's oscillator model merges both temperature sets onto one table and takes the phase over a Vctrl ramp in closed form (about 250 s of CPU instead of about 770, with the logic bench's logs byte for byte the same). The flow runs OpenROAD on jemalloc with a free site beside each cell, only a fifth of met1's capacity counted in global routing and the detailed router reusing global routing's access points (about 580 s of CPU instead of 1170, no violation, the slacks of the datasheet). The 8-core clean-clone run of revision e277e7c then took 2416 s and 214.7 core-minutes on that machine, against 3030 s and 280.3 for revision b3e0c26. The cuts tried and dropped: the transistor loop stopped at 0.6 us instead of 0.7 (at ss the phase error still decays from -50 ps at 0.33 us to -8 ps at 0.69 us, so the drift row would read about 37 ps against its 50), a shorter settling time after the ring bench's start-up kick (at 0 V the ring is still 1.7 % slow 7.8 ns after it), looser ngspice tolerances (no fewer Newton iterations, about 4.4 a time point), a node shunt in the duty deck (no gain), and the first kick 6 cycles after start instead of 8 (the bias window moved into the start-up). The project then moved to a machine about 2.7 times faster for the same benches. There the clean-clone run of revision 06aef57 took 910 s and 78.4 core-minutes on 8 cores, and that of revision bb7f30c, whose benches differ only in the flow's power report, 2299 s (38 minutes) and 74.8 core-minutes on two (`taskset -c 0,1`), under the 90 minutes aimed at and within CI's 120 with a margin of about three times. The two-core time of these revisions was not measured on the earlier machine. From its 8-core CPU time there and the ratio of two-core to 8-core CPU time seen before (0.82), it would have been about 90 minutes, an estimate, not a run.

## Stale-set fault's patch broken by a refit

The 8-core run of revision b3e0c26 ended SIGNOFF FAIL on the PLL's faults check: `make fit` had rewritten `model/params/tt_hot.txt`, and the patch of the stale-set fault, whose hunk holds that file's band tables, no longer applied. The check failed rather than passing. Revision 2a2d00a makes the patch again from the refitted set, with its band tables replaced by those of `tt.txt` as before. Applied by hand to a copy, it fails `temperature_sets_tt` with 3.44 % at 125 C (`signoff sim signoff/pll.toml tempset --corner tt --at temp=125`). The Makefile's `fit` target now says that a refit needs this patch made again.

## Fit drift left by the refit

Right after `make fit` on the bench of revision b3e0c26, the CI runs' fresh fits differed from the new sets by 0.155, 0.113 and 0.104 % (tt, ss, ff), against about 0.03 % before, always at Vctrl = 0 V (band 7 at tt and ss, band 5 at ff). The bench sizes each run's window from the committed set, so the refit's runs, windowed from the old sets, and the CI runs, windowed from the new ones, settled over slightly different spans at 0 V, where the ring is slowest. The row allows 1 %, so nothing was changed. A second `make fit` would bring the sets and the bench together again.

## Counter miscounted at a crossing with long time steps

`make crossings` on revision f433406 printed `fb_divides_low = 0` at `ff_rc_high` (ff, 1.89 V, -40 C, res and cap high). At Vctrl = 0 V the fb periods of band 5 spanned 16, 12 and 16 ring periods, those of band 7 32, 4 and 18, and band 6 gave a single fb edge. The divide-by-2 divided every time, and the counter behind it, clocked at 67 MHz there, miscounted. Run again alone with the same deck and corner, bands 6 and 7 counted right with 50 and 100 points a cycle and with the step held to 150, 200, 250 or 300 ps, and miscounted with 20 points a cycle, which let the step grow to 385 ps. The miss was the integration's, not the circuit's: revision b3e0c26 had cut the end runs from 30 to 20 points a cycle, and their step follows the ring's period, which is longest at 0 V in the slow bands. The check failed rather than passing. Fix: the ring bench holds its end runs' step to 200 ps.

## Supply bench read the ring before it settled

The first `supply` bench read clk_out over 16 cycles from 4 ns, the model bench's settling time, and read 0.04 % fast at 1.71 and at 1.89 V against 120 ns runs at tt. From 10 ns on the reading stayed within 0.005 % of the later frequency, so the window now starts at 10 ns. The tt figure moved from 1.1620 to 1.1629.

## Bandgap's temperature sweep after a transient

The reference bench's first run printed a drift of 48.7 %: a `.dc temp` sweep that followed a transient gave vref = 1.65 V at -40 C, with the 24-unit emitter at 0.35 V. After a transient, ngspice kept the bipolars at the wrong temperature for the later sweep. The bench now runs its temperature sweeps first and its transients last.

## Bandgap followed the supply

With a PMOS mirror feeding the two bipolar branches, the output branch's mirror device sat at a lower drain voltage than its partner, and vref moved by 6900 to 13500 ppm/V. Equal drain resistors, then a single source that drives vref and splits between two equal resistors, brought it to 147 to 204 ppm/V. A resistor-fed amplifier tail gave about 4000 ppm/V and was reverted to a copy of the core source.

## Bandgap start-up and stability

A strong start-up device overshot, and the self-biased amplifier then starved, so start-up took 1.24 us at ss and -40 C. A weaker device starts it in 322 to 544 ns at every corner, temperature and supply. With six fingers in each input device the loop rang near 5.5 MHz, and four fingers with a 40 kohm and 0.8 pF zero on the amplifier's output cured it. With amplifier loads weaker than half the tail source the core held a state with vref near vdd, which the bench caught as a wrong operating point. Loads of the tail source's type, at half its current, removed that state.

## Mismatch overstated on devices written with m

The kit's mismatch model scales each device's random shift by its `mult` parameter and not by ngspice's `m`, so a schematic device written as `m=4` gets one full-size draw shared by its four fingers. A first 20-sample run of the bandgap gave a standard deviation of 21 mV, of which the mirror ratio and the amplifier's offset were most. The bandgap writes `mult` beside `m` and, with a single core source and a 24 to 1 ratio, gives 8.2 mV over 24 fixed-seed samples. The drawn cells' extracted netlists hold each finger as a device of its own, so the duty bench draws their mismatch finger by finger, but the schematic V-to-I and bias in that bench still write `m` alone, so their share of the duty spread is overstated. Not changed yet.

## No lower rail closes the headroom table with today's V-to-I

The plan puts the oscillator's rail near 1.35 to 1.40 V, where each stack of the V-to-I and the ring keeps 100 mV. The `headroom` bench (`make headroom`, ss at -40 C, Vctrl at the pump's upper limit of 1.552 V) shows that no rail up to 1.71 V does so with today's circuits. The PMOS reference branch (xdp over xnc) lacks 146 mV at 1.71 V and 300 mV at 1.50 V, because xdp needs 1.31 to 1.55 V of gate drive at its current. The ring's stack, read at each switching crossing over a transient, keeps no spare over its starving devices' saturation voltages and a 50 mV margin at any rail, and that spare shrinks as the rail rises, since ring_pbias stays 40 to 170 mV above ground. The converter's input stage (xpa over R_v) holds the voltage across R_v about 0.22 V below the rail, so on a 1.40 V rail any Vctrl above about 1.18 V has no effect. The rail is therefore chosen from the regulator's ceiling, and the V-to-I and the ring are to be redesigned for it. That redesign needs about 0.55 V less gate drive in the PMOS reference unit, about 0.2 V less in the NMOS one, and the converter's input either on vdd or fed a scaled Vctrl.

## Headroom bench could not read the ring by name or by operating point

The extracted ring's devices are renumbered, so the headroom bench cannot name its starving devices, and it reads their saturation voltages from the V-to-I's replicas xdp and xdn, which share their gates and sources. A DC copy of a ring stage held at its switching point carried almost no current at ss and -40 C (125 uA for the whole ring at 1.71 V), so the bench reads the ring's stack at each switching crossing of a transient instead. At 1.30 V a 14 ns run held only six cycles, and the run is now 20 ns, with the same figures.

## Regulator's first level and drive

The regulator's first divider was wired two units over six, so vreg came out at 1.52 V, in dropout, and it now takes one unit over eight (vreg = 9/8 of the reference). At ff and -40 C the pfet_01v8's threshold of about 1.04 V and a bias follower of 2.5 uA limited the gate drive to exactly 9 mA, so vreg fell to 0.71 V at the heaviest load. A sink mirror ratio of 12 instead of 6 and a 70 kohm bias resistor instead of 120 kohm fixed it. The integrator's output follows vdd, and with source degeneration its gain of about 8 gave only 15 to 28 dB of rejection at DC and vreg 1 % low. An undegenerated pair at L = 2 with wide, long low-threshold loads gives 36 to 38 dB.

## Regulator's latched states

With the integrator on vreg instead of vdd, vi followed vreg in a positive-feedback path, and at ff the regulator latched with vreg at 0.65 V. The integrator went back to vdd, with a start-up pull-up on vi that is on only while enabled. The operating point still has a second solution with vi at vdd, so the bench sets a node guess, fails any operating point more than 5 % off the 9/8 ratio, and judges start-up from the transient. An ideal current load drove vreg to -24 V while the regulator was off, and the bench's load now fades to zero near 0 V.

## Regulator's dropout read through a collapsing reference

The first dropout sweep lowered the bandgap's supply with the regulator's, and read 140 to 206 mV because the reference fell first. The bench holds the bandgap at the corner's supply during that sweep and reads 73 to 91 mV.

## Regulator's PMOS pass device rejected too little

The plan's regulator has a PMOS pass device, and three designs of it missed the 30 dB of rejection from DC to 10 MHz. The first (a gate diode mirroring into the pass device, a fast current-mode loop and an integrator, 460 pF on vreg) gave 17.8, 17.5 and 16.5 dB (ss, tt, ff) with 35 to 48 deg of margin. At ss the pass device has about 0.3 V across it, where its gm is only 24 times its gds, and vdd leaked into vreg through the pass device (about 3 mS) and through the mirror chain that drives its gate (about 6 mS more, measured by quieting each group's supply in turn). Twice the capacitor gained under 1 dB. The second design put cascodes on the fast pair, the mirror and the gate sink and a 2 mA bleed on vreg, and gave 20.1, 23.7 and 25.5 dB with 39.7 deg at ff. The third cut the mirror ratio to 10 and replaced the bleed with a divider of 100 ohm units, whose impedance had put a pole at the pair's input, and gave 19.8, 24.5 and 26.3 dB with at least 51.6 deg. On the way, a cascode bias set too low left the gate sink in triode and vreg at 0.08 V at 9 mA, until a narrow, long diode set it near 1.17 V at tt, which raised the dropout from 75 to 91 mV to 94 to 113 mV. The loop's transconductance varies about threefold over the corners, so a crossover fast enough at ss leaves too little margin at ff. Fix: a native 5 V NMOS follower with its body on vreg, whose drain is the only path from vdd (gm over gds above 100 at L = 2 um), with 360 pF of gate oxide on its gate. It meets both rows at every corner, at vreg = 1.30 V instead of 1.385 V, because the follower's gate must stay 0.23 V under vdd at ss. The native 3.3 V device only comes at lengths up to 0.8 um, where its gm over gds is about 8, and the low-threshold 1.8 V device would need its gate near 2 V.

## Native follower's first rejection

The follower's first error amplifier had a narrow PMOS load in triode and gave 18 dB at ss, and a wide, long low-threshold load fixed it. The follower's gate-drain overlap then coupled vdd into the gate and held the rejection flat at 21 to 25 dB, until a gate capacitor of fifty times that overlap held it down. That capacitor was first wired drain-first, off the gate, which left 2 to 9 deg of margin. Near 1 MHz the reference path let vdd in twice, through the input pair's overlap into the 170 kohm of the reference filter and through the bandgap's own ripple, and 30 kohm with 30 pF fixed both. A two-threshold start-up detector never released when cold, so the filter's bypass stayed on and passed the bandgap's ripple peak near 1.45 MHz (23 to 24 dB at tt and ff). The bypass is now timed from `en` through an RC of about 1 us, as a transmission gate, since a PMOS switch alone was too weak under body effect to start ss in time.

## The ring on its regulated rail, first design

A first design moved the ring onto the regulator's rail and is kept on branch `rail`, not merged. The notes after this one record each failure met on the way, with its cause and fix where one was found. The ring was redrawn with low-threshold starving PMOS and input NMOS, starving devices three times as wide and a 20 fF band unit. The PMOS reference and the offset current moved onto the rail, and a plain inverter on vdd carries the clock up to the loads. The rail rose to 9/8 of the reference (1.385 V), which the ring's lighter load allows, and the regulator gained a 150 uA standing load for its margin at 0.15 mA. In `signoff run signoff/pll.toml` on revision 37388b8 of that branch, supply_pushing was met at every corner (0.036 to 0.086) and supply_tone fell from 125 ps to 11.9 ps at tt and 13.8 ps at ss, with the jitter estimate at 8.90 ps at ss including the regulator and the bandgap as sources. But range_low (658.8 MHz at ff), settling_formula, lock_settled and model_agreement at ff, the duty row and the temperature rows missed. On the 1.385 V rail the starving devices stay in triode through each edge, so the ring's speed follows its devices' thresholds, and at tt on the schematic band 0 at 0.9 V drifts +23 % from -40 to 125 C, against -7 % to +12 % for the ring on vdd. A temperature-compensated R_v moved it by 2 points, and on a 1.6 V rail the drift is still +13 %. Further schematic runs put the drift's growth at about 3 to 4 points for each 0.1 V taken from the rail (the ring on vdd drifts -2 % on 1.8 V and +5.2 % on 1.6 V), with about 3 points more each from the wider starving devices and the low-threshold devices. The drawn ring of the released design, on a 1.6 V rail with its V-to-I on vdd and its PMOS reference and offset current on the rail, reaches 1276 MHz at ss and 1187 MHz at ss and -40 C in band 0 at 1.35 V (extracted, scratch decks of the ring bench's level), runs 353 MHz in band 7 at 0.45 V at ff, and drifts +5.6 % at tt. On 1.65 V the same runs give 1341 MHz at ss, 1289 MHz at ss and -40 C and 368 MHz in band 7 at ff. The released design therefore keeps the ring on vdd, and the supply rows stay pending. The ways left are a rail near 1.6 V from a follower whose gate can rise above vdd, together with a study of the low-threshold devices' share of the drift, a ring with a single starving device in its stack, or a supply-regulated ring whose rail the loop sets.

## The 1.8 V ring on the regulated rail

With the ring moved onto a 1.30 V rail, its bias from vdd and its PMOS reference on the rail, band 0 of the drawn 1.8 V ring reached 831 MHz at ss and Vctrl = 1.35 V (`ring_alone`, extracted). Its PMOS reference `xdp` needs about 1.19 V of gate drive, so `ring_pbias` sat 0.12 V above ground and the V-to-I's sink was in triode, and both starving devices were in triode through each edge. Schematic sizings were tried at ss on the lower rail, each against band 0 at the top of the window: the input NMOS on the low-threshold device gave 12 % more, dummy and output inverters of 2 and 1 um another 7 %, starving devices three times as wide another 30 to 40 %, and input devices at 0.7 of their width held the speed with less load. The starving PMOS and `xdp` moved to the low-threshold device, which leaves the sink about 0.6 V. On 1.30 V band 0 then spanned only 1.24 to 1 over the window, and with the 52 fF band unit band 1's top stayed under band 0's bottom, since band 0's own node capacitance is now about that of one unit. The rail went up to 9/8 of the reference (1.385 V), which the regulator's lighter load allows, the ring's sources carry 3/4 of the reference branches' current, I_x fell to 0.15 V/R_v so that each band's span comes from the bottom of the window, and the band unit shrank to 20 fF. The drawn ring reaches 1447 MHz at ss (`ring_alone`), and on the schematic every band overlaps its neighbour by at least 38 % at tt.

## AC-coupled shifter took tens of ns to centre itself

The first shifter from the ring's rail to vdd coupled the clock through 130 fF into an inverter held at its threshold by 160 kohm. The decks start the ring from an operating point with its output at one rail, which charges the coupling capacitor to the wrong level, and the inverter began to switch only about 10 ns into a 14 ns run. A shorter time constant (12 kohm) centred it within 5 ns but, at 100 MHz, let the input decay to the threshold between edges, and the output gave a pulse at every edge. The ring's output stage swings from rail to rail of 1.385 V with fast edges, so a plain inverter on vdd with equal 2 um devices, the NMOS on the low-threshold device, puts its threshold near 0.69 V and keeps the duty within 1.2 % of its input's at 1.2 GHz over the corners.

## Oscillator benches read the ring while the regulator settled

Started from an operating point with the ring stopped, the regulator took about a microsecond to follow the running ring's load, and at Vctrl = 0 vreg fell 24 mV over an 80 ns run. The ring's period drifted by half over the run and `fb_divides_low` read 0 at tt. The oscillator benches now feed the ring through an ideal buffer of the regulator's output, whose load regulation is about 1 mV/mA. The loop, supply and tone benches keep the real regulator.

## Regulator's margin at the ring's light load

With the ring alone on the rail, the regulator's load runs from about 0.15 mA to 2.5 mA. At 0.15 mA the follower's transconductance puts the output pole near the 0.7 to 1.2 MHz crossover, and the phase margin fell to 43.6 deg at ss. A standing load of 200 uA inside the regulator gave 56.6 deg but cost 0.25 dB of rejection at ss, and 150 uA gives 53.9 deg and 30.08 dB. The regulator bench's first light-load phase (1 us) was too short for the overshoot to drain at ss and is now 2 us. Its start-up figure had been read against vreg at the end of the phase, which hid the reference filter's tail, and now it is read against the operating point at the load (2.8 us at tt, longer than the 2.13 us BIAS phase). Opening the reference filter's bypass later (about 1.6 us instead of 1 us) brought the start-up to 1.4 us at tt and 2.0 us at ff, but at ss the bandgap's start-up overshoot then passed the bypass and vreg was still outside 1 % at 4 us, so the change was not kept. Not fixed.

## Layout errors in the redrawn ring

The first DRC run of the redrawn ring flagged contacts off the 5 nm grid and met1 enclosures, because a 1.225 um finger centres its contact rows on a half step. The layout script now rounds the first contact row to the grid, and the divider, prescaler and output buffer come out unchanged. The taller stage also put the input PMOS about 18 um from the taps under the vdd rail, past the kit's 15 um latch-up rule, and a well tap now sits beside each inverter.

## Crossings configuration missing the new leaf cells

The headroom bench stopped on an unknown shifter subcircuit, because the crossings configuration did not list the shifter, bandgap and regulator as leaf cells. They are listed now.

## Rail sensitivity read with one meter reversed

The jitter estimate's rail run first read the upper copy's current with the opposite sign to the lower copy's, because its ammeter was wired the other way round. Both meters now point into their copy, and a known-answer test swaps the copies.

## Regulator bench's ring transient too coarse

At 2.1 to 2.9 GHz in band 0 at the top of the window, the regulator bench's 35 ps steps left about 10 points a ring cycle at ff. The transient now takes 10 ps steps over 30 ns.

## The first design on the rail drifts with temperature and misses rows at ff

A run of `signoff run signoff/pll.toml` on revision 37388b8 of branch `rail` (ring drawn and extracted, V-to-I with the ring's sources at 1.5 times its reference branches, R_Z 12.7 kohm, the parameter sets fitted before R_Z changed) met the supply rows' pushing (0.036 to 0.086, limit 0.1), range_high (1734 MHz at ss), band_overlap (39 %), bandwidth (2.95 to 3.15 MHz), peaking (at most 1.53 dB), jitter (8.90 ps at ss with the regulator and bandgap as sources), spur (-48.3 dBc) and power (9.09 mW). It missed range_low (658.8 MHz at ff), settling_formula (0.24 at ff), lock_settled (121 ps at ff), model_agreement (24 to 35 %), supply_tone (11.9 ps at tt, 13.8 ps at ss, against 125 ps before the move), the duty row (40 to 46 %, its bench's Vctrl still set for the 1.8 V ring), fit_current (the sets predate R_Z) and the temperature rows, whose bench found no lock with the tt_hot set. The logic bench printed no monitor counts with the new sets.

The cause of most of these is the ring's temperature drift. At tt on the schematic, band 0 at 0.9 V runs 2213 MHz at -40 C and 2715 MHz at 125 C (+23 %), and band 7 +26 %, where the 1.8 V ring drifted -7 % to +12 %. On a 1.385 V rail the starving devices sit in triode through each edge at every rail the regulator allows (headroom table), so the ring's speed follows its devices' thresholds rather than the V-to-I's current. R_v built half from res_high_po and half from n-diffusion made the V-to-I's current fall 14 % from -40 to 125 C and left the drift at +21 %. With the ring's sources at 3/4 of the reference branches, the ring was more starved and drifted +30 to +39 %, and band 0 reached only 1092 MHz at ss and -40 C. On a 1.6 V rail the same ring still drifts +13 % in band 0 and +16 % in band 7, while the 1.8 V ring on 1.8 V with its own V-to-I holds band 0 within 2 % over the same span, so the low-threshold devices and the bias chain's share of the drift need study as much as the rail does. Further schematic runs at tt, band 0 at 0.9 V, -40 to 125 C: the redesigned ring with regular devices instead of the low-threshold ones drifts +9.7 % on 1.6 V and +6.5 % on 1.8 V, and the 1.8 V ring with its own V-to-I drifts +5.2 % on 1.6 V against -2 % on 1.8 V. The drift therefore grows by about 3 to 4 points for each 0.1 V taken from the rail, and the wider starving devices and the low-threshold devices add about 3 points each. The drawn 1.8 V ring on a 1.6 V rail, with its V-to-I on vdd and its PMOS reference and offset current on the rail, reaches 1276 MHz at ss and 1187 MHz at ss and -40 C in band 0 at 1.35 V (extracted), runs 353 MHz in band 7 at 0.45 V at ff, and drifts +5.6 % at tt. On 1.65 V the same runs give 1341 MHz at ss, 1289 MHz at ss and -40 C and 368 MHz in band 7 at ff. Not fixed. The ways left are a rail near 1.6 V, which needs a pass device whose gate can rise above vdd (the native follower with a boosted gate), a ring with one starving device in its stack, or a supply-regulated ring whose rail the loop sets.

## Boosted regulator's bias mirrors moved with vdd

The first folded error amplifier took its folding sources and its tail from mirrors at L = 0.5 um, whose drains follow vdd, and rejected only 34.5 dB from 1 kHz to 100 kHz at tt with vboost held fixed. Lengthening the bias PMOS without widening it then put the bias follower in triode, and the bias node moved by a tenth of vdd. The bias devices went to L = 2 um at the same W/L, the folding sources to L = 4 um, and the tails that see a fixed drain voltage kept a short unit so that the bias still rises fast. The rejection rose to 38 dB.

## Pull-up out of saturation when vboost follows vdd

With the averaged doubler (vboost = 2 vdd less its drop) the rejection fell to 31 dB at tt and 26.9 dB at ss, since the pull-up's cascode, with its gate on vreg, left the current source 0.27 V at ss, at the edge of saturation, where vboost moved its current. The cascode's gate moved to a divider tap near 0.8 V, and the reference cascode of the pull-up's mirror from vdd to a tap near 1.38 V. The rejection returned to 36 to 38 dB.

## Reference filter bypass at start-up

The transmission gate that shorts the 30 kohm and 30 pF reference filter at start-up took its PMOS gate from the slow timer node itself, so the PMOS turned off early when cold, and vreg crept up for 3 us at ss and -40 C. A digital gate signal fixed that, but the short then loaded the bandgap with 30 pF: at ff and -40 C its start-up overshoot (28 %) was stored on the capacitor and decayed over about 2 us, and the kick drove vreg to 1.75 V after it. The bypass was replaced by a 200 uA unity-gain buffer that holds the filter's capacitor at the reference until a second timer releases it, with the bias follower on the raw reference so that the buffer has its tail from the start. The bias node first rose in about 1 us, because 13 pF of long-channel gates hung on it, and the tails' short unit fixed it. The buffer's transmission gate was narrowed to 2 um, since at 8 um its charge moved vref_filt by 7 mV on release.

## Start-up kick overshoot and offset

The kick that lifts the follower's gate from vdd stops on a comparator at a divider tap. The follower's output lags its gate by the extra gate-source voltage of its charging current, and a strong kick drove vreg 10 to 25 % over its target at light load. The comparator's first pair and loads at L = 0.5 um, and later loads that left the pair in triode at ss and -40 C, stopped the kick 40 to 110 mV early. A 5 V PMOS kick was too weak near vdd when cold, where the gate must reach 1.70 V at 3 mA. The kick is now a low-threshold PMOS of about 1.5 mA, the comparator's devices are at L = 1 um with low-threshold loads, the tap stops the kick 3 % under the target, and a 150 uA standing load drains what is left of the overshoot. The start at ss and 125 C is 2.09 us, and the BIAS phase rises to 200 reference cycles (below).

## Regulation loop with a negative DC gain

With both cascodes at L = 2 um the gate node's own conductance came out slightly negative, and the double injection read a loop gain of 55 dB at -180 deg from DC to 100 Hz, an open loop that runs away slowly. The closed loop was stable in every transient, but the phase margin script rejected the loop as positive feedback. A 150 kohm resistor from the gate to vss sets the gate's conductance positive, and the loop's DC gain to about 50 dB. With the pull-up doubled to 80 uA for a faster start, 300 kohm was not enough and 75 kohm cost the rejection at ss (29.4 dB), so the pull-up stays at 40 uA.

## Regulator start longer than the BIAS phase

With the doubler, the filter's buffer and the kick, the regulator's start to within 1 % of its loaded operating point took 2.09 us at ss and 125 C and 2.14 us at ss and -40 C (regulator bench, 3 mA), against a BIAS phase of 160 reference cycles (2.13 us). The bandgap itself settles only after about 1.6 us there. The BIAS phase is now 200 cycles (2.67 us), and the project row `regulator_start` holds the start to it.

## Regulator bench's first runs

The first bench kept the released oscillator on vreg through 1 gohm for its last runs, and its long transient wrote 349 MB of node voltages, most of them the oscillator's, for the stress measurement. Its operating points with the oscillator attached ran into repeated gmin stepping and the run passed its 10 minutes. The ring's edge currents now come from a pulsed load (three pulses a ring period, a sixth of the period long at twice the average) at the two ends of the ring's range, and the stress files take a sample every 4 ns. The en source's step also ran again in each later transient, so the regulator and bandgap restarted inside the ring runs and the bandgap's start-up device read 2.3 V, and the final operating point was taken with en low. The dropout sweep lowered en with vdd, which left the bandgap at a second operating point near 0.63 V. en now follows the bandgap's supply and stays high in the later runs.

## Doubler's plate driver over its limit

At ff the cross-coupled switches' kick through the 2 pF flying capacitor lifted the driven plate to 1.96 V at tt and 2.05 V at ff, over the 1.98 V of a 1.8 V device (stress measurement). Twice the driver width did not bring it under, and the plate drivers are now 5 V devices.

## Regulator at the crossings

The regulator bench ran once at three crossings (`signoff sim crossings/crossings.toml regulator` at ss_cold, ff_hot and the added ff_hot_high, on the circuits of revision 51c8a52, with a deck that differed from that revision's only by a dropout sweep, whose figure the measurement no longer reads). At ss, 1.71 V and -40 C the rejection falls to 28.0 dB near 1 MHz (28.8 dB at 1 MHz, 32.8 dB at DC), under the 30 dB that every CI corner meets. At ff, 1.89 V and 125 C the bandgap's amplifier input device (xa1, low-threshold NMOS) reads 2.10 V between its drain and ground for a moment during start-up, over the 1.98 V of its type. ff at 125 C and 1.71 V holds every row (32.3 dB, 74.6 deg, 1.58 us, no device over its limit). Not fixed. Both stand as listed misses of the crossings.

## Dropout sweep removed from the regulator bench

The regulator bench's DC sweep of vdd at the heavy load, kept from the first regulator, found second operating states: swept up from 1.2 V with en falling with vdd it left the bandgap near 0.63 V, and swept down from the corner's supply it left vreg near 0.8 V at tt. The sweep was removed, so the bench prints no dropout. The follower's headroom is set by the boosted gate (the gate's highest value in the bench, 1.75 V at ff, against a pull-up compliance near vboost less 0.3 V).

## The released stage on the 1.45 V rail

In scratch schematic decks of this design step (not kept), the released ring's stage, fed on a 1.445 V rail by an ideal converter (Vctrl and I_x across res_high_po units, copied by ideal current sources into the V-to-I's diodes), reached 1151 MHz at ss and -40 C and 1285 MHz at ss and 125 C in band 0 at Vctrl = 1.35 V, against the 1560 MHz that the stage must reach on the schematic, and drifted +8.2 % (band 0) and +15.4 % (band 7) at tt and +19.0 % in band 7 at ss from -40 to 125 C, while R_v's current falls 8 % over that span. On 1.445 V the regular PMOS has a threshold near 1.06 V at L = 0.3 um and 0.87 V at L = 0.15 um at -40 C (0.76 and 0.49 V at 125 C), so the pull-up keeps 0.4 to 0.6 V of gate drive when cold and its input device, not its starving device, sets the rising edge. The stage ran at a fixed current as its thresholds allowed, and faster when hot. Five times wider starving devices gave 1515 MHz and +16 to +20 % of drift, and narrower input devices slowed the ring and drifted more. Low-threshold starving PMOS devices alone changed little, but a low-threshold input PMOS at L = 0.35 um turned the drift negative (-13 % in band 0 at tt), since that edge is then limited by the device's mobility. The stage now takes its pull-up from both input devices in parallel (7 um low-threshold at L = 0.35 um and 17 um regular at L = 0.15 um), with low-threshold starving PMOS devices and a low-threshold input NMOS, which brought the spread of the drift over the processes from about 19 to about 13 points. Schematic runs with the ideal converter (scratch decks): band 0 at 1.35 V reaches 1591 and 1597 MHz at ss at -40 and 125 C, and the drift lies within -4.1 to +8.7 % in bands 0 and 7 at every process.

## The stage's first sizes left out the junctions

The first sizings of the stage on the rail were chosen in scratch schematic decks with an ideal converter, whose devices had no drain and source areas, so the kit's model gave them no junction capacitance. With the areas of one contacted finger (0.29 um times the width), band 0 at 1.35 V at ss fell from 1803 to 1591 MHz. Every device in the stage and in the V-to-I's diodes carries its areas, and the sizes were set again with them.

## Binary bank with weak tuning on the rail

On the rail the stage's frequency follows its current only as about I^0.3 (band 0) to I^0.45 (band 7), so band 0 spans only 1.2 to 1.35 to 1 over 0.45 to 1.35 V. A binary bank of 6 um units, whose first unit adds about half of band 0's node capacitance, left bands 0, 1 and 2 apart by 35 to 170 % of a band's width, and band 7 at 0.45 V still ran at 417 MHz at ff. Less offset current (I_x at 0.09 V/R_v instead of 0.3 V/R_v) widened each band by about a tenth, and 4 um units closed the gaps (13.5 % at ss) but put band 7 at 634 MHz at ff and -40 C, over the 540 MHz that the range needs. A binary bank steps band 0 by far more than band 7, since each unit adds the same capacitance. The bank is now seven units of growing size (3.1 to 7.3 um square, about 15 % a step in side), one switched in for each band above 0 by a decoder on vdd (`banddec`), so that each band steps down by a similar ratio. Scratch schematic runs with the ideal converter give band overlaps of at least 13 % at every process and temperature, and band 7 at 0.45 V 480 and 518 MHz at ff at -40 and 125 C.

## V-to-I on vdd for the rail, first design

The V-to-I for the rail (`vtoi_rail`) forces Vctrl across R_v through a low-threshold PMOS (xpa) and a cascode (xca), forces vref_filt across 40/3 units of R_v for I_x, and copies both through cascoded PMOS devices that share one cascode bias (vcas), which follows vdd, so that xpa and its copies keep equal source-drain voltages. The NMOS reference takes one copy (two mirrors from Vctrl to the ring, against four before) and the PMOS reference an NMOS mirror that sinks xdp on vreg. The `vtoi` bench reads the current of a ring-sized copy of either diode at vdd 1 % either side and at 10 MHz. On the schematic of revision c0a35eb, with R_v at 5.25 kohm, it gives 0.066, 0.537 and 0.077 %/% (tt, ss, ff) against 0.05. At Vctrl = 1.35 V only vdd less Vctrl (0.36 V at ss) is left for xpa and xca, xca leaves saturation and xpa's source-drain voltage follows vdd while its copies' does not, which gives -0.66 to -0.73 %/% at ss; twice the width of both still left -0.54. At Vctrl = 0.45 V the input pair's tail is in triode, the loop's gain at 10 MHz is only 2.5 to 4 and ga's wiring to vss gives 0.055 to 0.077 %/% at 10 MHz. The pole from Vctrl to the ring current lies at 48 to 52 MHz at 0.45 V, under the plan's 150 MHz, and a step of Vctrl overshoots by up to 42 % on ring_nbias. In scratch decks an ideal amplifier that holds xpa's drain at the copies' drain voltage brought the DC figure under 0.02 %/% at every point, and two transistor versions of it lacked gain or latched at a second operating point. The second design, below, answers the first cause.

## V-to-I on vdd for the rail, second design

The reference's cascode (xca, now low-threshold, 32 fingers) takes its gate from a drain-matching amplifier (160 uA tail) that holds xpa's drain at the drain of a replica copy a sixteenth of xpa's size, so that xpa keeps its copies' source-drain voltage even where xca is in triode at Vctrl = 1.35 V. The copies' cascode bias reaches them through 81 kohm with 3.2 pF to xpa's drain, so that above about 0.6 MHz they follow xpa's drain where the amplifier is slow. ga's wiring estimate is taken to a vdd shield instead of vss, which alone took the 10 MHz figure at 0.45 V from 0.059 to 0.026 %/% at tt. The `vtoi` bench gives 0.040, 0.064 and 0.045 %/% (tt, ss, ff, schematic of revision 5823c43) against 0.05, where the first design gave 0.066, 0.537 and 0.077. At ss and 1.35 V the amplifier tracks the replica only to about 1.7 %, which leaves -0.043 %/% at DC and 0.064 %/% at 10 MHz. Without the amplifier's 1 pF compensation every corner met the row, but the matching loop rang near 90 MHz with a damping of about 0.05 at ss. A step of Vctrl now overshoots by 63 to 92 % on ring_nbias (damping 0.17 to 0.22), and the pole from Vctrl to the ring's current stays at 44 to 48 MHz at 0.45 V, where the input pair's tail is still in triode. The V-to-I draws 786 uA from vdd at 0.9 V at tt, 160 uA more than the first design. Not fixed: the row stays pending.

## Bank switches driven from vdd pushed the ring

With the ring, the V-to-I's first design (revision c0a35eb) and the regulator, doubler and bandgap in a scratch schematic PLL netlist (the supply bench's deck with Vctrl held at 0.9 V, the bank decoder on vdd), the ring's frequency moved -0.049 (tt, band 3) and -0.128 (ss, band 2) for each relative change of vdd from 1.71 to 1.89 V, against the row's 0.1, while vreg moved by 2.8 mV. The switches' gates stood on vdd, so their resistance, and with it each bank unit's share of its node at the ring's edges, followed vdd. With the decoder on vreg the same ss deck gave +0.034, and an ideal-converter run of the band plan with the switches' gates at 1.445 V moved band 7's bottom at ff by under 2 %. The decoder now runs from vreg. At ff and 1.89 V the scratch deck's operating point with vboost held by an initial condition did not converge (gmin and source stepping failed), and ngspice's transient fallback, which drops initial conditions, started the run with vboost at 0.98 V, so the follower's gate could not rise above vdd and the ring did not run. The loop's decks on the rail need an operating point that holds the doubler's output, such as the regulator bench's averaged doubler, before the real one takes over.

# Where the circuits moved the plan

| Plan figure | Circuit | Reason and action |
|---|---|---|
| I_x = 0.68 V/R_v, each band 1.8 to 1 | I_x = 0.3 V/R_v, bands 1.78 to 2.04 to 1 at tt | A current-starved ring runs as about I^0.7, so 0.68 V gave only 1.45 to 1 and the band plan could not close. The wider span also holds lock over temperature with more margin. |
| f_u = 2.8 MHz in every band, R_Z 7.9 kohm, C_Z 29 pF, C_I 0.45 pF | R_Z 9.8 kohm, C_Z 25 pF, C_I 0.37 pF | Kv/f at 0.9 V is 0.60/V in band 0 and 0.75/V in band 7, so I_CP·Kv/N follows neither Vctrl nor N but moves with band, and f_u came out at about three quarters of the plan's figure. R_Z and C_I were retuned from the sampled loop model for margin on bandwidth and peaking, and C_Z for margin on the settling ratio at ss. |
| I_CP = 47 uA at mid-rail | 37.5 uA (itune) at tt | With I_x at 0.3 V/R_v the tuning current at 0.9 V is lower. The pump copies itune within 96 to 106 % over the corners. |
| PFD reset overlap 150 ps (ff) to 500 ps (ss) | 273 ps (ff, res and cap high) to 483 ps (ss, -40 C) in the crossings | The flip-flop's reset-to-output time sets most of it. The reset inverter was doubled so that slow and cold stays inside the spur budget's 500 ps. |
| BIAS phase of 64 reference cycles (0.9 us) | 160 cycles (2.13 us) | The pump buffer's 40 uA slews R_Z·C_Z, and Vctrl takes 1.1 to 2.0 us to settle within 10 mV of vmid (2.08 us at ss and -40 C in the crossings). |
| fb at 300 MHz and the prescaled clock at 150 MHz while unlocked, watchdog limit of 8 fb cycles | 350 MHz and 175 MHz, watchdog limit of 16 fb cycles | Band 0 reaches 2.8 GHz at ff at the pump's limit (3.1 GHz at 1.5 V). The logic's constraints use the higher figures, and 8 fb cycles at 350 MHz are shorter than the reference toggle's 26.7 ns. |
| Ring drift about 9 % over temperature | -7 % to +12 % at fixed Vctrl | The `temperature` bench searches at one extreme and ramps the fitted tables to the other at every process, both ways, and the loop holds lock with no new search. |
| Dividers 300 uA, prescaler 200 uA, outbuf 1.6 mA | 146 uA, 73 uA, 1.49 mA at tt | Smaller than planned, so power is lower. |
| V-to-I 450 uA, 0.8 mW | 2.11 mA at tt (`ring` bench, clean-clone run on the extracted ring) | The I_x branch and its amplifier add to the plan's figure, and the ring bias runs through low-flicker mirror chains, which brought the V-to-I's jitter share from 18.5 to 6.7 ps at tt on the schematic. Its ring-bias current was raised by 7/6 for the extracted ring's band plan. |
| Ring bench 3 minutes of CPU | about 15 minutes a corner on the extracted ring (893 s of CPU at tt, alone, with the bench of revision b3e0c26) | Fifty-six transients with the real loads, on a netlist with about 360 more capacitors and the ring's 153 transistor fingers. The corners run in parallel. |
| Oscillator regulator with a PMOS pass device, vreg near 1.35 to 1.40 V, 0.1 mA of its own | native NMOS follower with its body on vreg, vreg 1.30 V, 271 to 329 uA of its own | The PMOS pass device gave at most 19.8 dB of rejection at ss in three designs, and the follower meets 30 dB at every corner only with its gate 0.23 V under vdd. No rail closes the headroom table with today's V-to-I and ring, so the rail is set by the regulator's ceiling, and the V-to-I and ring are redesigned for it. |
| Oscillator regulator at 17/16 of the reference (1.30 V), gate driven from vdd | vreg at 20/17 of the reference (1.44 to 1.45 V), follower's gate pulled up from a doubled supply (`boost`, its own cell with a `vboost` port rather than a clock input on `ldo`) | A rail near 1.45 V needs the gate above vdd at ss and -40 C. The doubler is a cell of its own, so that the PLL's level instantiates it beside the regulator and the reference buffer's output clocks it there. |
| The regulator's AC analyses on the doubler itself | the operating points and AC analyses use the doubler's averaged output (twice vdd less the drop the bench's transient measured, behind 1/(2fC)) | ngspice linearises a switched circuit at a standing clock, where the doubler does not pump. Every transient uses the doubler. |
| BIAS phase of 160 reference cycles (2.13 us) | 200 cycles (2.67 us) | The regulator's start from `en`, with its doubler, takes up to 2.14 us at ss and -40 C, and the bandgap settles only after about 1.6 us there. `lock_time` rises by about 0.53 us. |
| The regulator's load from 0.6 to 9 mA (the whole oscillator) | 0.15 to 3 mA, with a pulsed copy of the ring's edge currents | Only the ring stands on the new rail, whose range the first design on the rail measured at 0.15 to 2.5 mA. |
| Ring on vdd, starved stage with regular devices, binary bank of 52 fF units, I_x = 0.3 V/R_v | on the 1.45 V rail: low-threshold starving PMOS, a pull-up of a low-threshold and a regular input device in parallel, low-threshold input NMOS, a level restorer on vdd, seven bank units of growing size behind a decoder, I_x = 0.075 vref_filt/R_v (0.09 V/R_v) | On 1.45 V the regular PMOS keeps 0.4 to 0.6 V of gate drive when cold, so the released stage drifted up to +19 % and missed the range's top, and the frequency follows the current so weakly that a binary bank left gaps between the upper bands (design failures). |
