# Luaten

Luaten is a 24 to 40 GHz low-noise amplifier for IHP SG13G2 that sets its own bias at start-up. Three npn13G2 cascode stages of about 4 mA each are joined by dual-resonance interstage networks: a coupled series and shunt LC pair whose series branch resonates near 25 GHz, whose shunt branch resonates near 38 GHz, and whose coupling splits the two poles across the band. The input is matched by the same kind of network. Each stage current is a PTAT current set by a 6-bit sg13_hv current DAC that feeds an area-ratioed replica of the RF device. After reset, a successive-approximation search in SystemVerilog trims the three DACs in parallel through StrongARM comparators that compare a sense copy of each DAC current with a PTAT target, so the transconductance of every stage holds from -40 to 105 C. The codes are frozen once done rises, and no switch sits in the RF path.

```
            match_in           interstage         interstage         match_out
 rf_in ──┤ L1‖L2 k, C ├──┬── Q1/Q2 ──┤ Lp‖Ls k ├── Q3/Q4 ──┤ Lp‖Ls k ├── Q5/Q6 ──┤ Lo, Co, Ro ├── rf_out
                         │  (stage 1)                (stage 2)                (stage 3)
                         Rb                          Rb                       Rb
                         │                           │                        │
                    vb1 ─┴─ QR1/QRC1            vb2 ─┴─ QR2/QRC2         vb3 ─┴─ QR3/QRC3
                         │                           │                        │
 iptat ─ bias_ref ─ vgn ─┼─ bias_dac 1 ──────────────┼─ bias_dac 2 ───────────┼─ bias_dac 3
            │ vt1..3     │  vs1                      │  vs2                   │  vs3
            └────────── strongarm 1..3 (vlogic) ─ cmp[2:0] ─ cal_sar ─ code1..3, done
                                       clk, rst_n, enable ──┘
```

## Results

