# Forwarded-clock PLL datasheet

The PLL multiplies a 75 MHz reference by N = 8, 10, 12, 14 or 16 and forwards a 600 to 1200 MHz clock. It is a type-II charge-pump loop with a three-stage current-starved ring on SKY130 at 1.8 V. The pump current is an eighth of the ring's tuning current, taken by a mirror from the V-to-I converter, so that I_CP·K_v/N = g_vi·f_ref/8 holds in every band and at every N, and the unity-gain frequency f_u = R_Z·g_vi·f_ref/(16π) depends only on the ratio R_Z/R_v of two resistors of one kind.

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the schematic with estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `ref_in` | input | 75 MHz reference |
| `clk_out` | output | forwarded clock, drives 0.5 pF |
| `fb` | output | divided feedback clock, f_out/N |
| `mon` | output | monitor clock, f_out/16, for the self-test counter |
| `vctrl` | analog | control voltage, on the loop filter |
| `bias_en` | input | enables the bias generator |
| `en` | input | enables the phase detector; low holds UP and DN low |
| `rn` | input | active-low reset of the feedback counter |
| `pin` | input | holds Vctrl at mid-supply for the band search |
| `mon_en` | input | enables the monitor prescaler |
| `band[2:0]` | input | ring band, 0 the fastest |
| `m[2:0]` | input | counter ratio m+1, so N = 2(m+1), for m = 3 to 7 |
| `trim[2:0]` | input | pump current, 60 % (code 0) to 130 % (code 7) of I_ring/8, reset code 4 (100 %) |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

## Blocks

BLOCKS

## Performance

PERFORMANCE
