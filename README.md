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

Both sign-off configurations end SIGNOFF PASS, and `signoff/pending` is empty. All figures below are from the whole sign-off run in `.ci/run` on commit 4a9b125. The RF core (hbt_core) is the extracted layout, with the emitter path that capacitance-only extraction leaves out estimated in the RF level. Every other block is simulated from its schematic. The calibration figures come from the whole circuit on transistors after its own calibration, and the RF figures from the S-parameter and noise pass with the codes that calibration found. The model rows compare the real-number model, fitted at each corner, with the same circuit. crossed_slow_hot (ss MOS, hbt wcs, res and cap bcs, 1.425 V, 105 C) and crossed_fast_cold (ff MOS, hbt bcs, res and cap wcs, 1.575 V, -40 C) are corners of the project's own, where every row that holds at every corner is judged too. The reference manual is [doc/datasheet.rst](doc/datasheet.rst), and the design notes ([doc/design_notes.rst](doc/design_notes.rst)) keep the block measurements and every failure met.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | crossed_slow_hot | crossed_fast_cold | Status |
|---|---|---|---|---|---|---|---|---|
| calibration cycles | at most 120 | 97 | 97 | 97 | 97 | 97 | 97 | met |
| replica error (%) | at most 6 | 0.87 | 0.43 | 0.18 | 1.40 | 0.32 | 1.36 | met |
| replica error, 4 mismatch seeds a corner (%) | at most 6 | 1.44 | 3.06 | 1.55 | 2.18 | | | met, worst seed of each locked corner |
| power (mW) | at most 40 | 23.9 | | | | | | met |
| gain of a 32 GHz tone (dB) | at least 15 | 22.79 | 21.75 | 23.28 | 21.01 | 21.03 | 23.68 | met |
| S21 from 24 to 40 GHz, lowest (dB) | at least 15 | 18.44 | 17.62 | 18.89 | 17.43 | 17.20 | 19.24 | met |
| noise figure from 24 to 40 GHz, highest (dB) | at most 6 | 3.47 | 3.29 | 5.01 | 2.49 | 5.30 | 2.26 | met |
| S11 from 24 to 40 GHz, highest (dB) | at most -7 | -9.54 | -8.65 | -8.25 | -10.58 | -8.37 | -10.34 | met |
| Rollett K, 1 to 60 GHz, lowest | above 1 | 201 | 219 | 141 | 331 | 192 | 230 | met |
| \|delta\|, 1 to 60 GHz, highest | below 1 | 0.914 | 0.908 | 0.907 | 0.921 | 0.918 | 0.911 | met |
| S21 at 32 GHz (dB) | at least 15 | 22.79 | 21.77 | 23.30 | 21.01 | 21.05 | 23.68 | met |
| spread of S21 at 32 GHz from tt (dB) | within 2 | | | | 1.79 | | | met |
| replica loop phase margin, codes 0, 32, 63 (degrees) | at least 45 | 67.4 | 68.2 | 73.4 | 63.2 | 72.5 | 63.2 | met |
| RF current against 8 times the replica, worst stage (%) | within 5 | 1.30 | 0.08 | 1.33 | 1.83 | 0.76 | 2.09 | met |
| replica cascode collector-emitter, lowest (V) | at least 0.4 | 0.580 | 0.654 | 0.564 | 0.667 | 0.530 | 0.684 | met |
| model against transistors, S21 at 32 GHz (dB) | at most 1 | 0.005 | 0.001 | 0.066 | 0.002 | 0.075 | 0.006 | met |
| trim DAC bit-weight error, largest (LSB) | at most 0.5 | 0.026 | 0.036 | 0.028 | 0.029 | 0.028 | 0.029 | met |
| failed checks of the logic bench | 0 | 0 | | | | | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | | | | | met, Icarus |
| routing and DRC violations of the routed logic | 0 | 0 | | | | | | met, stock flow |
| worst slack of the routed logic, slow / fast corner (ns) | at least 0 | 0.323 / 0.103 | | | | | | met, stock flow, 5% derate |
| input P1dB at 32 GHz (dBm, stretch) | above -22 | -21.7 | | | | | | met, gates nothing |

The rows at 105 C and 1.575 V (slow_hot models) give a replica error of 1.28%, a lowest S21 of 18.96 dB and a replica cascode collector-emitter voltage of 0.487 V. A part calibrated at one end of the temperature range and run at the other, with its codes frozen (hold bench, ss at 1.425 V and ff at 1.575 V, both ways), keeps its replica within 1.63% of the target, a lowest S21 of at least 17.43 dB, and S21 at 32 GHz between 21.01 and 23.63 dB, within 1.79 dB of tt.

The gain of the 32 GHz tone over the 16 mismatch samples lies between 20.8 and 23.4 dB, which includes the 10% area sigma that the kit gives every npn13G2 and that no replica loop can see. The drawn core passes its own configuration (`signoff run signoff/hbt_core.toml`): zero DRC errors, an LVS match, and S21 at 32 GHz around the extracted core with PTAT replica feeds of 22.77 dB (tt), 23.27 dB (slow_hot) and 20.98 dB (fast_cold). The search logic routes in the stock OpenROAD flow on sg13g2_stdcell to 266 cells in a core of 9435 um2. The flow's DRC deck also flags the global density rules over the block, which are left to the chip after its fill (design notes, Search logic layout). The four planted faults (an emitter coil entered tenfold, a DAC bit drawn at half its width, a replica drawn with two emitters, and stage 3 latching the comparator of stage 2) are each caught by their row.

Start-up and calibration from a supply ramp (vcc and vlogic rising with a 1 us time constant, iptat from zero), and with enable at the same time as iptat, were run once on the schematic at the four locked corners outside CI (`make startup`). Every run ended at codes 34 after 97 cycles. The design notes give the figures and the solver stall that a faster supply edge meets at slow_cold.

![S21, S11 and noise figure at the six corners](doc/plots/rf_curves.png)

The plot is written by `doc/plots/rf_curves.py` from the rf bench folders of the sign-off run on commit 25d0900, whose figures the run on 4a9b125 repeats. The layout of hbt_core is drawn by `doc/plots/hbt_core_layout.py` from the built GDS (`make layout-plot`).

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

One calibration pass (the whole circuit on transistors with the logic co-simulated, 121 cycles after enable) took 3 min at tt with the extracted core in a whole sign-off run, beside seven other passes on 8 cores, and the frozen 2 ns tone pass 38 s. The model bench takes 26 to 54 s of CPU a corner, the logic bench about 11 s, and the flow bench 2.5 to 4.5 min of wall time on 8 threads. In `.ci/run` on commit 4a9b125 the spec check of `signoff/luaten.toml` took 22 min 54 s and its three faults 3 min 22 s, and `signoff/hbt_core.toml` took under a minute. The whole of `.ci/run` in a fresh clone with an empty HOME, from the Python package install to the printed open items, took 27 min 35 s on 8 cores and 162 CPU minutes, inside the 30 minutes that CI aims at.
