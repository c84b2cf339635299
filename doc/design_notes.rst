Design notes
============

These notes keep each failure met while the circuit was built, its cause and its fix, and the block measurements that the review asked for. Every figure names the deck and corner that made it. All figures here are from schematics, since no block is drawn yet.

Bare cascode stage over corners
-------------------------------

The review expected PTAT bias to hold gm while Cπ moves, so that fT, and with it the gain at 32 GHz, still spreads over corners. One CE and one CB device (Nx=8 each) with a PTAT emitter current of 4 mA at 27 C were run by AC in ``benches/cascode_ac.sp`` (``make blocks BLOCKS=cascode_ac CORNER=...``).

.. list-table::
   :header-rows: 1

   * - Corner
     - \|Y21\| at 32 GHz
     - fT
     - Input capacitance
   * - tt
     - 86.7 mS
     - 186 GHz
     - 73.5 fF
   * - slow_hot
     - 78.5 mS (-0.86 dB)
     - 133 GHz (-28%)
     - 91 fF
   * - fast_cold
     - 95.6 mS (+0.85 dB)
     - 243 GHz (+31%)
     - 62 fF

Over three stages that is about ±2.6 dB, close to the review's 2.7 dB estimate, so the tanks are loaded by resistors rather than left at high Q (see the section on the gain spread).

RF path
-------

Every network keeps the dual resonance. The branch frequencies below are those of the uncoupled branches, computed with the device capacitances measured at tt (74 fF at the CE base at 25 GHz, 19 fF at the CB collector at 38 GHz, 5 fF of wire, the coil end capacitances of the coil model and an assumed 20 fF pad).

.. list-table::
   :header-rows: 1

   * - Network
     - Series branch
     - Shunt branch
     - Coupling
   * - match_in (L1 513.9 pH, L2 453.0 pH, 5.40 pF block)
     - 26.8 GHz
     - 35.4 GHz
     - -0.434 (series winding reversed)
   * - interstage, stage 1 to 2 (Lp 378.3 pH, Ls 470.7 pH, 2.67 pF block)
     - 26.5 GHz
     - 40.4 GHz
     - 0.658
   * - interstage2, stage 2 to 3 (Lp 469.3 pH, Ls 476.5 pH, 1.81 pF block)
     - 26.5 GHz
     - 35.5 GHz
     - 0.548

The two interstages differ, so each is its own cell. Their tanks and the output coil are loaded by rppd and rsil in series across the coil, and stages 2 and 3 have shunt feedback from the cascode collector to the CE base through rsil, rppd and a 0.6 pF block. The emitter coils of stages 2 and 3 each have rppd across them.

.. list-table::
   :header-rows: 1

   * - Element
     - Stage 1
     - Stage 2
     - Stage 3
   * - emitter coil
     - 76.0 pH
     - 181.4 pH
     - 133.8 pH
   * - emitter path estimate
     - 0.147 ohm, 15 pH
     - 0.147 ohm, 15 pH
     - 0.147 ohm, 15 pH
   * - rppd across the emitter coil
     -
     - 52 ohm
     - 60 ohm
   * - shunt feedback, rsil and rppd
     -
     - 618 and 255 ohm
     - 949 and 327 ohm
   * - load of the following tank, rppd and rsil
     - 129 and 353 ohm
     - 163 and 417 ohm
     - 82 and 91 ohm (output coil, 471.4 pH)
   * - replica emitter rsil
     - 2.39 ohm
     - 4.08 ohm
     - 3.32 ohm

The input transformer's series winding is connected in the reverse sense. A sweep of the source impedance at the stage 1 base at slow_hot put the noise optimum near 80 + j45 ohm at 40 GHz, while the network with aiding coupling presented only 30 to 45 ohm. The series branch can't be made smaller, because the 23 to 27 GHz window and the input capacitance of Q1 fix it near 450 pH, so the coupling was turned round instead. That raised the resistance seen by Q1 and broadened the input match. With ``benches/lna_ac.sp`` at slow_hot the noise figure fell from 6.59 to 4.77 dB and S11 from -6.37 to -9.0 dB.

Gain spread and tank loading
----------------------------