`signoff/luaten.toml` and `signoff/hbt_core.toml` both end SIGNOFF PASS. `signoff/pending` holds one row only: the I/Q output option of the specification, which is not built yet and which neither configuration judges. All figures below come from the whole sign-off run in `.ci/run` on commit 3fd3101. The three stage cells of the RF core are their layouts extracted with wire resistance. The inductances that extraction leaves out (straps, emitter path, plane, returns and vcc bus) are estimated from the drawing in the RF level. Every other block is simulated from its schematic. Every bench reaches the IP's ground and supplies through the package model (next section). The calibration figures come from the whole circuit on transistors after its own calibration, and the RF figures from the S-parameter and noise pass with the codes that calibration found. The model rows compare the real-number model, fitted at each corner, with the same circuit. crossed_slow_hot (ss MOS, hbt wcs, res and cap bcs, 1.425 V, 105 C) and crossed_fast_cold (ff MOS, hbt bcs, res and cap wcs, 1.575 V, -40 C) are the project's own corners, and every row that holds at every corner is judged there too. The reference manual is [doc/datasheet.rst](doc/datasheet.rst), and the design notes ([doc/design_notes.rst](doc/design_notes.rst)) keep the block measurements and every failure met.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | crossed_slow_hot | crossed_fast_cold | Status |
|---|---|---|---|---|---|---|---|---|
| calibration cycles | at most 120 | 97 | 97 | 97 | 97 | 97 | 97 | met |
| replica error (%) | at most 6 | 0.87 | 0.43 | 0.16 | 1.40 | 0.31 | 1.36 | met |
| replica error, 4 mismatch seeds a corner (%) | at most 6 | 1.41 | 3.03 | 1.50 | 2.16 | | | met, worst seed of each locked corner |
| power (mW) | at most 40 | 24.1 | | | | | | met |
| gain of a 32 GHz tone (dB) | at least 15 | 22.98 | 22.07 | 23.68 | 21.13 | 21.15 | 23.98 | met |
| S21 from 24 to 40 GHz, lowest (dB) | at least 15 | 16.52 | 15.27 | 16.23 | 16.88 | 15.41 | 17.24 | met |
| noise figure from 24 to 40 GHz, highest (dB) | at most 6 | 3.75 | 3.64 | 5.41 | 2.68 | 5.68 | 2.63 | met |
| S11 from 24 to 40 GHz, highest (dB) | at most -7 | -8.56 | -7.73 | -7.24 | -9.31 | -7.37 | -9.30 | met |
| Rollett K, 1 to 60 GHz, lowest | above 1 | 2.57 | 3.10 | 1.27 | 4.24 | 2.71 | 2.53 | met |
| \|delta\|, 1 to 60 GHz, highest | below 1 | 0.913 | 0.906 | 0.906 | 0.920 | 0.917 | 0.910 | met |
| K with every package, plane and vcc bus inductance doubled, lowest (own row) | above 1 | 4.23 | 4.51 | 3.28 | 5.65 | 5.51 | 3.31 | met |
| \|delta\| with those inductances doubled, highest (own row) | below 1 | 0.906 | 0.897 | 0.898 | 0.914 | 0.909 | 0.903 | met |
| S21 at 32 GHz (dB) | at least 15 | 22.96 | 22.06 | 23.68 | 21.10 | 21.14 | 23.95 | met |
| spread of S21 at 32 GHz from tt (dB) | within 2 | | | | 1.86 | | | met |
| replica loop phase margin, codes 0, 32, 63 (degrees) | at least 45 | 69.5 | 70.4 | 74.5 | 65.4 | 73.5 | 65.2 | met |
| RF current against 8 times the replica, worst stage (%) | within 5 | 2.20 | 1.08 | 1.67 | 3.29 | 1.13 | 3.53 | met |
| replica cascode collector-emitter, lowest (V) | at least 0.4 | 0.581 | 0.655 | 0.565 | 0.667 | 0.531 | 0.684 | met |
| model against transistors, S21 at 32 GHz (dB) | at most 1 | 0.003 | 0.003 | 0.071 | 0.001 | 0.078 | 0.004 | met |
| trim DAC bit-weight error, largest (LSB) | at most 0.5 | 0.026 | 0.036 | 0.028 | 0.029 | 0.028 | 0.029 | met |
| failed checks of the logic bench | 0 | 0 | | | | | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | | | | | met, Icarus |
| routing and DRC violations of the routed logic | 0 | 0 | | | | | | met, stock flow |
| worst slack of the routed logic, slow / fast corner (ns) | at least 0 | 0.323 / 0.103 | | | | | | met, stock flow, 5% derate |
| input P1dB at 32 GHz (dBm, stretch) | above -22 | -21.35 | | | | | | met, gates nothing |

The margins are thin on three rows: the lowest S21 is 0.27 dB above its limit (slow_cold, at 24 GHz), the highest S11 0.24 dB below its limit (slow_hot, at 40 GHz) and the lowest K is 1.27 (slow_hot). The rows at 105 C and 1.575 V (slow_hot models) give a replica error of 1.28%, a lowest S21 of 16.35 dB and a replica cascode collector-emitter voltage of 0.488 V. A part calibrated at one end of the temperature range and run at the other, with its codes frozen (hold bench, ss at 1.425 V and ff at 1.575 V, both ways), keeps its replica within 1.63% of the target, a lowest S21 of at least 15.27 dB, and S21 at 32 GHz between 21.10 and 23.68 dB, within 1.86 dB of tt.

The gain of the 32 GHz tone over the 16 mismatch samples lies between 20.06 and 24.39 dB, which includes the 10% area sigma that the kit gives every npn13G2 and that no replica loop can see. The drawn core passes its own configuration (`signoff run signoff/hbt_core.toml`): zero DRC errors and an LVS match on each of the three stage cells, and S21 at 32 GHz around the extracted stages with PTAT replica feeds of 22.89 dB (tt), 23.58 dB (slow_hot) and 21.06 dB (fast_cold). The search logic routes in the stock OpenROAD flow on sg13g2_stdcell to 266 cells in a core of 9435 um2. The flow's DRC deck also flags the global density rules over the block, which are left to the chip after its fill (design notes, Search logic layout). The four planted faults (an emitter coil entered tenfold, a DAC bit drawn at half its width, a replica drawn with two emitters, and stage 3 latching the comparator of stage 2) are each caught by their row.

