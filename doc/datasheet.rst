Luaten 24 to 40 GHz self-calibrating LNA
=========================================

Luaten is a low-noise amplifier for 24 to 40 GHz on IHP SG13G2 that sets its own bias at start-up. Three npn13G2 cascode stages of about 4 mA each are joined by dual-resonance interstage networks, coupled series and shunt LC pairs whose series branch resonates near 25 GHz and whose shunt branch resonates near 38 GHz. The input is matched by the same kind of network. Each stage current is set by a 6-bit sg13_hv current DAC that feeds an area-ratioed replica of the RF device. All DACs and targets are referenced to one PTAT input current, so the transconductance of every stage holds from -40 to 105 C. After reset, a successive-approximation search trims the three DACs in parallel through StrongARM comparators that compare a sense copy of each DAC current with its PTAT target. The codes are frozen once done rises, and no switch sits in the RF path.

Block diagram
-------------

::

               match_in          interstage          interstage2         match_out
    rf_in ──┤ L1‖L2 k, C ├──┬── Q1/Q2 ──┤ Lp‖Ls k ├── Q3/Q4 ──┤ Lp‖Ls k ├── Q5/Q6 ──┤ Lo, Co, Ro ├── rf_out
                            │  (stage 1)               (stage 2)                (stage 3)
                            Rb                         Rb                       Rb
                            │                          │                        │
                       vb1 ─┴─ QR1/QRC1           vb2 ─┴─ QR2/QRC2         vb3 ─┴─ QR3/QRC3
                            │                          │                        │
    iptat ─ bias_ref ─ vgn ─┼─ bias_dac 1 ─────────────┼─ bias_dac 2 ───────────┼─ bias_dac 3
               │ vt1..3     │  vs1                     │  vs2                   │  vs3
               └────────── strongarm 1..3 (vlogic) ─ cmp[2:0] ─ cal_sar ─ code1..3, done
                                          clk, rst_n, enable ──┘

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
   * - hbt_core (drawn)
     - per stage a CE and a CB npn13G2 of eight emitters, a one-emitter replica under its own cascode, base feeds, the vb follower pair, bypass and supply decoupling
   * - match_in, interstage, interstage2, match_out
     - coupled coil pairs with cap_cmim blocks and rppd/rsil loading; coils are pi models with a Q of 12 at 30 GHz, outside the drawn core
   * - bias_ref
     - the iptat diode (vgn) and three target paths into rsil (vt1 to vt3)
   * - bias_dac (three)
     - 170 LSB always on plus bits of 1 to 32 LSB, a PMOS master with a 4x replica feed (vb) and a sense copy into rsil (vs)
   * - strongarm (three)
     - PMOS-input preamplifier, NMOS-input latch and SR latch on vlogic
   * - cal_sar
     - SystemVerilog search: enable synchroniser, settling wait, three parallel 6-bit searches, comparator strobe, done

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - rf_in
     - in
     - 50 ohm
     - DC-grounded by the shunt coil of match_in
   * - rf_out
     - out
     - 50 ohm
     - AC-coupled
   * - vcc
     - supply
     - 1.5 V
     - RF path, replicas, DACs, references
   * - vlogic
     - supply
     - 1.2 V
     - comparators, DAC switch buffers, logic
   * - vss_in, vss1, vss2, vss3, vss_out
     - ground
     -
     - ground pins of the RF path, two beside rf_in, two on each stage and two beside rf_out, joined on chip by the ground plane under the core, each of which also ties the substrate
   * - vss
     - ground
     -
     - ground pin of the bias blocks, comparators and logic buffers
   * - iptat
     - in
     - 10 uA at 27 C, PTAT
     - sourced into the pin, which sits at one sg13_hv VGS
   * - clk
     - in
     - 50 MHz
     -
   * - rst_n
     - in
     - vlogic, active low
     - asynchronous; codes to mid-scale (100000), done low
   * - enable
     - in
     - vlogic, active high
     - a rising edge after reset starts one calibration
   * - done
     - out
     - vlogic
     - high from the end of the search until reset
   * - code1, code2, code3
     - out
     - 6 bits each, vlogic
     - trim codes, frozen while done is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vcc
     - 1.425 V
     - 1.5 V
     - 1.575 V
   * - vlogic
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - iptat
     -
     - 10 uA x T / 300.15 K
     -
   * - clk
     -
     - 50 MHz
     -
   * - iptat present before the enable edge
     - 2 us
     -
     -

