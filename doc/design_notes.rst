Design notes
============

These notes keep each failure met while the circuit was built, its cause and its fix, and the block measurements that the review asked for. Every figure names the deck and corner that made it, and says whether it comes from the schematic or the extracted core.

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

Every network keeps the dual resonance. The branch frequencies below are those of the uncoupled branches. A series branch is the series winding with its signal lead and the block capacitor in series with 79 fF of next base (74 fF measured at the CE base at 25 GHz at tt, and 5 fF of wire). A shunt branch is the shunt winding with 19 fF of CB collector (measured at 38 GHz), 5 fF of wire and the end capacitances of both windings at the collector, or for match_in with the 20 fF pad and both windings' ends at rf_in. Each window is 23 to 27 GHz for a series branch and 35 to 41 GHz for a shunt branch. The values are those of the retune for the feeds and leads (section Feeds, leads and the retune), whose search held every branch inside its window.

.. list-table::
   :header-rows: 1

   * - Network
     - Series branch
     - Shunt branch
     - Coupling
   * - match_in (L1 532.3 pH, L2 411.7 pH, 19.9 pF block of four 57.55 um squares)
     - 27.0 GHz
     - 35.0 GHz
     - -0.339 (series winding reversed)
   * - interstage, stage 1 to 2 (Lp 378.6 pH, Ls 410.0 pH, 13.5 pF block of two 67.15 um squares)
     - 27.0 GHz
     - 41.0 GHz
     - 0.649
   * - interstage2, stage 2 to 3 (Lp 478.2 pH, Ls 422.0 pH, 5.68 pF block)
     - 26.7 GHz
     - 35.5 GHz
     - 0.618

The cap_cmim squares are at most 75 um on a side, the kit's largest MIM area of 5625 um2, so the larger blocks are repeated squares. The two interstages differ, so each is its own cell. Their tanks and the output coil are loaded by rppd and rsil in series across the coil, and stages 2 and 3 have shunt feedback from the cascode collector to the CE base through rsil, rppd and a 0.6 pF block. The emitter coils of stages 2 and 3 each have rppd across them. The resistances below are at tt and 27 C, from an operating point of the kit's resistor models.

.. list-table::
   :header-rows: 1

   * - Element
     - Stage 1
     - Stage 2
     - Stage 3
   * - emitter coil, drawn
     - 81.0 pH
     - 322.9 pH
     - 132.7 pH
   * - emitter path, lead and coil return (section Floorplan)
     - 53 pH, 0.64 ohm
     - 53 pH, 0.64 ohm
     - 53 pH, 0.64 ohm
   * - rppd across the emitter coil
     -
     - 31.5 ohm
     - 32.4 ohm
   * - shunt feedback, rsil and rppd
     -
     - 252 and 492 ohm
     - 526 and 789 ohm
   * - load of the following tank, rppd and rsil
     - 442 and 329 ohm
     - 551 and 579 ohm
     - 97 and 79 ohm (output coil, 272.5 pH, 2.43 pF block)
   * - replica emitter rsil, 5 um wide
     - 3.04 ohm
     - 6.90 ohm
     - 3.86 ohm
   * - cascode-base damping rsil (section Cascode-base damping)
     - 2.0 ohm
     - 13.0 ohm
     - 13.0 ohm

The input transformer's series winding is connected in the reverse sense. A sweep of the source impedance at the stage 1 base at slow_hot put the noise optimum near 80 + j45 ohm at 40 GHz, while the network with aiding coupling presented only 30 to 45 ohm. The series branch can't be made smaller, because the 23 to 27 GHz window and the input capacitance of Q1 fix it near 450 pH, so the coupling was turned round instead. That raised the resistance seen by Q1 and broadened the input match. With ``benches/lna_ac.sp`` at slow_hot the noise figure fell from 6.59 to 4.77 dB and S11 from -6.37 to -9.0 dB. These figures are from the first cut of the networks.

Gain spread and tank loading
----------------------------

With PTAT bias the transconductance holds, but fT does not, and with the first cut, whose tanks were loaded by rppd alone, the gain at 32 GHz fell 3.6 dB at ``crossed_slow_hot`` and rose 2.6 dB at ``crossed_fast_cold``. The rppd corner (±10%) has almost no temperature coefficient, so it helped only where the resistor and HBT corners are paired.

The spread was split by running lna_ac with one corner term moved at a time (resistors, capacitors, HBTs, MOS, temperature, supply), from headers written outside the repository, which showed the corners to be close to additive. Capacitor, MOS and supply terms are below 0.05 dB. If the resistor term is ±a, the HBT term ±h, and temperature moves the gain by t at 105 C and by -c at -40 C, the five corners are a - h - c (slow_cold), a - h + t (slow_hot), -a + h - c (fast_cold), -a - h + t (crossed_slow_hot) and a + h - c (crossed_fast_cold). The spread is smallest, at about h, with no resistor term, with t equal to h and with no change of gain at -40 C. The circuit is tuned towards that point in three ways:

- rsil rises by about 24% at 105 C and falls by about 21% at -40 C (3100 ppm/K), so the rsil share of the tank loading and of the feedback sets t and c.
- Shunt feedback on stages 2 and 3 lowers h.
- rppd across the emitter coils of stages 2 and 3 gives a term of the opposite sign to the tank loading, because a low-resistance corner lowers their degeneration. That cancels part of a.

The element values were chosen by a numerical search over lna_ac at the six sign-off corners with the series and shunt branches held in their windows. With the circuit of that search, before the package model, lna_ac with one term moved at a time from tt gives -1.36 dB for low-resistance passives and +1.10 dB for high-resistance ones, -1.30 dB for slow HBTs and +1.07 dB for fast ones, +1.09 dB at 105 C and -1.40 dB at -40 C.

On the schematic with 5 fF of estimated wiring on every b and c, that circuit spread by 1.94 dB in lna_ac and by 1.97 dB in the rf bench (``fast_cold``). The first whole sign-off run on the extracted core gave 2.17 dB, with S21 at 32 GHz of 22.95 dB at tt and 20.78 dB at ``fast_cold``, so the goal was missed. A study at tt on lna_ac with the extracted core, each resistor group made 10% lower in turn, gave -0.31 dB for the first interstage load, -0.14 dB for the second, -0.17 dB for the output load, -0.46 dB for the feedback of stage 2 and -0.10 dB for that of stage 3, against +0.22 dB for the rppd across the emitter coils. The resistor term is about 1 dB per 10% of every resistor at once, and the emitter rppd cancels too little of it. Making those rppd 1.5 times wider raised the gain at every corner by about 1.3 dB but left ``fast_cold`` at -2.13 dB, so it was not kept.

Moving a fifth of the resistance of every load and feedback branch from rsil to rppd, at equal resistance at tt, lowers the cold term more than the hot one, and it became the fix. Moving 30% took ``fast_cold`` to -1.58 dB but ``crossed_slow_hot`` to -1.83 dB, and 20% balances the two. ``make blocks BLOCKS=lna_ac`` with the extracted core in place of the schematic (``signoff extract``) and the replicas fed their PTAT targets then gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min, 24 to 40 GHz
     - S21 at 32 GHz
     - Against tt
     - Peak S21
     - NF max
     - S11 max
     - K min
     - \|delta\| max
     - RF to replica
     - Replica cascode VCE
   * - tt
     - 18.44 dB
     - 22.77 dB
     -
     - 23.32 dB
     - 3.47 dB
     - -9.56 dB
     - 170
     - 0.915
     - 1.013
     - 0.580 V
   * - slow_cold
     - 17.69 dB
     - 21.81 dB
     - -0.96 dB
     - 22.15 dB
     - 3.28 dB
     - -8.69 dB
     - 186
     - 0.909
     - 1.000
     - 0.656 V
   * - slow_hot
     - 18.93 dB
     - 23.27 dB
     - +0.50 dB
     - 23.39 dB
     - 5.02 dB
     - -8.27 dB
     - 118
     - 0.908
     - 1.013
     - 0.566 V
   * - fast_cold
     - 17.40 dB
     - 20.98 dB
     - -1.79 dB
     - 21.84 dB
     - 2.50 dB
     - -10.59 dB
     - 282
     - 0.922
     - 1.018
     - 0.667 V
   * - crossed_slow_hot
     - 17.23 dB
     - 21.01 dB
     - -1.75 dB
     - 21.11 dB
     - 5.31 dB
     - -8.39 dB
     - 157
     - 0.919
     - 1.008
     - 0.532 V
   * - crossed_fast_cold
     - 19.21 dB
     - 23.66 dB
     - +0.89 dB
     - 24.73 dB
     - 2.27 dB
     - -10.35 dB
     - 200
     - 0.912
     - 1.021
     - 0.683 V
   * - fast_hot_low (block corner only)
     - 19.08 dB
     - 23.54 dB
     - +0.77 dB
     - 24.27 dB
     - 3.73 dB
     - -10.22 dB
     - 155
     - 0.922
     - 1.030
     - 0.662 V
   * - slow_hot at 1.575 V (block corner only)
     - 18.96 dB
     - 23.45 dB
     - +0.68 dB
     - 23.61 dB
     - 4.91 dB
     - -8.63 dB
     - 119
     - 0.908
     - 1.018
     - 0.487 V

The gain at 32 GHz at tt is about 2.4 dB lower than with the first cut. This table is the first drawn core, with the ground as node 0. The section Package and ground model gives the retune for the package model and the redrawn core, and the sign-off figures after calibration are in the README.

Replica bias loop
-----------------

Each bias DAC drives the collector of the replica cascode (QRC, port vb). That node carries the 7.2 pF capacitor, which sets the dominant pole of the loop. An npn13G2 follower (QF, 8 kohm of rppd at its emitter) and a sg13_lv_pmos follower (MP, pulled up by 10 kohm of rppd) shift it down by one VBE and up by one VSG onto the base line, which feeds the RF device through Rb and the replica through 8 Rb and carries 0.3 pF. The replica cascode base is held one VSG above the base line by a sg13_hv_pmos follower (MF, 14 kohm of rppd from vcc). The trim node thus sits 0.2 to 0.4 V above the base line, so the replica and its cascode share a VBE plus that shift instead of a single VBE.

The low-threshold PMOS is used because an sg13_hv device, with a VSG close to the follower's VBE, left almost no shift. Its terminals stay within 1 V of each other. The loop's stability is shown by ``benches/loop.sp`` (section on replica loop stability). The DAC output device keeps at least 67 mV of saturation margin at code 63 at every corner, the lowest at slow_hot.

Supply and emitter path
-----------------------

The supply reaches vcc and vlogic through 0.5 nH and 0.2 ohm in every bench (``benches/package.spice``). Each stage cell carries 9.6 pF of cap_cmim from vcc to its decoupling return behind 11 ohm of rppd, which damps the wire resonance. The cold end of each feed coil is held at its network's ground by 10 pF behind 1 ohm and fed from its stage's vcc pad through 3 ohm and a lead (section Feeds). With the first drawn core, whose vcc was one node, the supply impedance seen from the chip peaked at 3.3 ohm near 1.2 GHz at tt, close to the characteristic impedance of the wire and the decoupling, so the resonance was damped. That impedance was not measured again on the stage cells.

The extraction leaves out the path from each RF emitter to its coil, the inductance of every strap and return, the ground plane, the vcc bus and every lead outside the stage cells. Their estimates in lna_rf follow the drawing and the floorplan, as the sections on the drawn core and the floorplan describe.

Package and ground model
------------------------

ngspice takes a node named gnd as node 0, even a subcircuit's port, so while the IP's ground was called gnd no bench could put an impedance between it and the ports' ground. The ground port is now vss in every cell and level, and node 0 appears only in benches. Every bench reaches the IP through ``benches/package.spice``: two flip-chip bumps of 20 pH and 0.02 ohm on each of vss_in, vss1, vss2, vss3 and vss_out, one on vss under the bias blocks, and a wire of 0.5 nH and 0.2 ohm from each supply source to its pin. Each RF port of a bench is referenced at the ground pins beside it, and each network returns to the plane where it sits (match_in on vss_in, the interstages on the stage that drives them, match_out on vss_out). Inside the RF level the stage grounds are joined by the plane estimates of the section Wiring outside the extraction.

Stability is judged over the parasitics by the rf bench's sweep (section Stability over the parasitics). Its pass with every inductance of the package and of the RF level's estimates doubled (``alterparam package_scale=2``) also gives ground_margin_k_min and ground_margin_delta_max from 1 to 60 GHz, which the own rows ground_margin_k (at least 1) and ground_margin_delta (at most 1) judge at every corner. Before the sweep those rows doubled the bumps, supply wires, plane, returns and vcc bus only, in a pass of their own.

The calibration pass of the cal, rf, hold and p1db benches starts with the supplies and iptat settled from the operating point. Its reset now ends at 0.1 us and enable rises at 0.3 us, ten clock cycles later, where the pass used to wait 2 us more; the search's own wait of 64 cycles covers the settling from the reset code. The start-up cases of ``make startup`` keep their own times.

Failures and fixes with the package model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gain lost to the package
   With the package model and the first plane estimates, lna_ac on the schematic gave about 2.2 dB less at 32 GHz at its lowest corner (18.9 dB against 21.1 dB). The bumps and the plane add inductance in series with every emitter and return, which lowers each stage's gain. The networks were retuned (next failure).

Retune at high Q unstable at slow_hot
   A first retune that took resistance out of the tank loads to win the gain back gave K 0.965 at slow_hot in lna_ac with the RC-extracted stages. With the vcc wiring of the RF level set to zero the same circuit gave K 1.55, so the loss came from the vcc bus and the supply wire, which couple the stages where the tanks carry little loss. The final retune keeps the loading: a numerical search over lna_ac at the six sign-off corners with the extracted stages moved the share of rsil and rppd in each load and feedback branch, the width of the emitter rppd and the coils of match_in (the values in the section RF path).

Noise figure up on the redrawn stages
   The redrawn stages raised the highest noise figure in lna_ac by about 0.4 dB. With every extracted resistor of the stages removed it was still 5.84 dB, so the rise comes from the capacitance of the wider straps and not from their resistance. The sign-off run on commit 3fd3101 gives 5.68 dB at its worst corner (crossed_slow_hot), within the limit of 6 dB.

Bias chain
----------

The diode of bias_ref, the target sinks and every current source of the trim DACs are one sg13_hv NMOS unit of 2 um by 3.675 um, repeated. The diode is four units that carry iptat, so a unit carries iptat/4 (2.5 uA at 27 C) at every corner and temperature. A DAC has 42 units plus two in series (170 LSB) that are always on, and bits of 1/4, 1/2, 1, 2, 4 and 8 units, the two smallest made of four and two units in series. One LSB is a quarter of a unit, 0.62 uA at 27 C. The always-on units have their sources on ground like the diode and the target sinks. Only the bit units sit on source switches, which drop about 3 mV with their gates at vlogic.

Each stage has its own target path in bias_ref: a sink of 51 units, a PMOS master of 38 fingers and a vt mirror of 60 fingers, the same fingers of 8 um by 2 um as the DAC master and its sense mirror, and a PMOS gate load equal in gate area to the DAC's 4x vb mirror. The search therefore sets the DAC current to the target sink through two identical mirror pairs, whose ratio drops out, and tgate sits within 2 mV of the DAC master node at every corner, so the sinks of both paths see the same drain voltage. The replica is four times the DAC current. The 51st unit makes up for the diode's higher drain voltage (vgn, 0.84 to 0.98 V, against 0.47 to 0.73 V at the sinks) and for the lower drain voltage of the vb mirror, which together take about 2% from 50 times iptat.