With PTAT bias the transconductance holds, but fT does not, and with the first cut, whose tanks were loaded by rppd alone, the gain at 32 GHz fell 3.6 dB at ``crossed_slow_hot`` and rose 2.6 dB at ``crossed_fast_cold``. The rppd corner (±10%) has almost no temperature coefficient, so it helped only where the resistor and HBT corners are paired.

The spread was split by running lna_ac with one corner term moved at a time (resistors, capacitors, HBTs, MOS, temperature, supply), from headers written outside the repository, which showed the corners to be close to additive. Capacitor, MOS and supply terms are below 0.05 dB. If the resistor term is ±a, the HBT term ±h, and temperature moves the gain by t at 105 C and by -c at -40 C, the five corners are a - h - c (slow_cold), a - h + t (slow_hot), -a + h - c (fast_cold), -a - h + t (crossed_slow_hot) and a + h - c (crossed_fast_cold). The spread is smallest, at about h, with no resistor term, with t equal to h and with no change of gain at -40 C. The circuit is tuned towards that point in three ways:

- rsil rises by about 24% at 105 C and falls by about 21% at -40 C (3100 ppm/K), so the rsil share of the tank loading and of the feedback sets t and c.
- Shunt feedback on stages 2 and 3 lowers h.
- rppd across the emitter coils of stages 2 and 3 gives a term of the opposite sign to the tank loading, because a low-resistance corner lowers their degeneration. That cancels part of a.

The element values were chosen by a numerical search over lna_ac at the six sign-off corners with the series and shunt branches held in their windows. With the final circuit, lna_ac with one term moved at a time from tt gives -1.36 dB for low-resistance passives and +1.10 dB for high-resistance ones, -1.30 dB for slow HBTs and +1.07 dB for fast ones, +1.09 dB at 105 C and -1.40 dB at -40 C.

Results of ``make blocks BLOCKS=lna_ac`` with the supply wire model, from the schematic (RF to replica is the worst stage):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min, 24 to 40 GHz
     - S21 at 32 GHz
     - Against tt
     - NF max
     - S11 max
     - K min
     - \|delta\| max
     - RF to replica
     - Replica cascode VCE
   * - tt
     - 18.72 dB
     - 22.56 dB
     -
     - 3.41 dB
     - -9.69 dB
     - 309
     - 0.915
     - 1.019
     - 0.581 V
   * - slow_cold
     - 17.69 dB
     - 21.25 dB
     - -1.31 dB
     - 3.24 dB
     - -8.86 dB
     - 361
     - 0.909
     - 1.006
     - 0.656 V
   * - slow_hot
     - 19.04 dB
     - 22.91 dB
     - +0.36 dB
     - 4.92 dB
     - -8.45 dB
     - 201
     - 0.908
     - 1.019
     - 0.567 V
   * - fast_cold
     - 17.40 dB
     - 20.61 dB
     - -1.94 dB
     - 2.50 dB
     - -10.60 dB
     - 538
     - 0.922
     - 1.024
     - 0.667 V
   * - crossed_slow_hot
     - 17.21 dB
     - 20.71 dB
     - -1.84 dB
     - 5.22 dB
     - -8.51 dB
     - 258
     - 0.919
     - 1.012
     - 0.532 V
   * - crossed_fast_cold
     - 19.40 dB
     - 23.42 dB
     - +0.86 dB
     - 2.26 dB
     - -10.48 dB
     - 401
     - 0.912
     - 1.029
     - 0.684 V
   * - fast_hot_low
     - 19.58 dB
     - 23.62 dB
     - +1.07 dB
     - 3.66 dB
     - -10.31 dB
     - 263
     - 0.922
     - 1.038
     - 0.663 V
   * - slow_hot_high (1.575 V)
     - 19.34 dB
     - 23.13 dB
     - +0.57 dB
     - 4.81 dB
     - -8.83 dB
     - 204
     - 0.908
     - 1.024
     - 0.488 V

The spread is 1.94 dB (``fast_cold``), within the 2 dB of the specification but short of the 1.6 dB that would leave room for the extracted core. The rf bench below gives 1.97 dB at the same corner. The gain at 32 GHz at tt is 2.6 dB lower than with the first cut (22.6 against 25.2 dB with the supply wire model). What remains is the cold term c and the resistor term a. rsil carries its temperature coefficient and its ±14% process corner in the same material, and its coefficient lowers the gain at -40 C by about as much as it raises it at 105 C.

