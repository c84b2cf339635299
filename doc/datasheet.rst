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
   * - hbt_stage1 to hbt_stage3 (drawn)
     - one cell a stage: a CE and a CB npn13G2 of eight emitters, a one-emitter replica under its own cascode, base feeds, the vb follower pair, bypass and supply decoupling, with its own ground and vcc pins; the three cells sit on one ground mesh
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

Package and ground
------------------

Every figure of this datasheet assumes a flip-chip package: each ground pin on its own bump of 20 pH and 0.02 ohm to the board ground, and each supply through a wire of 0.5 nH and 0.2 ohm (``benches/package.spice``). The RF path has ten ground pins, two beside rf_in (vss_in), two on each stage (vss1 to vss3) and two beside rf_out (vss_out). On chip they are joined by the Metal1 and Metal2 ground mesh under the core, whose estimated inductance and resistance between pin groups are in the RF level (45 pH and 0.12 ohm between two stages, 57 pH and 0.14 ohm from a stage to the pins beside rf_in or rf_out). The 50 ohm ports are referenced at the ground pins beside them. The cold end of each feed coil is held at its network's ground by 10 pF behind 1 ohm and fed from its stage's vcc pad through 3 ohm and a feed lead, and each cascode-base bypass returns through a damping rsil. Stability is judged with every inductance of the package and of the RF level's estimates moved to 0.5 and 2 times, each group in turn and all together, and with both ports on the board behind signal bumps of 20 pH (section Electrical characteristics). A package with ground or supply inductance beyond twice these values was not simulated.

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

   Stage 1 sense and target voltages and code1 through the search, from the whole circuit on transistors at tt with iptat 2 us ahead of enable (``make startup`` on the circuit of commit 3fd3101, case iptat_lead, schematic with every block as transistors and the package model).

Electrical characteristics
--------------------------

Every figure below is from the whole sign-off run of ``.ci/run`` on commit dda10b8 (``signoff run signoff/luaten.toml``, SIGNOFF OPEN, with the own row output_cb_vcb as its one open item). Its circuit is that of commit 98c105e, and every figure that the two runs share is the same. Each row is judged at every corner where it has a figure. The calibration rows come from the whole circuit on transistors with cal_sar co-simulated, and the RF rows from the S-parameter and noise pass with the codes that its own calibration found. In both, the three stage cells are their layouts extracted with wire resistance, with the straps, emitter path, plane, returns and vcc bus that extraction leaves out estimated from the drawing and every lead of the RF path's floorplan estimated from its length, width and layer, every other block is simulated from its schematic, and the package model of the section above is in place. The model rows compare the fitted model with the same circuit.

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
     - 0.44
     - 0.15
     - 1.39
     - 0.30
     - 1.35
   * - Power (mW)
     - at most 40
     - 24.0
     - 
     - 
     - 
     - 
     - 
   * - Gain of a 32 GHz tone (dB)
     - at least 15
     - 25.25
     - 24.50
     - 24.74
     - 23.67
     - 23.56
     - 25.66
   * - S21, 24 to 40 GHz, lowest (dB)
     - at least 15
     - 18.02
     - 17.49
     - 18.65
     - 17.24
     - 17.44
     - 18.30
   * - S21 at 32 GHz (dB)
     - at least 15
     - 25.26
     - 24.57
     - 24.85
     - 23.64
     - 23.63
     - 25.64
   * - Noise figure, 24 to 40 GHz, highest (dB)
     - at most 6
     - 3.79
     - 3.57
     - 5.57
     - 2.63
     - 5.66
     - 2.51
   * - S11, 24 to 40 GHz, highest (dB)
     - at most -7
     - -11.32
     - -10.46
     - -9.81
     - -11.39
     - -9.95
     - -10.95
   * - Rollett K, 1 to 60 GHz, lowest
     - above 1
     - 115.6
     - 114.3
     - 69.4
     - 194.7
     - 112.0
     - 132.1
   * - abs(delta), 1 to 60 GHz, highest
     - below 1
     - 0.867
     - 0.861
     - 0.851
     - 0.883
     - 0.871
     - 0.864
   * - K over the parasitic sweep, 0.05 to 200 GHz, lowest
     - above 1
     - 5.45
     - 6.80
     - 8.87
     - 4.76
     - 13.33
     - 2.47
   * - abs(delta) over the parasitic sweep, highest
     - below 1
     - 0.958
     - 0.958
     - 0.958
     - 0.958
     - 0.958
     - 0.958
   * - K, every inductance doubled, 1 to 60 GHz, lowest
     - above 1
     - 5.45
     - 6.80
     - 8.87
     - 4.76
     - 13.33
     - 2.47
   * - abs(delta), the same, highest
     - below 1
     - 0.870
     - 0.868
     - 0.856
     - 0.885
     - 0.875
     - 0.867
   * - S11 with the ports on the board, highest (dB)
     - at most -7
     - -10.50
     - -9.62
     - -8.93
     - -11.01
     - -9.03
     - -11.03
   * - K with the ports on the board, 0.05 to 200 GHz, lowest
     - above 1
     - 133.8
     - 132.5
     - 74.1
     - 98.9
     - 124.7
     - 94.1
   * - Kick decay, lowest of six kicks
     - at least 100
     - 336
     - 362
     - 615
     - 229
     - 287
     - 416
   * - Replica loop phase margin (degrees)
     - at least 45
     - 73.7
     - 74.3
     - 78.6
     - 68.9
     - 77.8
     - 68.1
   * - RF current against 8 replicas, worst (%)
     - within 5
     - 1.69
     - 0.61
     - 1.99
     - 2.41
     - 0.96
     - 2.77
   * - Output cascode collector-base (V, unmet)
     - at least 0.38
     - -0.011
     - -0.007
     - -0.004
     - -0.009
     - -0.004
     - -0.011
   * - S22 from 24 to 40 GHz, highest (dB, stretch)
     - at most -10
     - -5.63
     - -5.54
     - -4.81
     - -6.57
     - -5.73
     - -5.60
   * - Replica cascode VCE, lowest (V)
     - at least 0.4
     - 0.581
     - 0.656
     - 0.566
     - 0.668
     - 0.532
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
     - 0.015
     - 0.069
     - 0.004
     - 0.080
     - 0.002
   * - DAC bit-weight error, largest (LSB)
     - at most 0.5
     - 0.026
     - 0.036
     - 0.028
     - 0.029
     - 0.028
     - 0.029

