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

`signoff/hbt_core.toml` ends SIGNOFF PASS. `signoff/luaten.toml` ends SIGNOFF OPEN, which is not a sign-off: every locked row holds at every corner, and its one failure is the project's own row output_cb_vcb. That row asks the output cascode's collector-base to be reverse-biased by the 0.38 V of its swing at the input P1dB. It sits near 0 V, and three recorded attempts show it out of reach on a 1.425 V supply. `signoff/pending` holds that row and the I/Q output option of the specification, which is not built yet and which neither configuration judges. All figures below come from the whole sign-off run in `.ci/run` on commit dda10b8. Its circuit is that of commit 98c105e, and every figure that the two runs share is the same. The three stage cells of the RF core are their layouts extracted with wire resistance. The inductances that extraction leaves out (straps, emitter path, plane, returns and vcc bus) and every lead outside the core (the feed, signal and emitter leads of the floorplan) are estimated in the RF level. Every other block is simulated from its schematic. Every bench reaches the IP's ground and supplies through the package model (next section). The calibration figures come from the whole circuit on transistors after its own calibration, and the RF figures from the S-parameter and noise pass with the codes that calibration found. The model rows compare the real-number model, fitted at each corner, with the same circuit. crossed_slow_hot (ss MOS, hbt wcs, res and cap bcs, 1.425 V, 105 C) and crossed_fast_cold (ff MOS, hbt bcs, res and cap wcs, 1.575 V, -40 C) are the project's own corners, and every row that holds at every corner is judged there too. The reference manual is [doc/datasheet.rst](doc/datasheet.rst), and the design notes ([doc/design_notes.rst](doc/design_notes.rst)) keep the block measurements and every failure met.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | crossed_slow_hot | crossed_fast_cold | Status |
|---|---|---|---|---|---|---|---|---|
| calibration cycles | at most 120 | 97 | 97 | 97 | 97 | 97 | 97 | met |
| replica error (%) | at most 6 | 0.87 | 0.44 | 0.15 | 1.39 | 0.30 | 1.35 | met |
| replica error, 4 mismatch seeds a corner (%) | at most 6 | 3.82 | 2.98 | 2.35 | 4.97 | | | met, worst seed of each locked corner |
| power (mW) | at most 40 | 24.0 | | | | | | met |
| gain of a 32 GHz tone (dB) | at least 15 | 25.25 | 24.50 | 24.74 | 23.67 | 23.56 | 25.66 | met |
| S21 from 24 to 40 GHz, lowest (dB) | at least 15 | 18.02 | 17.49 | 18.65 | 17.24 | 17.44 | 18.30 | met |
| noise figure from 24 to 40 GHz, highest (dB) | at most 6 | 3.79 | 3.57 | 5.57 | 2.63 | 5.66 | 2.51 | met |
| S11 from 24 to 40 GHz, highest (dB) | at most -7 | -11.32 | -10.46 | -9.81 | -11.39 | -9.95 | -10.95 | met |
| Rollett K, 1 to 60 GHz, lowest | above 1 | 115.6 | 114.3 | 69.4 | 194.7 | 112.0 | 132.1 | met |
| \|delta\|, 1 to 60 GHz, highest | below 1 | 0.867 | 0.861 | 0.851 | 0.883 | 0.871 | 0.864 | met |
| K over the parasitic sweep, 0.05 to 200 GHz, lowest (own row) | above 1 | 5.45 | 6.80 | 8.87 | 4.76 | 13.33 | 2.47 | met, every inductance at 2 times near 50 GHz |
| \|delta\| over the parasitic sweep, highest (own row) | below 1 | 0.958 | 0.958 | 0.958 | 0.958 | 0.958 | 0.958 | met, at 0.05 GHz |
| K with every inductance doubled, 1 to 60 GHz, lowest (own row) | above 1 | 5.45 | 6.80 | 8.87 | 4.76 | 13.33 | 2.47 | met |
| \|delta\| with every inductance doubled, highest (own row) | below 1 | 0.870 | 0.868 | 0.856 | 0.885 | 0.875 | 0.867 | met |
| S11 with the ports on the board, highest (dB, own row) | at most -7 | -10.50 | -9.62 | -8.93 | -11.01 | -9.03 | -11.03 | met |
| K with the ports on the board, 0.05 to 200 GHz, lowest (own row) | above 1 | 133.8 | 132.5 | 74.1 | 98.9 | 124.7 | 94.1 | met |
| kick decay, lowest of six kicks (own row) | at least 100 | 336 | 362 | 615 | 229 | 287 | 416 | met |
| S21 at 32 GHz (dB) | at least 15 | 25.26 | 24.57 | 24.85 | 23.64 | 23.63 | 25.64 | met |
| spread of S21 at 32 GHz from tt (dB) | within 2 | | | | 1.62 | 1.63 | | met |
| replica loop phase margin, codes 0, 32, 63 (degrees) | at least 45 | 73.7 | 74.3 | 78.6 | 68.9 | 77.8 | 68.1 | met |
| RF current against 8 times the replica, worst stage (%) | within 5 | 1.69 | 0.61 | 1.99 | 2.41 | 0.96 | 2.77 | met |
| replica cascode collector-emitter, lowest (V) | at least 0.4 | 0.581 | 0.656 | 0.566 | 0.668 | 0.532 | 0.684 | met |
| model against transistors, S21 at 32 GHz (dB) | at most 1 | 0.005 | 0.015 | 0.069 | 0.004 | 0.080 | 0.002 | met |
| trim DAC bit-weight error, largest (LSB) | at most 0.5 | 0.026 | 0.036 | 0.028 | 0.029 | 0.028 | 0.029 | met |
| failed checks of the logic bench | 0 | 0 | | | | | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | | | | | met, Icarus |
| routing and DRC violations of the routed logic | 0 | 0 | | | | | | met, stock flow |
| worst slack of the routed logic, slow / fast corner (ns) | at least 0 | 0.323 / 0.103 | | | | | | met, stock flow, 5% derate |
| input P1dB at 32 GHz (dBm, stretch) | above -22 | -24.36 | | | | | | missed, gates nothing |
| RF current against 8 times the replica, 4 mismatch seeds a corner (%, stretch) | within 5 | 19.2 | 20.6 | 15.1 | 22.6 | | | missed, gates nothing; worst seed of each locked corner |
| gain of a 32 GHz tone, 4 mismatch seeds a corner, lowest (dB, own row) | at least 15 | 24.22 | 23.46 | 23.99 | 22.67 | | | met |
| spread of that gain from tt without mismatch (dB, own goal) | within 3 | | | | 2.58 | | | met |
| S22 from 24 to 40 GHz, highest (dB, own stretch row) | at most -10 | -5.63 | -5.54 | -4.81 | -6.57 | -5.73 | -5.60 | missed, gates nothing |
| output cascode collector-base at its operating point (V, own row) | at least 0.38 | -0.011 | -0.007 | -0.004 | -0.009 | -0.004 | -0.011 | missed, on `signoff/pending` |