The rf sign-off bench (``signoff sim signoff/luaten.toml rf --corner ...``, calibration pass and frozen S-parameter pass, schematic) was run at five corners with the final circuit:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min
     - S21 at 32 GHz
     - Against tt
     - NF max
     - S11 max
     - K min
     - \|delta\| max
     - RF-to-replica error
     - Replica cascode VCE
   * - tt
     - 18.73 dB
     - 22.59 dB
     -
     - 3.41 dB
     - -9.68 dB
     - 371
     - 0.914
     - 1.93%
     - 0.580 V
   * - slow_hot
     - 19.06 dB
     - 22.97 dB
     - +0.38 dB
     - 4.91 dB
     - -8.44 dB
     - 247
     - 0.907
     - 1.89%
     - 0.565 V
   * - slow_hot at 1.575 V
     - 19.35 dB
     - 23.22 dB
     - +0.63 dB
     - 4.80 dB
     - -8.82 dB
     - 245
     - 0.907
     - 2.41%
     - 0.488 V
   * - fast_cold
     - 17.41 dB
     - 20.62 dB
     - -1.97 dB
     - 2.50 dB
     - -10.59 dB
     - 637
     - 0.921
     - 2.40%
     - 0.667 V
   * - crossed_slow_hot
     - 17.28 dB
     - 20.77 dB
     - -1.82 dB
     - 5.21 dB
     - -8.50 dB
     - 325
     - 0.918
     - 1.22%
     - 0.531 V
   * - crossed_fast_cold
     - 19.41 dB
     - 23.43 dB
     - +0.85 dB
     - 2.25 dB
     - -10.48 dB
     - 465
     - 0.911
     - 2.84%
     - 0.684 V

slow_cold was not run through the rf bench. Its lna_ac figure is -1.31 dB against tt.

Replica bias loop
-----------------

Each bias DAC drives the collector of the replica cascode (QRC, port vb). That node carries the 7.2 pF capacitor, which sets the dominant pole of the loop. An npn13G2 follower (QF, 8 kohm of rppd at its emitter) and a sg13_lv_pmos follower (MP, pulled up by 10 kohm of rppd) shift it down by one VBE and up by one VSG onto the base line, which feeds the RF device through Rb and the replica through 8 Rb and carries 0.3 pF. The replica cascode base is held one VSG above the base line by a sg13_hv_pmos follower (MF, 14 kohm of rppd from vcc). The trim node thus sits 0.2 to 0.4 V above the base line, so the replica and its cascode share a VBE plus that shift instead of a single VBE.

The low-threshold PMOS is used because an sg13_hv device, with a VSG close to the follower's VBE, left almost no shift. Its terminals stay within 1 V of each other. The loop gain, broken at the follower's base with the real DAC at code 32, has about 40 dB at low frequency and a phase margin of 58 to 80 degrees over the six corners, from an AC run outside the repository. The DAC output device keeps at least 67 mV of saturation margin at code 63 at every corner, the lowest at slow_hot.

Supply and emitter path
-----------------------

The supply reaches vcc and vlogic through 0.5 nH and 0.2 ohm in the rf, cal and lna_ac benches. Each stage of hbt_core carries 9.6 pF of cap_cmim from vcc to ground behind 11 ohm of rppd, which damps the wire resonance, and each interstage and the output match carries 2 pF at the cold end of its feed coil. The supply impedance seen from the chip peaks at 3.3 ohm near 1.2 GHz at tt, which is close to the characteristic impedance of the wire and the decoupling, so the resonance is damped.

Capacitance-only extraction leaves out the path from each RF emitter to its coil. The layout draws a Metal1 strap on the emitter fingers, Via1 to Via4 fields of 20 x 20 cuts (0.0225 ohm a level), a TopVia1 field of 8 x 8 cuts (0.034 ohm) and a TopMetal1 line of 10 um by 8 um (0.023 ohm), which lna_rf carries as 0.147 ohm and 15 pH per stage. Each replica emitter rsil is 8 times the coil's metal resistance (2 ohm/nH) plus that path.

Failures and fixes
------------------

