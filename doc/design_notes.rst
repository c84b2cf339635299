Design notes
============

These notes keep each failure met while the first cut was built, its cause and its fix, and the block measurements that the review asked for. Every figure names the deck and corner that made it. All figures here are from schematics, since no block is drawn yet.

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

Over three stages that is about ±2.6 dB, close to the review's 2.7 dB estimate, so the tanks are loaded by rppd rather than left at high Q.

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
   * - interstage, both instances (Lp 428.4 pH, Ls 458.1 pH, 376 ohm across Lp)
     - 26.8 GHz
     - 37.6 GHz
     - 0.62

The emitter coils are 99, 202 and 177 pH, and each replica emitter rsil is 8 times the metal resistance of its coil.

The input transformer's series winding is connected in the reverse sense. A sweep of the source impedance at the stage 1 base at slow_hot put the noise optimum near 80 + j45 ohm at 40 GHz, while the network with aiding coupling presented only 30 to 45 ohm. The series branch can't be made smaller, because the 23 to 27 GHz window and the input capacitance of Q1 fix it near 450 pH, so the coupling was turned round instead. That raised the resistance seen by Q1 and broadened the input match. With ``benches/lna_ac.sp`` at slow_hot the noise figure fell from 6.59 to 4.77 dB and S11 from -6.37 to -9.0 dB.

Crossed corners (design review case R1), by ``make blocks BLOCKS=lna_ac`` against 25.30 dB at tt:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 32 GHz
     - Against tt
     - Peak S21
     - S11 max
     - NF max
   * - slow HBT and MOS, low-resistance rppd, 105 C, 1.425 V (``crossed_slow_hot``)
     - 21.87 dB
     - -3.43 dB
     - 21.87 dB
     - -9.03 dB
     - 4.98 dB
   * - fast HBT and MOS, high-resistance rppd, -40 C, 1.575 V (``crossed_fast_cold``)
     - 27.66 dB
     - +2.36 dB
     - 28.37 dB
     - -10.88 dB
     - 2.03 dB

Both miss the 2 dB spread, and the fast one peaks above 27 dB. The case stays open.

Bias chain
----------

The diode of bias_ref, the target sinks and every current source of the trim DACs are one sg13_hv NMOS unit of 2 um by 3.675 um, repeated. The diode is four units that carry iptat, so a unit carries iptat/4 (2.5 uA at 27 C) at every corner and temperature. A DAC has 42 units plus two in series (170 LSB) that are always on, and bits of 1/4, 1/2, 1, 2, 4 and 8 units, the two smallest made of four and two units in series. One LSB is a quarter of a unit, 0.62 uA at 27 C. The always-on units have their sources on ground like the diode and the target sinks. Only the bit units sit on source switches, which drop about 3 mV with their gates at vlogic.

Each stage has its own target path in bias_ref: a sink of 51 units, a PMOS master of 38 fingers and a vt mirror of 60 fingers, the same fingers of 8 um by 2 um as the DAC master and its sense mirror, and a PMOS gate load equal in gate area to the DAC's 4x vb mirror. The search therefore sets the DAC current to the target sink through two identical mirror pairs, whose ratio drops out, and tgate sits within 2 mV of the DAC master node at every corner, so the sinks of both paths see the same drain voltage. The replica is four times the DAC current. The 51st unit makes up for the diode's higher drain voltage (vgn, 0.84 to 0.98 V, against 0.47 to 0.73 V at the sinks) and for the lower drain voltage of the vb mirror, which together take about 2% from 50 times iptat.

The search strobes the comparators four clock cycles after each trial code (80 ns), since cal_sar sets the trial code at the latch edge and raises cmp_clk four edges later.

``benches/bias_dc.sp`` sweeps the same code on the three DACs of the analog top, with the RF path and its replicas as load, and prints the crossing code, the replica error at the code the search keeps, the terms of that error and the least saturation margin of every current source of the DAC over the codes at which it is on. ``benches/bias_settle.sp`` switches iptat on, then steps all three codes by 16 LSB (18, 34, 50, 34) with the comparators strobed 80 ns after each step, and prints the residue of vs - vt at the strobe against its final value, in LSB of that step, on the two steps that end next to the crossing. A step that ends far from the crossing also carries the vgn kick as a gain error of about 1% of vs - vt, which can't turn a decision. It also prints the kickback, the largest change of vs - vt within 2 ns of a strobe with the code settled near the crossing, before the latch regenerates. The figures below are from the schematic.