The specification's corners are tt (1.5 V, 1.2 V, 27 C), slow_cold (ss with resistor, capacitor and HBT wcs, 1.425 V, 1.08 V, -40 C), slow_hot (the same at 105 C) and fast_cold (ff with bcs, 1.575 V, 1.32 V, -40 C). Two more corners pair the passives against the transistors: crossed_slow_hot (ss MOS, HBT wcs, resistors and capacitors bcs, 1.425 V, 105 C) and crossed_fast_cold (ff MOS, HBT bcs, resistors and capacitors wcs, 1.575 V, -40 C).

Calibration
-----------

Reset sets every code to mid-scale, so the HBTs never sit at zero current. The rising edge of enable passes a two-flop synchroniser. The search then waits 64 cycles for vgn, the DACs and the vb nodes to settle and searches the three codes in parallel, MSB first. A sense voltage above its target clears the bit.

.. list-table:: Calibration timing, in cycles of clk after the enable edge
   :header-rows: 1

   * - Event
     - Cycle
   * - first trial code (MSB)
     - 66
   * - comparator strobe of a bit
     - 4 cycles (80 ns) after its trial code
   * - decision latched, next trial code
     - 5 cycles after the trial code
   * - done rises
     - 97
   * - cmp_clk
     - low from done until reset

Enable falling before done returns the codes to mid-scale, and the next rising edge starts again. After done, enable is ignored until reset. The decisions are ratiometric, because vs and vt both hang from vgn, but the replica currents are right only once vgn has settled, which takes 1.09 to 1.25 us to 0.1% after iptat on the schematic. iptat must therefore be present 2 us before enable.

.. figure:: plots/calibration_trace.png

   Stage 1 sense and target voltages and code1 through the search, from the whole circuit on transistors at tt with iptat 2 us ahead of enable (``make startup``, case iptat_lead, schematic with every block as transistors).

Electrical characteristics
--------------------------

Every figure below is from the whole sign-off run of ``.ci/run`` on commit 4a9b125 (``signoff run signoff/luaten.toml``, SIGNOFF PASS). Each row is judged at every corner where it has a figure. The calibration rows come from the whole circuit on transistors with cal_sar co-simulated, and the RF rows from the S-parameter and noise pass with the codes that its own calibration found. In both, hbt_core is its capacitance-only extraction, with the emitter path estimated from the drawing, and every other block is simulated from its schematic. The model rows compare the fitted model with the same circuit.

.. list-table:: Sign-off figures at every corner
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - crossed_slow_hot
     - crossed_fast_cold
   * - Calibration time (cycles)
     - at most 120
     - 97
     - 97
     - 97
     - 97
     - 97
     - 97
   * - Replica error after calibration (%)
     - at most 6
     - 0.87
     - 0.43
     - 0.18
     - 1.40
     - 0.32
     - 1.36
   * - Power (mW)
     - at most 40
     - 23.9
     - 
     - 
     - 
     - 
     - 
   * - Gain of a 32 GHz tone (dB)
     - at least 15
     - 22.79
     - 21.75
     - 23.28
     - 21.01
     - 21.03
     - 23.68
   * - S21, 24 to 40 GHz, lowest (dB)
     - at least 15
     - 18.44
     - 17.62
     - 18.89
     - 17.43
     - 17.20
     - 19.24
   * - S21 at 32 GHz (dB)
     - at least 15
     - 22.79
     - 21.77
     - 23.30
     - 21.01
     - 21.05
     - 23.68
   * - Noise figure, 24 to 40 GHz, highest (dB)
     - at most 6
     - 3.47
     - 3.29
     - 5.01
     - 2.49
     - 5.30
     - 2.26
   * - S11, 24 to 40 GHz, highest (dB)
     - at most -7
     - -9.54
     - -8.65
     - -8.25
     - -10.58
     - -8.37
     - -10.34
   * - Rollett K, 1 to 60 GHz, lowest
     - above 1
     - 201
     - 219
     - 141
     - 331
     - 192
     - 230
   * - abs(delta), 1 to 60 GHz, highest
     - below 1
     - 0.914
     - 0.908
     - 0.907
     - 0.921
     - 0.918
     - 0.911
   * - Replica loop phase margin (degrees)
     - at least 45
     - 67.4
     - 68.2
     - 73.4
     - 63.2
     - 72.5
     - 63.2
   * - RF current against 8 replicas, worst (%)
     - within 5
     - 1.30
     - 0.08
     - 1.33
     - 1.83
     - 0.76
     - 2.09
   * - Replica cascode VCE, lowest (V)
     - at least 0.4
     - 0.580
     - 0.654
     - 0.564
     - 0.667
     - 0.530
     - 0.684
   * - Frozen pass against calibration (%)
     - at most 0.5
     - 0.15
     - 0.17
     - 0.15
     - 0.17
     - 0.16
     - 0.16
   * - Model against transistors, S21 at 32 GHz (dB)
     - at most 1
     - 0.005
     - 0.001
     - 0.066
     - 0.002
     - 0.075
     - 0.006
   * - DAC bit-weight error, largest (LSB)
     - at most 0.5
     - 0.026
     - 0.036
     - 0.028
     - 0.029
     - 0.028
     - 0.029