Start-up and calibration from a supply ramp (vcc and vlogic rising with a 1 us time constant, iptat from zero), and with enable at the same time as iptat, were run on the schematic with the package model at the four locked corners outside CI (`make startup`, on the circuit of commit 3fd3101). Every run ended at codes 34 after 97 cycles. The design notes give the figures and the solver stall that a faster supply edge met at slow_cold in earlier runs.

![S21, S11 and noise figure at the six corners](doc/plots/rf_curves.png)

The plot is written by `doc/plots/rf_curves.py` from the rf bench folders of the sign-off run on commit 3fd3101. The layout of the assembled core is drawn by `doc/plots/hbt_core_layout.py` from the built GDS (`make layout-plot`).

![hbt_core layout](doc/plots/hbt_core_layout.png)

## Package and ground model

The IP's ground is never node 0. Its ground pins are vss_in (two pins beside rf_in), vss1 to vss3 (two on each stage), vss_out (two beside rf_out) and vss (one under the bias blocks and the logic buffers). Inside the RF level the stage grounds are joined by the estimated inductance and resistance of the ground plane drawn under the core, and so are the pins beside rf_in and rf_out to the nearest stage. Every bench reaches the IP through `benches/package.spice`, the bench's model of the package: a flip-chip bump of 20 pH and 0.02 ohm from every ground pin to the board ground, and a wire of 0.5 nH and 0.2 ohm from each supply source to its pin. Each RF port of a bench is referenced at the ground pins beside it. The rows ground_margin_k and ground_margin_delta judge K and |delta| with every inductance of the package, the plane and the vcc bus doubled.

Each stage has its own vcc pin with its decoupling beside it (9.6 pF behind 11 ohm of rppd), and a TopMetal2 bus joins the three. Each interstage and match_out carry 2 pF at the cold end of their feed coil.

## Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the logic, installs the Python packages into `.venv`, and runs the calibration and RF benches at the typical corner, printing their figures |
| `make check` | the same builds, the pytest tests, then `signoff run` on `signoff/luaten.toml` and on `signoff/hbt_core.toml` (the drawn core) at every corner, and prints `signoff/pending` (this is what `.ci/run` calls) |

The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, each with its reason and best figure.

