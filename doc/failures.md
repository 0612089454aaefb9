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