Power is bound at tt only, where it is 23.9 mW (1.5 V and 1.2 V). The input 1 dB compression point at 32 GHz, a stretch figure from a schematic transient at tt with the extracted core, is -21.74 dBm against more than -22 dBm. The spread of S21 at 32 GHz from tt is 1.79 dB (fast_cold) against a limit of 2 dB. At 105 C and 1.575 V with slow_hot models the replica error is 1.28%, the lowest S21 is 18.96 dB and the lowest replica cascode collector-emitter voltage is 0.487 V.

.. figure:: plots/rf_curves.png

   S21, S11 and noise figure against frequency at the six corners, extracted core, codes from each corner's calibration (``doc/plots/rf_curves.py`` from the rf bench folders of the sign-off run on commit 25d0900, whose figures the run on 4a9b125 repeats).


Mismatch
--------

The cal bench runs four fixed-seed mismatch samples at each locked corner, with every device drawn from the kit's mismatch models, HBTs included (sign-off run on commit 4a9b125). The kit gives every npn13G2 a 10% area sigma, which no replica loop can see, so the gain spreads more than the replica error.

.. list-table:: Mismatch samples 1 to 4, whole circuit on transistors, extracted core
   :header-rows: 1

   * - Corner
     - Gain of a 32 GHz tone
     - Replica error after calibration
   * - tt
     - 22.44 to 22.99 dB
     - 0.74 to 1.44%
   * - slow_cold
     - 21.29 to 21.96 dB
     - 1.23 to 3.06%
   * - slow_hot
     - 22.64 to 23.44 dB
     - 0.73 to 1.55%
   * - fast_cold
     - 20.78 to 21.19 dB
     - 0.57 to 2.18%

Every sample meets the replica error limit of 6% and the gain limit of 15 dB.

Frozen codes over temperature
-----------------------------

The codes are frozen once done rises, and the bias keeps tracking temperature through iptat. The hold bench calibrates the whole circuit at one end of the temperature range, ties the codes and runs the replica operating point and the S-parameter pass at the other end, at slow and fast process with their own supplies (sign-off run on commit 4a9b125, extracted core). The search finds code 34 on every stage at both ends at either process.

.. list-table:: Codes frozen at one end of the range, run at the other
   :header-rows: 1

   * - Process, supply
     - Calibrated, run
     - Replica error
     - Lowest S21, 24 to 40 GHz
     - S21 at 32 GHz
   * - ss, 1.425 V
     - -40 C, 105 C
     - 0.03%
     - 18.89 dB
     - 23.30 dB
   * - ss, 1.425 V
     - 105 C, -40 C
     - 0.60%
     - 17.62 dB
     - 21.77 dB
   * - ff, 1.575 V
     - -40 C, 105 C
     - 1.63%
     - 19.16 dB
     - 23.63 dB
   * - ff, 1.575 V
     - 105 C, -40 C
     - 1.22%
     - 17.43 dB
     - 21.01 dB

The frozen parts stay within 1.79 dB of S21 at 32 GHz at tt (22.79 dB). The model's records between the ends are in the next section.

Real-number model
-----------------

``model/luaten_model.sv`` is a real-number SystemVerilog model of the bias chain as the search sees it and of the RF path's gain, noise figure and compression against each stage's code and the temperature. Its parameters (package ``luaten_params``) are fitted at every sign-off corner by the model bench from simulations of the whole analog top with the codes tied, the extracted hbt_core and every other block from its schematic. The committed package is the one fitted at tt (``make model-params``).

.. list-table:: Model laws
   :header-rows: 1

   * - Quantity
     - Law
   * - DAC current
     - LSB x (FIXED_LSB + the BITn_LSB of the bits set), LSB = LSB_PER_IPTAT x iptat with a linear term LSB_TC
   * - replica and RF currents
     - VB_RATIO x the DAC current, and RF_TO_REPLICA x 8 replicas with a linear term RF_TC
   * - sense and target voltages
     - SENSE_RATIO x the DAC current, and of TARGET_LSB LSB, in RSENSE_OHM with a linear term RSENSE_TC, both scaled by the settling of vgn (TAU_VGN_NS) and of the sense node (TAU_SENSE_NS)
   * - comparator
     - the sign of vs - vt plus its offset, latched DECISION_NS after the strobe
   * - S21 and NF at 24, 28, 32, 36 and 40 GHz
     - a constant, a coefficient a stage times ln(stage current / 4 mA), and a linear and a quadratic term in the temperature from 27 C
   * - input P1dB and IIP3 at 32 GHz
     - output P1dB following the square of the stage 3 current, anchored on the p1db bench at tt and 27 C; IIP3 9.64 dB above the input P1dB