The parasitic sweep runs the frozen S-parameter pass 17 times: the estimates as drawn, every inductance of the package and the RF level together at 0.5 and at 2 times, and each of seven groups (bumps, supply wires, plane, vcc bus with the feed leads, returns, emitter leads, straps with the signal leads) at 0.5 and 2 times in turn. The kick bench kicks 2 fC into each cascode base and each feed coil's cold end with the codes frozen, and compares the output's swing in the first 200 ps after the kick with that in the last 200 ps of 1 ns.

The input P1dB stretch figure is missed: the grounded feeds and the retune raised the gain at 32 GHz at tt by 2.3 dB ahead of an unchanged output stage, and P1dB at tt fell from -21.35 dBm (commit 3fd3101) to -24.36 dBm. `make linearity` (commit 55daa1d, transistors, extracted stage cells, codes frozen) gives an input P1dB of -27.22, -24.36, -25.23 and -20.56 dBm and an IIP3 of -19.21, -16.88, -18.97 and -15.92 dBm at slow_cold, tt, slow_hot and fast_cold. Compression follows the supply, because on 1.425 V the two devices of the output cascode cannot both be reverse-biased. The design notes (section Mismatch, output headroom and linearity) keep the records and the attempts. The loop calibrates the replica, not the RF current. The kit draws every npn13G2 instance with its own 10% area sigma, so over the mismatch seeds the RF current is up to 22.6% from eight times its replica, while the gain stays within 2.58 dB of tt. The thinnest margins are the replica error of mismatch seed 4 at fast_cold (4.97% against 6%), the spread of S21 at 32 GHz (1.63 dB against 2 dB) and the noise figure at crossed_slow_hot (5.66 dB against 6 dB). At 105 C and 1.575 V with slow_hot models the replica error is 1.28%, the lowest S21 18.57 dB and the replica cascode collector-emitter voltage 0.489 V. A part calibrated at one end of the temperature range and run at the other, with its codes frozen (hold bench, ss at 1.425 V and ff at 1.575 V, both ways), keeps its replica within 1.63% of the target, a lowest S21 of at least 17.24 dB, and S21 at 32 GHz between 23.64 and 25.67 dB, within 1.62 dB of tt.