Power is bound at tt only, where it is 24.0 mW (1.5 V and 1.2 V). The input 1 dB compression point at 32 GHz, a stretch figure from a transient at tt with the extracted stages, is -24.36 dBm and misses the stretch figure of more than -22 dBm, which gates nothing. The spread of S21 at 32 GHz from tt is 1.63 dB (crossed_slow_hot) against a limit of 2 dB. At 105 C and 1.575 V with slow_hot models the replica error is 1.28%, the lowest S21 is 18.57 dB and the lowest replica cascode collector-emitter voltage is 0.489 V. The lowest S21 in band lies at 24 GHz at every corner, and so does the S11 minimum.

The parasitic sweep runs the frozen S-parameter pass from 0.05 to 200 GHz with the estimates as drawn, with every inductance of the package and the RF level at 0.5 and at 2 times, and with each of seven groups (bumps, supply wires, plane, vcc bus with the feed leads, returns, emitter leads, straps with the signal leads) at 0.5 and 2 times in turn. Its lowest K comes from every inductance at 2 times near 50 GHz at every corner, and its highest abs(delta) from 0.05 GHz, where the DC blocks leave both ports nearly open. The board case puts both ports at the board's ground behind signal bumps of 20 pH and 0.02 ohm. The kick figure is the ratio of the output's peak-to-peak in the first 200 ps after a 2 fC kick to that in the last 200 ps of 1 ns, lowest over kicks into each cascode base and each feed coil's cold end, with the codes frozen.

.. figure:: plots/rf_curves.png

   S21, S11 and noise figure against frequency at the six corners, extracted stage cells, package model, codes from each corner's calibration (``doc/plots/rf_curves.py`` from the rf bench folders of the sign-off run on commit 98c105e).

.. figure:: plots/stability_sweep.png

   Rollett K from 0.05 to 200 GHz, the lowest over the 17 passes of the parasitic sweep at each corner, and every pass at crossed_fast_cold (``doc/plots/stability_sweep.py`` from the rf bench folders of the sign-off run on commit 98c105e).


Mismatch
--------

The loop calibrates the replica, not the RF current. Each stage's search trims its DAC until the replica carries its PTAT target, and the RF device follows the replica through the shared base line at eight times its area. The kit gives every npn13G2 instance its own area draw with a 10% sigma, whatever its Nx. The RF device (one instance of Nx=8) and its replica (one of Nx=1) therefore carry independent errors, which no replica loop can see. The cal bench runs four fixed-seed mismatch samples at each locked corner, with every device drawn from the kit's mismatch models, HBTs included (sign-off run on commit dda10b8).