.. list-table:: Fitted parameters at tt (model bench at tt, sign-off run on commit 4a9b125)
   :header-rows: 1

   * - Parameter
     - Value
   * - LSB_PER_IPTAT
     - 0.06103 (design 1/16)
   * - FIXED_LSB
     - 172.74 (design 170)
   * - BIT0_LSB to BIT5_LSB
     - 1.009, 2.026, 3.990, 7.990, 15.991, 31.993
   * - TARGET_LSB
     - 207.05 (design 204)
   * - SENSE_RATIO, VB_RATIO, RF_TO_REPLICA
     - 1.5787, 3.986, 1.013
   * - RSENSE_OHM at 27 C
     - 1484.5
   * - S21 at 32 GHz, 4 mA a stage, 27 C
     - 22.73 dB
   * - S21 at 32 GHz per neper of stage 1, 2, 3 current
     - 2.14, 0.73, 1.65 dB
   * - NF at 32 GHz, 4 mA a stage, 27 C
     - 2.93 dB

The parameters of the other corners are tabled in the design notes (section Real-number model). The model bench checks the model against the transistors at codes 22, 41 and 53 and at a temperature that the fit does not use, halfway between 27 C and its second fit temperature.

.. list-table:: Model against transistors at the check point (sign-off run on commit 4a9b125)
   :header-rows: 1

   * - Corner
     - Check temperature
     - S21 at 32 GHz, transistors
     - S21 at 32 GHz, model
     - Difference (limit 1 dB)
   * - tt
     - 66 C
     - 23.381 dB
     - 23.386 dB
     - 0.005 dB
   * - slow_cold
     - 66 C
     - 23.118 dB
     - 23.117 dB
     - 0.001 dB
   * - slow_hot
     - -6.5 C
     - 22.330 dB
     - 22.396 dB
     - 0.066 dB
   * - fast_cold
     - 66 C
     - 23.057 dB
     - 23.060 dB
     - 0.002 dB
   * - crossed_slow_hot
     - -6.5 C
     - 19.756 dB
     - 19.831 dB
     - 0.075 dB
   * - crossed_fast_cold
     - 66 C
     - 25.490 dB
     - 25.496 dB
     - 0.006 dB

The largest DAC bit-weight error from the same fits (row dac_dnl, at most 0.5 LSB) is 0.026 to 0.036 LSB.

.. figure:: plots/gain_vs_temperature.png

   S21 at 32 GHz against temperature with the codes frozen, from the model (``make records-plot``) with the packages of tt, ss and ff, from the hold bench on transistors with the extracted core, calibrated at the other end of the range (filled), and from the transistors with every code tied at 34 at five temperatures (open, ``make frozen-points``). The model stays within 0.06 dB of every transistor point.

The records of the model (``make records`` with the packages of the model bench on commit cd5a629, whose fit the run on 4a9b125 repeats) give the following at 32 GHz with the codes frozen at 34, which ``ideal_code`` keeps at both -40 and 105 C at every corner. The P1dB and IIP3 law has been compared with a transistor run only at its anchor (tt, 27 C).

.. list-table:: Model records, codes frozen at 34
   :header-rows: 1

   * - Package
     - S21, -40 / 105 C
     - Lowest S21 of the band, -40 / 105 C
     - NF, -40 / 105 C
     - Input P1dB, -40 / 105 C
     - IIP3, -40 / 105 C
   * - tt
     - 21.66 / 23.80 dB
     - 17.67 / 19.17 dB
     - 2.39 / 3.55 dB
     - -22.89 / -20.64 dBm
     - -13.25 / -11.00 dBm
   * - slow_cold
     - 21.80 / 23.29 dB
     - 17.65 / 18.88 dB
     - 2.70 / 4.08 dB
     - -23.00 / -20.17 dBm
     - -13.36 / -10.53 dBm
   * - slow_hot
     - 21.79 / 23.30 dB
     - 17.64 / 18.89 dB
     - 2.70 / 4.08 dB
     - -22.99 / -20.18 dBm
     - -13.35 / -10.54 dBm
   * - fast_cold
     - 21.03 / 23.62 dB
     - 17.45 / 19.14 dB
     - 2.18 / 3.18 dB
     - -22.29 / -20.42 dBm
     - -12.65 / -10.78 dBm