The gain of the 32 GHz tone over the 16 mismatch samples lies between 22.67 and 25.28 dB, which includes the 10% area sigma that the kit gives every npn13G2 and that no replica loop can see. The drawn core passes its own configuration (`signoff run signoff/hbt_core.toml`): zero DRC errors and an LVS match on each of the three stage cells, and S21 at 32 GHz around the extracted stages with PTAT replica feeds of 25.35 dB (tt), 24.96 dB (slow_hot) and 23.68 dB (fast_cold). The search logic routes in the stock OpenROAD flow on sg13g2_stdcell to 266 cells in a core of 9435 um2. The flow's DRC deck also flags the global density rules over the block, which are left to the chip after its fill (design notes, Search logic layout). The five planted faults (an emitter coil entered tenfold, a DAC bit drawn at half its width, a replica drawn with two emitters, stage 3 latching the comparator of stage 2, and match_out drawn without the decoupling of its feed coil) are each caught by their row.

Start-up and calibration from a supply ramp (vcc and vlogic rising with a 1 us time constant, iptat from zero), and with enable at the same time as iptat, were run on the schematic with the package model at the four locked corners outside CI (`make startup`, on the circuit of commit 3fd3101, before the feeds, leads and cascode-base damping). Every run ended at codes 34 after 97 cycles. On the circuit of commit 98c105e the three cases were run again at tt only, and each ended at codes 34 after 97 cycles with a replica error of 0.88%. The design notes give the figures and the solver stall that a faster supply edge met at slow_cold in earlier runs.

![S21, S11 and noise figure at the six corners](doc/plots/rf_curves.png)

![Rollett K over the parasitic sweep](doc/plots/stability_sweep.png)

The plots are written by `doc/plots/rf_curves.py` and `doc/plots/stability_sweep.py` from the rf bench folders of the sign-off run on commit 98c105e. The layout of the assembled core is drawn by `doc/plots/hbt_core_layout.py` from the built GDS (`make layout-plot`).

![hbt_core layout](doc/plots/hbt_core_layout.png)

## Package and ground model

The IP's ground is never node 0. Its ground pins are vss_in (two pins beside rf_in), vss1 to vss3 (two on each stage), vss_out (two beside rf_out) and vss (one under the bias blocks and the logic buffers). Inside the RF level the stage grounds are joined by the estimated inductance and resistance of the ground plane drawn under the core, and so are the pins beside rf_in and rf_out to the nearest stage. Every bench reaches the IP through `benches/package.spice`, the bench's model of the package: a flip-chip bump of 20 pH and 0.02 ohm from every ground pin to the board ground, and a wire of 0.5 nH and 0.2 ohm from each supply source to its pin. Each RF port of a bench is referenced at the ground pins beside it. A second port case puts both ports on the board, each behind a signal bump of 20 pH and 0.02 ohm (rows s11_board and k_board).