.. list-table:: Mismatch samples 1 to 4, whole circuit on transistors, extracted stage cells
   :header-rows: 1

   * - Corner
     - Gain of a 32 GHz tone
     - Replica error after calibration
     - RF current against 8 times the replica, stages 1, 2, 3
     - Worst RF current error of a sample
   * - tt
     - 24.22 to 25.28 dB
     - 0.81 to 3.82%
     - 0.81 to 1.10, 0.90 to 1.00, 0.82 to 1.19
     - 8.0 to 19.2%
   * - slow_cold
     - 23.46 to 24.49 dB
     - 1.50 to 2.98%
     - 0.79 to 1.10, 0.88 to 0.98, 0.81 to 1.18
     - 9.2 to 20.6%
   * - slow_hot
     - 23.99 to 24.67 dB
     - 0.76 to 2.35%
     - 0.85 to 1.08, 0.92 to 1.01, 0.86 to 1.14
     - 6.6 to 15.1%
   * - fast_cold
     - 22.67 to 23.86 dB
     - 0.66 to 4.97%
     - 0.79 to 1.13, 0.88 to 0.99, 0.80 to 1.23
     - 8.6 to 22.6%

Every sample meets the replica error limit of 6% and the gain limit of 15 dB. The RF current of a sample is up to 22.6% away from eight times its replica (own stretch row rf_to_replica_seeds, at most 5%, missed, gating nothing). The gain moves less than the current, because the tank loads set most of it: the samples lie between 22.67 and 25.28 dB, at most 2.58 dB from the 25.25 dB of the same bench at tt without mismatch (goal seeds_gain_32g_spread_db, at most 3 dB, met). The same seed draws alike at every corner, so the four samples are four draws seen at four corners. An RF device of eight unit instances would cut the current's sigma by about a quarter. It is not drawn (design notes, section RF current under mismatch).

Linearity and output
--------------------

``make linearity`` runs the input P1dB and a two-tone IIP3 at 32 GHz into the 50 ohm output, on transistors with the codes that each corner's calibration finds frozen, with the extracted stage cells and the package model (design notes, section Linearity at three corners). The figures below are from its run on commit 55daa1d, whose circuit is that of the sign-off run. The two tones are at 32 and 32.1 GHz, and the IIP3 is read from the run at -46 dBm a tone, where the third-order products rise 2.8 to 3.2 dB for each dB of the tones.

.. list-table:: Linearity at 32 GHz, make linearity on commit 55daa1d, codes 34
   :header-rows: 1

   * - Corner
     - Gain at -40 dBm
     - Input P1dB
     - Output P1dB
     - IIP3
     - Output intercept
   * - slow_cold (1.425 V, -40 C)
     - 24.50 dB
     - -27.22 dBm
     - -3.72 dBm
     - -19.21 dBm
     - 5.29 dBm
   * - tt (1.5 V, 27 C)
     - 25.25 dB
     - -24.36 dBm
     - -0.11 dBm
     - -16.88 dBm
     - 8.37 dBm
   * - slow_hot (1.425 V, 105 C)
     - 24.74 dB
     - -25.23 dBm
     - -1.49 dBm
     - -18.97 dBm
     - 5.77 dBm
   * - fast_cold (1.575 V, -40 C)
     - 23.67 dB
     - -20.56 dBm
     - +2.11 dBm
     - -15.92 dBm
     - 7.75 dBm

Compression follows the supply. The output stage is a cascode whose base sits at vcc, and on a 1.425 V supply the collector-base voltages of its two devices add up to about -0.4 V at -40 C. The cascode device's collector-base sits near 0 V at every corner before any swing (row output_cb_vcb, unmet), and at the input P1dB it is 0.26 V (slow_cold) to 0.50 V (fast_cold) forward. The design notes (section Output stage headroom) record why neither a lower cascode base nor a common-emitter output stage was taken. The stretch figure of the input P1dB (above -22 dBm at tt) is missed, and so are the design aims of -18 dBm at tt and -22 dBm at slow_cold.

A mixer that follows sees S22 of -5.63 dB at 24 GHz at tt and -7.0 to -7.5 dB from 30 to 40 GHz. The highest S22 in band is -4.81 dB (slow_hot) to -6.57 dB (fast_cold) over the six corners (own stretch row s22, at most -10 dB, missed, gating nothing). match_out is a single section, and the design notes (section Output match) give what flattening it would cost in gain.

Frozen codes over temperature
-----------------------------