By the model, the input P1dB falls below the stretch figure of -22 dBm when cold (below 10 C with the tt package), where the p1db bench does not run.

Search logic
------------

cal_sar is synthesisable SystemVerilog (``rtl/cal_sar.sv``). It holds a two-flop enable synchroniser, a 6-bit wait counter, the bit and phase counters of the search and the three code registers, all on clk with the asynchronous reset rst_n.

.. list-table:: Logic behaviour
   :header-rows: 1

   * - Condition
     - Behaviour
   * - rst_n low
     - codes 100000, done and cmp_clk low
   * - rising enable after reset
     - one calibration, done 97 cycles after the edge
   * - enable falling before done
     - codes back to 100000, and the next rising edge starts again
   * - enable after done
     - ignored until reset
   * - enable held high through a reset
     - taken as a new edge when rst_n is released, so a part with enable tied high calibrates after every reset

The logic bench runs the search around the model's bias chain in Icarus (``rtl/cal_sar_tb.sv``, 135 cases of nine sequences with seed 1): normal calibrations with iptat 2 to 2.4 us ahead, enable held through done, a second enable after done, enable together with iptat, reset in the wait and in the search, and enable falling in the wait, the search and FINISH, with targets that put the ideal code below 0, across the range and above 63, comparator offsets and temperatures from -40 to 105 C. It checks 17 properties, among them done within 120 cycles, each code within one LSB of the model's ideal code, codes and done frozen while done is high, and cmp_clk low after done. The reset test (``rtl/cal_sar_reset_tb.sv``) samples every output for X or Z through reset and the first calibration.

.. list-table:: Logic sign-off (sign-off run on commit 4a9b125)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks of the logic bench (seed 1, 135 cases, 29849 checks)
     - 0
     - at most 0
   * - unknown outputs in the reset test (220 samples of 5 outputs)
     - 0
     - at most 0

A longer run over 4000 cases with Gaussian comparator offsets of 1 mV sigma (``make logic-sweep``, seeds 1 and 2, model only) kept 98% of the 12000 codes a seed at the ideal code and the rest within one LSB. The resulting replica error is -0.25% on average (half an LSB) with a sigma of 0.39%.

cal_sar goes through the stock OpenROAD flow of the PDK on sg13g2_stdcell (``flow/``) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, early and late, on cells and nets, and a 50 MHz clock.

.. list-table:: Routed cal_sar (sign-off run on commit 4a9b125, flow bench, routed layout with the flow's own extraction)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - cells, without fill and tap cells
     - 266
     -
   * - core area
     - 9435 um2 in a die of 140 um by 140 um
     -
   * - router, antenna and DRC violations
     - 0
     - 0
   * - worst slack, slow corner (hold; setup 8.84 ns)
     - 0.323 ns
     - at least 0
   * - worst slack, fast corner (hold; setup 9.40 ns)
     - 0.103 ns
     - at least 0

The flow's DRC deck also reports 13 global density and coverage errors over the block, each once over the whole die. They are counted apart (``flow.density_violations``) and left to the chip after its own fill. The flow's own LVS is not run, because it fails as installed, and the routed netlist has not been simulated.

Layout
------

hbt_core is drawn in Magic from ``layout/hbt_core.tcl`` with the kit's PCells and measures 516.5 um by 164 um. It has zero DRC errors in the kit's KLayout deck and an LVS match of 74 devices against 74 (``signoff run signoff/hbt_core.toml``). Every RF row of the sign-off runs on its capacitance-only extraction, with the emitter path that extraction leaves out (0.144 ohm and 15 pH per stage) estimated from the drawing in the RF level. The coils, the trim blocks and the comparators are not drawn.

.. figure:: plots/hbt_core_layout.png

   hbt_core, drawn by ``doc/plots/hbt_core_layout.py`` from the GDS that ``make layout`` writes.

Open items
----------

Nothing of the specification stands open: ``signoff/pending`` is empty, and both configurations end SIGNOFF PASS. The following limits of the verification remain.

- Start-up from a supply ramp is shown on the schematic at the four locked corners with a supply time constant of 1 us (``make startup``). A faster supply edge at slow_cold stops the solver on a cold replica cascode, so it is not shown there.
- The P1dB and IIP3 law of the model is anchored at tt and 27 C and has not been compared with a transistor run elsewhere. By the model the input P1dB falls below -22 dBm when cold.
- The coils, the trim blocks and the comparators are not drawn. The pad at rf_in is an assumed 20 fF.
- The global density rules of the routed logic are left to the chip.