.. list-table:: ``bias_dc`` and ``bias_settle`` at every corner
   :header-rows: 1

   * - Corner
     - Crossing code
     - Replica error at the kept code
     - Least margin, DAC sinks / mirrors / target path
     - Residue at the strobe (80 ns)
     - Residue at 60 ns
     - Kickback
   * - tt
     - 34.30
     - +0.73%
     - 290 / 156 / 346 mV
     - 0.12 LSB
     - 0.45 LSB
     - 0.05 LSB (73 uV)
   * - slow_cold
     - 34.32
     - -0.59%
     - 202 / 86 / 245 mV
     - 0.12 LSB
     - 0.46 LSB
     - 0.05 LSB (48 uV)
   * - slow_hot
     - 34.63
     - +0.04%
     - 100 / 60 / 173 mV
     - 0.20 LSB
     - 0.72 LSB
     - 0.01 LSB (26 uV)
   * - fast_cold
     - 34.12
     - +1.23%
     - 468 / 174 / 511 mV
     - 0.10 LSB
     - 0.38 LSB
     - 0.11 LSB (83 uV)
   * - crossed_slow_hot
     - 34.63
     - +0.17%
     - 100 / 94 / 173 mV
     - 0.14 LSB
     - 0.48 LSB
     - 0.02 LSB (32 uV)
   * - crossed_fast_cold
     - 34.12
     - +1.20%
     - 468 / 162 / 511 mV
     - 0.12 LSB
     - 0.47 LSB
     - 0.08 LSB (77 uV)
   * - fast_hot_low (ff, 105 C, 1.425 V)
     - 34.45
     - +0.62%
     - 222 / 68 / 293 mV
     - 0.14 LSB
     - 0.49 LSB
     - 0.03 LSB (48 uV)
   * - slow_hot_high (ss, 105 C, 1.575 V)
     - 34.65
     - +1.13%
     - 249 / 239 / 322 mV
     - 0.19 LSB
     - 0.70 LSB
     - 0.01 LSB (26 uV)

vgn settles to 0.1% within 1.09 to 1.25 us of iptat at every corner, inside the 2 us by which iptat must lead enable. The residue meets a quarter LSB at the strobe at every corner, and would miss it 20 ns earlier.