Stability does not rest on these estimates. K is not monotonic in them, so the rf bench sweeps them: every inductance of the package and the RF level at 0.5 and 2 times together, and each group at 0.5 and 2 times in turn, from 0.05 to 200 GHz (rows stability_sweep_k and stability_sweep_delta). The pass with everything doubled also gives the rows ground_margin_k and ground_margin_delta from 1 to 60 GHz.

Each stage has its own vcc pin with its decoupling beside it (9.6 pF behind 11 ohm of rppd), and a TopMetal2 bus joins the three. The cold end of each feed coil (interstage, interstage2, match_out) is held at its own network's ground by 10 pF behind 1 ohm and is fed from its stage's vcc pad through 3 ohm and a drawn feed lead. Each cascode-base bypass returns through a damping rsil (2 ohm in stage 1, 13 ohm in stages 2 and 3), which keeps the cascode from turning negatively resistive above 100 GHz.

## Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make tt` | builds the netlists and the logic, installs the Python packages into `.venv`, and runs the calibration and RF benches at the typical corner, printing their figures |
| `make check` | the same builds, the pytest tests, then `signoff run` on `signoff/luaten.toml` and on `signoff/hbt_core.toml` (the drawn core) at every corner, and prints `signoff/pending` (this is what `.ci/run` calls) |

The project needs the sign-off command `signoff`, which judges every row of the specification from the benches' figures. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, each with its reason and best figure.