The codes are frozen once done rises, and the bias keeps tracking temperature through iptat. The hold bench calibrates the whole circuit at one end of the temperature range, ties the codes and runs the replica operating point and the S-parameter pass at the other end, at slow and fast process with their own supplies (sign-off run on commit dda10b8, extracted stage cells). The search finds code 34 on every stage at both ends at either process.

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
     - 18.65 dB
     - 24.85 dB
   * - ss, 1.425 V
     - 105 C, -40 C
     - 0.61%
     - 17.49 dB
     - 24.57 dB
   * - ff, 1.575 V
     - -40 C, 105 C
     - 1.63%
     - 18.52 dB
     - 25.67 dB
   * - ff, 1.575 V
     - 105 C, -40 C
     - 1.22%
     - 17.24 dB
     - 23.64 dB

The frozen parts stay within 1.62 dB of S21 at 32 GHz at tt (25.26 dB). The model's records between the ends are in the next section.

Real-number model
-----------------

``model/luaten_model.sv`` is a real-number SystemVerilog model of the bias chain as the search sees it and of the RF path's gain, noise figure and compression against each stage's code and the temperature. Its parameters (package ``luaten_params``) are fitted at every sign-off corner by the model bench from simulations of the whole analog top with the codes tied, the extracted stage cells and every other block from its schematic. The committed package is the one fitted at tt (``make model-params``).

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
     - output P1dB and output intercept as the square of the stage 3 current times a quadratic in temperature, fitted to make linearity at slow_cold, tt and slow_hot; no supply term

.. list-table:: Fitted parameters at tt (model bench at tt, sign-off run on commit 98c105e)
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
     - 1.5787, 3.986, 1.017
   * - RSENSE_OHM at 27 C
     - 1484.7
   * - S21 at 32 GHz, 4 mA a stage, 27 C
     - 25.18 dB
   * - S21 at 32 GHz per neper of stage 1, 2, 3 current
     - 1.72, 0.84, 1.53 dB
   * - NF at 32 GHz, 4 mA a stage, 27 C
     - 2.83 dB

The parameters of the other corners are tabled in the design notes (section Real-number model). The model bench checks the model against the transistors at codes 22, 41 and 53 and at a temperature that the fit does not use, halfway between 27 C and its second fit temperature.

.. list-table:: Model against transistors at the check point (sign-off run on commit dda10b8)
   :header-rows: 1

   * - Corner
     - Check temperature
     - S21 at 32 GHz, transistors
     - S21 at 32 GHz, model
     - Difference (limit 1 dB)
   * - tt
     - 66 C
     - 25.675 dB
     - 25.670 dB
     - 0.005 dB
   * - slow_cold
     - 66 C
     - 25.066 dB
     - 25.051 dB
     - 0.015 dB
   * - slow_hot
     - -6.5 C
     - 24.881 dB
     - 24.950 dB
     - 0.069 dB
   * - fast_cold
     - 66 C
     - 25.221 dB
     - 25.217 dB
     - 0.004 dB
   * - crossed_slow_hot
     - -6.5 C
     - 23.121 dB
     - 23.201 dB
     - 0.080 dB
   * - crossed_fast_cold
     - 66 C
     - 27.053 dB
     - 27.051 dB
     - 0.002 dB

The largest DAC bit-weight error from the same fits (row dac_dnl, at most 0.5 LSB) is 0.026 to 0.036 LSB.

.. figure:: plots/gain_vs_temperature.png

   S21 at 32 GHz against temperature with the codes frozen, from the model (``make records-plot``) with the packages of tt, ss and ff, from the hold bench on transistors with the extracted stage cells, calibrated at the other end of the range (filled, sign-off run on commit 98c105e), and from the transistors with every code tied at 34 at five temperatures (open, ``make frozen-points`` on the circuit of commit 98c105e). The model stays within 0.06 dB of every transistor point.

The records of the model give the following at 32 GHz with the codes frozen at 34, which ``ideal_code`` keeps at both -40 and 105 C at every corner. They come from ``make records`` on commit dda10b8, with the packages that the model bench fits on that circuit and the linearity law fitted to ``make linearity`` at slow_cold, tt and slow_hot (design notes, section Linearity at three corners).

.. list-table:: Model records, codes frozen at 34
   :header-rows: 1

   * - Package
     - S21, -40 / 105 C
     - Lowest S21 of the band, -40 / 105 C
     - NF, -40 / 105 C
     - Input P1dB, -40 / 105 C
     - IIP3, -40 / 105 C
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

