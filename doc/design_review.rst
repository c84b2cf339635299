Design review
=============

The plan was reviewed before design work began, by reading the specification, the plan and the kit's model cards, with hand calculations and no simulation. The table keeps each fault that was found, the fix taken into the plan, and the bench, row or run of this project that covers it. Where the covering run belongs to a later step, the table says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Base currents of the replica and the RF device leave vb outside the loop, so the replica carries (1 - 9/β) of its feed. That is 1.1% at tt and 2.3 to 2.5% at the slow corners, and the error total reached 6.4 to 7.4%.
     - serious
     - The sense ratio absorbs the typical base loss, and the replica has its own cascode. The sign of that correction was found reversed in a second review (case R2 below) and is fixed there.
     - Rows cal_error and cal_error_mismatch at every corner (cal bench).
   * - 2
     - A comparator offset budgeted at 300 mV of input is 4% at fast_cold, where rsil puts both inputs near 159 mV.
     - serious
     - PMOS-input StrongARM with an offset of 3 mV at 3 sigma and an input range of 0.15 to 0.55 V at 1.08 V.
     - benches/strongarm_offset.sp over fixed seeds at fast_cold and slow_hot (run outside CI, figures in the design notes), and row cal_error_mismatch.
   * - 3
     - AC, S-parameter and noise analyses solve a fresh operating point, where d_cosim restarts and the codes are not the calibrated ones.
     - serious
     - Two passes. The calibration transient prints the 18 code bits, and the frozen pass ties the buffer inputs to them and checks that its replica currents agree within 0.5%.
     - rf and cal benches (figures code1 to code3 and pass_agreement_pct, own rows pass_agreement_cal and pass_agreement_rf).
   * - 4
     - With PTAT bias gm holds but Cπ does not, so fT moves by -18% (slow_hot) and +24% (fast_cold), about 2.7 dB at 32 GHz over three high-Q stages.
     - serious
     - Loaded Q of each tank set by rppd, whose corner moves against the HBT's. The bare cascode is checked by AC at slow_hot and fast_cold.
     - Goal gain_32g_spread_db with rows gain_32g_typical, gain_32g_lowest and gain_32g_highest (rf bench); benches/cascode_ac.sp, figures in the design notes.
   * - 5
     - vgn settles 1 to 3 us after iptat appears, but the loop waited 16 cycles, so an early enable calibrated against low currents.
     - serious
     - vgn diode at gm/Id of about 4, a wait of 64 cycles, and iptat 2 us ahead of enable.
     - cal bench sequence (enable 2 us after iptat), benches/bias_settle.sp. The early-enable case in the logic bench comes with that bench in a later step and is listed.
   * - 6
     - The RF device does not carry 8 times the replica current (series coil resistance, self-heating), and every npn13G2 has a 10% area sigma.
     - moderate
     - Coil loss as a resistor across the inductance, rsil of 8 times the emitter's DC resistance in the replica emitter, replica cascode for equal power per emitter.
     - rf and cal benches print rf_to_replica1 to rf_to_replica3. Seed gain spread is printed by the cal mismatch samples.
   * - 7
     - A 32 GHz tone inside the calibration transient holds the step near 1.6 ps for about 1 us.
     - moderate
     - The calibration pass stops 20 cycles after done with a coarse step, and the tone runs in its own 2 ns transient with the codes tied.
     - CPU times in the README.
   * - 8
     - The 10 Mohm across the PTAT source takes up to 1% at -40 C, and the error was measured against the source setting.
     - moderate
     - The target is 50 times the current that enters iptat, measured through a 0 V source.
     - cal bench (figure replica_error_pct).
   * - 9
     - vb is a two-pole loop, and with about 2 pF its phase margin is about 43 degrees.
     - minor
     - At least 6 pF on vb.
     - hbt_core schematic. The replica step response is read from the cal bench waveform at the next review, and is not a CI check.

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. Each was checked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain spread at 32 GHz is held only while the rppd corner moves against the HBT corner. Resistor and HBT process are independent, and with slow HBTs at 105 C and low-resistance rppd the spread grows past 2 dB. Every locked corner pairs wcs with wcs or bcs with bcs, so no row sees it.
     - serious
     - None yet. The crossed corners were run on lna_rf by AC (figures in the design notes) and miss the 2 dB spread in both directions. Mending it means reworking the tank loading of all three stages.
     - Open and listed in signoff/pending (crossed_corner_gain_spread). The crossed corners are run outside CI with ``benches/lna_ac.sp``.
   * - R2
     - Both corrections of the sense-copy ratio had the wrong sign. The loop forces the sense copy to the target, so raising the ratio for base currents and for the half LSB makes the DAC settle low, which adds the errors instead of cancelling them (worst case about 7.5% instead of 4.9%).
     - serious
     - Sense ratio lowered to 1.6 x (1 - 0.0106 - 0.0025) = 1.578.
     - ``benches/bias_dc.sp`` (sense ratio 1.5786 at tt) and rows cal_error and cal_error_mismatch. The calibration at tt ends 0.05% below target, the expected sign.
   * - R3
     - The replica cascode base sat near vcc, which leaves the cascode about 2 VBE - vcc. At 105 C and 1.575 V it saturated (0.13 V), and current from its base line entered the replica where the loop cannot see it. No locked corner is hot at high supply.
     - moderate
     - Each replica cascode has its own base line, held one PMOS \|VGS\| above vb by a follower.
     - Own rows cal_error_hot_high_supply and s21_hot_high_supply (slow_hot models at 1.575 V), and the operating point of ``benches/lna_ac.sp`` (figures in the design notes).