The search strobes the comparators four clock cycles after each trial code (80 ns), since cal_sar sets the trial code at the latch edge and raises cmp_clk four edges later.

``benches/bias_dc.sp`` sweeps the same code on the three DACs of the analog top, with the RF path and its replicas as load, and prints the crossing code, the replica error at the code the search keeps, the terms of that error and the least saturation margin of every current source of the DAC over the codes at which it is on. ``benches/bias_settle.sp`` switches iptat on, then steps all three codes by 16 LSB (18, 34, 50, 34) with the comparators strobed 80 ns after each step, and prints the residue of vs - vt at the strobe against its final value, in LSB of that step, on the two steps that end next to the crossing. A step that ends far from the crossing also carries the vgn kick as a gain error of about 1% of vs - vt, which can't turn a decision. It also prints the kickback, the largest change of vs - vt within 2 ns of a strobe with the code settled near the crossing, before the latch regenerates. The figures below are from the schematic, with the final circuit (``make blocks BLOCKS="bias_dc bias_settle"`` at each corner).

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
     - 202 / 87 / 245 mV
     - 0.12 LSB
     - 0.46 LSB
     - 0.05 LSB (48 uV)
   * - slow_hot
     - 34.63
     - +0.04%
     - 100 / 62 / 173 mV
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
     - 100 / 96 / 173 mV
     - 0.14 LSB
     - 0.48 LSB
     - 0.02 LSB (32 uV)
   * - crossed_fast_cold
     - 34.12
     - +1.20%
     - 468 / 163 / 511 mV
     - 0.12 LSB
     - 0.47 LSB
     - 0.08 LSB (77 uV)
   * - fast_hot_low (ff, 105 C, 1.425 V)
     - 34.45
     - +0.62%
     - 222 / 69 / 293 mV
     - 0.14 LSB
     - 0.49 LSB
     - 0.03 LSB (48 uV)
   * - slow_hot_high (ss, 105 C, 1.575 V)
     - 34.65
     - +1.13%
     - 249 / 241 / 322 mV
     - 0.19 LSB
     - 0.70 LSB
     - 0.01 LSB (26 uV)

vgn settles to 0.1% within 1.09 to 1.25 us of iptat at every corner, inside the 2 us by which iptat must lead enable. The residue meets a quarter LSB at the strobe at every corner, and would miss it 20 ns earlier.

