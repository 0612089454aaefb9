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

Currents are at tt and mid-rail, from `signoff sim signoff/pll.toml BENCH --corner tt` runs of the block benches named in the last column, on the schematic with estimated wire loads.

| Block | Design | Current (tt) | Bench |
|---|---|---|---|
| `refbuf` | two inverters | 2 uA at 75 MHz | `pfd` |
| `pfd` | two `dffr`, NAND reset through one inverter and a NOR with the enable; reset overlap 369 ps (tt), 477 ps (ss), 284 ps (ff) in the `pfd` bench at each corner | 23.5 uA | `pfd` |
| `pump` | cascoded NMOS banks copied from `itune`, cascoded PMOS mirror for UP, current steering, unity-gain buffer of an n-input and a p-input amplifier in parallel; UP and DN within 1.9 % over 0.45 to 1.35 V in the `pump` bench at tt, ss and ff; output range 0.20 to 1.63 V (tt) | 145 uA | `pump` |
| `filter` | R_Z 7.9 kohm (res_high_po), C_Z 29.5 pF and C_I 0.45 pF (cap_mim_m3_1) | none | ngspice AC run of the filter schematic at tt, outside the sign-off configuration |
| `vtoi` | low-threshold NMOS pair driving a PMOS pass device onto R_v = 4.2 kohm, and I_x = (VDD/2)/(3 R_v) from a resistor divider; ring bias at 3/8 of I_ring, itune at I_ring/8 | 556 uA | `ring` |
| `ring` | three current-starved stages, starving devices at L = 0.3 um, binary MIM bank of 52 fF units on each node, buffered output | 1.15 mA | `ring` |
| `tspc2`, `counter` | TSPC divide-by-2, then a static divide-by-(m+1) from `dffr` | 147 uA at 1200 MHz in | `divider` |
| `prescaler` | four TSPC divide-by-2 stages, gated by `mon_en` | 73 uA at 1200 MHz in | `divider` |
| `outbuf` | tapered inverter chain into 0.5 pF, 137 ps rise and 112 ps fall | 1.49 mA at 1200 MHz | `divider` |
| `bias` | beta multiplier with start-up, 10 uA tail units, vmid from a resistor divider | 69 uA | `ring` |

## Performance

The figures below come from the CI run of `signoff run signoff/pll.toml` whose table of rows is in the README, on the schematic with estimated wire loads. The `loop` bench picks the band that puts the lock point nearest mid-rail, measures Kv on the ring of the same netlist, presets Vctrl 20 mV above lock, and starts with the reference about 1.65 ns behind the feedback edge.

| Loop at N = 16, 1200 MHz | tt | ss | ff |
|---|---|---|---|
| band | 1 | 1 | 2 |
| Vctrl at lock (V) | 0.845 | 1.123 | 0.842 |
| Kv at lock (MHz/V) | 912 | 655 | 1006 |
| initial phase error (ps) | 1656 | 1681 | 1637 |
| largest phase error, last 20 reference cycles (ps) | 14.4 | 4.8 | 19.9 |
| drift of the phase error across those cycles (ps) | 2.0 | 6.9 | 0.1 |
| Vctrl ripple at 75 MHz, locked (mV) | 0.107 | 0.333 | 0.064 |
| reference spur from that ripple and Kv (dBc) | -63.8 | -56.7 | -67.3 |
| supply power, locked, clk_out into 0.5 pF (mW) | 6.39 | 5.94 | 7.62 |
| prescaled count over 16 locked reference cycles (expected 16) | 16 | 16 | 16 |

The phase errors are those of a noiseless transient, so they hold no random jitter. The spur is taken from the Vctrl ripple of that run as 20·log10(Kv·A/(2 f_ref)).

| Ring, Vctrl 0.45 to 1.35 V | tt | ss | ff |
|---|---|---|---|
| lowest frequency, band 7 (MHz) | 252.9 | 194.4 | 349.2 |
| highest frequency, band 0 (MHz) | 2151.5 | 1718.2 | 2895.8 |
| least overlap of adjacent bands (% of the narrower) | 50.6 | 50.8 | 57.0 |
| fb divides by 16 at Vctrl = 0 and 1.5 V, every band | yes | yes | yes |

Kv at 0.9 V at tt, from the same `ring` run, falls from 1043 MHz/V in band 0 to 295 MHz/V in band 7. The tuning curves at tt are in `doc/tuning_curves.png` and the lock transient at tt in `doc/lock_transient.png`, both drawn by `doc/plots.py` from the run folders of the CI run.

## Temperature

A band chosen at one temperature extreme must hold lock at the other without a new search. I_x comes from a supply divider across resistors of R_v's kind, so I_x·R_v does not follow temperature. In ngspice runs of the bias, V-to-I and ring schematics with a 30 fF stand-in load, made outside the sign-off configuration and not kept in the repository, I_ring at fixed Vctrl moved by -7 % from -40 to 125 C at every process, and the ring frequency at fixed Vctrl by -7 % to +12 %. The largest shift of the locked Vctrl is about 0.17 V (ss, band 7). With the search landing up to half a band step from mid-rail, the locked Vctrl stays within about 0.45 to 1.37 V, inside the 0 to 1.5 V span over which the ring is monotonic. The model case that searches at one extreme and holds lock at the other is not built yet.