Review of the first cut
-----------------------

After the first whole-circuit landing the circuit was read again from its netlists, the logs of a fresh clone's sign-off run and a rerun of the slow_hot calibration pass with more nodes saved, and once more by a reading with no part in the design. Each case below was checked against those logs before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Passives against transistors: slow HBTs with low-resistance rppd at 105 C put S21 at 32 GHz 3.4 dB under tt, fast HBTs with high-resistance rppd at -40 C 2.4 dB over it. Every tank was loaded by rppd alone, which only compensates the HBT where the two corners are paired.
     - serious
     - Tanks and the output coil loaded by rppd and rsil in series, shunt feedback through rsil and rppd on stages 2 and 3, rppd across the emitter coils of stages 2 and 3, networks retuned with the dual resonance kept. The two interstages became separate cells. About 2.5 dB of gain at 32 GHz at tt was given up (22.8 against 25.3 dB).
     - crossed_slow_hot and crossed_fast_cold as corners of the sign-off configuration, so every row and the goal gain_32g_spread_db hold there too.
   * - C2
     - No capacitor joined vcc to gnd, and every bench drove vcc from an ideal source, so S12 was -144 dB at 32 GHz and the rollett_k and delta rows could not fail. With 0.5 nH and 0.2 ohm in the feed, tt lost 1.0 dB at 32 GHz.
     - serious
     - Damped cap_cmim decoupling per stage in hbt_core (9.6 pF behind 11 ohm of rppd) and 2 pF at the cold end of every interstage and output feed coil. The rf, cal, hold and lna_ac benches feed vcc and vlogic through 0.5 nH and 0.2 ohm.
     - rows rollett_k and delta at every corner with the supply model in place.
   * - C3
     - The via stack and line from each RF emitter to its coil were in no model, and capacitance-only extraction can't add them. 0.18 to 0.7 ohm lowers the RF current 2.6 to 10% against eight times the replica.
     - serious
     - The emitter path is counted from the drawn core and put in the RF level (0.144 ohm and 15 pH per stage beyond the device's own Via1). Each replica emitter rsil is eight times coil plus path, less the 0.7 ohm of drawn replica wiring.
     - own row rf_to_replica (worst stage within 5% of 1) at every corner.
   * - C4
     - Frozen codes did not follow temperature. The search found code 28 at slow_cold and 37 at slow_hot, so a part calibrated cold and warmed to 105 C ran its replica 6.8% low.
     - serious
     - Reference diode, target sinks and DAC units built from one sg13_hv unit of 2 um by 3.675 um at matched drain voltage, with one target path per stage made of the DAC's own mirror sizes. The search now finds the same code at both ends of the range.
     - own rows hold_replica_error, hold_s21, hold_s21_32g_lowest and the goal hold_gain_32g_spread_db (hold bench, slow and fast process, calibrated at one end and run at the other).
   * - C5
     - The stability of the replica loops was shown by no bench.
     - serious
     - ``benches/loop.sp`` breaks each loop in its replica base resistor with a Tian probe, keeping every impedance, at codes 0, 32 and 63 on all three stages.
     - locked row replica_loop_stability at every corner.
   * - C6
     - Fast and hot at low supply, an allowed crossing, was never run on any block.
     - serious
     - The corner fast_hot_low was added to the block benches and every block bench was run there once.
     - design notes (lna_ac, bias_dc, bias_settle, strongarm_offset at fast_hot_low).
   * - C7
     - The replica cascode ran at 0.22 to 0.39 V collector-emitter with its base-collector junction forward by 0.5 to 0.6 V, below the 0.4 V of the HBT card.
     - moderate
     - The trim node was lifted above the base line by an npn13G2 follower and a sg13_lv PMOS follower, so the replica and its cascode no longer share a single VBE.
     - own rows replica_cascode_vce at every corner and replica_cascode_vce_hot_high_supply (105 C, 1.575 V), from the operating points that the rf bench prints.
   * - C8
     - The DAC's bit 0 stack had -17 mV of saturation margin at code 63 at slow_hot, the strobe left about one LSB of kickback at fast_cold, and vs settled in 126 ns at slow_hot against 80 ns from trial code to strobe.
     - moderate
     - Wider units, one target path per stage with a gate load matching the vb mirror, so vs and vt carry equal capacitance. The least margin is 60 mV, the kickback at most 0.11 LSB, and the residue at the strobe 0.10 to 0.20 LSB at every corner.
     - block benches bias_dc and bias_settle at the six corners and fast_hot_low (design notes). The residue 60 ns after a trial code is 0.38 to 0.72 LSB, so the strobe must stay at 80 ns.
   * - C9
     - At slow_hot the search ended less than one LSB below target, yet the replica was 2.76% low, because the base currents drawn from vb lay outside the loop.
     - moderate
     - The follower pair feeds the base line from vcc, so the base-current term fell to +0.03 to +0.38%, and the target path per stage replaced the sense-ratio correction.
     - rows cal_error and cal_error_mismatch.

Review of the drawn core
------------------------

After the core was drawn, a fresh clone's sign-off run was read together with the layout script, the extracted netlists and the run folders, and the RF pass was rerun from those folders with ground and return models put in by hand. Each case below was rerun before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ngspice takes a node named gnd as node 0, even a subcircuit's port, so no bench could put an impedance between the IP's ground and the ports' ground. With 10 pH and 0.05 ohm there the tt RF pass gave K -0.25, \|delta\| 1.017, S11 +3.4 dB and a 29 dB gain peak. With the ground split into input pins, core and output pins, each on a 20 pH bump, 20 pH of plane between the core and the output pins alone took K to -0.13.
     - serious
     - The ground port is vss in every cell and level, and node 0 appears only in benches. The core became three stage cells, each with its own ground and vcc pins, so the RF level can join the stage grounds through the plane's estimated inductance. Every bench reaches the IP's ground through ``benches/package.spice``: two bumps of 20 pH and 0.02 ohm beside rf_in, two on each stage, two beside rf_out and one under the bias blocks, with each RF port referenced at the pins beside it. Each network returns to the plane where it sits.
     - rows rollett_k, delta and s11 at every corner with the package model in the rf bench, and the own rows ground_margin_k and ground_margin_delta with every inductance of the package, plane and vcc bus doubled.
   * - D2
     - Each cascode-base bypass returned through a 4 um Metal4 strip onto one 3 um Metal4 ground bus about 516 um long with a single gnd pin, and the base and cascode-base lines were 0.24 um Metal1. Returns estimated from that drawing (15 to 415 pH, 2.9 to 13 ohm) in series with each bypass gave K -25 and S22 +4.9 dB at tt.
     - serious
     - The core is three stage cells on one Metal1 and Metal2 ground mesh, drawn in their assembly, and every bypass, tap and return of a stage lands on the mesh beside its device, with short wide base, cascode-base and collector straps. Wire resistance is extracted (parasitics rc), and the inductances that the extraction leaves out at the cell's pins are estimated in ``spice/lna_rf.spice``.
     - rows rollett_k, delta, s11 and core_s21_32g on the redrawn stages, extracted with wire resistance.
   * - D3
     - The decoupling of all three stages hung on a 2 um Metal4 vcc bus with one vcc pin at stage 1, about 19 ohm and 0.5 nH from stage 3's 9.6 pF, and the extraction made vcc one node.
     - moderate
     - Each stage cell has its own vcc pin with its decoupling beside it. A TopMetal2 bus joins the three pins, and its estimated resistance and inductance from the IP's vcc pin to each stage are in the RF level.
     - rows rollett_k, delta, ground_margin_k and ground_margin_delta.

   * - D4
     - Under the kit's HBT area mismatch, a 10% sigma for every npn13G2 instance whatever its Nx, the RF current against 8 times the replica was off by -24% to +18% over seeds 1 to 12 at slow_cold, while the replica error read at most 3.06%. The row rf_to_replica was reported as met from the nominal corners alone. The gain at 32 GHz over the same seeds stayed within -0.8 and +0.4 dB of the nominal run, and no bench showed it.
     - moderate
     - The cal bench prints the RF current against its replica and the gain at 32 GHz for each mismatch seed. The RF current error of the seeds is a stretch row, because no replica loop can see an area error of the RF device against its replica, and the datasheet says that the loop calibrates the replica, not the RF current. Splitting the RF device into eight unit instances was tried on the extracted netlist and cut the ratio's sigma from about 11% to 6 to 8%. It is not drawn, because the eight cells triple the width of the RF pair (design notes, section RF current under mismatch).
     - own stretch row rf_to_replica_seeds, own rows gain_32g_seeds_lowest and gain_32g_seeds_highest, and the goal seeds_gain_32g_spread_db of at most 3 dB (cal bench, four seeds at the four locked corners).
   * - D5
     - The output cascode's base sat at vcc, so its collector-base was about 0 V at slow_cold and slightly forward at slow_hot before any swing. The input P1dB was measured at tt only, the model's IIP3 was the input P1dB plus 9.64 dB by assumption, and S22 was printed nowhere.
     - moderate
     - ``make linearity`` runs the input P1dB and a two-tone IIP3 (32 and 32.1 GHz) on transistors with frozen codes at slow_cold, tt, slow_hot and fast_cold. The model's law is fitted to the first three and checked against fast_cold. The rf bench prints S22 and the operating point of every common-emitter and common-base device. The output stage's headroom is not met. On a 1.425 V supply the two collector-base voltages of a cascode add up to about -0.4 V at -40 C, and lowering the cascode base compressed the stage sooner. A common-emitter output stage would put about 1.4 V on the RF device, so the device heats past its replica and nears the card's 1.6 V collector-emitter limit before any swing (design notes, section Output stage headroom).
     - own row output_cb_vcb, listed on ``signoff/pending`` with its three attempts; own stretch row s22; the records of ``make linearity`` in the design notes.

Review of the ground model
--------------------------

After the ground was made a named port and the package model went into every bench, the frozen S-parameter pass of a fresh clone's sign-off run was rerun from its own folders with one group of parasitics changed at a time and the sweep widened to 0.05 to 200 GHz, and the RF level and the stage cells were read once more. Each case below was rerun before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - K held only near the estimated inductances. At slow_hot every bump at 0.5 times gave K 0.33, the vcc bus at 0.5 times 0.011, and every package, plane and bus inductance at 0.5 times -1.11 (at 3 times 0.82). K is not monotonic in these inductances, so doubling them alone, as the ground margin rows did, lands on the side that raises K.
     - serious
     - Feeds that rest on no estimate (G2), and stability judged over the parasitics: seven groups of estimates (bumps, supply wires, plane, vcc bus with the feed leads, returns, emitter leads, straps with the signal leads) each at 0.5 and 2 times in turn, and all together at 0.5 and 2 times, from 0.05 to 200 GHz.
     - own rows stability_sweep_k and stability_sweep_delta at every corner (rf bench, which prints the worst case and its frequency).
   * - G2
     - Each feed coil's cold end carried 2 pF and met its stage's vcc pad at an ideal node. 50 pH there gave K -5.42 at tt and -6.29 at slow_hot (12 GHz).
     - serious
     - Each feed coil's cold end is held at its network's own ground by 10 pF behind 1 ohm and reaches its stage's vcc pad through 3 ohm and a drawn feed lead of 78 pH, which the RF level carries. With the feeds alone the lowest S21 in band rose by 2.8 to 4.7 dB at the six corners; after the retune it is 17.24 dB at worst, against 15.27 dB before.
     - the sweep rows, the kick row and the planted fault in the feed network (match_out's cold end without its decoupling), which the row stability_sweep_k catches.
   * - G3
     - The ports were referenced at the die's ground pins and rf_out had no pad capacitance. With 20 pH signal bumps, both ports on the board and 20 fF on rf_out, S11 at slow_hot was -6.65 dB.
     - serious
     - A second port case as the flip-chip assembly has it, with 20 fF on rf_out in the RF level, and the input match retuned.
     - own rows s11_board and k_board at every corner.
   * - G4
     - The e pin lies inside the tile, and the emitter coils outside the core need leads that the RF level did not hold. 40 pH more in each emitter path dropped the lowest S21 in band to 13.2 dB at tt.
     - serious
     - A floorplan of the RF path with every lead estimated in the RF level (design notes, section Floorplan), the emitter lead and the coil's return folded into each coil's value, each replica emitter rsil at eight times the new metal resistance, and a retune with the dual resonance kept.
     - the locked RF rows with the leads in place, and own row rf_to_replica.
   * - G5
     - The cascode-base strap to its bypass had no inductance in the RF level, and the port figures cannot see a loop inside a stage.
     - minor
     - The strap is in the RF level. With it in place the cascode turned negatively resistive above 100 GHz (K -670 at 170 GHz at fast_cold), so each cascode-base bypass now returns through a damping rsil inside its stage cell (2 ohm in stage 1, 13 ohm in stages 2 and 3).
     - own row kick_decay (a 2 fC kick into each cascode base and each feed's cold end) and the strap group of the sweep rows.