It also needs ngspice 45 with XSPICE d_cosim and the Icarus Verilog bridge (`ivlng`), Icarus Verilog, xschem, Magic, netgen and KLayout (layout, DRC and LVS), OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD (the search logic's layout), GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are numpy and scikit-rf (S-parameter and noise-figure reduction), matplotlib (plots) and pytest (tests), listed in `requirements.txt`.

`make logic-sweep` runs the search over 4000 cases of Gaussian comparator offset, target and temperature around the model (about 3 min) and prints the spread of the codes and of the replica error. Block testbenches that are not part of sign-off run from make at one corner, for example `make blocks CORNER=slow_hot BLOCKS="lna_ac bias_dc"`. The comparator offset runs with the kit's mismatch models: `make blocks BLOCKS=strongarm_offset CORNER=fast_cold MISMATCH=_mismatch`.

`make flow` takes cal_sar through the stock OpenROAD flow into `build/flow`, from scratch each time. It is not part of `make all` or `make test`, and `signoff run` runs the same script in the flow bench.

`make startup CORNER=...` runs the calibration pass three times on the schematic: with iptat 2 us ahead of enable, with enable at the iptat edge, and from a supply ramp. `make model-params` fits the model at tt again and writes `model/luaten_params.sv`, and `make records` runs the model from -40 to 105 C with the codes frozen, with the packages of tt, slow_cold, slow_hot and fast_cold (`make frozen-points` runs the transistors with the codes tied at 34 at five temperatures, and `make records-plot` draws both in `doc/plots/gain_vs_temperature.png`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: hbt_stage (netlisted as hbt_stage1 to hbt_stage3), match_in, interstage, interstage2, match_out, bias_ref, bias_dac, strongarm |
| `layout/` | the drawn core: a Magic script for the three stage cells and their assembly on the ground plane, and the KLayout script that writes the kit's PCells it places |
| `spice/` | coil and transformer models, the RF level lna_rf, the analog top luaten_analog, the d_cosim wrapper of the logic |
| `rtl/` | the calibration search cal_sar, its self-checking testbench and its reset test |
| `flow/` | the stock OpenROAD flow for cal_sar: its configuration, SDC, hooks and `run.sh` |
| `model/` | the real-number SystemVerilog model of the bias chain and the RF path, its fitted parameters at tt, its check top and its records |
| `benches/` | sign-off benches (cal, rf, p1db, hold, loop, model, logic, flow and their decks), the package model, the start-up passes and block testbenches |
| `luaten/` | tone, S-parameter and noise-figure reduction, calibration pass handling, the model fit and the flow report reader |
| `tests/` | pytest tests, test cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the datasheet, the design review, the design notes and the plots with their scripts |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rf_in | in | 50 ohm | DC-grounded by the shunt coil of match_in |
| rf_out | out | 50 ohm | AC-coupled |
| vcc | supply | 1.5 V (1.425 to 1.575 V) | RF path, replicas, DACs, references |
| vlogic | supply | 1.2 V (1.08 to 1.32 V) | comparators, buffers, logic |
| vss_in, vss1, vss2, vss3, vss_out | ground | | the RF path's ground pins: two beside rf_in, two on each stage, two beside rf_out |
| vss | ground | | bias blocks, comparators and logic buffers |
| iptat | in | 10 uA at 27 C, PTAT | must be present 2 us before enable |
| clk | in | 50 MHz | |
| rst_n | in | active low | codes to mid-scale (100000), done low |
| enable | in | active high | a rising edge after reset starts one calibration |
| done | out | vlogic | high from the end of the search until reset |
| code1, code2, code3 | out | 6 bits each | frozen while done is high |

## Calibration sequence

Reset sets every code to mid-scale. The rising edge of enable passes a two-flop synchroniser, the loop waits 64 cycles for vgn, the DACs and vb to settle, and then searches the three codes in parallel, MSB first, five cycles a bit (trial code, three cycles of settling, one comparator strobe, latch). A sense voltage above its target clears the bit. Done rises 97 cycles after the enable edge and cmp_clk stays low from then on. Enable falling before done returns the codes to mid-scale, and after done enable is ignored until reset.

The calibration bench runs in two passes. The first is the whole circuit on transistors with cal_sar co-simulated in Icarus, which stops 121 cycles after enable and prints the 18 code bits. The second ties the DAC buffer inputs to those codes and runs either a 2 ns transient with a 32 GHz tone (cal, p1db) or the S-parameter and noise analyses (rf). It checks that its replica currents agree with the end of the first pass within 0.5%.

## Run time

In the whole sign-off run on commit 3fd3101, one calibration pass (the whole circuit on transistors with the logic co-simulated, 121 cycles after enable) took 2 min 2 s at tt with the extracted stage cells, beside other passes on 8 cores, and the frozen 2 ns tone pass 45 s. The model bench took 25 s at tt, the logic bench 7 s and the flow bench 1 min 53 s of wall time. In that `.ci/run` the spec check of `signoff/luaten.toml` took 16 min 17 s and its three faults 2 min 22 s, and `signoff/hbt_core.toml` took 50 s. The whole of `.ci/run` in a fresh clone with an empty HOME, from the Python package install to the printed open items, took 19 min 39 s on 8 cores and 107 CPU minutes, inside the 30 minutes that CI aims at.