Interstage tuned away from the dual resonance
   The first interstage came out of a numerical search at tt that was penalised only for the gain spread. Its uncoupled branches settled near 48 GHz (shunt) and 62 GHz (series), and the input coupling fell to k = 0.05, so the networks were low-Q tanks and not the dual-resonance networks of the design. The search was run again with the series branch held at 23 to 27 GHz and the shunt branch at 35 to 41 GHz, using device capacitances measured at tt (74 fF at the CE base at 25 GHz, 19 fF at the CB collector at 38 GHz). The result is in the section on the RF path above. It gave up about 3 dB of S21 at the band edges and some input match at the corners against the unconstrained design.

Noise figure and input match lost at the corners
   With the dual resonance restored, the first sign-off run gave a noise figure of 6.59 dB at slow_hot and an S11 of -6.37 dB (slow_hot) and -6.31 dB (fast_cold), against limits of 6 dB and -7 dB. Stage 1 saw only 30 to 45 ohm of source resistance, well below its noise optimum, and the input match followed the ±17% corner swing of the input capacitance. Reversing the sense of the series winding of the input transformer fixed both, as described in the section on the RF path.

Comparator decisions reversed by kickback
   In the first whole-circuit calibration at tt every stage settled at code 26 with the replicas 3% low. The comparator reported the sense voltage high with vs 1.1 mV below vt. During a strobe, the 60 um input pair kicked both inputs by about 100 mV, and because vs hangs on the large drain of the sense mirror and vt does not, the common-mode kick turned into 8 to 11 mV of differential error before the latch had decided. A 3 pF cap_cmim on each comparator input cut the common-mode kick to about 30 mV and the differential part to about 2 mV, and the same run then found code 32 with a replica error of 0.05%.

Comparator offset at fast_cold
   In the first sign-off run, mismatch sample 4 at fast_cold ended with stages 2 and 3 ten LSB high and a replica error of 6.8%, against 6%. The inputs had settled to within 0.1 mV at every strobe, and vs2 and vs3 agreed within 0.2 mV, so the mirrors were not the cause. The comparators of those stages needed about +7 mV to switch. At 0.16 V of input common mode the internal nodes of the single-stage StrongARM reached 0.8 V within 1 ns, which put the input pair in triode well before the latch decided, so the latch mismatch reached the input undivided. The cell became a preamplifier with a 120u/1u PMOS pair, whose outputs cross the threshold of an NMOS-input latch while the pair is still saturated, followed by the same SR latch. Over seeds 101 to 108 of ``benches/strongarm_offset.sp`` the offset sigma is 0.45 mV at fast_cold, 0.49 mV at tt and 0.55 mV at slow_hot, and the decision at 10 mV of overdrive takes 2.2 to 5.5 ns. The same sample then ended at codes 28, 27 and 28 with a worst replica error of 2.5%.

Calibration transient stalled during the supply ramp
   With vcc ramped over 0.3 us and iptat applied later, the transient stopped with "timestep too small" on the replica cascode at the end of the ramp, after 3.7 CPU minutes. The HBTs sit at zero current with full vcc on them, where the kit's self-heating node stalls the solver. Ramping iptat with the supplies did not help. The calibration pass now starts from the operating point with the supplies and iptat present, and runs in about 40 s. A supply start-up check is therefore not part of the calibration pass and is listed as open.

Replica cascode saturated hot at high supply
   With its base on a line fed from vcc, the replica cascode has a collector-emitter voltage of about 2 VBE - vcc. In the lna_rf operating point (ss models, 105 C, vcc = 1.575 V) it was 0.126 V, its base-collector junction was forward biased by 0.70 V, and 2.8 uA of the 5.2 uA it drew from its base line went to the collector, that is into the replica, where the loop does not see it. Each replica cascode now has its own base line, held one PMOS |VGS| (0.5 to 0.6 V) above vb by a sg13_hv PMOS follower fed from vcc through 7 kohm of rppd. At the same point the cascode then has 0.22 V across it, 0.58 V base-collector bias, and a base current of 2.49 uA, which is its normal value. When cold the follower turns off and the line rises towards vcc, so the replica collector-emitter voltage then matches the CE device again. The cost is up to 1% of RF-to-replica ratio at tt and fast_cold (1.016 and 1.023) and 26 uA of supply current.

