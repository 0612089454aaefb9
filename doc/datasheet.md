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

Currents are at tt and mid-rail, from the block benches named in the last column (schematic with estimated wire loads).

| Block | Design | Current (tt) | Bench |
|---|---|---|---|
| `refbuf` | two inverters | 2 uA at 75 MHz | `pfd` |
| `pfd` | two `dffr`, NAND reset through one inverter and a NOR with the enable; reset overlap 369 ps (tt), 477 ps (ss), 284 ps (ff) | 23.5 uA | `pfd` |
| `pump` | cascoded NMOS banks copied from `itune`, cascoded PMOS mirror for UP, current steering, unity-gain buffer of an n-input and a p-input amplifier in parallel; UP and DN within 1.9 % over 0.45 to 1.35 V at every corner; output range 0.20 to 1.63 V (tt) | 145 uA | `pump` |
| `filter` | R_Z 7.9 kohm (res_high_po), C_Z 29.5 pF and C_I 0.45 pF (cap_mim_m3_1) | none | own AC run |
| `vtoi` | low-threshold NMOS pair driving a PMOS pass device onto R_v = 4.2 kohm, and I_x = (VDD/2)/(3 R_v) from a resistor divider; ring bias at 3/8 of I_ring, itune at I_ring/8 | 556 uA | `ring` |
| `ring` | three current-starved stages, starving devices at L = 0.3 um, binary MIM bank of 52 fF units on each node, buffered output | 1.15 mA | `ring` |
| `tspc2`, `counter` | TSPC divide-by-2, then a static divide-by-(m+1) from `dffr` | 147 uA at 1200 MHz in | `divider` |
| `prescaler` | four TSPC divide-by-2 stages, gated by `mon_en` | 73 uA at 1200 MHz in | `divider` |
| `outbuf` | tapered inverter chain into 0.5 pF, 137 ps rise and 112 ps fall | 1.49 mA at 1200 MHz | `divider` |
| `bias` | beta multiplier with start-up, 10 uA tail units, vmid from a resistor divider | 69 uA | `ring` |

## Performance

PERFORMANCE
