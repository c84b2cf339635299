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
     - Each replica cascode has its own base line, held one PMOS |VGS| above vb by a follower.
     - Own rows cal_error_hot_high_supply and s21_hot_high_supply (slow_hot models at 1.575 V), and the operating point of ``benches/lna_ac.sp`` (figures in the design notes).
