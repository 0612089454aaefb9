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

# Where the circuits moved the plan

| Plan figure | Circuit | Reason and action |
|---|---|---|
| I_x = 0.68 V/R_v, each band 1.8 to 1 | I_x = 0.3 V/R_v, bands 1.78 to 2.04 to 1 at tt | A current-starved ring runs as about I^0.7, so 0.68 V gave only 1.45 to 1 and the band plan could not close. The wider span also holds lock over temperature with more margin. |
| f_u = 2.8 MHz in every band | about 2.1 to 2.7 MHz | Kv/f at 0.9 V is 0.60/V in band 0 and 0.75/V in band 7, so I_CP·Kv/N still follows neither Vctrl nor N but moves with band. The loop model will confirm the bandwidth row before R_Z is retuned. |
| I_CP = 47 uA at mid-rail | 37.5 uA (itune) at tt | With I_x at 0.3 V/R_v the tuning current at 0.9 V is lower. The pump copies itune within 96 to 106 % over the corners. |
| PFD reset overlap 150 ps (ff) to 500 ps (ss) | 284 ps (ff), 369 ps (tt), 477 ps (ss), 507 ps at ss and -40 C | The flip-flop's reset-to-output time sets most of it. The spur budget's 500 ps holds at the ss corner and is just exceeded at slow and cold. |
| Vctrl pinned to mid-rail within the 0.9 us bias phase | 1.1 to 2.0 us to settle within 10 mV | The pump buffer's 40 uA slews R_Z·C_Z. The BIAS phase of the sequencer must allow 2 us. |
| fb at 300 MHz and the prescaled clock at 150 MHz while unlocked | 350 MHz and 175 MHz | Band 0 reaches 2.8 GHz at ff at the pump's limit (3.1 GHz at 1.5 V). The logic's constraints use the higher figures. |
| Ring drift about 9 % over temperature | -7 % to +12 % at fixed Vctrl | The worst locked Vctrl after a search at one extreme reaches about 0.45 to 1.37 V, inside the 0 to 1.5 V range in which the ring stays monotonic. The model case that searches at one extreme and holds at the other is listed as pending. |
| Dividers 300 uA, prescaler 200 uA, outbuf 1.6 mA | 146 uA, 73 uA, 1.49 mA at tt | Smaller than planned, so power is lower. |
| V-to-I 450 uA | 556 uA at tt | The I_x branch and its amplifier add to the plan's figure. |
| Ring bench 3 minutes of CPU | 10.5 to 14 minutes a corner | Eighty transients with the real loads. CI still finishes within its aim, because the corners run in parallel. |