The replica error at the kept code is the product of five terms, which ``bias_dc`` prints: the target sink against 12.5 times iptat (+0.1 to +1.6%, the diode's drain voltage less the 51st unit), the sense mirror against the vt mirror (below 0.002%), the search, which keeps the code below the crossing (-0.06 to -0.31%), the vb mirror at its lower drain voltage (-0.14 to -0.65%) and the base currents (+0.03 to +0.38%).

Frozen codes over temperature
-----------------------------

With one unit everywhere the crossing code moves by 0.31 LSB from slow_cold to slow_hot, against 9 LSB (28 to 37) before, and the DAC and the target both keep their ratio to iptat within 0.5% over the range. The ``hold`` bench calibrates the whole circuit at one end of the range, ties the codes, and runs the replica operating point and the S-parameter pass at the other end, at the same process and supply. Its rows run on the slow_cold and fast_cold corners with the temperature set to -40 and to 105 C, so each process is calibrated cold and run hot, and calibrated hot and run cold. ngspice keeps the last ``.temp`` line and ignores ``.options temp`` against it, so the bench puts a second ``.temp`` after the corner's header and checks in each log that every analysis ran at the far temperature.

.. list-table:: ``hold`` in the whole sign-off run on commit 25d0900, extracted core, codes frozen at the far temperature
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
     - 0.43%
     - 105 C
     - 0.03%
     - 18.89 dB
     - 23.30 dB
   * - ss, 1.425 V (``slow_cold``)
     - 105 C
     - 34, 34, 34
     - 0.18%
     - -40 C
     - 0.60%
     - 17.62 dB
     - 21.77 dB
   * - ff, 1.575 V (``fast_cold``)
     - -40 C
     - 34, 34, 34
     - 1.40%
     - 105 C
     - 1.63%
     - 19.16 dB
     - 23.63 dB
   * - ff, 1.575 V (``fast_cold``)
     - 105 C
     - 34, 34, 34
     - 1.79%
     - -40 C
     - 1.22%
     - 17.43 dB
     - 21.01 dB

The search finds the same codes at both ends of the range at either process, so no drift is left on the whole circuit at the resolution of one LSB. Against 22.79 dB at 32 GHz at tt (``rf`` at tt), the frozen parts spread by 1.79 dB, within the 2 dB of the goal ``hold_gain_32g_spread_db``. Calibrated cold and run at 105 C at 1.575 V (ff), the RF devices carry 4.5% more than eight times their replicas, a point that no locked corner reaches and that stays inside the 5% of the RF-to-replica budget.

Replica loop stability
----------------------

Each replica loop runs from the trim node vb through the follower pair to the base line, through the replica base resistor RBR (8 Rb) into the replica, and back into vb from the cascode collector. The loop closes inside the stage cell, so ``benches/loop.sp`` breaks it without changing the cell. A copy of RBR, held by two unity-gain sources at the voltages of RBR's ends, gives RBR's end currents exactly, resistive and capacitive, and two current-controlled sources take those currents back out of RBR's ends. The loop then runs through a second copy of RBR with a Tian probe (a series voltage and a shunt current injection, combined) on its replica side, so every impedance around the loop is kept. At each code the bench checks in the operating point that the whole replica base current passes the probe (within 1%, found within 1e-7%), and gives no phase margin otherwise, so both copies must follow RBR's size in hbt_stage. It runs codes 0, 32 and 63 on all three stages and prints the lowest phase margin. Stage 1 has about 2 degrees more than stages 2 and 3, whose replica emitter resistors differ.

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

The table above is from the schematic of hbt_core before its final emitter resistors. In the whole sign-off run on commit 98c105e, with the extracted stage cells and the package model, the lowest margin over the codes and stages is 73.7 degrees at tt, 74.3 at slow_cold, 78.6 at slow_hot, 68.9 at fast_cold, 77.8 at crossed_slow_hot and 68.1 at crossed_fast_cold (65.2 at worst on commit 3fd3101, before the replica emitter resistors changed).

A probe between the cascode collector and vb, tried on a copy of the netlist with the collectors on ports of their own, gave margins within 0.3 degrees of these at tt and fast_cold (70.2 and 65.6 degrees). That probe was not repeated on the stage cells. The bench reaches the nets base and repb inside each stage cell by name, which the extracted cells must keep as labels.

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

Fast and hot at low supply
--------------------------

Every block bench was run once at ``fast_hot_low`` (ff with bcs passives, 1.425 V, 1.08 V, 105 C), a crossing that no sign-off corner covers. lna_ac, bias_dc and bias_settle are in the tables above, and the comparator offset in its own section. ``benches/cascode_ac.sp`` gives an fT of 195 GHz and 94 mS of \|Y21\| at 32 GHz with 0.48 V across the CE device, between its tt and fast_cold figures. ``benches/cosim_smoke.sp`` raises done 97 cycles after its restart. No block stopped working there.

Start-up on transistors
-----------------------

``make startup CORNER=...`` runs the calibration pass of the cal bench three times on the whole circuit, outside CI. Every block is transistors from its schematic (the stage cells included, not their extraction), and cal_sar runs in Icarus through d_cosim. The three cases share ``benches/cal_circuit.spice`` with the cal bench and differ only in their start-up parameters.

.. list-table:: Start-up cases (``benches/startup.py``)
   :header-rows: 1

   * - Case
     - Supplies
     - iptat
     - rst_n released
     - enable
   * - iptat_lead
     - settled from the operating point
     - off in the operating point, on at 0.5 us with a 50 ns edge
     - 0.5 us
     - 2.5 us
   * - enable_with_iptat
     - settled from the operating point
     - off in the operating point, on at 2.5 us with a 50 ns edge
     - 0.5 us
     - 2.5 us
   * - supply_ramp
     - vcc and vlogic rising from zero with a 1 us time constant
     - rising from zero over the first 5 us
     - 6 us
     - 8 us

The second case is the enable 2 us early against iptat, which the architecture forbids. It was expected to fail and did not.

.. list-table:: ``make startup`` on the circuit of commit 3fd3101, schematic with the package model, worst stage
   :header-rows: 1

   * - Corner
     - iptat_lead
     - enable_with_iptat
     - supply_ramp
   * - tt
     - 97 cycles, codes 34 34 34, replica error 0.88%
     - 97 cycles, codes 34 34 34, 0.88%
     - 97 cycles, codes 34 34 34, 0.88%
   * - slow_cold
     - 97 cycles, codes 34 34 34, 0.45%
     - 97 cycles, codes 34 34 34, 0.45%
     - 97 cycles, codes 34 34 34, 0.43%
   * - slow_hot
     - 97 cycles, codes 34 34 34, 0.18%
     - 97 cycles, codes 34 34 34, 0.18%
     - 97 cycles, codes 34 34 34, 0.18%
   * - fast_cold
     - 97 cycles, codes 34 34 34, 1.38%
     - 97 cycles, codes 34 34 34, 1.38%
     - 97 cycles, codes 34 34 34, 1.40%

On the circuit of commit 98c105e, with the feeds, leads and cascode-base damping, the three cases were run again at tt only (``make startup CORNER=tt``). Each ended at codes 34 34 34 after 97 cycles with a replica error of 0.88% and 23.5 mW.

With enable at the iptat edge, the first strobe comes 70 cycles (1.4 us) after enable, when vgn is already within 0.1% of its final value (1.09 to 1.25 us on bias_settle). The decisions are ratiometric as well, because vs and vt both hang from vgn. Even with no lead at all, vgn has settled about 0.15 us before the first strobe, so the 2 us that iptat must lead enable is margin rather than a bound. The plot of the calibration trace in the datasheet is the iptat_lead case at tt.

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
   With vcc ramped linearly over 0.3 us at tt and iptat applied later, the transient stopped with "timestep too small" on the replica cascode at the end of the ramp, after 3.7 CPU minutes. The HBTs sit at zero current with full vcc on them, where the kit's self-heating node stalls the solver. The calibration pass of the sign-off benches therefore starts from the operating point with the supplies and iptat present, and runs in about 40 s.

   The start-up runs above then ramped vcc and vlogic linearly over 1 us with iptat rising alongside, so the HBTs carry current while the supply rises. tt and slow_hot started and calibrated, but slow_cold stopped at the end of the ramp on the replica cascode of stage 1 (QRC1, "timestep too small", 1.25e-21 s). The corner of the linear ramp was suspected, so the supplies were made to rise exponentially with a 0.2 us time constant. tt, slow_hot and fast_cold started and calibrated that way, and slow_cold still stopped on QRC1, now at 0.34 us with vcc near 1.16 V. Adding ``rshunt=1e9``, and then relaxing reltol from 1e-4 to 1e-3, stopped it at the same instant on the same device. With a time constant of 1 us, iptat rising over 5 us and enable at 8 us, all four locked corners start and calibrate, so the stall belongs to the solver on a cold HBT under a fast supply edge rather than to the circuit. The supply_ramp case uses the slower rise.

Replica cascode saturated hot at high supply
   With its base on a line fed from vcc, the replica cascode has a collector-emitter voltage of about 2 VBE - vcc. In the lna_rf operating point (ss models, 105 C, vcc = 1.575 V) it was 0.126 V, its base-collector junction was forward biased by 0.70 V, and 2.8 uA of the 5.2 uA it drew from its base line went to the collector, that is into the replica, where the loop does not see it. Each replica cascode now has its own base line, held one PMOS source-gate voltage (0.5 to 0.6 V) above vb by a sg13_hv PMOS follower fed from vcc through 7 kohm of rppd. At the same point the cascode then has 0.22 V across it, 0.58 V base-collector bias, and a base current of 2.49 uA, which is its normal value. When cold the follower turns off and the line rises towards vcc, so the replica collector-emitter voltage then matches the CE device again. The cost is up to 1% of RF-to-replica ratio at tt and fast_cold (1.016 and 1.023) and 26 uA of supply current.

Replica cascode below the range of the HBT card
   With the follower above, the replica cascode still ran at 0.22 to 0.39 V collector-emitter with its base-collector junction forward by 0.5 to 0.6 V, below the 0.4 V where the npn13G2 card is valid. Its collector was the trim node vb, which sits one VBE above ground, so the replica and its cascode had to share a single VBE (0.84 to 0.91 V). A replica at 0.4 V would have raised the RF-to-replica ratio to 1.045 at fast_cold in a sweep of the shift, because the RF device runs at 0.6 to 0.75 V and heats more per emitter. The trim node was moved above the base line by a follower pair (see the section on the replica bias loop). With ``benches/lna_ac.sp`` the replica cascode now has 0.488 V at slow_hot with 1.575 V and at least 0.53 V at the six sign-off corners, and the replica keeps 0.51 to 0.57 V.

Frozen pass figure split by a solver note
   The first rf bench at ``crossed_slow_hot`` with the replica operating points stopped with "the simulation printed no rf2_op". The AC analysis after the operating-point prints started dynamic gmin stepping, and its note on stderr landed inside a buffered stdout line of the log (``rf2_oNote: Starting dynamic gmin stepping``). The frozen passes now print their operating points after the last analysis, from the operating-point plot.

Tanks loaded by rsil alone
   Loading every tank with rsil, for its temperature coefficient, took ``crossed_slow_hot`` from -3.6 to -2.8 dB but moved ``fast_cold`` from +0.8 to about -1 dB, and with shunt feedback in rsil to -2.4 dB. At fast_cold rsil is at its low process corner and cold at once, 32% under its typical value. The loading and the feedback were split between rsil and rppd, and rppd across the emitter coils of stages 2 and 3 was added, as described in the section on the gain spread.

Gain spread missed on the extracted core
   The first whole sign-off run with the drawn core gave 2.17 dB of spread at 32 GHz against 2 dB (22.95 dB at tt, 20.78 dB at ``fast_cold``). On the schematic the same circuit had 1.97 dB, which left no margin for the extraction. The cause is the cold term, which rsil's temperature coefficient makes as large as its hot term. A fifth of every load and feedback resistance was moved from rsil to rppd, as described in the section on the gain spread.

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
   Start-up and calibration from a supply ramp are shown on the schematic at the four locked corners with a supply time constant of 1 us on the circuit of commit 3fd3101, and at tt alone on that of commit 98c105e (section Start-up on transistors). A faster supply edge at slow_cold stops the solver, so start-up under a supply edge faster than about 1 us is not shown at that corner. The crossed corners were not run.

Output stage headroom
   The output cascode's collector-base sits near 0 V at every corner, against the 0.38 V of reverse bias that the swing at the input P1dB needs (own row output_cb_vcb, on ``signoff/pending``). On a 1.425 V supply the two devices of a cascode cannot both be reverse-biased, and the attempts of section Output stage headroom either compressed sooner or broke the replica ratio. The input P1dB misses its aims at tt and slow_cold (section Linearity at three corners).

RF current under mismatch
   The RF current error over the mismatch seeds misses its stretch figure of 5%. An RF device of eight unit instances cut its sigma by a quarter on the extracted netlist, and it is not drawn (section RF current under mismatch).

Output match
   S22 misses its stretch figure of -10 dB. Meeting it would need a second section in match_out (section Output match).

Linearity law without the supply
   The model's linearity law is fitted at slow_cold, tt and slow_hot and has no supply term, so at fast_cold it reads the output P1dB 5.5 dB low.

Pad capacitance
   The shunt branch of match_in is tuned with an assumed 20 fF pad at rf_in, and rf_out carries the same estimate. Both must be replaced by the pads' extracted values once the pads are drawn.

Floorplan not drawn
   The floorplan of the RF path and its leads is a table (section Floorplan). The leads are estimated from it, and their mutual coupling is in no model. The drawing and its EM simulation come with the drawn passives.

Missed aims of the retune
   The lowest S21 in band is 17.24 to 17.49 dB at fast_cold, crossed_slow_hot and slow_cold against an aim of 17.5 dB, the S11 minimum lies at 24 GHz, not inside the band, and the input P1dB at tt (-24.36 dBm) misses its stretch figure (section Retune for the feeds and leads).

Drawn core
----------

The core is drawn by ``layout/hbt_stage.tcl``, which ``make layout`` runs in Magic in batch mode. It writes one cell for each stage, ``build/layout/hbt_stage1.gds`` to ``hbt_stage3.gds``, and their assembly ``build/layout/hbt_core.gds``. The three stage cells are drawn by one procedure and differ only in the size of two rsil, the replica emitter resistor and the damping resistor of the cascode-base bypass, which the Makefile also passes to xschem for the three netlists of ``xschem/hbt_stage.sch``. Every device size sits in one table at the top of the script. The npn13G2, rppd, rsil, cap_cmim, ntap1 and ptap1 devices are the kit's KLayout PCells, written by ``layout/devices.py`` and read into Magic after ``gds readonly true``, because the deck refuses the npn13G2 GDS of Magic's own generator. The two PMOS devices come from Magic's generator. The Nx=8 devices are single PCells, and netgen matches each against its Nx=8 schematic device.

Each stage cell is a tile of 172 um by 197.8 um. The assembly abuts the three tiles from left to right, draws one ground mesh under them and joins their vcc pads on TopMetal2. The ports of a stage cell are vcc, vss, b, e, c, vb, vss_cas and vss_dec. Positions in the table are in um from the CE device of the stage.

.. list-table::
   :header-rows: 1

   * - Group
     - Place
   * - CE (Nx=8) and CB (Nx=8)
     - CE at (0, 0), CB above it at (0, 9), joined by Metal2 in two halves between the CE collector strip and the CB emitter strap
   * - replica, replica cascode, vb follower (Nx=1 each)
     - a column at x = 24 beside the RF pair, at y = 0, 9 and 18, with ptap1 ties between the columns, so each replica sits on the thermal island of its RF device
   * - b
     - the base strip widened to 1.12 um along the device and out to the left, then a 6.4 x 5.4 um stack to a TopMetal2 pad left of the CE base
   * - cas
     - the cascode base strip widened the same way, to the 36.5 um cascode-base bypass left of the CB device, whose Metal5 plate returns down a stack through the damping rsil (RCD, upright at x = -40.9 below the bypass) and a Metal1 and Metal2 strip to the mesh 1.3 um from the stage's first ground pin (port vss_cas)
   * - c
     - the collector strip widened for three Via1 rows, then a 7 x 10.2 um stack to a TopMetal2 pad right above the CB device
   * - e
     - a Via2 to Via4 field of 20 x 20 cuts a level on the emitter strap, a TopVia1 field of 8 x 8 cuts, then 10 um of TopMetal1 8 um wide
   * - replica emitter rsil, base rppd and base line
     - the rsil just below the replica, the 61.5 um base rppd hanging below the replica base, and the base line on Metal3 from RB under the emitter field to the replica column
   * - level shift, follower PMOS and their resistors
     - right of the replica column; the level-shift well 3.3 um above the follower's (NBL.c)
   * - vcc pad and decoupling
     - a 20 um TopMetal2 vcc pad on the bottom edge with RD and the row of four 40 um CD capacitors beside it (9.6 pF), returned along two mesh lines (port vss_dec), and the three CVB capacitors of vb above
   * - ground pins
     - two 20 um TopMetal2 pads stacked down to Metal1, one beside b and e, one beside c, both labelled vss

Ground mesh
~~~~~~~~~~~

The ground plane is a mesh of Metal1 and Metal2 lines, 3 um wide on an 8.6 um pitch, with Via1 on every junction that both levels hold. A line runs along every boundary between two stages. The mesh is kept off the signal metal of the first two levels around each device, and pieces cut off from the main mesh are dropped. It is drawn once in the assembly, under all three stages. Each stage cell lands its substrate taps, resistor ends, capacitor bottom plates and PMOS drains on short labelled Metal2 landings that lie on mesh lines beside the device, and the mesh of the assembly covers them.

The stage cells are extracted with wire resistance (``parasitics = "rc"`` in both configurations), and the pieces of vss inside a cell are joined by the level above (``joined = ["vss"]``). The first drawing put the mesh inside each stage cell, which made vss a dense resistor network in the extraction (failure below).

Wiring outside the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction of a stage cell holds the resistance and capacitance of its own wires, except at an npn13G2 terminal: Magic ties each device terminal to the label of its net, so the straps from the devices to the b, c and e pads carry no resistance. It extracts no inductance at all, and the mesh, the vcc bus and the returns to the ground pins lie outside the stage cells. The RF level (``spice/lna_rf.spice``) puts in an estimate of each, with a comment naming the drawn shape. Inductances are partial self-inductances of a straight bar, l = 0.2 pH/um x len x (ln(2 len / (w + t)) + 0.5 + 0.2235 (w + t) / len), or for the vcc bus that of a microstrip over the Metal2 plane. Resistances count squares and cuts at the kit's typical sheet and cut values.

.. list-table::
   :header-rows: 1

   * - Part
     - As drawn
     - Estimate
   * - base strap
     - 1.12 um Metal1 strip along the eight emitters (13 um, a third of it seen by the spread current) and the stack to TopMetal2, about 11 um high
     - 5 pH, 0.5 ohm
   * - collector strap
     - the 7 x 10.2 um stack from the collector strip to the c pad (105 Via1, 156 Via2, 294 Via3 and Via4, 77 TopVia1, 15 TopVia2 cuts)
     - 3 pH, 0.34 ohm
   * - emitter path
     - the cell's 64 Via1 cuts (0.141 ohm), the Via2 to Via4 fields (0.068 ohm), the spread to Metal5 (0.02 ohm), the TopVia1 field (0.034 ohm) and the TopMetal1 line (0.023 ohm)
     - 15 pH, 0.285 ohm
   * - cascode-base strap
     - the Metal1 strip from QCB's base (a third of 14.8 um at 1.12 um, and 4 um more), the stack to TopMetal1 (6 um) and 8.8 um of TopMetal1 7 um wide to the bypass; the extraction holds its resistance
     - 9 pH
   * - cascode-base return
     - from the bypass plate down a stack, through the damping rsil and along a Metal1 and Metal2 strip to the mesh, 12 um at 10 um wide in stage 1 and 19 um at 5 um wide in stages 2 and 3, then 1.3 um of mesh to the first ground pin; the extraction holds the resistance of all but the mesh
     - 5 pH (stage 1), 10 pH (stages 2 and 3), 0.01 ohm
   * - decoupling return
     - 44 um up three mesh columns from the vss_dec landing
     - 18 pH, 0.15 ohm
   * - plane between two stages
     - Metal1 and Metal2 meshes together (0.14 ohm a square), 198 um wide across the 172 um between two stages' ground pins
     - 45 pH, 0.12 ohm
   * - plane to the pins beside rf_in and rf_out
     - about 200 um by 200 um, where the floorplan puts match_in and match_out
     - 57 pH, 0.14 ohm
   * - vcc bus to stages 1 and 3
     - TopMetal2 20 um wide and 152 um long from the vcc pin on the stage 2 pad, about 9.5 um over the Metal2 plane (about 42 ohm, 0.25 nH/mm)
     - 38 pH, 0.07 ohm

The estimates stand in for a field solution that this flow does not have: Magic's resistance extraction has no inductance, and no EM model of the core's wiring was made. Every inductance of the RF level is scaled by the bench parameter lscale and by the scale of its group (plane, bus, return, emitter or strap), so that the rf bench can judge stability with each group moved both ways (section Stability over the parasitics). The leads outside the stage cells are in the section Floorplan.

Emitter path and replica ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica cell has eight Via1 cuts (1.125 ohm), eight times the 0.141 ohm of the RF device. Each replica emitter rsil is sized to eight times the metal resistance of the stage's emitter coil (2 ohm/nH), emitter lead and coil return, less 1.05 ohm, and the replica's own drawn wiring (about 2.4 ohm on the emitter side and 0.6 to 0.7 ohm of return, extracted) stands for eight times the emitter path of the RF device. That is 0.89, 3.66 and 1.48 um of rsil 5 um wide (3.04, 6.90 and 3.86 ohm at tt, schematic).

With the first drawn core each rsil was eight times coil and path less 0.7 ohm (about eight times the coil plus 0.45 ohm, as drawn), and rf_to_replica read 2.20% at tt and 3.53% at crossed_fast_cold in the sign-off run on commit 3fd3101. Kept at that offset for the new emitter leads, the rf bench gave 4.30% at crossed_fast_cold on the circuit of this retune (``signoff sim`` of the rf bench). The RF current reads above eight times the replica at every corner, so the offset was lowered, first by 0.9 ohm (3.38% at crossed_fast_cold) and then by 0.6 ohm more, which gave 2.77% at crossed_fast_cold, 0.61% at slow_cold and 2.41% at fast_cold in the same bench. The cause of the remaining positive offset was not pinned down.

Results
~~~~~~~

``signoff run signoff/hbt_core.toml`` in ``.ci/run`` on commit 98c105e gives zero DRC errors in the kit's deck for each of the three stage cells and an LVS match for each (21 devices and 8 ports), with the pieces of vss joined by the level above. The extraction held about 600 fF and 250 resistors of wiring a cell on commit 3fd3101; it was not counted again. The core bench (``benches/core.sp``) runs the three extracted stages in the networks of ``spice/lna_rf.spice`` with the package model and feeds each replica its PTAT target current, so its figures are those of the uncalibrated RF path:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 32 GHz
     - Lowest S21, 24 to 40 GHz
     - Supply current
   * - tt
     - 25.35 dB
     - 18.03 dB
     - 14.07 mA
   * - slow_hot
     - 24.96 dB
     - 18.70 dB
     - 17.59 mA
   * - fast_cold
     - 23.68 dB
     - 17.23 dB
     - 11.09 mA

The lowest S21 of each corner is at 24 GHz. The sign-off figures after calibration are in the README.

The planted layout fault (``tests/faults/replica_two_emitters.patch``) enters the replica with two emitters instead of one, and LVS refuses it on the emitter count of every replica, replica cascode and vb follower.

Failures and fixes in the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wide Metal2 beside the emitter straps
   The first drawing had one Metal2 sheet, 14.8 um wide, joining the CE collector to the CB emitter, 0.25 um from the CE emitter strap, and the deck reported M2.f (0.6 um from a line wider than 5 um over more than 10 um). The sheet and the collector pad of the CB device are now two halves 0.6 um apart, so no run is longer than 10 um.

rsil lengths off the 5 nm grid
   The schematic's replica emitter lengths (for example 0.9825 um) made the PCell draw off-grid edges. The script snaps each rsil length to 5 nm, which changes it by at most 0.25%, within the 1% that LVS allows.

Opens at abutting edges
   A Metal1 strip that only touched the end contact of an rsil, a Metal5 strip 0.1 um short of a capacitor row, and a cascode bypass whose Metal5 plate reached no ground all left a net open in LVS. Each now overlaps what it joins.

TopVia1 field one row short
   Magic's cut generator fitted 8 x 7 TopVia1 cuts in a 6.5 um square. The field was widened to 6.6 um, which gives 8 x 8.

Sign-off needs the drawn cells instanced in the deck
   A deck that instanced lna_rf, which instances the stage cells, was refused, because sign-off must see each drawn cell in the deck. ``benches/core.sp`` and ``benches/loop.sp`` instance the three stage cells and the subcircuit lna_networks, which holds everything of ``spice/lna_rf.spice`` outside them, so the benches share one description of the networks.

Loop bench without the RF level
   When the core became three stage cells, the loop bench instanced lna_networks but did not include ``spice/lna_rf.spice``, so the row replica_loop_stability gave no value at any corner in the sign-off run on 0f7f1aa. The bench now includes it.

Temperature in the bench
   A plain deck gets no temperature parameter, so the PTAT feeds are behavioural current sources on ``temper``.

Pad capacitance of the first drawing
   The first drawing ran the collector stack and the emitter Metal2 pad over the whole 14.8 um width of the device and put the emitter via field below it, with 5 um stacks at the base. The extracted core then had 9.3 fF from e1, 8.3 fF from c1 and 5.8 fF from b1 to ground, and the rf bench at slow_hot gave a lowest S21 of 14.96 dB against 17.85 dB on the schematic. The via field now sits on the emitter strap, the collector stack is 7 um wide and the base stacks 3 um, which gave 6.4, 6.0 and 3.5 fF, and the same run gave 15.91 dB.

Long thin returns and one ground pin
   The first drawn core returned each cascode-base bypass through a 4 um Metal4 strip onto one 3 um Metal4 ground bus about 516 um long, with a single ground pin at stage 1, and hung all decoupling on a 2 um Metal4 vcc bus with one vcc pin. With the returns estimated from that drawing in series with each bypass, the tt RF pass gave K -25 and S22 +4.9 dB. The core was redrawn as three stage cells on the ground mesh, each with its own ground and vcc pins (section Drawn core).

Resistors and the cascode bypass on the device ring
   RB and RCAS first sat against the npn13G2 cells, and the deck reported Gat.c and other errors against the device's ring. Both moved to x = -5, left of the RF pair.

Cascode base through RCAS
   The first RC extraction put 6 ohm between QCB's base and the cascode bypass, because Magic hangs an npn13G2 terminal on some node of its net, here the far side of RCAS's contacts. A cas label where the strap leaves the device pins the terminal there.

Solid ground plate
   A solid Metal1 and Metal2 plate broke the slot rule for wide metal (Slt.c), so the plane is a mesh of 3 um lines.

Two Via1 grids at a junction
   Magic cuts a stage's Via1 and the assembly's on grids of their own, and where both fell on one mesh junction the two sets of cuts conflicted in the written GDS. The assembly now puts no Via1 on a junction near a stage's own ground Via1.

vb strap beside the follower's emitter strap
   The Metal2 strap of vb ended 0.235 um below the emitter strap of the vb follower, both 1.85 um wide, where M2.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um. The kit's KLayout deck, which sign-off runs, reports no M2.e there: it checks Metal2 against the wide part of Metal2 with ``sep``, which gave no pair on this layout, while a plain projected space check of Metal2 at 0.24 um gives this one pair in each stage cell. The strap and its Via1 row now end at 16.96 um, 0.255 um from the emitter strap, with the three cuts on the follower's 0.24 um base strip as before.

Level-shift well too close
   The wells of the level shift (on the base line) and of the follower (on rcb) were less than 3.2 um apart on their buried layers (NBL.c). The level-shift PMOS moved up 1 um.

Mesh inside the stage cells
   With the mesh drawn in each stage cell, the RC extraction made vss a network of 2,749 to 9,905 resistors per stage. The operating point took 131 s to factor against 7.5 s before, and one rf bench run took 18 min. The mesh moved to the assembly, with local landings in each cell, and each stage's extraction now has about 251 resistors.

Feeds, leads and stability over the parasitics
----------------------------------------------

Each feed coil's cold end is grounded where its network sits, every lead of the RF path's floorplan is estimated in the RF level, and stability is judged with every estimate moved both ways and with the ports on the board.

Floorplan
~~~~~~~~~

The RF path outside the stage cells is placed as the table below gives, in um from the CE device of stage 1, with x towards rf_out and y towards the side of the c pads. It is a plan for the drawing of the passives, not yet a drawing: every lead below is estimated in ``spice/lna_rf.spice`` from its length, width and layer, and folded into the values of the coils where it lies in series with one.

.. list-table:: Placement
   :header-rows: 1

   * - Part
     - Place
   * - stage tiles 1 to 3
     - x from -60.2 to 455.8 in three tiles of 172 um, y from -146.2 to 51.6
   * - pads of stage n, from its CE device at x = 172 (n - 1)
     - b (-7.6 to -1.2, -5 to 0.36) and c (3 to 10, 10.3 to 20.5) on TopMetal2, e (2.5 to 10.5, -18.1 to -16.1) on TopMetal1, vcc (49 to 69, -144.2 to -124.2) and ground pins (-29.6 to -9.6, -24.7 to -4.7) and (14 to 34, 29.6 to 49.6) on TopMetal2
   * - IP vcc pin and vcc bus
     - on stage 2's vcc pad; the bus on TopMetal2 along y = -144.2 to -124.2 from x = 49 to 413
   * - match_in
     - west of stage 1, x from -250 to -70, y from -92 to 88, on the plane's extension with the rf_in pad and its two vss_in pins west of it
   * - interstage
     - north of stages 1 and 2, x from 12 to 162, y from 60 to 210, its block capacitor at the south-east corner
   * - interstage2
     - north of stages 2 and 3, x from 184 to 334, y from 60 to 210
   * - match_out
     - north of stage 3, x from 356 to 506, y from 60 to 210, with the rf_out pad and its two vss_out pins east of it
   * - emitter coils 1 to 3
     - south of each tile under its e pin, x from -23.5 to 36.5 plus the tile's offset, y from -210 to -150
   * - feed decoupling of each network (10 pF, 1 ohm and the 3 ohm feed resistor)
     - on the network's south edge, above the vcc column of the stage it feeds

.. list-table:: Leads and their estimates
   :header-rows: 1

   * - Lead
     - Route
     - Layer, width, length
     - Estimate
     - Group
   * - collector lead, each stage
     - c pad north to its network
     - TopMetal2, 7 um, 40 um
     - 18.8 pH, 0.063 ohm, 2.8 fF
     - strap
   * - base lead, stages 2 and 3
     - from the block capacitor down the tile's west side, over the cascode bypass, to the b pad
     - TopMetal2, 6 um, 67 um
     - 33.5 pH, 0.123 ohm, 4.3 fF
     - strap
   * - base lead, stage 1
     - from match_in's block capacitor east to b1
     - TopMetal2, 6 um, 62 um
     - 31.0 pH, 0.114 ohm, 4.0 fF
     - strap
   * - emitter lead, each stage
     - e pin south over the decoupling rows, then under the vcc bus, to the coil; a TopVia2 field of 12 x 12 cuts at each change of level
     - TopMetal2, 20 um, 110 um, then TopMetal1, 20 um, 30 um
     - 36 pH, 0.10 ohm, 20 fF
     - emitter
   * - coil return, each stage
     - from the coil's far end down a stack to the plane (TopVia2 12 x 12, TopVia1 8 x 8, Via4 to Via1 20 x 20 cuts), then back under the lead, 140 um across the tile
     - stack and plane
     - 2 pH, 0.25 ohm
     - emitter
   * - feed lead, each network
     - from the feed resistor down the tile at x = 54 to 64 to the stage's vcc pad
     - TopMetal2, 10 um, 195 um
     - 78 pH, 0.21 ohm, 16 fF
     - bus
   * - network return, each interstage
     - the network's ground pins over the plane's extension to the stage's second ground pin
     - Metal1 and Metal2 mesh, 80 um, 60 um
     - 14 pH, 0.10 ohm
     - return

A lead over the plane is a microstrip (Hammerstad and Jensen, zero thickness) at about 9 um for TopMetal2 and 4.2 um for TopMetal1: with u = w / h, l = 0.2 pH/um x len x ln(8/u + u/4) for u up to 1, else 1.2566 pH/um x len / (u + 1.393 + 0.667 ln(u + 1.444)), and c = len x eeff / (z0air x c0) with eeff for an oxide of 4.1. A stack or a plane segment is a bar, as in the section above. The lead's capacitance is split between its ends. The estimates ignore the coupling between leads, which the EM simulation of the drawn passives must give.

The signal leads to the b pads lie in series with the series windings, so each series winding was shortened by its lead with the mutual inductance kept. The emitter lead and the coil return lie in series with the emitter coil, so each coil is the stage's degeneration less its path, lead and return. The collector leads are not folded, because each feeds both windings of its network.

Feeds
~~~~~

Each network's feed coil (Lp of the interstages, the output coil of match_out) ends in a cold node that three devices hold: 10 pF of cap_cmim (four 40.8 um squares) behind 1 ohm of rsil (20 um by 1.6 um) to the network's own ground, and 3 ohm of rsil (10 um by 3 um) to the feed lead, which reaches the stage's vcc pad. The 10 pF holds the cold end within 0.66 ohm of its ground from 24 GHz up. Against its return (the network return of 14 pH) it resonates near 13 GHz, where the 1 ohm gives it a Q of about 1.2. The 3 ohm isolates the cold end from the feed lead, the stage's decoupling and the shared vcc bus, whose inductances the sweep moves. With 4 to 5 mA of collector current it drops 12 to 15 mV, and the feed lead 1 mV more; the rsil moves by about +24% at 105 C and -21% at -40 C, which keeps the drop below 19 mV and the damping between 0.8 and 1.25 ohm. The damping rsil of the tank loads now ends at the cold node, not at the stage's vcc pad.

Cascode-base damping
~~~~~~~~~~~~~~~~~~~~

With the cascode-base strap in the RF level (9 pH), the cascode turned negatively resistive above 100 GHz: K fell to -670 at 170 GHz at fast_cold with the estimates as drawn, and to -3600 at 105 GHz at tt with the straps doubled. Inductance in the base of a common-base stage gives its emitter and collector a negative real part, which the 2 pF bypass no longer shorts once the strap dominates. Each cascode-base bypass now returns through a damping rsil inside its stage cell (RCD): 2 ohm in stage 1 (10 um by 1.6 um) and 13 ohm in stages 2 and 3 (5 um by 8.05 um). Stage 1 has the smallest, because its damping costs input match: 5 ohm there raised S11 by 0.3 to 0.5 dB. Stages 2 and 3 need the most, because their collector leads and the return of the resistor itself, both doubled in the sweep, set the loop. The resistor carries no DC.

Stability over the parasitics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

K is not monotonic in the parasitic inductances, so the rf bench judges it with every estimate moved both ways. After its frozen S-parameter and noise pass it runs ``benches/sweep_pass.sp`` with the same codes: 17 passes from 0.05 to 200 GHz (100 points a decade), the estimates as drawn, every inductance of the package and the RF level together at 0.5 and 2 times (``package_scale``), and each of seven groups at 0.5 and 2 times in turn. The groups are the bumps and the supply wires of the package, and in the RF level the plane, the vcc bus with the feed leads, the returns (bypass, decoupling and network returns), the emitter leads (path, lead and coil return) and the straps with the signal leads. The bench prints K and \|delta\| of every pass (sweep_k_CASE, sweep_delta_CASE), the worst of each with its frequency, and the case that gave it. The pass with everything at 2 times also gives the ground margin rows from 1 to 60 GHz. Then ``benches/board_pass.sp`` puts both ports on the board (node 0) behind a signal bump of 20 pH and 0.02 ohm each, from 0.05 to 200 GHz. The kick bench (``benches/kick.py``) calibrates, ties the codes and kicks 2 fC in a 1 ps triangle into each cascode base and each feed's cold end in turn, with the ports terminated, and prints the ratio of the output's peak-to-peak in the first 200 ps after the kick to that in the last 200 ps of 1 ns.

.. list-table:: Stability figures of the sign-off run of ``.ci/run`` on commit 98c105e, extracted stage cells, codes from each corner's calibration
   :header-rows: 1

   * - Corner
     - K as drawn
     - K, all at 0.5 times
     - K, all at 2 times
     - Lowest K of one group (bumps at 2 times)
     - K on the board
     - S11 on the board
     - Lowest kick decay (feed of interstage2)
   * - tt
     - 115.7
     - 83.9
     - 5.45 at 47.9 GHz
     - 26.3
     - 133.8
     - -10.50 dB
     - 336
   * - slow_cold
     - 114.4
     - 97.3
     - 6.80 at 46.8 GHz
     - 28.9
     - 132.5
     - -9.62 dB
     - 362
   * - slow_hot
     - 69.5
     - 59.5
     - 8.87 at 43.7 GHz
     - 28.6
     - 74.1
     - -8.93 dB
     - 615
   * - fast_cold
     - 195.9
     - 139.7
     - 4.76 at 51.4 GHz
     - 30.2
     - 98.9
     - -11.01 dB
     - 229
   * - crossed_slow_hot
     - 112.0
     - 88.2
     - 13.3 at 44.7 GHz
     - 46.1
     - 124.7
     - -9.03 dB
     - 287
   * - crossed_fast_cold
     - 133.2
     - 90.6
     - 2.47 at 51.4 GHz
     - 17.2
     - 94.1
     - -11.03 dB
     - 416

At every corner the lowest K of the sweep comes from every inductance at 2 times, near 50 GHz, and the highest \|delta\| (0.958) from 0.05 GHz, where the DC blocks leave both ports nearly open and \|delta\| tends to 1 from below. The kicks into the cascode bases decay more than 7700 times at every corner. The feed kicks decay slowest, because their charge leaves through the supply decoupling and the supply wire. The last window of the kick into match_out's cold end at fast_cold holds a slow tail of about 2 GHz.

.. figure:: plots/stability_sweep.png

   Rollett K from 0.05 to 200 GHz: the lowest over the 17 passes at each corner, and every pass at crossed_fast_cold (``doc/plots/stability_sweep.py`` from the rf bench folders of the sign-off run on commit 98c105e).

The planted fault ``tests/faults/match_out_decoupling.patch`` draws match_out without the 10 pF and 1 ohm at its feed coil's cold end. The row stability_sweep_k catches it at four corners (K -1.19 at fast_cold with every inductance at 2 times, in the fault run of the same sign-off run).

Retune for the feeds and leads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The retune aimed at a lowest S21 in band of 17.5 dB or more and S11 at -9 dB or less at every corner, with the S11 minimum inside the band, while every locked row, the spread goal, the board port case and the stability over the parasitics hold. Every attempt ran the frozen S-parameter and noise pass of the rf bench at the six corners and at slow_hot at 1.575 V, with the codes (34 at every corner) and headers of earlier rf bench runs, the extracted stage cells and the networks written from a parameter set, in a work folder outside the project. The search scripts are not part of the project.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - feeds and leads in place, coils folded, networks as before, cascode-base damping
     - K of about 50 or more in band at every corner and the lowest S21 2.8 to 4.7 dB above the sign-off run on commit 3fd3101, but S11 -6.65 dB at slow_hot (-6.03 dB with the ports on the board) and the gain at 32 GHz 2.14 dB under tt at crossed_slow_hot. The input impedance had a real part of about 20 ohm across the band.
   * - 2
     - a simplex search over match_in and the stage 1 coil alone, with the branch windows
     - stalled near S11 -6.3 dB on the board at slow_hot after 28 passes in two runs; a longer L1 helped S11 but pulled the shunt branch to 33 GHz, out of its window
   * - 3
     - steps of a minimax linear program on the sensitivities of every corner figure to 29 element values (coils, couplings, blocks, tank loads, feedback, emitter coils and their rppd), the windows as constraints, five steps
     - S11 at most -8.69 dB, -7.86 dB on the board, spread 1.63 dB, lowest S21 17.92 dB, but with every inductance doubled K fell to 0.24 at 51 GHz at crossed_fast_cold
   * - 4
     - as 3 with K of the doubled pass as a constraint and the S11 minimum demanded inside the band, six steps
     - the minimum stayed at 24 GHz (S11 there still 0.9 dB below its value at 32 GHz) while the spread grew to 2.53 dB at crossed_slow_hot, so the demand was dropped
   * - 5
     - as 3 with K of the doubled pass as a constraint, five steps, two coils moved back into their windows, then three steps with the windows tightened
     - the circuit of the tables above, which the sign-off run on commit 98c105e gives as S11 at most -9.81 dB (-8.93 dB on the board), a spread of 1.63 dB, a noise figure of at most 5.66 dB and a lowest S21 of 17.24 dB (fast_cold)

Two aims are missed. The lowest S21 in band is below 17.5 dB at fast_cold, slow_cold and crossed_slow_hot (17.2 to 17.5 dB, at 24 GHz), and the S11 minimum lies at the low edge of the band at every corner. Raising either cost the gain spread, which has 0.4 dB left to its goal, or the noise figure at crossed_slow_hot. The input P1dB at tt fell from -21.35 dBm to -24.36 dBm (p1db bench, sign-off runs on commits 3fd3101 and 98c105e), below the stretch figure of -22 dBm, because the feeds raised the gain at 32 GHz by about 2.3 dB ahead of an output stage that was not changed.

Failures and fixes with the feeds and leads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cascode negatively resistive above 100 GHz
   With the cascode-base strap (9 pH) in the RF level, the nominal pass gave K -670 at 170 GHz and \|delta\| 5 at fast_cold, and the straps at 2 times K -3600 at 105 GHz at tt. Without the strap the same circuit kept K above 47 up to 200 GHz, and the circuit before the feeds showed the same fault at fast_cold with 9 pH added (K -63 at 187 GHz). The common-base device with inductance in its base is negatively resistive where the strap dominates the bypass. Each bypass now returns through a damping rsil inside the stage cell (section Cascode-base damping).

Damping too small with the collector leads doubled
   5 ohm in every bypass held the estimates as drawn, but with stage 3's collector lead doubled K fell to -224 at 118 GHz at fast_cold, and the vcc bus at 0.5 times gave K -166 at 145 GHz at one of the six corners. Stages 2 and 3 need 8 ohm or more, and stage 1 could go without.

Stage 1 undamped with the ports on the board
   With no damping in stage 1 the board case gave K -14 at 187 GHz at fast_cold and crossed_fast_cold. 2 ohm in stage 1 holds K above 90 there and costs 0.3 dB of S11.

Return of the drawn damping resistor
   As first drawn, with 8 ohm (10 um by 10.2 um) in stages 2 and 3, the return from the bypass plate through the resistor and its strip to the mesh is about 21 um long, and with the straps at 2 times K fell to -4700 at 102.5 GHz at fast_cold. 12.5 ohm held every pass at the three corners tried (tt, fast_cold and crossed_fast_cold), so stages 2 and 3 got 13 ohm.

Longer damping resistor shorted to the ground pin
   At 10 um by 17.4 um the resistor's far end landed on mesh line 14, where the return stacks of the vb capacitors stand, and LVS found vss_cas shorted to vss in stages 2 and 3. A resistor 5 um wide and 8.05 um long gives the same 13 ohm and lands on line 15.

Mesh over the replica emitter rsil
   With the longer replica emitter rsil of the new emitter leads, the rsil body reached below the keep-out of its own strap, and mesh line 10 of the assembly would have run over it on Metal1 and Metal2. The cells themselves hold no mesh, so their DRC was clean. A keep-out on the body alone now clears it, since the far end is ground.

Replica emitter rsil past the tap bar
   Stage 2's replica emitter rsil needed 10.8 um at 10 um wide after the retune (its coil grew to 322.9 pH), which reaches the tap bar below it. The three replica emitter rsil are 5 um wide now.

RF current further from eight replicas
   With the replica emitter rsil at eight times the new emitter metal plus the old offset, rf_to_replica read 4.30% at crossed_fast_cold. The offset was lowered by 1.5 ohm in two steps (section Emitter path and replica ratio), which gave 2.77%.

Doubled pass read before it was run
   The first rf bench read the pass with every inductance doubled before the sweep deck that writes it had run, and stopped on the missing file at tt. The sweep deck runs first now.

Worst mismatch sample of the replica error
   The cal bench's four mismatch samples gave 4.97% at fast_cold (sample 4) in the sign-off run on commit 98c105e, against 3.03% at worst (slow_cold) on commit 3fd3101, within the limit of 6%. Sample 4 is the worst at all four corners (3.82% at tt). The bias chain and the comparators did not change, but the netlists gained devices, so the seeded draws are not those of the earlier run. The cause of the larger error was not isolated.

Mismatch, output headroom and linearity
---------------------------------------

This section covers what the output and the calibration deliver to the mixer that will hang on the LNA: the RF current under the kit's mismatch, the output stage's headroom, the input P1dB and IIP3 at three corners and the output match.

RF current under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws one area factor for each npn13G2 instance, with a 10% sigma whatever its Nx (``agauss(1, 0.1)`` on the area of ``sg13g2_hbt_mod_mismatch.lib``), and the area scales the saturation current, the currents and the capacitances. The RF device of each stage is one instance of Nx=8 and its replica one of Nx=1, so the mirror ratio carries two independent draws of 10%. The loop trims the replica to its PTAT target and cannot see the draw of the RF device. The base resistors take out part of the error: an area error moves the base current, and RB drops it, which degenerates the mirror by about gm RB / beta, or 0.45 at -40 C and 0.9 at 105 C.

``signoff sim signoff/luaten.toml cal --corner slow_cold --samples 4`` on commit a00f7bc (whole circuit on transistors, extracted stage cells) gave an RF current error against 8 times the replica of 9.25 to 20.60% over samples 1 to 4, with stage ratios of 0.794 to 1.096, 0.882 to 0.984 and 0.807 to 1.184. The replica error after calibration was 1.50 to 2.98%. The gain of a 32 GHz tone was 23.46 to 24.49 dB, against 24.50 dB without mismatch. The gain moves less than the current, because the tank loads set most of the gain and gm only part of it. The sign-off run's figures for the four locked corners are in the datasheet (section Mismatch).

Attempts to reduce the error were run on the operating point alone, with the codes at 34 and no calibration, over seeds 1 to 40. Each ran in a copy of that run folder, with the extracted stage cells edited there. At a fixed code the ratio is what the calibration leaves, since the search moves the replica and the RF device together. The figures are the sigma of each stage's ratio and the worst stage error over the 40 seeds.

.. list-table:: RF current against 8 times the replica under mismatch, 40 seeds, codes 34, extracted stage cells
   :header-rows: 1

   * - Attempt
     - Corner
     - Sigma of stages 1, 2, 3
     - Worst error
     - Median of each seed's worst
   * - 1. as drawn (one Nx=8 RF device)
     - slow_cold
     - 11.0, 10.5, 11.6%
     - 40.6%
     - 14.4%
   * -
     - tt
     - 10.8, 10.3, 11.3%
     - 40.4%
     - 13.9%
   * - 2. RF device as eight Nx=1 instances
     - slow_cold
     - 8.1, 5.8, 8.1%
     - 20.2%
     - 10.4%
   * -
     - tt
     - 7.9, 5.7, 7.9%
     - 20.4%
     - 9.6%
   * - 3. RB and RBR twice as long
     - slow_cold
     - 9.6, 9.1, 10.0%
     - 34.7%
     - 12.4%
   * - 4. attempts 2 and 3 together
     - slow_cold
     - 7.1, 5.1, 7.0%
     - 18.0%
     - 8.8%

The unit instances do what the kit's per-instance draw predicts: sqrt(1/8 + 1) against sqrt(2) leaves about 0.75 of the sigma. What remains is the replica's own draw, since the replica is a single instance. A replica of several units would carry several times its current, so it would need a new DAC range and new targets. None of the attempts is adopted. An npn13G2 cell of Nx=1 is 6.7 um by 7.1 um with its own isolation, against 19.65 um for the whole Nx=8 cell. Eight of them would triple the width of the CE-CB pair, lengthen the base, emitter and collector straps that the RF level estimates, and change the extracted parasitics, so they need a redraw and a retune. Longer base resistors take out 13% of the sigma and drop more base current, which moves with beta from 260 to 800 over the corners. The stretch row rf_to_replica_seeds (at most 5%) is missed and gates nothing. The goal seeds_gain_32g_spread_db bounds what the mismatch does to the gain.

Output stage headroom
~~~~~~~~~~~~~~~~~~~~~

The collector of each cascode device sits at vcc less the drop of its feed, and its base at vcc less the drop of its base current in RCAS. The collector-base voltages of the two devices of a stage therefore add up to about vcc - 2 Vbe. The rf bench prints both for every stage (figures rf1_vcb to rf3_vcb and cascode1_vcb to cascode3_vcb, positive when reverse-biased). A tone pass at slow_cold on commit a00f7bc gave -0.383 V on the common-emitter device of stage 3 and -0.007 V on its cascode, -0.39 V together. At tt the rf bench gives -0.203 V and -0.011 V for stage 3, on the circuit of commit a00f7bc. Any reverse bias given to the cascode is taken from the common-emitter device's collector-emitter voltage, which is 0.52 V at slow_cold.

The npn13G2 card was run alone to see how far that voltage can fall: Nx=8 at 4 mA, the current gain at 32 GHz against the collector-emitter voltage.

.. list-table:: Current gain at 32 GHz of npn13G2 Nx=8 at 4 mA, device alone
   :header-rows: 1

   * - Collector-emitter
     - wcs, -40 C
     - typ, 27 C
     - wcs, 105 C
   * - 0.15 V
     - 5.47
     - 5.21
     - 2.92
   * - 0.20 V
     - 6.69
     - 6.42
     - 4.00
   * - 0.30 V
     - 7.02
     - 6.88
     - 4.59
   * - 0.50 V
     - 7.43
     - 7.36
     - 5.11
   * - 1.40 V
     - 7.86
     - 7.82
     - 5.69

Three attempts were made. Each ran the 32 GHz tone pass with the codes of the sign-off circuit, with an ideal element put into a copy of the extracted stage 3 cell and the networks as they are.

.. list-table:: Output stage attempts, tone passes at slow_cold and tt, stage 3 changed
   :header-rows: 1

   * - Attempt
     - Output collector-base at the operating point
     - Common-emitter collector-emitter
     - Gain at -40 dBm
     - Gain at -24 dBm
     - RF current against 8 times the replica, stage 3
   * - as drawn
     - -0.007 V / -0.011 V
     - 0.52 V / 0.64 V
     - 24.50 / 25.25 dB
     - 22.69 / 24.19 dB
     - 1.006 / 1.017
   * - 1. 15 kohm from the cascode base to ground
     - +0.088 V / +0.082 V
     - 0.42 V / 0.55 V
     - 24.47 / 25.23 dB
     - 21.97 / 23.86 dB
     - 0.997 / 1.008
   * - 2. 5 kohm from the cascode base to ground
     - +0.246 V / +0.237 V
     - 0.27 V / 0.40 V
     - 24.39 / 25.20 dB
     - 19.76 / 22.62 dB
     - 0.984 / 0.994
   * - 3. common-emitter output (cascode device shorted)
     - +0.508 V at slow_cold (the RF device's own)
     - 1.41 V at slow_cold
     - 23.53 / 24.31 dB
     - 22.87 / 23.94 dB
     - 1.099 / 1.132

Each cell reads slow_cold / tt. Lowering the cascode base compresses the stage sooner. The common-emitter device's base swings up while its collector is held, so it runs into saturation, and the stage is 2.5 to 4.6 dB compressed at -24 dBm at slow_cold against 1.8 dB as drawn. The 5 kohm divider on all three stages gave 24.28 and 19.60 dB at slow_cold. The common-emitter output stage compresses far later: 0.66 and 1.44 dB at -24 and -20 dBm at slow_cold, and 0.37 and 0.81 dB at tt, where the -20 dBm figure is 23.50 dB, with the networks not retuned. It fails on two other counts:

- It puts about 1.4 V on an Nx=8 device at 4 mA, 1750 K/W by the card, while the replica dissipates about a third of the RF device's power density at 0.5 V. The RF device runs hotter than its replica, and its current is 9.9% (slow_cold) and 13.2% (tt) above eight times the replica, against the locked 5% of rf_to_replica. With the replica's collector on vb, so that it too sits near 1.2 V, the errors were 4.8% and 8.3%.
- On a 1.575 V supply its collector-emitter voltage sits within 0.05 V of the card's 1.6 V limit (vce_max) before any swing, and the collector swings above vcc. The high-voltage npn13G2v (vce_max 2.2 V) gives a current gain of only 3.0 at 32 GHz at 1.4 V, against 7.8 for npn13G2.

The row output_cb_vcb (own, at least 0.38 V, the peak collector-base swing of the output cascode at the input P1dB at tt) is therefore missed and stays on ``signoff/pending``. Reaching it would take a supply of about 2 Vbe + 0.4 V plus the swing, or an output device that holds 2.2 V with the current gain of npn13G2.

Linearity at three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make linearity`` runs the linearity bench (``benches/linearity.py``) at slow_cold, tt, slow_hot and fast_cold, four runs at once on a thread each. Each run calibrates the whole circuit on transistors, freezes the codes that the search finds and drives a 32 GHz tone from 50 ohm into the 50 ohm output. The tone rises from -40 dBm until the gain has fallen by 1.5 dB, and the input P1dB is interpolated on that sweep. Each tone pass also records the lowest collector-base voltage of the output cascode device over the last 16 periods. Two tones at 32 and 32.1 GHz, each at -46 dBm and then at -40 dBm, run for 1.5 ns of settling and a 10 ns record (``benches/twotone_pass.sp``). Each tone, each third-order product (31.9 and 32.2 GHz) and every harmonic and other product falls on the 100 MHz grid of the record, so each is read by correlation over the record. The IIP3 is each tone's input power plus half the ratio of the weaker output tone to the stronger product. ``benches/linearity_law.py`` tables the records and fits the model's law to them.

.. list-table:: make linearity on commit 55daa1d, transistors, extracted stage cells, codes 34 at every corner
   :header-rows: 1

   * - Corner
     - Output stage current
     - Gain at -40 dBm
     - Input P1dB
     - Output P1dB
     - Output collector-base, lowest at P1dB
     - IIP3, -46 dBm a tone
     - IIP3, -40 dBm a tone
     - Products' slope
     - IIP3 less input P1dB
   * - slow_cold
     - 3.07 mA
     - 24.50 dB
     - -27.22 dBm
     - -3.72 dBm
     - -0.259 V
     - -19.21 dBm
     - -19.73 dBm
     - 3.16
     - 8.01 dB
   * - tt
     - 4.06 mA
     - 25.25 dB
     - -24.36 dBm
     - -0.11 dBm
     - -0.386 V
     - -16.88 dBm
     - -17.33 dBm
     - 3.14
     - 7.48 dB
   * - slow_hot
     - 5.07 mA
     - 24.74 dB
     - -25.23 dBm
     - -1.49 dBm
     - -0.299 V
     - -18.97 dBm
     - -18.45 dBm
     - 2.82
     - 6.26 dB
   * - fast_cold
     - 3.18 mA
     - 23.67 dB
     - -20.56 dBm
     - +2.11 dBm
     - -0.499 V
     - -15.92 dBm
     - -16.26 dBm
     - 3.11
     - 4.64 dB

The products rise 2.8 to 3.2 dB for each dB of the tones between -46 and -40 dBm, so the intercept of the lower run stands. The tt input P1dB equals that of the p1db bench in the sign-off run on commit 98c105e (-24.36 dBm). The aims are missed: -24.36 dBm at tt against -18 dBm, and -27.22 dBm at slow_cold against -22 dBm. Compression follows the supply more than the current. fast_cold, at 1.575 V, compresses 6.7 dB later than slow_cold at about the same current and temperature, and the output cascode's collector-base reaches -0.26 to -0.50 V of forward bias at the P1dB. The input P1dB is the output P1dB less the gain plus 1 dB. With the output P1dB of -0.11 dBm at tt, an input P1dB of -18 dBm would need 18.9 dB of gain at 32 GHz, 6.4 dB less. The lowest S21 in band would then fall from 17.24 to about 11 dB at fast_cold, below the locked 15 dB. The aims are therefore out of reach for this output stage without giving up a locked row (section Output stage headroom). The common-emitter trial, which stays near 23.5 dB at -20 dBm at tt, shows how much an output stage with headroom would gain.

The model's linearity law (``luaten_linearity_law`` in ``model/luaten_model.sv``) is fitted to the records at slow_cold, tt and slow_hot. Both the output P1dB and the output intercept go as the square of the output stage current, as for a class-A output, times a quadratic in the temperature from 27 C that carries the headroom. Three records fix three terms, so the law meets them exactly. The input P1dB is the output P1dB less the model's S21 plus 1 dB, and the IIP3 is the output intercept less the S21. The law has no supply term. At fast_cold the transistors' output P1dB is 5.5 dB and their output intercept 2.2 dB above it (law -3.41 and 5.60 dBm, transistors 2.11 and 7.75 dBm). The law replaces one anchored on the tt P1dB with an IIP3 9.64 dB above it. The records give 4.6 to 8.0 dB between them.

Failures and fixes with the linearity bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two tones off the record's grid
   The first two-tone deck set the tones at 31.95 and 32.05 GHz, each half a bin off the 100 MHz grid of the 10 ns record. The tones and their products were orthogonal among themselves, but the offset and the harmonics, which sit on the grid, were not. A unit test with an offset of 0.05 read a product of 2e-4 as 1.6e-4. The tones moved to 32 and 32.1 GHz, where every component falls on the grid, and the reader checks that each frequency holds a whole number of periods.

A figure read under the wrong name
   The first fit after ``make linearity`` stopped, because it asked for a figure the bench prints as iip3_dbm_m40, not iip3_m40. It fails rather than fits without the figure. The name was corrected and the fit rerun on the same records.

A law that read current and temperature apart
   The first law had a free slope in the output stage current and a linear term in temperature. It met the three records with a slope of 6.14 dB per dB of current, because with frozen codes the current follows PTAT, so current and temperature move together across the three corners and the fit cannot tell them apart. Such a law would move the P1dB by 14 dB for a code 30% away from the calibrated one. The current term is now fixed as its square, and the three records fix a quadratic in temperature.

Operating points without ports
   The first mismatch decks for the RF current left the 50 ohm port resistors out, the trap that the first ``hold_op.sp`` met. rf_in and rf_out then floated at DC, and every operating point came out as NaN. The port resistors were put back.

Output match
~~~~~~~~~~~~

The rf bench prints S22 from 24 to 40 GHz (own stretch row s22, at most -10 dB). match_out is one shunt coil with its damping rppd and rsil in series across it (about 155 ohm), and one series cap_cmim to rf_out. At tt, on the circuit of commit a00f7bc, S22 is -5.63 dB at 24 GHz and -7.0 to -7.5 dB from 30 to 40 GHz. Z22 runs from 29 + j42 ohm at 24 GHz to 123 ohm at 38 GHz. One attempt put an ideal resistor across the coil, in a copy of the tt run folder:

.. list-table:: S22 against an added resistor across match_out's coil, rf pass at tt
   :header-rows: 1

   * - Added resistor
     - Highest S22
     - Lowest S21
     - S21 at 32 GHz
   * - none
     - -5.63 dB
     - 18.02 dB
     - 25.26 dB
   * - 300 ohm
     - -7.32 dB
     - 17.27 dB
     - 24.33 dB
   * - 150 ohm
     - -8.73 dB
     - 16.57 dB
     - 23.48 dB
   * - 100 ohm
     - -9.69 dB
     - 15.92 dB
     - 22.72 dB

Even 100 ohm leaves S22 above -10 dB and costs 2.1 dB of the lowest S21. fast_cold has only 2.24 dB to the locked 15 dB, so that loss would use all of it. A flat 50 ohm across the band needs a second section in match_out, which would be retuned with the drawn coils. The stretch row is missed and gates nothing.

Drawn passives in 3D EM
-----------------------

The four networks and the three emitter coils are drawn by ``layout/coils.py`` (KLayout, ``make coils``), one GDS and one record for each structure in ``build/layout/coils``. Each is drawn in the core's coordinates with its leads to the pins of hbt_core and a Metal1 plane under its leads, opened under the windings. The plane stands for the core's mesh and the networks' own ground. The script writes a port polygon for every terminal of a structure, on layers 201 and up, as a via port from the plane to the metal of the terminal. ``make em`` runs gds2palace and Palace on each structure from 1 to 60 GHz in 60 points and writes its S-parameters to ``build/em``. The fit in ``luaten/emfit.py`` turns them into the parameters of the models in ``spice/coil.spice`` and writes ``spice/coil_em.spice``, which records the geometry digest of each structure. ``tests/test_coils.py`` draws the structures again and fails when a digest no longer matches, so a changed coil needs a new ``make em``.

.. figure:: plots/floorplan.png

   The RF path as drawn: the core, match_in west of it, the interstages and match_out north of it and the emitter coils south of it (``doc/plots/floorplan.py``, ``make floorplan-plot``). Each structure's plane is cut back to the core's outline in the plot.

Structures
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Structure
     - Drawing
     - Ports
   * - match_in
     - a tapped pair: the shunt loop on TopMetal2 (150 um by 180 um, 8 um wide) from rf_in to a stack down to the plane, and the series loop on TopMetal1 18 um inside it, leaving the tap in the opposite sense, to the block capacitor
     - rf_in, series
   * - interstage, interstage2
     - stacked single-turn loops 8 um wide, the shunt winding on TopMetal2 and the series winding on TopMetal1 under it, both leaving the collector in the same sense. The collector lead rises from the c pad up the loop's west side; the cold end leaves south to the feed decoupling and the series end runs east on TopMetal1 to the block capacitor
     - c, cold, series
   * - match_out
     - the kit's single-turn inductor2, 8 um wide and 115 um across, with the collector lead from the c pad
     - c, cold
   * - emitter1 to emitter3
     - the emitter lead south from the e pin (TopMetal2 20 um wide, then TopMetal1 under the vcc bus) into a single-turn inductor2 8 um wide, whose far end is stacked down to the plane. Inner diameters 44 (the kit's smallest at this width), 116 and 56 um
     - e

The EM settings are the SG13G2_FEM_200um stackup shipped with gds2palace, a refined cell size of 2 um at the conductors, 10 cells a wavelength, 70 um at most elsewhere, no mesh refinement, Palace's adaptive frequency sweep and 8 MPI ranks. Palace's error estimator is switched off (``EstimatorMaxIts`` 0), because with no refinement it only costs time. The last runs of the seven structures took 108 to 581 s each, about 35 minutes for the set on 8 cores, so ``make em`` stays outside CI, and the geometry test guards the fit.

Mesh
~~~~

emitter3 was run at a refined cell size of 2 um and of 1 um. At 30 GHz its inductance moved from 182.93 to 183.32 pH (0.2%) and its Q from 10.88 to 11.06 (1.6%), while the unknowns rose from 0.45 to 0.96 million and the time from 100 s to 249 s. The 2 um mesh is used.

Models and fit
~~~~~~~~~~~~~~

Three models are fitted, each a lumped circuit in ``spice/coil.spice`` with a numpy twin in ``luaten/emfit.py`` that a test checks against ngspice:

- em_coil: the inductance in series with its DC resistance and a skin-effect branch (a resistance in parallel with an inductance, so that the resistance rises and the inductance falls with frequency), a capacitance across the winding, and at each end a capacitance to the substrate in series with its loss.
- em_xfmr: two such windings coupled by k, with capacitances between their ends.
- em_tap: two windings that meet at an internal tap, reached from the port through a shared lead, with a capacitance between the far ends and an end branch at every node. The networks are this kind, because both windings of each share a terminal.

The fit is a least-squares fit of the model's S-parameters to the EM over the whole grid, started from values read off the low-frequency impedance, from several splits of the skin-effect branch. Its error is the largest magnitude of S_model - S_em over every frequency and port pair. The fit is tested on S-parameters computed from a model with known values, which it gives back within 1%, and a truncated, garbled or non-passive EM file makes it fail.

Results
~~~~~~~

Figures of the 3D EM at 30 GHz (``benches/em.py fit`` on the runs in ``build/em`` of the drawing committed with this section). A winding is measured between its ends with the other ports open, so its inductance includes its lead and rises towards its self-resonance.

.. list-table::
   :header-rows: 1

   * - Structure
     - Inductance
     - Q
     - Coupling
     - Self-resonance
     - Largest fit error
   * - match_in, shunt and series
     - 412 and 349 pH at 1 GHz
     - 7.3 at 20 GHz
     - -0.35 at 1 GHz
     - 30.6 GHz
     - 0.048
   * - interstage, shunt and series
     - 382 and 429 pH
     - 12.0 and 9.1
     - 0.64
     - above 60 GHz
     - 0.085
   * - interstage2, shunt and series
     - 415 and 468 pH
     - 11.6 and 8.7
     - 0.64
     - above 60 GHz
     - 0.112
   * - match_out
     - 300 pH
     - 18.4
     -
     - above 60 GHz
     - 0.041
   * - emitter1, 2, 3 (lead, coil and return)
     - 148, 478 and 183 pH
     - 10.3, 10.1 and 10.9
     -
     - above 60 GHz, 45.5 GHz, above 60 GHz
     - 0.008, 0.051, 0.011

.. figure:: plots/coils_em.png

   Inductance and Q of every winding against frequency, 3D EM and fitted model (``doc/plots/coils_em.py``, ``make em-plot``).

The fitted em_tap values of the interstages are not physical (k sits at its bound of 0.95 and the shared lead takes about 136 pH), although the model meets the EM within 0.03 from 24 to 40 GHz. The fit error rises above 55 GHz, where the stacked windings, about a fifth of a wavelength long, behave as lines.

RF figures on the fitted models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off still runs the RF path on the lumped models of ``spice/coil.spice`` (Q of 12), and ``signoff/pending`` holds the RF rows on the fitted models as an open item. The attempts below ran the frozen S-parameter and noise pass of the rf bench at the six corners, with the codes and headers of rf bench runs of commit b8300d0, the extracted stage cells, and the networks, emitter coils and leads of the RF level replaced by the fitted models, in a work folder outside the project.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Drawing
     - Result
   * - 1
     - the first drawings: match_in as the kit's centre-tapped inductor3, the interstages as above
     - match_in resonated at 38 GHz with a coupling of 0.73 between its halves against 0.34 in the lumped design
   * - 2
     - match_in as stacked loops of opposite sense
     - the input pair resonated at 29 GHz through its inter-winding capacitance
   * - 3
     - match_in as concentric loops (the drawing above), interstages as above
     - lowest S21 16.6 to 17.6 dB and noise figure at most 5.54 dB, but S11 -4.6 to -5.2 dB against -7 dB and a spread of 2.38 dB against 2 dB. With the lumped match_in in its place S11 returned to -10.2 dB at tt, and the lumped match_in with its end capacitances doubled or tripled gave -9.2 and -7.5 dB (with the interstages of attempt 4), so the input pair's capacitance is what fails
   * - 4
     - the same loops larger and 6 um wide, and interstages shrunk to put their shunt branches into the 35 to 41 GHz window
     - the input pair resonated at 25.5 GHz (S11 -5.8 dB), and the smaller interstages cost 4 dB at 24 GHz (lowest S21 12.0 to 13.1 dB)
   * - 5
     - match_in as two separate two-turn inductor2 coils
     - S11 -3.3 to -4.3 dB and a noise figure up to 7.96 dB

A search over the block capacitors, tank loads, emitter rppd and feedback resistors (50 passes of a simplex from attempt 3) did not move S11 above -4.5 dB. Lumped trials with the end capacitances doubled showed that the input needs a coupling near 0.2 to 0.25 or smaller windings to hold S11 under -8.5 dB, at a cost in noise figure at slow_hot. With the EM-based branch definition (the shunt winding with its cold end grounded, the series end open and 24 fF at the collector; the series winding with the collector grounded, in series with the block and 79 fF) the interstages of attempt 3 put their series branches at 25.1 and 24.2 GHz and their shunt branches at 34.0 and 32.3 GHz, under the 35 to 41 GHz window.

Not done
~~~~~~~~

- The RF rows on the fitted models, a retune that meets them and a flatter band (the stretch row s21_ripple_db is printed on the lumped models).
- The 3D EM of the core's ground plane and straps against the estimates in ``spice/lna_rf.spice``.
- The drawn emitter lead and coil of stage 1 give 148 pH from the e pin to the plane against the 119 pH of the estimated lead, return and coil, and DC resistances of 0.85 to 1.14 ohm against 0.51 to 1.0 ohm, which the replica emitter rsil would have to follow.

Failures and fixes with the drawn passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Port through another metal
   The first interstage and inductor3 runs stopped in Palace with an MFEM abort in its face table. Their series ports ran from Metal1 to TopMetal2 through TopMetal1 metal. Each port now joins the plane to the metal of its own terminal, with nothing between.

Emitter stub on the lead's stack
   The first emitter1 drawing placed the coil's far-end stub across the stack of the lead, a short, and gmsh left 26 volumes without elements. The coil now sits 20 um west of the lead, its far end stacked down away from it.

Error estimate costing half the run
   match_out took 534 s, 276 s of them in Palace's error estimate, which serves only mesh refinement. It is switched off, and the same structure solves in about 6 minutes.

Coil diameter under the kit's minimum
   emitter1 drawn with inner diameters of 16 and 30 um gave the same coil, because the inductor2 PCell raises the diameter to its minimum for the width. The script now asks for 44 um, the value it draws.

Port wider than its lead
   A series port 6 um tall on a TopMetal1 lead 5 um wide left the winding open, and the EM showed a capacitance. Each port is now 2 um narrower than its lead.

Negative lead inductance in the fit
   The first em_tap fit of match_in gave a lead of -4.9 fH, because the start took a share of a negative mutual inductance. The start now takes its share of the magnitude, and a known-answer test with a coupling of -0.35 was added.

Search logic verification
-------------------------

cal_sar is simulated in Icarus around the real-number model of the bias chain (``model/luaten_model.sv``, with the package fitted at tt in ``model/luaten_params.sv``). The model gives each stage a sense and a target voltage that both hang from vgn, so vgn settles after iptat with its own time constant and the sense node settles after every trial code. Each comparator decides on the rising strobe with its offset in volts and holds its output between strobes. The bench compares each final code with ``luaten_bias_law::ideal_code``, the highest code whose sense voltage plus offset is at or below the target.

Testbench
~~~~~~~~~

``rtl/cal_sar_tb.sv`` runs with a 50 MHz clock. The plusarg ``+seed`` (default 1) seeds ``$urandom`` and ``+cases`` (default 135, 15 of each sequence, about 11 s) sets the number of cases. The sequences take turns case by case. Every case begins with iptat off and a reset, and draws for each stage a target error between -0.20 and +0.18, which puts the ideal code from about 7 below code 0 to about 8 above code 63, and a comparator offset between -5 mV and +5 mV. The temperature is drawn between -40 and 105 C, with every seventh case at -40 C and the next at 105 C.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Stimulus
   * - normal
     - iptat on 100 to 119 cycles (2.0 to 2.4 us) before enable, enable falls 1 to 20 cycles after done
   * - held
     - as normal, with enable held high until 150 cycles after done
   * - second_enable
     - enable falls after done and rises again 5 to 14 cycles later, and stays high for 150 cycles
   * - early_enable
     - iptat and enable rise together, so vgn is still settling during the wait
   * - reset_wait, reset_search
     - reset asserted 3 to 62 or 66 to 95 cycles after enable, enable low before reset is released, then a new calibration
   * - drop_wait, drop_search
     - enable falls 1 to 63 or 64 to 93 cycles after enable, then a new calibration
   * - drop_finish
     - enable falls 94 cycles after enable, so the sequencer sees it in FINISH one cycle before done would rise, then a new calibration

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
     - Checks in the last run
   * - reset_state
     - codes at mid-scale (100000), done and cmp_clk low, 1 ns into reset and 3 cycles after its release
     - 270
   * - codes_mid_before_search
     - codes at mid-scale and done low at every clock from enable to the first strobe
     - 9315
   * - done_latency
     - done rises within 120 cycles of enable
     - 135
   * - done_cycles
     - done rises exactly 97 cycles after enable
     - 135
   * - first_strobe
     - the first strobe comes at least 66 cycles (synchroniser and wait) after enable
     - 135
   * - strobe_count
     - exactly six strobes between enable and done
     - 135
   * - strobe_settle
     - the codes have not changed for at least 80 ns when cmp_clk rises
     - 975
   * - strobe_width
     - cmp_clk is high for one clock period
     - 971
   * - code_accuracy
     - each code within one LSB of its ideal code
     - 405
   * - codes_frozen, done_held, cmp_clk_low_after_done
     - while done is high, at every clock, the codes equal those at the rise of done, done stays high without reset and cmp_clk stays low, and no strobe rises
     - 5386 + 5386 + 6361
   * - reset_mid_calibration
     - 1 ns after reset is asserted in the wait or the search, codes at mid-scale and done and cmp_clk low
     - 30
   * - enable_fall_mid_scale
     - 5 cycles after enable falls in the wait, the search or FINISH, codes at mid-scale and done and cmp_clk low
     - 45
   * - sequence_reached
     - the interrupt met the state that the sequence aims at, read from the state register of cal_sar
     - 75
   * - idle_after_interrupt
     - after an interrupt the codes stay at mid-scale with no strobe and done low for 10 cycles
     - 75
   * - second_enable_ignored
     - after the second rising edge done stays high and no strobe comes
     - 15

The last column is from the last run of the logic bench (seed 1, 135 cases). The testbench prints each failing check with its case, sequence, temperature, stage, code, ideal code, target error and offset, then a count of the checks run and failed by name, and ``failures = N``.

Reset test
~~~~~~~~~~

``rtl/cal_sar_reset_tb.sv`` holds reset low from time zero, so no falling edge reaches the asynchronous reset and the first clock applies it. The comparator outputs are driven unknown until their first strobe, as a latch powers up. From the first falling clock edge after the first rising one, every output (code1 to code3, cmp_clk and done) is sampled at each falling clock edge through reset, 110 cycles with iptat on, the first enable and done, and 10 cycles after done. Each sample with an X or Z bit counts towards ``unknown_outputs``. The test stops with an error if done does not rise within 200 cycles of enable.

Sign-off bench
~~~~~~~~~~~~~~

The command bench ``logic`` (``benches/logic.py``, with ``no_corners``) compiles both testbenches from ``model/luaten_params.sv``, ``model/luaten_model.sv`` and ``rtl/cal_sar.sv`` into the run folder, runs them with their default plusargs and prints ``failures`` and ``unknown_outputs``. It exits non-zero when iverilog or vvp fails or a figure is printed other than once. It never uses ``build/cal_sar.vvp``, so a fault applied to a copy of ``rtl/cal_sar.sv`` is what runs. The last run, ``signoff sim signoff/luaten.toml logic --corner tt``, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - logic.failures (cal_sar_tb, seed 1, 135 cases, 29849 checks)
     - 0
     - at most 0
   * - logic.unknown_outputs (cal_sar_reset_tb, 220 samples of 5 outputs)
     - 0
     - at most 0

The same testbench run by hand with ``+cases=540`` and ``+seed=2`` or ``+seed=3`` also gave ``failures = 0``, over 119472 and 119284 checks.

The planted fault ``tests/faults/stage3_comparator_index.patch`` makes stage 3 latch its bits from the comparator of stage 2, so the third stage takes the code of the second. On a patched copy with the design values of the model the same command gave ``failures = 131``, all of them code_accuracy on stage 3. In the other 4 of the 135 cases the code of stage 2 happened to lie within one LSB of the ideal code of stage 3. The reset test still gave 0, as expected for this fault. In ``signoff run signoff/luaten.toml --only faults -j 2`` the patched pass reported logic_bench at 131 again, but the check as a whole ran into signoff's 60 min time-out, because its clean pass reruns the calibration rows at every corner on two cores. In the whole sign-off run of ``.ci/run`` on commit 4a9b125, with the package fitted at tt, the fault was caught with ``failures = 130``.

Enable with iptat
~~~~~~~~~~~~~~~~~

In the early_enable cases iptat rises with enable, so vgn starts from zero at the enable edge. The codes were all within one LSB of ideal. With the model's vgn time constant of 170 ns, vgn has reached 0.99972 of its final value by the first strobe, 70 cycles after enable. The decision compares vs with vt, and both scale with vgn, so only the comparator offset, which is fixed in volts, gains weight (by 1/vgn) while vgn is low. To see the margin, a scratch copy of the testbench that raised iptat 60 cycles after enable (vgn 0.673 at the first strobe) over 60 cases gave 2 codes of 180 two LSB above ideal, both with offsets near -4 mV. The transistor circuit may settle vgn more slowly than the model's design value (1 to 3 us was estimated in the review before the diode was resized), so the early case on transistors still needs its own run.

Calibration sweep
~~~~~~~~~~~~~~~~~

``make logic-sweep`` (``SWEEP_SEED``, default 1, ``SWEEP_CASES``, default 4000) runs the testbench with ``+sweep``. Every case keeps iptat on, resets, draws a temperature between -40 and 105 C and, for each stage, a target error between -0.15 and +0.12 (ideal code about 4 to 59) and a Gaussian comparator offset of 1 mV sigma, then calibrates with every check of the normal sequence active. The replica error is ``replica_ua`` of the final code against the replica current at which the sense voltage equals the target exactly. Each run takes about 3 min. Two runs with the package fitted at tt on commit 3fd3101 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Seed 1
     - Seed 2
   * - cases (stage calibrations)
     - 4000 (12000)
     - 4000 (12000)
   * - code one LSB below ideal
     - 119
     - 142
   * - code at ideal
     - 11775
     - 11743
   * - code one LSB above ideal
     - 106
     - 115
   * - code further from ideal
     - 0
     - 0
   * - replica error, mean
     - -0.247%
     - -0.249%
   * - replica error, sigma
     - 0.393%
     - 0.393%
   * - replica error, lowest and highest
     - -2.227%, +1.433%
     - -2.191%, +1.660%
   * - failed cases
     - 0
     - 0

The mean of -0.25% is half an LSB, because the search keeps the highest code at or below the target. The sigma is that of a uniform quantisation of one LSB (0.14%) and of a 1 mV offset on about 300 mV of sense voltage (0.33%) together. The codes one LSB off ideal come from decisions within a fraction of an LSB of the threshold, where the sense node still carries 0.8% of the last trial step after 80 ns (4.8 time constants of 16.5 ns).

Failures and fixes in the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No check of the testbench or of the reset test failed on ``rtl/cal_sar.sv``, so cal_sar is unchanged, and the transistor benches and the flow run the same logic as before.

Reset check of the first case
   The first version of the testbench started with reset already low, and its first reset_state check saw every output unknown. The flip-flops of cal_sar take reset on the falling edge of rst_n or at the next clock, and a reset that is low from time zero has no falling edge in simulation. The testbench now starts with reset high, so each case's reset has an edge. The reset test holds reset low from time zero on purpose and samples from the first clock on.

Not covered
~~~~~~~~~~~

- Enable held high through a reset. The synchroniser is reset with the rest, so the held level is taken as a new edge when reset is released, and a scratch run showed a full calibration with done 97 cycles after the release. The architecture does not say whether this is intended, so no check holds it either way.
- Enable pulses shorter than a clock period, and metastability of the synchroniser, which Icarus does not model.
- Unknown levels on enable or on cmp after the first strobe.
- The fitted parameters of corners other than tt, and any settling of vs and vt slower than the model's 16.5 ns.
- The gate-level netlist of the stock flow, which has not been simulated.
- The early enable on transistors, which is covered by ``make startup`` (section Start-up on transistors) and not by this bench.

Search logic layout
-------------------

cal_sar is taken from RTL to a routed layout by the PDK's stock OpenROAD flow (platform ihp-sg13g2, cells sg13g2_stdcell). ``flow/run.sh FOLDER`` runs the flow's Makefile with ``flow/config.mk`` in the folder it is given, after removing any results left there, and ends with the flow's KLayout DRC. ``make flow`` runs it into ``build/flow``. The command bench ``flow`` of ``signoff/luaten.toml`` runs the same script in its own run folder and reads its figures from the flow's logs and reports with ``luaten/flow.py``.

.. list-table:: Flow settings (``flow/config.mk``)
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell
     - timing is repaired and reported at both ends of the library
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.2 ns, 0.1 ns
     - repair leaves room for the final extraction
   * - ``DIE_AREA``, ``CORE_AREA``
     - 140 by 140 um, core from 20 to 120 um
     - the stock power ring wants a core of 100 um, 20 um inside the die
   * - ``PLACE_DENSITY``
     - 0.5
     -
   * - ``MAKE_TRACKS``
     - pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cell grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the hook sets ``clock_tree_built``, reads the SDC again so that the port budgets count from the built tree, then repairs timing and legalises
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_report.tcl``
     - writes the worst setup and hold slack of each corner (``6_corner_slack.rpt``) and their paths (``6_corner_paths.rpt``), because the stock metrics merge the corners
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells break M1.b
   * - ``SYNTH_HDL_FRONTEND``, ``OR_SEED``, ``NUM_CORES``
     - slang, 1, ``nproc``
     -

``flow/run.sh`` gives each run a short TMPDIR of its own under /tmp and removes it at the end, because yosys-abc hangs where TERM is dumb or unset and TMPDIR is long, and because yosys keeps a Liberty cache in TMPDIR that would otherwise carry over from one run to the next. The flow's ``make lvs`` fails as installed and is not run.

Constraints
~~~~~~~~~~~

``flow/cal_sar.sdc`` sets the 50 MHz clock (20 ns) with 0.2 ns of setup and 0.05 ns of hold uncertainty, and a 5% derate, early and late, on every cell and net. The port budgets count from the mean clock arrival at the registers (``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``), which before the tree is the clock itself. The clock is driven by sg13g2_buf_4 and every other input by sg13g2_buf_1.

.. list-table:: Port budgets
   :header-rows: 1

   * - Port
     - Direction
     - Delay, max and min
     - Load
     - Reason
   * - cmp[2:0]
     - in
     - 10 ns, 0 ns
     -
     - the StrongARM latches resolve within half a cycle of cmp_clk and hold until the next strobe
   * - enable
     - in
     - 10 ns, 0 ns
     -
     - asynchronous and caught by the two-stage synchroniser, so only its wire to the first stage is timed
   * - rst_n
     - in
     - 5 ns, 0 ns
     -
     - released on clk by the driver outside, with recovery and removal timed at every register
   * - code1 to code3
     - out
     - 5 ns, 0 ns
     - 5 fF
     - one sg13g2_buf_1 DAC switch buffer per bit, and the DAC settles over the four cycles before its strobe
   * - cmp_clk
     - out
     - 5 ns, 0 ns
     - 15 fF
     - three sg13g2_buf_2 comparator clock buffers, inside the cmp budget
   * - done
     - out
     - 10 ns, 0 ns
     - 20 fF
     - crosses a pad and the board

Results
~~~~~~~

The figures below are from the routed layout with the flow's own extraction (OpenRCX in its final stage), which gives both corners the same parasitics. They come from ``make flow`` on commit 7598659, and ``signoff sim signoff/luaten.toml flow --corner tt`` on commit 7800ee0 printed the same figures. The bench has no corners of its own, and tt only names the run. The core area is that of the core after the flow snaps it to the rows (20.16 to 120 um in x, 22.68 to 117.18 um in y).

.. list-table:: ``make flow``, routed cal_sar
   :header-rows: 1

   * - Figure
     - Value
   * - cells (without fill and tap cells)
     - 266: 39 registers, 176 logic cells, 41 port, repair and hold buffers, 10 clock tree cells
   * - core area
     - 9435 um2, 43% used (die 19600 um2)
   * - worst setup and hold slack, slow corner
     - 8.843 ns and 0.323 ns
   * - worst setup and hold slack, fast corner
     - 9.402 ns and 0.103 ns
   * - detailed router violations
     - 0 (53, 10, 19 and 0 over its four iterations)
   * - antenna violations
     - 0
   * - KLayout DRC errors of the flow's deck (sg13g2_minimal), density rules left out
     - 0
   * - density errors of the same deck
     - 13, not counted (see below)
   * - run time
     - 2 min 31 s to 4 min 27 s wall and 375 to 510 s of CPU on 8 threads, with the machine shared

The worst hold path at both corners ends at an output (code1[3]) with its 0 ns minimum budget, and the worst setup path runs from enable into the synchroniser with its 10 ns budget. ``flow.violations`` is the sum of the router's final count, the antenna violations and the DRC errors outside the density rules, and ``flow.slack_slow_ns`` and ``flow.slack_fast_ns`` are the worse of setup and hold at each corner.

The 13 density errors are the global density of Activ, GatPoly and Metal1 to Metal5 and their coverage in any 800 um window, each flagged once over the whole die. The window is larger than the die, global density is a property of the chip, and the flow fills metal only, so these rules are left to the chip after its own fill. The bench prints them apart as ``flow.density_violations``. The kit's larger deck (``sg13g2_maximal.lydrc``) was run once by hand on the GDS of the same ``make flow`` run, in 80 s on one thread, and found the same 13 errors and no other. It is not part of the bench. No gate-level simulation of the routed netlist and no equivalence check against the RTL have been run.

Failures and fixes in the flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slack per corner read from the path instead of its check
   The first per-corner report took the slack of ``[$path_end path]``, as the stock metrics do for their critical path, and gave -11.17 ns of setup slack at the slow corner where ``report_checks`` showed +8.84 ns on the same path. The slack of a path end is that of its check, so the report now reads ``[$path_end slack]``, which agrees with ``report_checks`` at both corners for setup and hold.

Density rules on a block
   The flow's DRC reported 13 errors on its first run, all of them global density and coverage rules over the whole die. They are counted apart from the rule errors, as described above, and are not waived for the chip.

Liberty cache shared between runs
   With TMPDIR set to /tmp, yosys left a cache of the merged Liberty in ``/tmp/yosys-liberty-scl-cache-0`` that a later run could read instead of the Liberty files. Each run now gets a temporary folder of its own under /tmp, short enough for yosys-abc, and removes it when it ends.

Real-number model
-----------------

The figures of this section are from the sign-off run on commit 3fd3101 and the records made on it, before the feeds, leads and retune of the RF path, except where a run of commit 98c105e is named. The model bench fits its own package at every corner of every run, and the datasheet gives the fit at tt, the check point and the records of commit 98c105e.

``model/luaten_model.sv`` describes the bias chain and the RF path in four packages, with every parameter in ``luaten_params`` (``model/luaten_params.sv``). The model bench writes that package at each corner, and the committed copy is the one fitted at tt (``make model-params``).

The bias law gives the DAC current of a code as the LSB times the code's weight in LSB, which is FIXED_LSB for the always-on units plus BIT0_LSB to BIT5_LSB for the bits that are set. The LSB is LSB_PER_IPTAT times iptat, with a linear term LSB_TC about 27 C. The replica carries VB_RATIO times the DAC current, and each RF device RF_TO_REPLICA times eight replicas, with its own linear term RF_TC. The sense voltage is SENSE_RATIO times the DAC current in RSENSE_OHM (linear term RSENSE_TC), and the target voltage is the sense voltage of TARGET_LSB LSB. ``ideal_code`` returns the highest code whose sense voltage the comparator sees at or below the target.

The RF law gives S21 and the noise figure in dB at 24, 28, 32, 36 and 40 GHz as a constant, plus a coefficient for each stage times the natural log of that stage's RF current over 4 mA, plus a linear and a quadratic term in the temperature from 27 C. Between the five frequencies the model interpolates linearly, and the lowest gain of the band is taken over the five points only. ``s21_at_codes_db`` and ``nf_at_codes_db`` take the three codes and the temperature through the bias law.

The linearity law at 32 GHz (package ``luaten_linearity_law``) takes the output P1dB and the output intercept as the square of the output stage current times a quadratic in the temperature. It is fitted to the records of ``make linearity`` at slow_cold, tt and slow_hot (section Linearity at three corners), which it meets exactly. The input P1dB is the output P1dB less the model's S21 plus 1 dB, and the IIP3 is the output intercept less the S21. At fast_cold the law reads the transistors' output P1dB 5.5 dB low and their output intercept 2.2 dB low, because it has no supply term.

Fit
~~~

The ``model`` bench (``benches/model.py``, deck ``benches/model_rf.sp``) runs the whole analog top with the codes tied (``benches/frozen_circuit.spice``, ``calibration.tie_codes``), the extracted stage cells and every other block from its schematic, without a calibration pass. One deck runs at each temperature, and the code sets are changed by ``alter`` between analyses.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Operating points
     - Noise runs (codes of stages 1, 2, 3)
   * - the corner's
     - (1, 2, 4), (8, 16, 32), (34, 34, 34)
     - all at 0, 34 and 63, then one stage at 0 or 63 with the other two at 34 (nine)
   * - the other end of the range, 105 C for tt
     - (34, 34, 34)
     - all at 0, 34 and 63
   * - 27 C, -40 C for tt
     -
     - (34, 34, 34)

Each noise run covers 24 to 40 GHz in five points. It gives the noise figure from the input-referred noise with a noiseless 50 ohm source, and \|S21\| as twice the output over the input-referred noise, which is the gain from the source EMF into the 50 ohm load. The device currents are read from the operating point that the noise run leaves, and vs and vt only from the explicit operating points. The DAC law is fitted by least squares over every code at the corner's temperature on the three DACs, with the LSB taken as the mean step (the sum of the bit currents over 63). TARGET_LSB is the DAC current whose sense voltage equals vt. The RF law is fitted at each frequency over the 13 noise runs, with the measured RF collector currents.

The check runs the transistors at codes 22, 41 and 53, which no fit point uses, halfway between 27 C and the second temperature (66 C, or -6.5 C at the hot corners). The model is compiled with the fitted package in Icarus (``model/model_check.sv``), and ``s21_error_db`` is the difference of the two S21 figures at 32 GHz. The bench also prints the fitted parameters and the rms residual of each fit, and fails when a simulation, a measure or the Icarus run fails.

Results
~~~~~~~

Every figure below is from the model bench in the whole sign-off run on commit 3fd3101, with the extracted stage cells, the package model and the other blocks from their schematics. The bench took 48 s of CPU at tt when run alone (``make model-params``).

.. list-table:: Model against transistors at the check point
   :header-rows: 1

   * - Corner
     - Check temperature
     - S21 at 32 GHz, transistors
     - S21 at 32 GHz, model
     - s21_error_db
     - dac_dnl_max_lsb
   * - tt
     - 66 C
     - 23.546 dB
     - 23.549 dB
     - 0.003
     - 0.026
   * - slow_cold
     - 66 C
     - 23.468 dB
     - 23.465 dB
     - 0.003
     - 0.036
   * - slow_hot
     - -6.5 C
     - 22.635 dB
     - 22.707 dB
     - 0.071
     - 0.028
   * - fast_cold
     - 66 C
     - 23.076 dB
     - 23.077 dB
     - 0.001
     - 0.029
   * - crossed_slow_hot
     - -6.5 C
     - 19.818 dB
     - 19.897 dB
     - 0.078
     - 0.028
   * - crossed_fast_cold
     - 66 C
     - 25.742 dB
     - 25.746 dB
     - 0.004
     - 0.029

The row model_s21 (at most 1 dB) is met at all six corners. The residual of the S21 fits is 0.015 to 0.029 dB rms and that of the noise figure 0.005 to 0.017 dB rms. The hot corners miss by more, because their stage coefficients are fitted at 105 C and the check runs at -6.5 C. Stage 1 moves S21 by 1.86 dB per neper of its current at 105 C and by 2.28 dB at -40 C at the same process (slow_hot and slow_cold), which the law holds constant.

.. list-table:: Fitted parameters, model bench at each corner
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - crossed_slow_hot
     - crossed_fast_cold
   * - LSB_PER_IPTAT
     - 0.06103
     - 0.06040
     - 0.05969
     - 0.06175
     - 0.05969
     - 0.06175
   * - LSB_TC (ppm/K)
     - 12
     - 21
     - 21
     - 5
     - 21
     - 5
   * - FIXED_LSB
     - 172.74
     - 173.13
     - 175.51
     - 171.60
     - 175.51
     - 171.61
   * - BIT0_LSB to BIT5_LSB
     - 1.009, 2.026, 3.990, 7.990, 15.991, 31.993
     - 1.015, 2.036, 3.988, 7.987, 15.987, 31.987
     - 0.990, 2.022, 3.977, 7.984, 15.998, 32.028
     - 1.013, 2.029, 3.992, 7.991, 15.989, 31.986
     - 0.989, 2.022, 3.977, 7.984, 15.998, 32.028
     - 1.013, 2.029, 3.992, 7.991, 15.989, 31.986
   * - TARGET_LSB
     - 207.05
     - 207.47
     - 210.19
     - 205.74
     - 210.19
     - 205.74
   * - SENSE_RATIO
     - 1.5787
     - 1.5781
     - 1.5758
     - 1.5807
     - 1.5769
     - 1.5804
   * - VB_RATIO
     - 3.986
     - 3.974
     - 3.976
     - 3.986
     - 3.982
     - 3.985
   * - RF_TO_REPLICA
     - 1.021
     - 1.012
     - 1.012
     - 1.039
     - 1.008
     - 1.044
   * - RSENSE_OHM at 27 C
     - 1484.7
     - 1693.9
     - 1693.9
     - 1280.2
     - 1280.1
     - 1693.9
   * - S21 at 32 GHz, 4 mA a stage, 27 C (dB)
     - 22.85
     - 23.02
     - 23.02
     - 22.22
     - 20.30
     - 24.94
   * - S21 at 32 GHz, stages 1, 2, 3 (dB per neper)
     - 2.22, 0.73, 1.68
     - 2.28, 0.74, 1.78
     - 1.86, 1.22, 1.72
     - 2.25, 0.65, 1.42
     - 1.89, 1.15, 1.72
     - 2.25, 0.58, 1.47
   * - S21 at 32 GHz, temperature (mdB/K, mdB/K²)
     - -1.05, -0.004
     - -5.24, -0.019
     - -5.07, -0.019
     - 2.23, -0.006
     - -2.60, -0.018
     - 0.52, -0.008
   * - NF at 32 GHz, 4 mA a stage, 27 C (dB)
     - 3.12
     - 3.51
     - 3.51
     - 2.84
     - 3.82
     - 2.58
   * - NF at 32 GHz, stage 1 (dB per neper)
     - -0.42
     - -0.42
     - -0.25
     - -0.44
     - -0.36
     - -0.36
   * - NF at 32 GHz, temperature (mdB/K)
     - 9.8
     - 11.1
     - 10.9
     - 9.0
     - 11.3
     - 8.5

At fixed codes the stage currents rise in proportion to the absolute temperature, so most of the gain's temperature dependence sits in the current terms, and the temperature terms are small. slow_cold and slow_hot share the process and supply, and their fits, made from different temperatures, agree on S21 at 32 GHz within 0.01 dB in the records below. TARGET_LSB less FIXED_LSB puts the ideal code at 34 at every corner, as the whole-circuit calibrations find.

Planted fault
~~~~~~~~~~~~~

``tests/faults/dac_bit3_width.patch`` enters bit 3 of bias_dac with w=2u over two fingers instead of w=4u, so the bit carries 4 LSB instead of 8. The sign-off configuration rebuilds the netlists (``make -B netlist``) and expects the row dac_dnl to fail. The faults check of the sign-off run on commit 3fd3101 runs the model bench in a scratch copy of the project with the patch applied, and gives:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the fault
     - With the fault
   * - dac_dnl_max_lsb
     - 0.026
     - 3.765
   * - BIT3_LSB
     - 7.990
     - 4.235
   * - other bits
     - 1.009 to 31.993
     - about 6.8% higher each (1.080 to 34.17)
   * - LSB_PER_IPTAT
     - 0.06103
     - 0.05714
   * - FIXED_LSB
     - 172.74
     - 184.50
   * - TARGET_LSB
     - 207.05
     - 221.15
   * - S21 at 32 GHz at 4 mA a stage
     - 22.848 dB
     - 22.850 dB
   * - s21_error_db
     - 0.003
     - 0.008

The LSB is the mean step, so the missing 4 LSB shrink it by 59/63 and every other weight grows by 63/59. The RF law is unchanged, and the model still agrees with the transistors, since it follows the faulty DAC. dac_dnl fails at every corner with the fault (3.735 at slow_cold, 3.778 at slow_hot, 3.747 at fast_cold, 3.778 at crossed_slow_hot, 3.747 at crossed_fast_cold, against at most 0.5).

Long records
~~~~~~~~~~~~

``make records`` runs ``model/luaten_records.sv`` in Icarus with the package of tt, slow_cold, slow_hot and fast_cold from 5 C steps between -40 and 105 C, and writes ``build/records/CORNER.csv``. The figures below were made on commit dda10b8, with the packages that the model bench fits on that circuit and the linearity law fitted to ``make linearity``. The codes are those that ``ideal_code`` keeps at -40 C and at 105 C. They are 34 at both ends at all four corners, so the two frozen sets give the same records. The figures below are from the model alone.

.. list-table:: Records of the model, codes frozen at 34
   :header-rows: 1

   * - Corner of the package
     - S21 at 32 GHz, -40 / 105 C
     - Lowest S21 of the five points, -40 / 105 C
     - NF at 32 GHz, -40 / 105 C
     - Input P1dB at 32 GHz, -40 / 105 C
     - IIP3 at 32 GHz, -40 / 105 C
   * - tt
     - 24.48 / 25.88 dB
     - 17.45 / 18.64 dB
     - 2.25 / 3.50 dB
     - -26.97 / -26.12 dBm
     - -18.96 / -19.86 dBm
   * - slow_cold
     - 24.59 / 24.83 dB
     - 17.52 / 18.65 dB
     - 2.55 / 4.04 dB
     - -27.22 / -25.27 dBm
     - -19.21 / -19.01 dBm
   * - slow_hot
     - 24.58 / 24.84 dB
     - 17.51 / 18.65 dB
     - 2.55 / 4.04 dB
     - -27.21 / -25.28 dBm
     - -19.20 / -19.02 dBm
   * - fast_cold
     - 23.66 / 25.65 dB
     - 17.25 / 18.51 dB
     - 2.04 / 3.12 dB
     - -26.00 / -25.69 dBm
     - -17.99 / -19.43 dBm

S21 at 32 GHz rises with temperature at every corner, and the lowest gain stays above the specification's 15 dB. By the model the input P1dB stays below the stretch figure of -22 dBm over the whole range with every package, highest between 35 and 50 C (-24.3 to -23.5 dBm). At slow_cold and slow_hot the records at -40 and 105 C repeat the transistor records that the law was fitted to, since the ss packages barely differ.

The hold bench of the sign-off run on commit 3fd3101 (extracted stage cells) calibrated at one end of the range and ran at the other with codes 34 every time. Against the model with the package of the same process and supply:

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Run at
     - S21 at 32 GHz, hold bench
     - Model
     - Lowest S21, hold bench (119 points)
     - Model (five points)
   * - ss, 1.425 V
     - 105 C
     - 23.677 dB
     - 23.663 dB
     - 16.227 dB
     - 16.217 dB
   * - ss, 1.425 V
     - -40 C
     - 22.058 dB
     - 22.088 dB
     - 15.268 dB
     - 15.296 dB
   * - ff, 1.575 V
     - 105 C
     - 23.637 dB
     - 23.621 dB
     - 18.153 dB
     - 18.138 dB
   * - ff, 1.575 V
     - -40 C
     - 21.102 dB
     - 21.121 dB
     - 16.879 dB
     - 16.977 dB

These transistor points sit at the fit temperatures of their packages, so they check the bias law and the ideal code rather than the temperature law. ``make frozen-points`` runs the model bench at tt, slow_cold and fast_cold and then, from the netlists of each run (extracted stage cells, other blocks from their schematics), here on the circuit of commit 3fd3101, the noise pass of the model bench with every code tied at 34 at five temperatures (``benches/frozen_temperatures.py``). Two of them, -6.5 and 66 C, are no fit temperature of any package.

.. list-table:: S21 at 32 GHz with every code at 34, transistors against the model (``make frozen-points`` and ``make records``)
   :header-rows: 1

   * - Package
     - -40 C
     - -6.5 C
     - 27 C
     - 66 C
     - 105 C
   * - tt
     - 21.764 / 21.823 dB
     - 22.403 / 22.439 dB
     - 22.957 / 22.973 dB
     - 23.510 / 23.510 dB
     - 23.982 / 23.973 dB
   * - slow_cold
     - 22.058 / 22.088 dB
     - 22.594 / 22.632 dB
     - 23.025 / 23.056 dB
     - 23.412 / 23.420 dB
     - 23.677 / 23.662 dB
   * - fast_cold
     - 21.102 / 21.121 dB
     - 21.793 / 21.820 dB
     - 22.413 / 22.435 dB
     - 23.058 / 23.066 dB
     - 23.637 / 23.621 dB

The model stays within 0.06 dB of the transistors at every point, and the largest difference is at -40 C at tt, at the edge of the temperature law. ``doc/plots/gain_vs_temperature.py`` draws both sets of transistor points with the records (``make records-plot``).

.. image:: plots/gain_vs_temperature.png

Failures and fixes in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Operating points lost between plots
   The first bench read every operating point at the end of the deck from the plots op1, op2 and so on, and stopped with "no such plot named op12" after nine of its 17 operating points had printed, so the plot names did not follow the analyses as assumed. The cause was not pursued. Each point now prints its figures into a file of its own as soon as it is solved, which also keeps solver notes of later analyses out of those lines.

LSB counted twice
   The first fit multiplied the per-LSB current, already in units of iptat, by the fitted LSB a second time, which left LSB_PER_IPTAT 16 times low and s21_error_db at 12.66 dB at tt. The temperature term is now fitted on the per-LSB current itself.

Run time over its budget
   With an operating point, two AC analyses (both ports) and a noise analysis per code set, the bench took 2 min 28 s of CPU at tt against about 60 s. Every AC and noise analysis solves the operating point again, at 1.3 to 2.2 s each on the sparse solver that the noise analysis needs. A single noise analysis now gives both \|S21\| and the noise figure, the currents are read from the operating point it leaves, and the far temperature keeps three code sets. The bench then took 26 s at tt.

Array parameter in Icarus
   Icarus 13 refused an unpacked array parameter of strings in the records module. The two set names are a variable.

Committed package fitted before the redrawn core
   After the core was redrawn and the networks retuned, ``model/luaten_params.sv`` and the anchor of the linearity law still held the fit and the p1db figure of the first drawn core (RF_TO_REPLICA 1.013 against 1.021 now, S21 at 32 GHz at 4 mA a stage 22.73 against 22.85 dB, anchor -21.74 against -21.35 dBm). The model bench fits its own package at every corner, so the model rows did not see the old one, but the logic bench, the logic sweep and the records read the committed package. ``make model-params`` wrote the package again, and the anchor follows the sign-off run on commit 3fd3101. After the feeds, leads and retune the same was done again: ``make model-params`` on the circuit of commit 98c105e (S21 at 32 GHz at 4 mA a stage 25.18 dB, RF_TO_REPLICA 1.017), and the anchor follows the p1db bench of the sign-off run on commit 98c105e (-24.36 dBm at 25.25 dB).
