# Design failures

Each entry gives what failed, its cause and its fix, in the order met.

## Behavioural loop did not pump

The first behavioural loop (benches/behavioural/loop_behavioural.sp) ran with Vctrl fixed at its preset value while the phase error grew by 250 ps a cycle. The XSPICE flip-flops had their reset on the set input, and the set input tied high, so the phase detector never produced an UP or DN pulse. The AND of the two outputs now drives the reset inputs through 300 ps, and the set inputs are tied low. The loop then settled from -0.9 ns to -8 ps within the 1.2 us run.
