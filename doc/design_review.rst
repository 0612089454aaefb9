Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan and worked concrete cases through it by arithmetic. A second reading of the plan and the specification added three cases (R2-1 to R2-3), with no simulation behind them. The first transistor loop was then read as a design review, with its netlists, benches, plots and clean-clone CI run, which gave five more cases (RV-1 to RV-5). The drawn ring's first extraction gave three more (LY-1 to LY-3), and the logic's first runs through the stock flow and the first duty-cycle bench three more (LG-1, LG-2 and DC-1). The complete loop was read again once every row was met, which gave seven more (RV-6 to RV-12), and the drawings of the divide-by-2, the monitor prescaler and the output buffer three more (LY-4 to LY-6). The plan for the oscillator's supply rejection was reviewed by arithmetic before its circuits (SR-1 to SR-5), and the regulator's first design gave one more (LDO-1). The plan for a rail near 1.45 V, with the follower's gate on a boosted supply, was reviewed by arithmetic (SR-6 to SR-12), and a fresh-clone ``make`` of the regulator's first revision gave one more (RV-16). The rows below cover the four that the boosted regulator answers (SR-6, SR-11, SR-12 and RV-16), and SR-7 to SR-10, which the ring and the V-to-I redesigned for the rail answer in part, as cells beside the PLL. Rows whose fix column begins with "Open" are not fixed yet. Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ff, N = 8: band 7 at mid-rail ran at 652 MHz, so no band bracketed the target and the search gave up, although band 7 reaches 600 MHz near 0.7 V.
     - high
     - The search ends on the closest band and keeps an end band whose count is within 15 % of the target. The band plan spans 1.6 GHz (band 0) to 0.45 GHz (band 7) at mid-rail.
     - Ring bench at every corner (band plan). Band search in the ``logic`` bench at ff N = 8 and ss N = 16, where the fitted sets land between bands, and on two scaled sets whose target only an end band reaches within 15 %. ``calibration_fail_case``.
   * - DR-2
     - Damping followed R_Z C_Z, which moves from 0.74 to 1.35 over the corners, so peaking failed at ff and the settling formula at ss.
     - high
     - The pump current is mirrored from the V-to-I tuning current (I_CP = I_ring/8), so bandwidth and damping follow neither N, band nor Vctrl. Zero at f_u/4, C_I = C_Z/64, V-to-I pole above 30 f_u.
     - ``loop_bw``, ``peaking`` and ``settling_formula`` at every corner (``model`` bench). The tracking itself runs in the ``loop`` bench, where the pump takes its current from the V-to-I.
   * - DR-3
     - The -3 dB bandwidth was 4.9 MHz rather than 4.0 MHz and passed 6 MHz low in the band at ff.
     - high
     - f_u from the formula is sized at 2.8 MHz for a 3.8 MHz bandwidth, and the pump tracking removes the spread across the band.
     - ``loop_bw`` at every N and corner (``model`` bench), and the loop model's known-answer test against a second-order case.
   * - DR-4
     - The loss-of-lock status could not set while the reference was stopped, because its synchroniser ran on the reference.
     - high
     - The flag is held in the fb domain and drives the ``lol`` pin and status bit with no reference-clocked stage, and it gates ``lock``.
     - ``loss_of_lock`` and the ``logic`` bench's case that reads status during the stop.
   * - DR-5
     - Recovery from a reference dropout could loop between SEARCH and CLOSE on a stale flag.
     - high
     - The watchdog is held with the divider, and lol is ignored for 16 cycles after CLOSE. See also R2-1.
     - The ``logic`` bench's case with a 5 us reference stop.
   * - DR-6
     - A reference dropout during SEARCH chose a wrong band, and WAIT_LOCK never ended.
     - medium
     - A window restarts when the reference goes missing, and WAIT_LOCK times out after 256 cycles into a new search.
     - The ``logic`` bench's case with the stop inside the first search window.
   * - DR-7
     - No bench covered the Vctrl extremes that loss of lock and the dividers rely on.
     - medium
     - The ring bench sweeps Vctrl from 0 V to the pump's upper limit with the divide-by-2 and the counter as loads, and reports whether fb divides correctly at both ends.
     - ``ring`` bench at every corner (``fb_divides_low``, ``fb_divides_high``).
   * - DR-8
     - A 256-cycle window and a count of 256 did not fit 8-bit registers.
     - medium
     - The window is a power-of-two code from 64 to 512 and the count has 10 bits over two addresses.
     - ``monitor_count`` at every N (``logic`` bench).
   * - DR-9
     - The ring's share of the jitter budget did not follow from its own phase-noise target.
     - medium to high
     - The ring is budgeted at -93 dBc/Hz at 1 MHz (thermal part, ss) with the flicker corner under 2 MHz, at about 1.2 mA of ring current, with starving devices at twice minimum length.
     - ``jitter`` at ss (``model`` bench) and the plot of phase noise by source. The first estimate found the V-to-I's ring bias, not the ring, over its share, see the design failures.
   * - DR-10
     - CI would take 50 to 68 minutes on two cores.
     - medium
     - The transistor run starts within 30 mV and 1 to 2 ns of lock and lasts 1.2 us.
     - The CI time written in the README.
   * - DR-11
     - After a search at -40 C the loop could not follow the ring's drift to 125 C.
     - high
     - Each band spans 1.8 to 1 over 0.45 to 1.35 V (R_v = 4.2 kohm, I_x = 0.68 V/R_v), free in loop dynamics because the pump tracks the tuning current.
     - Ring bench (band span). The ``temperature`` bench, which locks cold and ramps hot, and the reverse, at every process.
   * - DR-12
     - The bias block and the ring used the same names for different biases, so a netlist wired by name ran the ring on a fixed bias.
     - medium
     - ``bias`` gives tail_nbias and tail_pbias to the amplifiers, and ``vtoi`` gives ring_nbias and ring_pbias to the ring.
     - The Kv of every band in the ``ring`` bench.
   * - R2-1
     - After a reference dropout the sticky loss-of-lock flag, still set from the old event when lol stops being ignored, sends the sequencer back to SEARCH without end. Each search pulls the forwarded clock off frequency.
     - high
     - The watchdog keeps two flags. A live flag, cleared whenever the watchdog is held, drives the sequencer and gates lock. The sticky copy drives only the ``lol`` pin and the status bit, and a register write clears it.
     - The ``logic`` bench's case that locks, stops the reference for 1 us, restores it and relocks with no register write.
   * - R2-2
     - With a steady frequency error of up to 6 % (ss, N = 16, band 1 forced, pump at its limit) each 32-cycle window reads 31 or 32, so lock is declared while the loop slips a cycle every 48 reference cycles.
     - high
     - The lock detector keeps a running fb-minus-reference count across windows. Lock is declared when that difference moves by at most 1 over four windows, and loss once it has moved by more than 2 since lock.
     - The ``logic`` bench's case with a band forced too low to reach the target, and its lock-detector cases with steady errors of up to 6 %.
   * - R2-3
     - I_x had no defined reference. Taken from a beta multiplier it would rise with temperature and move the locked Vctrl by about 0.37 V over -40 to 125 C, over twice the planned drift.
     - high
     - I_x is taken from a supply divider across a resistor of R_v's type (res_high_po), so I_x R_v tracks the supply and not the temperature.
     - ``vtoi`` schematic, and the ``temperature`` bench on ring fits at -40 and 125 C for each process.
   * - RV-1
     - At N = 16 the measured gains put the -3 dB bandwidth near 3.1 (ss) to 4.2 (ff) MHz and the peaking at up to 1.9 dB at ff once the phase detector's sampling is counted, within 0.1 dB of the limit. The ring's frequency goes as about I^0.7, so I_CP Kv/N is about three quarters of the plan's figure.
     - medium
     - R_Z is 9.8 kohm and C_I 0.37 pF, from the fitted sampled loop model, so that the bandwidth lies within 3.3 to 4.8 MHz and the peaking under 1.4 dB at every N, in the band the search picks, at every corner. C_Z went from 29 to 25 pF as well, because the larger R_Z overdamped the loop at ss and its settling ratio reached 1.96 against the limit of 2. The lock, spur and power rows were rerun on transistors.
     - ``loop_bw`` and ``peaking`` at every corner (``model`` bench), and the ``loop`` bench's lock, spur and power rows.
   * - RV-2
     - The ring bench printed whether fb divides at Vctrl = 0 V and at the pump's upper limit, and the loop bench printed the prescaled count over 16 locked cycles, but no row judged either.
     - medium
     - Rows of the project's own configuration at every corner.
     - ``fb_divides_low``, ``fb_divides_high`` (``ring``) and ``monitor_locked`` (``loop``).
   * - RV-3
     - The pump, phase-detector and divider benches were listed but no row used them, so they could drift from the circuits unseen.
     - low
     - The ``model`` bench runs these decks through the corner's header and netlist for its fit, and the bench entries that no row used were dropped.
     - The model rows at every corner, and ``fit_current`` and ``divider_ratios``.
   * - RV-4
     - The model bench, the comparison in the loop bench, the logic bench and the faults add CPU time, and a later machine may have only two cores.
     - medium
     - The benches stay within about 150 core-minutes, each fault is aimed at a short bench, and ``.ci/run`` prints the CPU time of ``make test``.
     - The CI times in the README.
   * - RV-5
     - The ring bench at ss transistors with res and cap low, -40 C and 1.71 V hung at band 0 and Vctrl = 0.75 V, where the operating point failed and the transient operating point did not finish in 17 minutes.
     - medium
     - The bench's kick left the ring output high, so the TSPC stages' evaluate nodes had no DC path and sat on gmin at ss and -40 C. The kick now starts the ring output low. The case is a corner of the crossings configuration.
     - The crossings table.
   * - LY-1
     - The first drawing ran the three node tracks side by side, and each stage's input line beside its node line. Adjacent nodes, which swing in opposite directions, shared up to 10 fF, n2 twice as much as n1 and n3, and band 0 at Vctrl = 1.35 V reached only 1278 MHz at ss against 1200 MHz.
     - medium
     - Each node track lies between two quiet lines, and the band lines run between the input and node lines. The coupling between nodes is 1.3 to 1.9 fF for each pair, and band 0 reaches 1331 MHz at ss.
     - ``ring_top`` at every corner (``signoff/ring.toml``, extracted), and the extracted netlist's node capacitances.
   * - LY-2
     - Magic extracts the perimeter of each MIM unit as wiring from its top plate to its bottom plate, about 3 fF a unit, so each node carries 23 fF to its bottom plates that the schematic's 10 fF estimate left out. The extracted ring runs at 0.66 of the bare schematic in band 0 at tt.
     - medium
     - The band plan and the loop were judged again on the extracted ring, and the model refitted to it (see the design failures).
     - ``range_low``, ``range_high`` and ``band_overlap`` (``ring`` bench), the model rows and the ``loop`` bench, all on the extracted ring at every corner.
   * - LY-3
     - The kit's MIM rules keep unrelated met3 1.34 um from a MIM unit (Magic) and bottom plates 1.2 um apart (KLayout), so a via stack or a neighbour's plate tab beside a bank costs over a micrometre on each side.
     - low
     - The node's via stack up to the top plate sits in the bank's eighth slot, every plate is tabbed to its band line on the same side, and the columns are 14.7 um apart, which holds the tabs 1.37 um from the next column's units.
     - DRC in KLayout and Magic (``signoff/ring.toml``).
   * - LG-1
     - In the stock flow at ss and -40 C with a 5 % derate, the band search's final choice and the lock detector's window arithmetic each took about 15 ns in one 13.3 ns reference cycle, and the fb count's carry missed 350 MHz by 0.26 ns.
     - high
     - The band search and the lock detector each spread their last step over two more reference cycles, and the fb count's upper bits step on a carry registered a cycle ahead. Setup slack at the slow corner is +0.37 ns.
     - ``setup_slack_slow`` and the other rows of the ``flow`` bench, and the 169 checks of the ``logic`` bench on the changed RTL.
   * - LG-2
     - The reset test ran on the RTL only, so a synthesis that left a state flop without its reset would not have been seen.
     - medium
     - The logic bench maps the logic to sky130hd cells and runs the register and reset case on that netlist with the kit's cell models. A planted netlist with one state flop's reset taken off gave 21 unknown output bits.
     - ``reset_unknowns`` (``logic`` bench), which takes the worse of the RTL and the gate netlist.
   * - DC-1
     - Under mismatch at tt the duty cycle at clk_out was 47.2 % on average (45.7 to 48.6 %), because the outbuf's first and last stages rise slower than they fall.
     - low
     - The first stage's pull-up is 2.6 um instead of 2 um. Over 20 samples the duty cycle is 48.4 to 51.2 %.
     - ``duty_cycle`` (``duty`` bench, 20 mismatch samples at tt).
   * - RV-6
     - The ring and divider crossings in the datasheet predate the drawn ring and the V-to-I's 7/6 ring bias. A ring bench run at ``ff_hot`` printed ``fb_divides_low = 0`` although bands 1 to 3 at 0 V gave exactly 16 ring edges in each fb period, because its 0 V runs held only three fb edges.
     - medium
     - The ring bench releases the divider's reset at 0.3 ns, as the logic does, so that fb's first edge comes at the 4th or 5th ring edge in every run, and an end run runs again where it holds fewer cycles than it needs or fewer than four fb edges. Before the reset was released, fb's first edge came where the operating point left the counter, as late as the 16th ring edge at ``ff_hot``. ``make crossings`` ran on revision cba1dfd with the four drawn cells extracted and the shared levels, and the ring at ``ff_hot`` again with the reset released. Every block holds its rows at every crossing, and fb divides by 16 in every band at 0 V and at 1.5 V. Run again on revision f433406, the crossings found the counter miscounting at 0 V at ``ff_rc_high`` with the end runs' 385 ps steps (20 points a cycle since revision b3e0c26), an error of the integration. The end runs' step is held to 200 ps, and on revision 36750a7 every block holds its rows at every crossing again.
     - ``fb_divides_low`` and ``fb_divides_high`` at every corner. The datasheet's crossings table, from that run.
   * - RV-7
     - ``settle_ratio`` comes from one run from reset, so the reference's phase at CLOSE moves it (0.63 to 0.58 at ff, 0.50 to 0.43 with the ff, 125 C set) with no change to the loop.
     - medium
     - The model bench reads the figure from a frequency step with the phase aligned, as the formula assumes: the model closes at vmid in the searched band with its first reference edge on the first feedback edge. The committed sets give 1.35 to 1.68, 1.47 with the ff, 125 C set.
     - ``settling_formula`` at every corner, and a recorded run with the ff, 125 C set.
   * - RV-8
     - The pump's UP and DN balance, which sets the static phase offset, has no mismatch run.
     - low
     - Open, planned with the drawn pump: 20 fixed-seed samples at tt, each printing the static phase offset.
     - A project row on that bench.
   * - RV-9
     - The ``loop`` bench repeated the ``model`` bench's block measurement (about 10 minutes a corner) before its 21-minute transistor run, and the faults rerun the ``model`` bench at every corner, so CI took 47 minutes on 8 cores.
     - medium
     - The ``loop`` bench runs every band at vmid, searches on those counts and measures only the picked band over the Vctrl grid (331 s of CPU for its blocks at tt against 1203 s, on a loaded machine), and its transistor run stops at 0.8 us. The duty bench runs at 100 points a cycle instead of 200. The configurations are signed off side by side. The README names the longest runs at each corner: on 8 cores the spec check of revision 684a4b2 ended with the loop bench at ff and the flow (53 minutes), and that of revision 1d2f01b with the flow and the loop bench at ff (44 minutes), and the filter fault sets the faults' 25 to 27. Revision 1d2f01b lets every operating point's gmin stepping end in a few hundred iterations (a 10 Gohm node shunt), sizes the ring bench's windows from each band's own points, ramps the temperature hold over 10 us and stops the transistor loop at 0.7 us. Revision b3e0c26 runs the model and loop benches at 35 points a ring cycle and the ring bench at 35 and 20, aims the filter fault at the jitter row at ss (one model run instead of three) and runs the drawn cells' configurations one after another beside the PLL's: 8 cores 3030 s and 280.3 core-minutes, its spec check ending with the flow (37.5 minutes) and the loop bench at ff (36.4). The two-core run of revision 2a2d00a took 7064 s and 229.2 core-minutes, within 120 minutes by 2. Revisions f433406 to e277e7c cut the ring bench's Kv runs, the duty bench's step, the model bench's divide runs, the impulse-sensitivity kicks, the dividers' sweeps, the temperature model's work and the flow's routing time (8 cores: 2416 s and 214.7 core-minutes for revision e277e7c). On the project's faster machine of 22 December 2026 the 8-core run of revision 06aef57 took 910 s and 78.4 core-minutes, its spec check ending with the loop bench at ff and the flow, and the two-core run of revision bb7f30c 2299 s, under 90 minutes.
     - The CI times in the README.
   * - RV-10
     - The ring bench states lighter wires on the bias nets (10, 10, 5 and 10 fF) than ``circuits/pll.spice`` (15, 15, 20 and 30 fF), so the range rows and the loop run on different netlists.
     - low
     - Each wire between blocks is stated once, in a level that the PLL instantiates: ``tuning`` (bias and V-to-I, with tail_nbias 30, tail_pbias 10, vmid 20, itune 20, ring_pbias 15 and ring_nbias 15 fF), ``ring_loads`` (output buffer, divider and prescaler, with the ring's output 15, fb 15 and mon 10 fF) and ``oscillator`` (tuning, ring and loads, with supply pins of its own for the tuning level and the ring). The PLL netlist, the ring, duty, model, loop, temperature-set and impulse-sensitivity decks and the cells' own benches instantiate these levels. Only the phase detector's wires and Vctrl's stay in the PLL netlist.
     - The range rows, the loop rows, the duty row and the cells' rows, all on the same levels.
   * - RV-11
     - The ``temperature`` bench judges N = 16 alone. At ss, N = 10 searched at 125 C locks in band 2 at 1.061 V and needs 1.340 V at -40 C, 10 mV inside the window.
     - medium
     - The bench runs every N, process and direction (30 holds). The search now keeps the faster band while its count lies within a fifth over the target, so that ss N = 10 locks in band 1 (0.640 V at 125 C, 0.820 V at -40 C in the CI run of revision b3e0c26). On the committed sets every case keeps at least 137 mV to either end through a 10 us ramp (138 mV through 20 us), and on tables mixed between tt and ss or ff in steps of 5 % (``doc/band_rule_mix.py``, model) at least 86 mV, where the nearer count alone keeps 7 mV (and fell to -40 mV on the sets of revision 684a4b2).
     - ``temperature_low`` and ``temperature_high`` over every N. The logic bench's search cases and ``tb_band_search``.
   * - RV-12
     - The ``temperature`` bench reads the committed sets ``tt_cold``, ``tt_hot``, ``ss_cold`` and ``ff_hot``, which no row holds to a fresh fit.
     - medium
     - The ``tempset`` bench runs the ring in every band at 1.05 V at each set's temperature and prints the largest difference from the set's table there. Rows ``temperature_sets_tt`` (tt at -40 and 125 C), ``temperature_set_ss_cold`` and ``temperature_set_ff_hot`` hold it to 1 %, as ``fit_current`` holds the corners' own sets. A planted stale set (the 125 C set with the 27 C ring tables) differs by 3.44 % and fails the row (fault run of the clean-clone CI run of revision 684a4b2). About 2.3 CPU minutes a temperature.
     - The three rows, and the fault ``stale_temperature_set.patch`` on ``temperature_sets_tt``.
   * - LY-4
     - In the first prescaler drawing every track ran the whole width of its stage, so each clock net carried about 10 fF and each qb about 7 fF, and the prescaler divided only up to 1850 MHz at ss.
     - medium
     - Each track ends at its last pin. The prescaler's wiring fell from 116 to 89 fF, and it divides up to 2600 MHz at ss.
     - ``prescaler_top`` at every corner (``signoff/prescaler.toml``, extracted).
   * - LY-5
     - The first divide-by-2 drawing at ff and 4.0 GHz gave an output that never fell below 0.64 V, which a count at half the supply took as a divide.
     - medium
     - An output edge counts only after the output has fallen below 30 % of the supply, in the sweep's steering and in ``measure/divide_max.py``.
     - ``tspc2_top`` and ``prescaler_top`` at every corner, and the known-answer tests of ``measure/divide_max.py``.
   * - LY-6
     - The output buffer's last stage and output carry 1.6 mA average and up to 4 mA rms at ff into 0.5 pF, and the kit gives no peak electromigration figure.
     - low
     - Rails and output strap are 1.2 um of met1, twice the width that the technology LEF's average and rms figures need, and the last stage's NMOS is drawn as eight fingers so that each strip stays under the rms figure.
     - The sizing in ``layout/outbuf.py``, from the extracted cell's currents at ff (not a signoff check), and ``outbuf_edge`` at every corner.
   * - SR-1
     - I_x comes from vdd/2 across three R_v units, so even with an ideal regulator the ring would move by (Kv/f)·vdd/6 per unit of relative supply change, 0.14 to 0.21 over the corners against the pushing row's 0.1.
     - high
     - Open. I_x moves onto the regulated rail or its reference when the V-to-I is redesigned for that rail, and the 0.1 is split between the regulator's path and the rest. On today's design, with everything on vdd, the ``supply`` bench measures a pushing of 1.16, 0.87 and 1.21 (tt, ss, ff).
     - ``supply_pushing`` at every corner (``supply`` bench), pending with those figures.
   * - SR-2
     - A rail near 1.45 V would sit 10 mV from the regulator's dropout at 1.71 V, so a tone's trough or a reference error of 0.7 % reaches dropout, and a tone row at tt alone would not see it.
     - high
     - The reference is a bandgap within 0.27 to 0.48 % over -40 to 125 C and 1.71 to 1.89 V at each corner (row ``reference_drift``), and the regulator's dropout at 9 mA is measured at every corner (280 to 324 mV). At ss vreg's highest value (1.33 V with the reference's 2 %), that dropout and the tone need 1.62 V, 90 mV inside 1.71 V. The tone is judged at tt and ss.
     - ``reference_drift`` (``reference`` bench), the ``regulator`` bench's dropout, ``supply_tone`` at tt and ss and ``supply_pushing`` at 1.71 V.
   * - SR-3
     - On a rail 0.26 V lower the V-to-I's PMOS reference branch leaves saturation above about 0.7 V of Vctrl at ss and -40 C, and band 0 falls under 1200 MHz.
     - high
     - The headroom table was measured first (``headroom`` bench, ss at -40 C, Vctrl at the pump's upper limit): no rail up to 1.71 V leaves 100 mV in every stack with today's V-to-I and ring, so the rail is chosen from the regulator's ceiling and the V-to-I and ring are redesigned for it (open, with the figures that redesign needs in the design failures).
     - The headroom table in the datasheet (``make headroom``), and the range rows once the ring is on its rail.
   * - SR-4
     - The regulator's load follows Vctrl and not the band, from about 0.6 mA (ss, Vctrl = 0 V) to about 9 mA (ff, -40 C, the pump's upper limit).
     - medium
     - The pass device is sized for 9 mA at dropout, and the ``regulator`` bench measures the rejection and the loop's phase margin at both ends of the load and a step between them at every corner: at least 30.5 dB and 62 deg, and 207 to 578 ns of settling. With the real oscillator on vreg, the ring's edges leave 0.07 to 0.13 mV of ripple.
     - ``regulator_rejection`` and ``regulator_phase_margin`` at every corner (``regulator`` bench).
   * - SR-5
     - At the spur row's -35 dBc the 75 MHz ripple alone gives 4.7 ps of peak error at 1200 MHz, so a peak edge error would count the spur against the tone, and the tone cannot share the loop bench's run.
     - medium
     - The ``supply_tone`` bench starts its own run in lock and fits an offset, a drift and the 10 and 75 MHz components over 400 ns after 10 reference cycles, and prints the 10 MHz amplitude. Its known-answer tests mix a 10 and a 75 MHz modulation of known sizes in both orders.
     - ``supply_tone`` (125.0 ps at tt, 109.3 ps at ss on today's design, pending), and ``tests/test_tone.py``.
   * - LDO-1
     - The plan's PMOS pass device has about 0.3 V across it at ss and 9 mA, where its gm is only about 24 times its gds, and vdd also leaks through the mirror chain that drives its gate (5 to 9 mS in all). Its first design gave 16.5 to 17.8 dB of rejection between 1 and 10 MHz, and cascodes on that chain, more loop transconductance and a low-impedance divider reached only 19.8, 24.5 and 26.3 dB (ss, tt, ff).
     - high
     - The pass device is a native 5 V NMOS follower with its body on vreg, whose drain is the only path from vdd, with 360 pF on its gate. It gives 30.5 to 33.0 dB and at least 62 deg at every corner, at vreg = 1.30 V instead of the plan's 1.35 to 1.40 V, since the follower's gate must stay 0.23 V under vdd at ss. Open: the isolated p-well around a native device is not checked against the kit's rules, and the cell is not drawn.
     - ``regulator_rejection`` and ``regulator_phase_margin`` at every corner.
   * - SR-6
     - A series current source with a shunt regulator holds vreg above the shunt loop's crossover only with its decoupling capacitor, about 15 dB at 0.94 MHz against the 30 dB row.
     - high
     - The native follower stays, since its own gm holds vreg at every frequency, and its gate moves onto a pull-up from a doubled supply so that vreg rises to 20/17 of the reference (1.44 to 1.45 V). The ``regulator`` bench measures 34.6 to 36.4 dB from 1 kHz to 10 MHz at 0.15 and 3 mA at tt, ss and ff (revision 51c8a52, schematic). At the ss and -40 C crossing it measures 28.0 dB near 1 MHz, a listed miss (design failures).
     - ``regulator_rejection`` at every corner at both ends of the load, and the regulator's crossing runs.
   * - SR-7
     - The plan let vdd move the V-to-I's outputs by a few tenths of a percent per percent, worth 0.14 to 0.28 of pushing against the 0.05 left outside the regulator.
     - high
     - Open. ``vtoi_rail`` cascodes every copy from vdd from one bias that follows vdd, and a drain-matching amplifier holds the reference's drain at a replica copy's where the reference's cascode runs out of room at Vctrl = 1.35 V. The ``vtoi`` bench gives 0.040, 0.064 and 0.045 %/% (tt, ss, ff, revision 5823c43, schematic) against 0.05, the first design 0.066, 0.537 and 0.077. The row is pending with those figures. In a scratch schematic PLL netlist with the regulator, the supply bench's deck gave a pushing of -0.049 at tt and +0.034 at ss once the bank decoder moved onto vreg (design failures).
     - ``vtoi_supply`` at every corner (``vtoi`` bench), then ``supply_pushing`` with the ring on its rail.
   * - SR-8
     - I_x from the bandgap's raw output carries its 10 MHz ripple, worth 7 to 10 ps of the tone at ss.
     - high
     - ``vtoi_rail`` forces 0.075 of ``vref_filt`` across 40/3 units of R_v through an amplifier whose input is a gate, so the filter carries no current. Not in the PLL yet.
     - ``supply_tone`` at tt and ss once the ring is on its rail.
   * - SR-9
     - The extracted ring ran at 0.84 to 0.87 of today's wire-loaded schematic, so 10 % of schematic margin is less than the extraction takes.
     - high
     - The stage for the rail was drawn (``layout/ring_rail.py``), and its schematic carries the drawn cell's extracted wiring (26 fF a node against 54 fF in the ring on vdd). Band 0 at 1.35 V at ss reaches 1818 and 1840 MHz at -40 and 125 C on that schematic, against 1560 MHz, and 1611 and 1658 MHz on the extracted ring, against 1320 MHz (``stage`` bench, revision 5823c43), so the extracted ring still runs at 0.87 to 0.90 of the schematic. Not in the PLL yet.
     - The ``stage`` bench on the schematic and on the extracted ring, then ``range_high`` and ``ring_top``.
   * - SR-10
     - A stage starved on one side passes a duty cycle of 47 to 54 % to ``clk_out``, and a reduced swing into a threshold near vdd/2 costs another 1 to 3 points.
     - high
     - Open. The stage stays starved on both sides, and a level restorer on vdd takes the buffered node to ``out``. Before trim, the duty cycle at ``clk_out`` in runs between 540 and 1320 MHz lies within 48.80 to 50.86 % at tt and 51.44 to 51.76 % at ss, but falls to 46.56 % at ff at 1227 MHz on the schematic, and the extracted ring gives 52.30 to 53.00 % at ss and 46.76 % at ff (``stage`` bench, revision 5823c43). The output buffer alone moves a 50 % input by -0.3 % at ff and +3.4 % at ss.
     - The ``stage`` bench's duty criterion, then ``duty_cycle`` with the ring on its rail.
   * - SR-11
     - A doubler of tens of microamps cannot carry the 300 uA amplifier, and its 1.8 V devices would see about 2.3 V at ff; with the amplifier on the doubler cut to tens of microamps the start takes about 11.5 us.
     - high
     - The 300 uA pair stays on vdd and sinks the gate through a 5 V cascode; a 40 uA pull-up of 5 V devices lifts it from vboost, a kick from vdd charges the gate at start-up until vreg is 3 % under its target, and a buffer holds the reference filter until the bandgap has settled. Every device that touches vboost or the flying capacitors' top plates is a 5 V device. The start from ``en`` to within 1 % of the loaded operating point takes up to 2.14 us at ss (-40 C), so the BIAS phase rises from 160 to 200 reference cycles (2.67 us). The largest voltage on a 1.8 V device is at most 1.97 V at tt, ss and ff (revision 51c8a52); at the ff, 125 C, 1.89 V crossing the bandgap's amplifier input reads 2.10 V during start-up, a listed miss.
     - ``regulator_start`` and ``device_overstress`` at every corner (``regulator`` bench), ``lock_time``, the logic bench with the new BIAS phase, and the regulator's crossing runs.
   * - SR-12
     - The follower's gate-drain overlap adds in phase to its drain conductance; at gm/gds 56 the two give 28.5 dB against the 30 dB row.
     - high
     - The ring alone loads the rail (0.15 to 3 mA in the bench), so the follower runs at far lower current density than at 9 mA, and 360 pF of 5 V gate oxide on the gate (fifty times the overlap, under the MIM of vreg) keeps the overlap's path about 40 dB down. The worst rejection at the CI corners is 34.6 dB at ss, and at 10 MHz 35.9 dB. A case with the reference 2 % high was not run.
     - ``regulator_rejection`` at ss and 125 C at the heavy end.
   * - RV-16
     - ``make`` on a fresh clone stopped with exit status 2 before writing the tt table, because ``signoff sim`` exits 1 when a row misses.
     - medium
     - ``make`` runs the tt benches, writes the table with each missed row marked, and then ends with the status of ``signoff sim``, which make turns into its own status 2 when a row misses; the README says what that status means.
     - A fresh-clone ``make`` of revision 51c8a52: the table written, the two supply rows marked missed, exit status 2 after 463 s.