The replica error at the kept code is the product of five terms, which ``bias_dc`` prints: the target sink against 12.5 times iptat (+0.1 to +1.6%, the diode's drain voltage less the 51st unit), the sense mirror against the vt mirror (below 0.002%), the search, which keeps the code below the crossing (-0.06 to -0.31%), the vb mirror at its lower drain voltage (-0.14 to -0.65%) and the base currents (+0.03 to +0.38%).

Frozen codes over temperature
-----------------------------

With one unit everywhere the crossing code moves by 0.31 LSB from slow_cold to slow_hot, against 9 LSB (28 to 37) before, and the DAC and the target both keep their ratio to iptat within 0.5% over the range. The ``hold`` bench calibrates the whole circuit at one end of the range, ties the codes, and runs the replica operating point and the S-parameter pass at the other end, at the same process and supply. Its rows run on the slow_cold and fast_cold corners with the temperature set to -40 and to 105 C, so each process is calibrated cold and run hot, and calibrated hot and run cold. ngspice keeps the last ``.temp`` line and ignores ``.options temp`` against it, so the bench puts a second ``.temp`` after the corner's header and checks in each log that every analysis ran at the far temperature.

.. list-table:: ``hold``, whole circuit on the schematic, codes frozen at the far temperature
   :header-rows: 1

   * - Process and supply
     - Calibrated at
     - Codes found
     - Error at calibration
     - Run at
     - Replica error
     - S21, 24 to 40 GHz, lowest
     - S21 at 32 GHz
   * - ss, 1.425 V (``slow_cold``)
     - -40 C
     - 34, 34, 34
     - 0.41%
     - 105 C
     - 0.06%
     - 18.09 dB
     - 23.79 dB
   * - ss, 1.425 V (``slow_cold``)
     - 105 C
     - 34, 34, 34
     - 0.22%
     - -40 C
     - 0.57%
     - 18.87 dB
     - 25.52 dB
   * - ff, 1.575 V (``fast_cold``)
     - -40 C
     - 34, 34, 34
     - 1.41%
     - 105 C
     - 1.65%
     - 18.59 dB
     - 25.02 dB
   * - ff, 1.575 V (``fast_cold``)
     - 105 C
     - 34, 34, 34
     - 1.81%
     - -40 C
     - 1.24%
     - 19.07 dB
     - 25.99 dB

The search finds the same codes at both ends of the range at either process, so no drift is left on the whole circuit at the resolution of one LSB. Against 25.39 dB at 32 GHz at tt (``rf`` at tt), the frozen parts spread by 1.60 dB, within the 2 dB of the goal ``hold_gain_32g_spread_db``. Fast and hot at 1.575 V the RF devices carry 6.3% more than eight times their replicas, a point no locked corner reaches.

Replica loop stability
----------------------

Each replica loop runs from the trim node vb through the follower pair to the base line, through the replica base resistor RBR (8 Rb) into the replica, and back into vb from the cascode collector. The loop closes inside hbt_core, so ``benches/loop.sp`` breaks it without changing the cell. A copy of RBR, held by two unity-gain sources at the voltages of RBR's ends, gives RBR's end currents exactly, resistive and capacitive, and two current-controlled sources take those currents back out of RBR's ends. The loop then runs through a second copy of RBR with a Tian probe (a series voltage and a shunt current injection, combined) on its replica side, so every impedance around the loop is kept. At each code the bench checks in the operating point that the whole replica base current passes the probe (within 1%, found within 1e-7%), and gives no phase margin otherwise, so both copies must follow RBR's size in hbt_core. It runs codes 0, 32 and 63 on all three stages and prints the lowest phase margin. Stage 1 has about 2 degrees more than stages 2 and 3, whose replica emitter resistors differ.

.. list-table:: ``loop``, lowest phase margin of the three stages and its crossover, schematic
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
   * - tt
     - 71.5 deg, 83 MHz
     - 70.8 deg, 88 MHz
     - 70.4 deg, 92 MHz
   * - slow_cold
     - 72.0 deg, 72 MHz
     - 71.5 deg, 76 MHz
     - 71.3 deg, 79 MHz
   * - slow_hot
     - 75.0 deg, 43 MHz
     - 75.6 deg, 42 MHz
     - 77.8 deg, 38 MHz
   * - fast_cold
     - 68.7 deg, 127 MHz
     - 67.1 deg, 140 MHz
     - 65.8 deg, 150 MHz
   * - crossed_slow_hot
     - 74.1 deg, 57 MHz
     - 74.4 deg, 57 MHz
     - 75.3 deg, 55 MHz
   * - crossed_fast_cold
     - 68.5 deg, 106 MHz
     - 66.8 deg, 116 MHz
     - 65.5 deg, 124 MHz

A probe between the cascode collector and vb, tried on a copy of the netlist with the collectors on ports of their own, gave margins within 0.3 degrees of these at tt and fast_cold (70.2 and 65.6 degrees). The bench reaches the nets base1 to base3 and repb1 to repb3 inside hbt_core by name, which the extracted core must keep as labels.

Comparator offset at the crossings
----------------------------------

``benches/strongarm_offset.sp`` was run with the kit's mismatch models over seeds 101 to 108 at the corners that the earlier runs left out (``make blocks BLOCKS=strongarm_offset MISMATCH=_mismatch``). The offsets are read on a ramp with 0.2 mV steps, and the decision time is at 10 mV of overdrive.

.. list-table:: ``strongarm_offset``, seeds 101 to 108, schematic
   :header-rows: 1

   * - Corner
     - Input common mode
     - Offset mean
     - Offset sigma
     - Largest offset
     - Decision time
   * - crossed_slow_hot
     - 0.45 V
     - 0.43 mV
     - 0.55 mV
     - 1.6 mV (seed 106)
     - 4.9 to 5.0 ns
   * - crossed_fast_cold
     - 0.20 V
     - 0.33 mV
     - 0.45 mV
     - 1.2 mV (seed 106)
     - 2.15 to 2.20 ns
   * - fast_hot_low
     - 0.45 V
     - 0.45 mV
     - 0.72 mV
     - 2.0 mV (seed 106)
     - 3.6 ns

The largest offset, 2.0 mV at fast_hot_low, is about 0.9 LSB at the 0.45 V that vs and vt sit at there.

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

Sense ratio correction with the wrong sign
   The architecture (section Blocks) raised the sense copy above 1.6 times the DAC current to make up for base currents and for the half LSB of the search. The loop forces the sense copy to the target, so a higher sense ratio makes the DAC settle lower, which adds to both errors instead of cancelling them. The sense mirror was sized for 1.6 x (1 - 0.0106 - 0.0025) = 1.578 instead. ``benches/bias_dc.sp`` at tt gives a sense ratio of 1.5786 and a vb ratio of 4.0008, and the whole-circuit calibration at tt ends with the replicas 0.05% below their target, which is the expected sign for a search that stops at or below the crossing.

DAC kicks on vgn
   Switching a DAC bit moved vgn by 3 to 8 mV, and the 10 uA diode took about 300 ns to restore it, longer than a bit. Small cap_cmim capacitors from each bit's gate line to vgn, scaled with the bit weight, cancel most of the charge. The per-bit settling is given in the section on the bias chain.

Frozen codes drifting with temperature
   At the same process and supply the search found code 28 at -40 C and 37 at 105 C, and code 28 frozen and warmed to 105 C left the replicas 6.8% low. The DAC units (1 um by 3.675 um) and the diode and target sink (7 um long) have different threshold and mobility terms, and every DAC unit sat on a source switch of 3.7 mV (the always-on segment) to 6.6 mV (the bits at vlogic) at slow_hot, which took 2 to 4% off the DAC with a temperature term of its own. The diode and the target sink were built from DAC units and the target master was given the DAC master's current density, so that both sinks see the same drain voltage, which cut the drift to 2.4 LSB. The rest went when the always-on units were moved off their switch onto ground. The crossing now moves by 0.3 LSB over the range.

Bit stack out of saturation at slow_hot
   The four-unit stack of bit 0 had -17 mV of saturation margin at code 63 at slow_hot. The units ran at a gm/Id near 4, so they needed about 0.45 V of drain voltage on a master node at 0.52 V. Doubling the unit width lowered that by about 110 mV, and the least margin of any DAC sink is now 100 mV (slow_hot and crossed_slow_hot).

Wider source switches slowed the vgn recovery
   Source switches 12 times wider, meant to drop under 1 mV, left a vgn kick of about 30 mV at slow_hot and a residue of 1.75 LSB 60 ns after the step, because a switched-off bit's source node then charged slowly from the units' own current while the compensation capacitor had kicked at once. The always-on units no longer need a switch, so the bit switches went back to twice their first width (about 3 mV, on at most 16 of 58 units) and the compensation capacitors to 2.2 fF units (m of 6, 3, 2, 3, 6 and 12).

Comparator kickback through the shared target mirror
   vt hung on a 720 um mirror and vs on a 479 um one, and the three vt copies shared one master node, where the three comparators' kicks added. With the vt mirrors already cut to the sense mirror's size, the common-mode kick of about 58 mV at fast_cold still left 1.2 mV of differential error within 5 ns of the strobe with all three comparators strobed, and 0.56 mV with one. The target path is now repeated for each stage with the DAC's own master, sense and vb-mirror gate area, and the differential error before the latch regenerates is at most 83 uV (0.11 LSB, fast_cold).

Replica error at slow_hot outside the loop
   The first cut ended 2.76% low at slow_hot with the search less than one LSB below its target. ``bias_dc`` with the first-cut core put the base currents of the replica and the RF device, which left vb outside the loop, at -1.1% (tt), -1.0% (slow_cold), -3.1% (slow_hot) and -0.3% (fast_cold), against a sense ratio trimmed for +1.4% at tt. The RF path's follower pair now feeds the base line from vcc, so the base term is +0.03 to +0.38% at every corner, and the repeated target path took the place of the sense ratio trim. The whole-circuit calibration at slow_hot now ends 0.22% from its target.

Settling residue read against a far final value
   The first settling bench stepped the code from 32 to 48 and back, where vs - vt ended 16 LSB from zero. vgn kicks move vs and vt together by about 1% of their value, so the residue read 0.25 LSB at slow_hot although no decision could turn. The steps now end next to the crossing, at code 34, and the far step is printed on its own (at most 0.26 LSB).

Loop closed inside the core
   The replica loop closes on the net that joins the cascode collector to vb inside hbt_core, where no probe can be put from a bench. The loop bench now cancels the replica base resistor with an exact copy and runs the loop through a second copy with the probe (see the section on loop stability).

Frozen operating point floating at rf_out
   The first ``hold_op.sp`` left rf_in and rf_out open, as frozen_circuit.spice does not terminate them. rf_out then has no DC path past the output capacitor, and the operating point at -40 C ended in a singular matrix and a failed source stepping, while at 105 C gmin had hidden it. Both ports now carry the 50 ohm of the frozen passes.

Open points
-----------

Supply start-up
   The calibration pass starts from the operating point, so the ramp of vcc and vlogic is not simulated on the whole circuit (see the failure above).

Pad capacitance
   The shunt branch of match_in is tuned with an assumed 20 fF pad at rf_in. It must be replaced by the pad's extracted value once the pad is drawn.