It also needs ngspice 45 with XSPICE d_cosim and the Icarus Verilog bridge (`ivlng`), Icarus Verilog, xschem, Magic, netgen and KLayout (layout, DRC and LVS), OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD (the search logic's layout), GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are numpy, scipy and scikit-rf (S-parameter and noise-figure reduction, the fit of the coil models), matplotlib (plots), pytest (tests), and palace-solver and gds2palace (3D EM of the drawn coils), listed in `requirements.txt`.

`make logic-sweep` runs the search over 4000 cases of Gaussian comparator offset, target and temperature around the model (about 3 min) and prints the spread of the codes and of the replica error. Block testbenches that are not part of sign-off run from make at one corner, for example `make blocks CORNER=slow_hot BLOCKS="lna_ac bias_dc"`. The comparator offset runs with the kit's mismatch models: `make blocks BLOCKS=strongarm_offset CORNER=fast_cold MISMATCH=_mismatch`.

`make coils` draws the coils and transformers of the RF path into `build/layout/coils`. `make em` simulates each of them in 3D EM (gds2palace and Palace on every core, about 35 minutes for the last set, outside CI) and fits `spice/coil_em.spice` to the results; `make em-fit` fits again from the EM results on disk, `make em-plot` draws `doc/plots/coils_em.png` and `make floorplan-plot` draws `doc/plots/floorplan.png`. A test draws the coils again and fails when their geometry no longer matches the digests recorded in `spice/coil_em.spice`.

`make flow` takes cal_sar through the stock OpenROAD flow into `build/flow`, from scratch each time. It is not part of `make all` or `make test`, and `signoff run` runs the same script in the flow bench.

`make linearity` runs the input P1dB and a two-tone IIP3 at 32 GHz on transistors with frozen codes at slow_cold, tt, slow_hot and fast_cold, four runs at once on a thread each (22 min on commit 55daa1d), tables them and fits the model's linearity law to the first three; `make linearity-plot` draws `doc/plots/linearity.png` from those runs. `make startup CORNER=...` runs the calibration pass three times on the schematic: with iptat 2 us ahead of enable, with enable at the iptat edge, and from a supply ramp. `make model-params` fits the model at tt again and writes `model/luaten_params.sv`, and `make records` runs the model from -40 to 105 C with the codes frozen, with the packages of tt, slow_cold, slow_hot and fast_cold (`make frozen-points` runs the transistors with the codes tied at 34 at five temperatures, and `make records-plot` draws both in `doc/plots/gain_vs_temperature.png`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: hbt_stage (netlisted as hbt_stage1 to hbt_stage3), match_in, interstage, interstage2, match_out, bias_ref, bias_dac, strongarm |
| `layout/` | the drawn core: a Magic script for the three stage cells and their assembly on the ground plane, and the KLayout script that writes the kit's PCells it places; the KLayout script that draws the coils and transformers of the RF path |
| `spice/` | coil and transformer models and the models fitted to the 3D EM of the drawn ones (generated), the RF level lna_rf, the analog top luaten_analog, the d_cosim wrapper of the logic |
| `rtl/` | the calibration search cal_sar, its self-checking testbench and its reset test |
| `flow/` | the stock OpenROAD flow for cal_sar: its configuration, SDC, hooks and `run.sh` |
| `model/` | the real-number SystemVerilog model of the bias chain and the RF path, its fitted parameters at tt, its check top and its records |
| `benches/` | sign-off benches (cal, rf with its parasitic sweep and board port case, kick, p1db, hold, loop, model, logic, flow and their decks), the linearity bench and the fit of the model's linearity law (`make linearity`), the package model, the start-up passes and block testbenches |
| `luaten/` | tone, two-tone, S-parameter, stability-sweep and noise-figure reduction, the kick decay, calibration pass handling, the compression sweep and the linearity law, the frozen circuit over code sets, the model fit, the flow report reader, and the 3D EM set-up and coil model fit |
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

The calibration bench runs in two passes. The first is the whole circuit on transistors with cal_sar co-simulated in Icarus, which stops 121 cycles after enable and prints the 18 code bits. The second ties the DAC buffer inputs to those codes and runs either a 2 ns transient with a 32 GHz tone (cal, p1db, linearity), two tones over 11.5 ns (linearity) or the S-parameter and noise analyses (rf). It checks that its replica currents agree with the end of the first pass within 0.5%.

## Run time

In the whole sign-off run on commit dda10b8, the rf bench took 2 min 28 s to 4 min 46 s a corner beside other passes on 8 cores, the kick bench 4 min 18 s to 5 min 24 s and the p1db bench 8 min 51 s at tt, read from the times of their run folders' files. The circuit and its simulations are those of the run on commit 98c105e, where the rf bench took about 1 min 50 s at tt and the kick bench 2 min 26 s. The same work took 184 CPU minutes here against 120 there, so the machine ran it slower. What slowed it was not found. In that `.ci/run` the spec check of `signoff/luaten.toml` took 19 min 49 s and its four faults 13 min 2 s. The whole of `.ci/run` in a fresh clone with an empty HOME, from the Python package install to the printed open items, took 33 min 57 s on 8 cores and 184 CPU minutes (182 user, 2 system). That is over the 30 minutes that CI aims at, against 21 min 55 s for the run on commit 98c105e. A `.ci/run` in a fresh clone of commit d2ae7dc came after the figure of the own row output_cb_vcb was renamed and its reader moved. It ended the same way, SIGNOFF OPEN on that row alone and SIGNOFF PASS for the core. The lowest and highest figure of each of the 18 rows compared (those of the table above among them) were the same. It took 30 min 5 s and 163 CPU minutes (161 user, 2 system). The last `.ci/run`, in a fresh clone of commit 8746542 with an empty HOME, ran on the drawing whose vb strap ends 20 nm lower in each stage cell. It ended the same way, SIGNOFF OPEN on output_cb_vcb alone and SIGNOFF PASS for the core, with 124 tests passed. Every worst figure of the table above came out the same to the digits printed, except the lowest kick decay, 228 (228.46, fast_cold) against 229. It took 38 min 9 s and 200 CPU minutes (198 user, 2 system), over the 180 CPU minutes that the project allows, where the same checks in a fresh clone of commit df82e8f took 31 min 33 s and 157 CPU minutes. What made this run slower was not found. On 2 cores it would need at least 100 minutes.