By the model, the input P1dB is below the stretch figure of -22 dBm over the whole range with every package, and it is highest between 35 and 50 C (-24.3 to -23.5 dBm). The law has no supply term. At fast_cold (1.575 V) the transistors give an input P1dB of -20.56 dBm and an IIP3 of -15.92 dBm, 5.4 and 2.1 dB above the model's records with the ff package at -40 C, which therefore read low.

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

.. list-table:: Logic sign-off (sign-off run on commit 3fd3101)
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

A longer run over 4000 cases with Gaussian comparator offsets of 1 mV sigma (``make logic-sweep``, seeds 1 and 2, model only, with the package fitted at tt on commit 3fd3101) kept 98% of the 12000 codes a seed at the ideal code and the rest within one LSB. The resulting replica error is -0.25% on average (half an LSB) with a sigma of 0.39%.

cal_sar goes through the stock OpenROAD flow of the PDK on sg13g2_stdcell (``flow/``) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, early and late, on cells and nets, and a 50 MHz clock.

.. list-table:: Routed cal_sar (sign-off run on commit 3fd3101, flow bench, routed layout with the flow's own extraction)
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

The core is drawn in Magic from ``layout/hbt_stage.tcl`` with the kit's PCells as three stage cells, hbt_stage1 to hbt_stage3, each 172 um by 197.8 um (34022 um2), and an assembly that abuts them on one Metal1 and Metal2 ground mesh (3 um lines on an 8.6 um pitch) and joins their vcc pads on a TopMetal2 bus, 516 um by 197.8 um in all. Each stage cell has two TopMetal2 ground pins and a vcc pad with its 9.6 pF of decoupling beside it, wide base, cascode-base and collector straps, and its replica beside the RF pair on one thermal island. Each cascode-base bypass returns through its damping rsil (2 ohm in stage 1, 13 ohm in stages 2 and 3). In the sign-off run on commit dda10b8 (``signoff run signoff/hbt_core.toml``), each stage cell has zero DRC errors in the kit's KLayout deck and an LVS match of 21 devices and 8 ports, with the pieces of vss joined by the level above. Every RF row of the sign-off runs on the stage cells extracted with wire resistance. The inductances that extraction leaves out (base, collector and cascode-base straps, emitter path, bypass returns, plane and vcc bus) are estimated from the drawing in the RF level, and the leads outside the core from a floorplan of the RF path (design notes, section Floorplan). The coils, the trim blocks and the comparators are not drawn.

.. list-table:: Core bench, extracted stage cells with PTAT replica feeds and the package model (sign-off run on commit dda10b8)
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

.. figure:: plots/hbt_core_layout.png

   The assembled core, drawn by ``doc/plots/hbt_core_layout.py`` from the GDS that ``make layout`` writes.

Open items
----------

``signoff/hbt_core.toml`` ends SIGNOFF PASS, and ``signoff/luaten.toml`` ends SIGNOFF OPEN on one own row. ``signoff/pending`` holds two rows: the I/Q output option of the specification, which is not built yet, and the output cascode's collector-base (own row output_cb_vcb), which sits near 0 V at every corner against the 0.38 V that the swing at the input P1dB needs. The following limits of the verification remain.

- Start-up from a supply ramp is shown on the schematic with a supply time constant of 1 us at tt on the circuit of commit 98c105e and at the four locked corners on the circuit of commit 3fd3101, before the feeds and leads (``make startup``). A faster supply edge at slow_cold stops the solver on a cold replica cascode, so it is not shown there.
- The inductance of the straps, returns, plane, vcc bus and leads is estimated from the drawing and the floorplan, not extracted or simulated in EM, and the coupling between leads is in no model. The package is a model of bumps and wires. Stability is judged with every estimate from 0.5 to 2 times.
- The thinnest margins are the replica error of one mismatch sample (4.97% at fast_cold), the spread of S21 at 32 GHz (1.63 dB) and the noise figure at crossed_slow_hot (5.66 dB).
- The input P1dB at tt is -24.36 dBm, below the stretch figure of -22 dBm, and -27.22 dBm at slow_cold. The output stage has no headroom on a 1.425 V supply (section Linearity and output).
- The RF current of the mismatch samples is up to 22.6% from eight times its replica, and S22 is -4.81 to -6.57 dB at its highest. Both stretch rows are missed.
- The P1dB and IIP3 law of the model is fitted at slow_cold, tt and slow_hot and has no supply term. At fast_cold the transistors' input P1dB is 5.4 dB above the model's.
- The coils, the trim blocks and the comparators are not drawn. The pads at rf_in and rf_out are an assumed 20 fF each.
- The global density rules of the routed logic are left to the chip.