Replica cascode below the range of the HBT card
   With the follower above, the replica cascode still ran at 0.22 to 0.39 V collector-emitter with its base-collector junction forward by 0.5 to 0.6 V, below the 0.4 V where the npn13G2 card is valid. Its collector was the trim node vb, which sits one VBE above ground, so the replica and its cascode had to share a single VBE (0.84 to 0.91 V). A replica at 0.4 V would have raised the RF-to-replica ratio to 1.045 at fast_cold in a sweep of the shift, because the RF device runs at 0.6 to 0.75 V and heats more per emitter. The trim node was moved above the base line by a follower pair (see the section on the replica bias loop). With ``benches/lna_ac.sp`` the replica cascode now has 0.488 V at slow_hot with 1.575 V and at least 0.53 V at the six sign-off corners, and the replica keeps 0.51 to 0.57 V.

Frozen pass figure split by a solver note
   The first rf bench at ``crossed_slow_hot`` with the replica operating points stopped with "the simulation printed no rf2_op". The AC analysis after the operating-point prints started dynamic gmin stepping, and its note on stderr landed inside a buffered stdout line of the log (``rf2_oNote: Starting dynamic gmin stepping``). The frozen passes now print their operating points after the last analysis, from the operating-point plot.

Tanks loaded by rsil alone
   Loading every tank with rsil, for its temperature coefficient, took ``crossed_slow_hot`` from -3.6 to -2.8 dB but moved ``fast_cold`` from +0.8 to about -1 dB, and with shunt feedback in rsil to -2.4 dB. At fast_cold rsil is at its low process corner and cold at once, 32% under its typical value. The loading and the feedback were split between rsil and rppd, and rppd across the emitter coils of stages 2 and 3 was added, as described in the section on the gain spread.

Sense ratio correction with the wrong sign
   The architecture (section Blocks) raised the sense copy above 1.6 times the DAC current to make up for base currents and for the half LSB of the search. The loop forces the sense copy to the target, so a higher sense ratio makes the DAC settle lower, which adds to both errors instead of cancelling them. The sense mirror was sized for 1.6 x (1 - 0.0106 - 0.0025) = 1.578 instead. ``benches/bias_dc.sp`` at tt gives a sense ratio of 1.5786 and a vb ratio of 4.0008, and the whole-circuit calibration at tt ends with the replicas 0.05% below their target, which is the expected sign for a search that stops at or below the crossing.

DAC kicks on vgn
   Switching a DAC bit moved vgn by 3 to 8 mV, and the 10 uA diode took about 300 ns to restore it, longer than a bit. Small cap_cmim capacitors from each bit's gate line to vgn, scaled with the bit weight, cancel most of the charge. The per-bit settling is still longer than planned (below).

Open points
-----------

Per-bit settling of the DAC
   ``benches/bias_settle.sp`` settles vs to 0.1% after a code step from 32 to 48 in 60 ns at tt, 43 ns at slow_cold, 126 ns at slow_hot and 44 ns at fast_cold, against the 60 ns that the search leaves between a trial code and its strobe. The 2 um mirrors put 6.6 times the master's gate area on the master node, which gives a time constant of about 13 ns, and the vgn kick that the compensation capacitors leave adds the rest. vgn itself settles within 0.8 us of iptat at every corner.

DAC headroom at slow_hot
   At code 63 the top device of the bit 0 stack has -17 mV of saturation margin at slow_hot, against the 50 mV of the headroom budget. At the code the search finds there (37 or 38) the margin is larger. Every device keeps at least 123 mV at slow_cold.

Systematic kickback error
   The comparator's common-mode kick of about 32 mV still leaves 0.7 to 1.0 mV of differential error at fast_cold in every stage, about 1 LSB, because vs and vt have different source capacitance (the 720 um target mirror sits on vt). Matching capacitance on vs in bias_dac would remove it.

Supply start-up
   The calibration pass starts from the operating point, so the ramp of vcc and vlogic is not simulated on the whole circuit (see the failure above).

Pad capacitance
   The shunt branch of match_in is tuned with an assumed 20 fF pad at rf_in. It must be replaced by the pad's extracted value once the pad is drawn.
