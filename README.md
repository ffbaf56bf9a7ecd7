# BISQ

BISQ is a 900 MHz Q-enhanced LC bandpass front end on SKY130 for a sub-GHz receiver. It amplifies one 20 MHz channel ahead of the mixer, in place of an off-chip SAW filter. A PFET common-source pair drives a centre-tapped 16 nH tank, whose loss is mostly cancelled by a 6-bit binary-weighted array of PFET cross-coupled cells at moderate overdrive, so the loaded bandwidth falls from about 120 MHz to about 31 MHz. A 4-bit MIM bank trims the centre frequency, and a PFET source-follower buffer drives the mixer's 100 ohm differential input. Every active device in the signal path is a PFET at 0.2 to 0.3 V of overdrive, where its channel noise stays close to the long-channel value, so the headline figure is a low noise figure at 3 % bandwidth.

```
  in_p, in_n                                  q[5:0]              f[3:0]
      |                                          |                   |
 +----v-------+   tank_p, tank_n    +------------v--------+  +-------v--------+
 | bisq_input +---------+-----------+ bisq_negcell x6     |  | bisq_capbank   |
 | PFET pair  |         |           | weights 1 to 32     |  | fixed MIM + 4b |
 +------------+         |           +------------^--------+  +-------+--------+
                        |                        | ls_p, ls_n        |
 +------------+         +--------> +-------------+--+                |
 | bisq_coil  +---------+          | bisq_shifter   |                |
 | 16 nH, Q 8 |         +----------+----------------+----------------+
 +-----+------+         |
       | centre         +--------> +-------------+
 +-----v--------+                  | bisq_buffer +--> out_p, out_n (mixer, 100 ohm)
 | bisq_ctdamp  |                  +-------------+
 | 40 ohm       |
 +-----+--------+      ibias --> bisq_bias --> vbp, vbq, vgi, vgc
      vss
```

The circuit is non-inverting from (in_p - in_n) to (out_p - out_n), because the input drains are crossed.

The datasheet, `doc/datasheet.md`, is the user guide: pins, trim, the code register's frame, the electrical characteristics over the corners, the typical curves, and the dynamic range against the reference paper. This README covers how the design is built and signed off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| in_p, in_n | input | RF input at the PFET gates, biased on chip through 10 kohm, AC-coupled off chip |
| out_p, out_n | output | buffer outputs into the mixer's 100 ohm differential input |
| ibias | input | 50 uA reference, drawn out of the pin towards vss |
| q5 to q0 | input | Q code, CMOS levels, q5 is the MSB, 0 means no enhancement |
| f3 to f0 | input | frequency code, a higher code adds capacitance |

## Results

Every figure below is from the extracted core: bisq_core is drawn in Magic, passes DRC and LVS, and its extraction, with the wiring resistance of the tank nets, the capacitance of every net and the fingers merged, is what every bench simulates. The coil, buffer, bias, tail bias and centre-tap damping stay schematic, with estimated routing on the leads outside the core (`bisq_leads`). The coil's series resistance follows its metal's temperature coefficient at every corner. The figures come from the clean-clone run of `.ci/run` described under CI. Each bench found its own codes at each corner, and the worst corner is the one that the sign-off judges.

| Figure | Bench | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain at 900 MHz | ac | at least 10 dB | 16.43 dB | 15.19 dB | 17.90 dB | 14.56 dB | 17.92 dB |
| -3 dB bandwidth | ac | at most 36 MHz | 31.52 MHz | 31.64 MHz | 31.67 MHz | 31.76 MHz | 31.06 MHz |
| flatness, 890 and 910 MHz against 900 MHz | ac | at most 3 dB | 1.74 dB | 2.11 dB | 2.01 dB | 1.52 dB | 2.09 dB |
| centre error of the trimmed peak | ac | at most 8 MHz | 1.0 MHz | 3.5 MHz | 2.5 MHz | 0.5 MHz | 2.5 MHz |
| Q codes to the first growing resonance | ac | at least 4 | 12 | 14 | 18 | 17 | 18 |
| first growing Q code | ac | at most 61 | 37 | 46 | 46 | 52 | 47 |
| frequency codes in reserve | ac | at least 2 | 7 | 3 | 5 | 6 | 3 |
| coil series resistance | ac |  | 11.30 ohm | 13.59 ohm | 8.65 ohm | 13.59 ohm | 8.65 ohm |
| noise figure at 900 MHz | noise | at most 12 dB | 5.19 dB | 6.84 dB | 3.25 dB | 7.37 dB | 3.30 dB |
| input 1 dB compression | compression | at least -42 dBm | -29.5 dBm | -29.6 dBm | -33.4 dBm | -32.4 dBm | -32.2 dBm |
| kick decay in 1 us, trimmed code | kick | at least 40 dB | 204 dB | 204 dB | 210 dB | 204 dB | 208 dB |
| kick decay in 1 us, one code above | kick | at least 40 dB | 203 dB | 205 dB | 209 dB | 204 dB | 208 dB |
| same-sign kick decay, trimmed code | kick | at least 40 dB | 114.2 dB | 103.8 dB | 98.4 dB | 97.1 dB | 99.5 dB |
| same-sign kick decay, Q code 0 | kick | at least 40 dB | 99.0 dB | 100.8 dB | 97.3 dB | 100.4 dB | 96.4 dB |
| gain of a -50 dBm tone, by transient | function | at least 10 dB | 16.41 dB | 15.18 dB | 17.84 dB | 14.52 dB | 17.92 dB |
| smallest current-source margin | headroom | at least 0.1 V | 0.237 V | 0.148 V | 0.181 V | 0.137 V | 0.314 V |
| shifter lag at 900 MHz | shifter | at most 14 deg | 10.6 deg | 12.7 deg | 9.8 deg | 11.8 deg | 8.5 deg |
| bank bits on, share of the coil's loss | tank_resistance | at most 3 % | 2.03 % | 1.36 % | 1.91 % | 2.18 % | 2.02 % |
| held bandwidth, widest in the window | drift | at most 36 MHz | 32.83 MHz | 32.27 MHz | 32.27 MHz | 33.88 MHz | 33.88 MHz |
| held flatness, worst in the window | drift | at most 3 dB | 2.28 dB | 2.37 dB | 2.37 dB | 2.16 dB | 2.16 dB |
| held gain, lowest in the window | drift | at least 10 dB | 15.01 dB | 15.39 dB | 15.39 dB | 14.25 dB | 14.25 dB |
| held centre error, worst in the window | drift | at most 8 MHz | 5.5 MHz | 6.0 MHz | 6.0 MHz | 5.5 MHz | 5.5 MHz |
| held Q margin, lowest in the window | drift | at least 1 | 12 | 12 | 12 | 13 | 13 |
| tail current's rise from 7 to 47 C at 1.8 V | tailbias | at least 1.62 | 1.749 | 1.768 | 1.768 | 1.736 | 1.736 |
| merged device's current against its fingers | fingers | at most 0.5 % | 0.0013 % | 0.0016 % | 0.0006 % | 0.0016 % | 0.0005 % |
| total power | power | at most 32 mW at tt | 29.8 mW | | | | |

The `drift` bench trims at 27 C and 1.8 V, so the two corners of one process share its figures. The kick and held-window rows under mismatch ran ten samples at tt, each with its own trim. The worst samples decayed by 199.3 dB at the trimmed code (tt sample 10) and 197.2 dB one code above (tt sample 10), the held flatness stayed at 2.52 dB or less, and the held bandwidth stayed between 31.02 and 34.06 MHz (sample 2 at 47 C and 1.71 V). The differential decays run into the solver's floor, which is why they read near 200 dB, so the `ac` bench also prints how many Q codes lie between the trim and the first code whose resonance grows. The lowest gain is 14.56 dB at ff_hot. The held centre error is met at every corner, but only with 2 MHz of room at ss, where it depends on where the trim lands on the bank's step, and `signoff/pending` lists that margin as an open item. The wiring resistance rows are under Tank wiring.

The trim settles on these codes, taken from the same run:

| Corner | Q code | Frequency code | Centre | First growing Q code |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 25 | 7 | 899.0 MHz | 37 |
| ss_hot (1.62 V, 85 C) | 32 | 3 | 896.5 MHz | 46 |
| ss_cold (1.62 V, -40 C) | 28 | 5 | 897.5 MHz | 46 |
| ff_hot (1.62 V, 85 C) | 35 | 9 | 899.5 MHz | 52 |
| ff_cold (1.98 V, -40 C) | 29 | 12 | 902.5 MHz | 47 |

### Schematic against extraction

The `ac`, `noise`, `compression` and `shifter` benches also ran on the core's schematic, with no wiring in the core, on the design before the redrawn bank, the kept shifter lines and the new tail ceiling (commit 1c0bce5), and were not run again on this design (`signoff sim signoff/bisq.toml ac noise compression shifter --schematic --samples 0 --out build/schematic_runs`). The fixed MIM pair is sized for the extracted core, so on the schematic the tank is light by the straps' and wiring's capacitance: the trim sits six to seven codes higher, and at ff_hot and ff_cold the bank runs out of range with the peak 13 and 36 MHz off. That is the post-layout shift in centre frequency, and it is why the schematic alone does not meet the centre-error row there. The extraction also loads the shifters, whose lag rises by 4 to 6 degrees.

| Figure | View | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| gain at 900 MHz | extracted | 15.88 dB | 14.57 dB | 17.59 dB | 13.82 dB | 17.47 dB |
| | schematic | 16.48 dB | 14.45 dB | 18.01 dB | 12.22 dB | 10.38 dB |
| frequency code | extracted | 6 | 3 | 4 | 8 | 10 |
| | schematic | 13 | 9 | 10 | 15 | 15 |
| centre error | extracted | 0.5 MHz | 7.0 MHz | 3.0 MHz | 4.0 MHz | 3.0 MHz |
| | schematic | 0.5 MHz | 5.0 MHz | 0.5 MHz | 13.0 MHz | 36.0 MHz |
| noise figure | extracted | 5.33 dB | 7.04 dB | 3.33 dB | 7.56 dB | 3.39 dB |
| | schematic | 5.30 dB | 6.99 dB | 3.36 dB | 7.33 dB | 3.24 dB |
| input 1 dB compression | extracted | -29.3 dBm | -28.7 dBm | -34.1 dBm | -31.3 dBm | -31.9 dBm |
| | schematic | -31.1 dBm | -29.7 dBm | -36.1 dBm | -28.7 dBm | -22.3 dBm |
| shifter lag | extracted | 10.7 deg | 12.9 deg | 9.8 deg | 12.0 deg | 8.6 deg |
| | schematic | 5.6 deg | 7.4 deg | 5.2 deg | 6.4 deg | 4.1 deg |

Where the trim holds on both views (tt, ss_hot, ss_cold), extraction moves the gain by -0.6 to +0.1 dB.

The model's rows are under Model below, and the code register `bisq_ctrl`, its frame and its timing are described in `rtl/bisq_ctrl.md`. BISQ has no feedback amplifier, and its one added bias block, `bisq_tailbias`, runs from the mirror that the external 50 uA reference feeds, so no block is self-biased and none needs a start-up check. The stability runs are the `kick` bench's differential and same-sign kicks and the `ac` bench's Q margin.

## Model

The behavioural model `model/bisq.va` is a Verilog-A module for OpenVAF. `make model` compiles it into `build/model/bisq.osdi`, which ngspice loads as an OSDI device. It has the pins in_p, in_n, out_p and out_n, and takes the codes as the integer parameters q_code (0 to 63) and f_code (0 to 15). The input pair is a differential transconductance into the tank, and each input device's gate-drain capacitance runs from its pin to the opposite tank node, as the crossed drains do. The tank is the coil (its inductance in series with its resistance) in parallel with the capacitance c_zero + f_code c_step + q_code c_unit and the conductance g_loss. The array draws -q_code g_unit v_sat tanh(v / v_sat) across the tank, so it is linear for small signals and compresses at large ones. The buffer is a transconductance with its own output admittance on each side, into the mixer's load. White noise currents into the tank stand for the input pair and for the tank, whose part grows with the Q code.

| Parameter | Meaning | Taken from |
|---|---|---|
| gm_in, c_feed | differential transconductance, and its delay as a feedforward capacitance | the tank's response from 840 to 960 MHz, with the coil known |
| c_gd | gate-drain capacitance of each input device | each pin's admittance against the tank's swing at three Q codes |
| g_in, c_in | rest of each pin's admittance to ground | the same fit |
| l_tank, r_coil | coil inductance and series resistance at the corner's temperature | `spice/bisq_coil.spice` and its coil_tc |
| c_zero, c_step | tank capacitance at code 0 and the bank step | admittance at 900 MHz, trimmed and next frequency code |
| g_loss | loss beside the coil's own, at Q code 0 | intercept of the conductance against Q code |
| g_unit, c_unit | negative conductance and capacitance of one Q code unit | slope of the admittance against Q code |
| v_sat | tanh constant of the array | gain drop of two 900 MHz tones by transient |
| gm_buffer, g_out, c_out | buffer transconductance and output admittance of each side | buffer gain into 100 and 200 ohm |
| noise_input, noise_tank, noise_unit | white noise currents into the tank | .noise at three Q codes, split by device between the input and the rest |

The `model` bench (`benches/model.py`, with its fits in `model/fit.py` and `model/extract.py`) runs at every corner on the extracted core. It finds the trimmed codes with the plain benches' search, then runs AC and .noise of the whole circuit at the trimmed frequency code and at Q codes three below and three above the trimmed one, one AC run at the next frequency code and one with a 200 ohm load. The admittance across the tank at 900 MHz is fitted from these whole-circuit runs, because Q enhancement multiplies any error in the array term by about 3. V_sat comes from 900 MHz tones at -60 dBm, -36 dBm and the fitted model's own 1 dB point, by transient. The model then runs in ngspice in the same fixture at the transistors' trimmed codes, and the bench prints `gain_error_db` (model against transistors at 900 MHz) and `dr_db` (the model's 1 dB compression point over its input-referred noise in 1 MHz, the source's own noise at 290 K included). It writes the fitted parameters to `model_parameters.json` in its run folder, and fails when a simulation fails or a fit is not sound: a unit conductance of the wrong sign, a transconductance that differs by more than 1 % between Q codes, a line through the three codes that misses one by more than a tenth of a unit, a buffer fit that misses the second load by more than 0.2 dB, or a tanh fit that misses a tone's gain drop by more than 0.3 dB.

Every figure in this table is from the `model` bench of the clean-clone CI run, with the Verilog-A model fitted at that corner to the extracted core in the same run. The bench raises its first tone from -36 dBm in 3 dB steps until the gain drops by 0.1 dB, because in a scratch run of the bench at ss_hot the -36 dBm tone raised the gain by 0.05 dB, which fits no tanh constant. The transistors' 1 dB compression point is the `compression` bench's, under Results.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model gain error at 900 MHz (limit 1 dB) | 0.012 dB | 0.018 dB | 0.004 dB | 0.025 dB | 0.005 dB |
| dynamic range in 1 MHz (stretch, at least 64 dB) | 79.6 dB | 77.6 dB | 77.9 dB | 74.3 dB | 78.5 dB |
| model bandwidth, transistors' | 31.57, 31.52 MHz | 31.71, 31.64 MHz | 31.68, 31.67 MHz | 31.86, 31.76 MHz | 31.08, 31.06 MHz |
| model noise figure, transistors' | 5.20, 5.19 dB | 6.85, 6.84 dB | 3.25, 3.25 dB | 7.38, 7.37 dB | 3.30, 3.30 dB |
| model input 1 dB compression | -29.1 dBm | -29.5 dBm | -32.9 dBm | -32.3 dBm | -32.2 dBm |
| g_unit | 35.2 uS | 31.7 uS | 23.7 uS | 28.0 uS | 22.5 uS |
| c_unit | 2.27 fF | 2.76 fF | 1.31 fF | 2.50 fF | 1.26 fF |
| tank loss at Q code 0, coil included | 1.255 mS | 1.381 mS | 1.045 mS | 1.357 mS | 1.032 mS |
| v_sat | 791 mV | 686 mV | 484 mV | 519 mV | 596 mV |
| gm_in | 4.23 mS | 3.82 mS | 4.94 mS | 3.68 mS | 4.96 mS |

The records too long for CI run on the model as fitted by the bench, by `make model-records` (at tt unless you give RECORD_CORNERS, for example `make model-records RECORD_CORNERS=tt,ss_hot,ss_cold,ff_hot,ff_cold`). Each corner's figures, and any failure, are written to `build/model/records/CORNER/records.txt` and gathered in `build/model/records/summary.md`. The two-tone test drives 898 and 902 MHz at -55 and -50 dBm a tone, refers each third-order product (894 and 906 MHz) to the pins by the gain at its own frequency, and keeps the worse side. The blocker at 920 MHz is raised in 1 dB steps against a -60 dBm wanted tone at 900 MHz until the wanted gain falls by 1 dB. The figures below are from the five-corner run on the design before the held-margin work (commit 1c0bce5), where every record passed, and the records were not run again on this design.

| Record | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| gain at 880 MHz | 12.16 dB | 13.10 dB | 12.96 dB | 11.15 dB | 12.78 dB |
| gain at 900 MHz | 15.87 dB | 14.56 dB | 17.58 dB | 13.79 dB | 17.46 dB |
| gain at 920 MHz | 11.96 dB | 9.46 dB | 14.61 dB | 9.26 dB | 14.40 dB |
| input IP3, 898 and 902 MHz at -50 dBm | -21.3 dBm | -21.5 dBm | -25.9 dBm | -23.6 dBm | -23.9 dBm |
| growth of the third-order products | 2.95 dB/dB | 2.95 dB/dB | 2.91 dB/dB | 2.94 dB/dB | 2.94 dB/dB |
| 920 MHz blocker that compresses 900 MHz by 1 dB | -28.6 dBm | -26.9 dBm | -34.3 dBm | -30.1 dBm | -32.0 dBm |

Note that the adjacent channels were only 1.5 to 5.1 dB down in those records, because a bandwidth above 30 MHz leaves 880 and 920 MHz close to its edges.

The second planted circuit fault, `tests/faults/halved_array_tails.patch`, draws the diode of the array's tail branch in `bisq_bias` twice as wide, which halves every unit tail current. `make fault-model` applies it to a copy in `build/fault_model`, rebuilds the netlists and runs the `ac` and `model` benches there at tt and ff_hot. The trim still finds a code inside 36 MHz, but at ff_hot no code up to 63 grows, so the q_threshold row fails, and the model shows the weaker array. The figures in this table are from the CI run and `make fault-model` on the design before the held-margin work (commit 1c0bce5), and were not run again on this design.

| Figure | clean tt | faulted tt | clean ff_hot | faulted ff_hot |
|---|---|---|---|---|
| trimmed Q code | 28 | 41 | 38 | 56 |
| -3 dB bandwidth (limit 36 MHz) | 33.56 MHz | 32.41 MHz | 33.26 MHz | 32.76 MHz |
| first growing Q code (limit 61) | 41 | 59 | 56 | none up to 63 |
| model.g_unit_us | 35.6 uS | 24.3 uS | 28.4 uS | 19.4 uS |

## Code register

`bisq_ctrl` (`rtl/bisq_ctrl.sv`) loads the Q and frequency codes from one ten-bit serial frame and applies them on the rising edge of csn, only when exactly ten bits arrived. Its frame, timing and reset are described in `rtl/bisq_ctrl.md`. The `logic` bench runs its self-checking testbench and its reset test in Icarus, and the `flow` bench takes it through the stock OpenROAD flow for sky130hd with the slow and fast Liberty corners and a 5 % derate. Both run once, with no corner. The register is not in the transistor benches, because it only holds the code pins steady between frames, so those benches drive the code pins directly through 1 kohm with 100 ps edges. The figures below are from the CI run described under CI.

| Figure | Bench | Limit | Value |
|---|---|---|---|
| testbench failures | logic | at most 0 | 0 |
| outputs unknown after reset | logic | at most 0 | 0 |
| routing and antenna violations | flow | at most 0 | 0 |
| worst setup slack, slow and fast | flow | at least 0 ns | 4.871 ns |
| worst hold slack, slow and fast | flow | at least 0 ns | 0.214 ns |

## Planted faults

Each planted fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project, and each must turn a passing row or check into a failing one.

| Patch | Slip | Configuration | Caught by |
|---|---|---|---|
| `uncrossed_cell_gates.patch` | the negative-gm cell's gates wired to the shifter output on their own side | `bisq_core.toml` | LVS |
| `tank_stub_on_wrong_line.patch` | every block's tank_n pin routed onto the tank_p line, which shorts the tank | `bisq_core.toml` | LVS |
| `crossed_shifter_outputs.patch` | the shifter outputs crossed, in the netlist and the layout together | `bisq.toml` | bandwidth row |
| `halved_array_tails.patch` | the array's tail reference diode drawn twice as wide, halving every unit tail | `bisq.toml` | q_threshold row (no growing code up to 63 at four corners), with the model's unit conductance beside it (Model) |
| `long_frame_applied.patch` | the register applies a frame of ten or more bits | `bisq.toml` | logic_bench row |

## Layout

![The drawn BISQ core](doc/bisq_core_layout.png)

The core (input pair, shifters, negative-gm array and capacitor bank) is drawn by `layout/bisq_core.tcl`, which sources one Magic script for each block and then places the blocks and runs the channels between them. The array is one row of 63 unit cells, in a common-centroid order of the six weights with a dummy at each end, and its gate straps run beside the tank strap of their own phase. The input pair is interdigitated in ABBA groups with dummies at the ends, the shifters and their coupling MIMs are mirrored about one axis, and the bank's MIM units form one array with the tank_p and tank_n halves mirrored. The coil's ports, tank_p and tank_n, are labelled on metal5 over the bank, between the fixed MIMs and the unit array. Each half of the bank is covered by a metal5 plate that is tied to every MIM column and to its fixed MIM through via4 arrays, each fixed MIM's bottom plate crosses to the other half on a metal4 tab, and a metal5 bus from each half runs along the channel above the array and feeds the array's metal4 tank band through six fingers. The bank's switches sit in the channel between its two halves, turned across it, each made of 6.6 um fingers fed on metal2 along their whole length into a spine at each end, with odd finger counts so that the p and n plates carry equal junctions when a bit is off. The shifters sit under the array's west end, where the array takes its gate lines, so that those lines stay short. Each shifter line is doubled on metal4, each coupling MIM's top plate rises to its line on metal4, and each line enters the array through four cuts. The input pair's drains are fed from the array's middle fingers over a metal5 bus in the middle channel. Each follower's gates are contacted at both ends of their 10 um fingers, and its tank pin is fed by a metal4 column straight from the array's band of its own net (the tank_p column meets a tank_p finger over the tank_n band), because the channel bus with its single vias and the poly of gates contacted at one end put about 60 ohm in series with each follower's gate, which added about 2 degrees of shifter lag at 900 MHz. Every block carries its own guard rings, vss is the only net that taps the substrate, and the core measures 255 um by 160.5 um (the bounding box of `build/layout/bisq_core.gds`). The picture is made by `make layout-png` from the same run's GDS.

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout` (Magic cells and GDS) |
| `make extract` | extracts it with resistance (`signoff extract`), shorts the resistance off the tank nets with `flow/reduce_wiring.py` and merges the fingers with `flow/merge_fingers.py` |
| `signoff run signoff/bisq_core.toml` | Magic and KLayout DRC, netgen LVS, the extraction and one row on the core alone, with its two planted faults |

Magic extracts every finger as its own device. The merge joins fingers that share gate, body, model, length and both ends into m copies of one finger, with that finger's width, areas and perimeters, because the kit's corner terms scale with an instance's own width. It keeps every extracted capacitor, and is tested by `tests/test_merge_fingers.py`. Where the fingers of one merged device end on separate pieces of a tank net, the merge ties those pieces together at the merged device, so that each finger's contacts and wiring still carry its own share of the current. It makes the transient benches about ten times faster, and sign-off checks that the merged netlist still matches the schematic.

## Tank wiring

About 1 mA peak circulates between the coil and the tank capacitors for each 100 mV of differential swing, so every ohm in series with the capacitors is loss, and 1 ohm a side costs as much as 18 % more coil resistance. The core is therefore extracted with resistance, and `flow/reduce_wiring.py` keeps the wiring resistance of tank_p, tank_n, the bank's plates and the shifter outputs ls_p and ls_n, which carry the array's gate current, while it shorts the resistance of every other net, because the whole core with resistance made one `ac` run take over 15 minutes. Every net keeps its capacitance. The extraction that every bench simulates is the result, with its fingers merged.

The `tank_resistance` bench reads that extraction and prints, for each coil port, the loss-equivalent resistance to each group of tank capacitors: the power lost in the wiring over the square of the current, with the current shared over the capacitors by their area (and over the array's and the input pair's drains by their width). It also prints the worst single point of each group. For the array it splits the figure into the strap and the fingers' own drain contacts, which it finds by joining every other node of the net to the port.

A bank bit that is on carries its share of the tank's current on past its MIMs, through the plate wiring, the switch's contacts and the switch's channel, so the bench also prints each bit's whole loop as a loss conductance, the loop resistance times the square of the MIM pair's susceptance at 900 MHz. The plate wiring and contacts come from the extraction, with the current shared over the MIMs by area and over the switch's fingers by width, and the switch's Ron from a replica of the switch at the corner's vdd with its plates at 0 V. The bench runs the trim at the corner, sums the bits that are on at the trimmed frequency code, and holds that sum against the coil's loss at 27 C (1.36 mS at 900 MHz). It also prints the sum with every bit on, the bank's steps about the trimmed code and the coil capacitance that the bank can absorb (see the datasheet's Frequency trim and coil capacitance).

@@TANKTABLE

The same bench on the first drawn core's extraction gave 26.4 to 29.6 ohm a side, and that core's `ac` run found no passband at all once this resistance was simulated (see the design review, L1). The array's fingers add about 3.4 ohm a side of their own contacts (`r_array_drains_ohm`), which no wiring can remove, and the array carries little of the tank's current. Before the bank's switches were redrawn, its loops cost 8 to 10 % of the coil's loss at the trimmed codes, most of it in one resistor that Magic lumps at the middle of each switch stripe where no contact cut lies there (P5 in the design review). Each switch is now made of 6.6 um fingers, whose middle cut removes that artefact, fed on metal2 along their whole length. The input pair's drains are fed from the array's middle fingers, which brought them from 19.5 and 24.6 ohm to about 2.6 ohm a side.

The sign-off simulates one extraction, in Magic's typical style, at every corner, while the kit's corner files raise contact and via resistance at the high corners. `make wiring-corners` extracts the core in the tech file's high and low resistance styles and runs `ac` and `noise` at ss_hot and ff_hot on them, outside the sign-off. Its results are in `doc/wiring_corners.md`, and the gap is listed in `signoff/pending`.

The `fingers` bench checks the merge. At each corner it takes the operating point of the whole circuit, with every code bit set, once on the merged extraction and once on the reduced extraction with every finger drawn, and prints the largest error of a merged device's current against the sum of its fingers (`current_error_pct`, row `finger_merge` at most 0.5 %). Every configuration sets ngspice's `wnflag=1`, so that a device written with nf is modelled as its fingers. The kit's corner shift of threshold scales with an instance's own width, so a merged device is written as m copies of one finger, with mult for its mismatch area.

## Drift

A receiver trims once and then holds its codes while temperature and supply drift, so the codes found at 27 C and 1.8 V must hold every ac row over the hold window, 7 to 47 C and 1.71 to 1.89 V. The `drift` bench (`benches/drift.py`) trims at 27 C and 1.8 V with the corner's own process and passives, then holds those codes at the window's four corners, at the middles of its four edges, at the trim point and at the corner's own temperature and supply, with the code pins driven at the held supply. Every point is a deck of its own, made from the corner's header with its temperature and supply replaced. The response and the search for the first growing Q code are the `ac` bench's own (`benches/response.ctl` and `benches/margin.ctl`), so the two benches cannot drift apart.

| Figure | Meaning |
|---|---|
| `bw_POINT_mhz` | held -3 dB bandwidth, negative where the held code grows |
| `flatness_POINT_db` | gain at 890 and 910 MHz against 900 MHz |
| `gain_POINT_db` | gain at 900 MHz |
| `centre_POINT_mhz`, `centre_error_POINT_mhz` | peak of the held response and its distance from 900 MHz |
| `q_unstable_POINT` | first growing Q code at that point, 64 where none up to 63 grows |
| `q_margin_POINT_codes` | first growing code less the held code, zero or less where the held code grows |
| `window_bw_mhz` | widest held bandwidth of the eight window points, or the most negative where any grows |
| `window_flatness_db`, `window_gain_db`, `window_centre_error_mhz`, `window_q_margin_codes` | worst of the eight window points in the direction that each row judges |
| `window_centre_drift_mhz` | largest distance of a held peak from the trim point's peak |
| `budget_step_mhz` | bandwidth between the two Q codes that bracket the trim's target |
| `budget_rise_mhz`, `budget_fall_mhz` | widest held bandwidth less the trimmed one, and the trimmed one less the narrowest |
| `budget_spread_mhz` | extra rise and fall that mismatch adds, from the ten-sample runs at tt |
| `budget_sum_mhz`, `budget_band_mhz` | the step, rise, fall and spread together, against the 7.7 MHz between 28.3 and 36 MHz |
| `budget_room_low_mhz`, `budget_room_high_mhz` | room at each edge of the band for a trim that lands at the far end of its step |

POINT is `cold_low`, `cold_high`, `hot_low` or `hot_high` (the window's corners, 7 or 47 C at 1.71 or 1.89 V), `cold` or `hot` (7 or 47 C at 1.8 V), `low` or `high` (1.71 or 1.89 V at 27 C), `trim` (27 C and 1.8 V) or `corner`. The rows below judge the window figures at every corner. The trim and corner points gate nothing.

| Row | Figure | Limit |
|---|---|---|
| window_bandwidth | drift.window_bw_mhz | at most 36 MHz |
| window_bandwidth_mismatch | drift.window_bw_mhz, ten mismatch samples at tt | at most 36 MHz |
| window_flatness | drift.window_flatness_db | at most 3 dB |
| window_flatness_mismatch | drift.window_flatness_db, ten mismatch samples at tt | at most 3 dB |
| window_gain | drift.window_gain_db | at least 10 dB |
| window_centre_error | drift.window_centre_error_mhz | at most 8 MHz |
| window_q_margin | drift.window_q_margin_codes | at least 1 |
| q_threshold | ac.q_unstable | at most 61, so that calibration can count two codes above the threshold |

`make drift` runs the bench at all five corners into `build/drift`. A bandwidth is signed by the same phase test that the margin search uses, because an AC analysis shows a growing resonance with the same magnitude as a decaying one.

### Array tail bias

The tank's loss follows the coil's metal (3.5e-3 a kelvin, `coil_tc` in `spice/bisq_coil.spice`), while a cell's conductance at a constant tail current falls as the temperature rises. The array's tails are therefore biased by `bisq_tailbias`. A 12/0.5 PMOS from vbp holds an 8/2 NMOS diode near its zero-temperature-coefficient point, two poly resistors divide that voltage to about 0.57 V, and a 70.5/2 NMOS biased there carries a current that rises about 1.4 % a kelvin near 27 C, 1.75 times from 7 to 47 C at tt. A supply sense (60 um of poly into a 60/2 NMOS diode) pulls the divider down, so the current falls about 5 % for each 0.1 V of supply, which cancels the core's own rise of Q with the supply. A clamp built of mirrors passes the smaller of the rising current and a ceiling. The ceiling has a reference of its own, fed from vbp, which copies of the supply sense and of the rise device pull down, so it falls about 6 % per 0.1 V of supply and about 1 % a kelvin. It stands at least 1.6 times above the rise over the hold window, and the rise meets it near 70 C, so that at 85 C and 1.62 V it holds the unit tails out of triode. In `bisq_bias`, an L 2 NMOS sink on vbt draws the array's tail master through 25 um of poly and 22 pF, which filter the tail bias's noise below about 0.2 MHz ahead of the master and leave the decoupled vbq as fast as before. The block runs from vbp, so it needs no start-up of its own.

The `tailbias` bench runs the block alone into a copy of the sink at 7, 27 and 47 C and prints `rise_ratio`, the sink's current at 47 C over that at 7 C, which the row `tail_rise` holds to at least 1.62 at 1.8 V. A second copy of the block, held on its ceiling, gives the ceiling itself, and the bench prints the ceiling at 47 C, the crossover temperature and the ceiling's smallest margin over the rise from 7 to 47 C, each at 1.71, 1.8 and 1.89 V. The `headroom` bench reads every current source of the two bias blocks, and the clamp's comparator wherever it carries current.

The `amnoise` bench estimates what .noise and a transient cannot show, the amplitude modulation that the tail bias's noise puts on the carrier. It runs .noise on vbq at the trimmed codes, turns it into relative tail current noise with a unit tail's gm/Id, and takes the gain's sensitivity to the tail current from two ac runs with 1 % more current in the vbt diode. `am_noise_dbc` is the power of the AM sidebands against the carrier from modulation at offsets from 1 kHz to 1 MHz, flicker included. It gates nothing.

`make hold-window` sweeps how far beyond the window a trim made at 27 C and 1.8 V holds every `ac` row at each process, with temperature swept at both supply edges and supply at both temperature edges. It was not run to its end on this design, so the datasheet gives no such range. Outside the window the radio must trim again.

## Crossings

`make -k crossings` runs the `ac`, `headroom` and `shifter` benches at the crossings of process, supply, temperature and passives that the five corners leave out, and the `kick` bench at a coil coupling of 0, 0.35 and 0.7 at tt, ff_hot and ff_cold. The runs gate nothing, and their results, on the schematic before the core was drawn and on the extracted core, are in `doc/crossings.md`.

## Sign-off

You need `signoff`, the project's sign-off command, with ngspice, xschem and the sky130A PDK under `PDK_ROOT`, and for the code register Icarus Verilog and OpenROAD-flow-scripts under `FLOW_HOME`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not yet built, each with its reason.

Two configurations are signed off. `signoff/bisq_core.toml` judges the drawn core alone (kind analog: DRC, LVS, extraction, one row and the layout faults), and `signoff/bisq.toml` judges every row of the specification on the whole circuit (kind models), with the locked limits included from `signoff/bisq.limits.toml`.

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells, draws and extracts the core, and runs both configurations whole |
| `make test` | the test command that CI runs: the Python tests (`pytest`), then `make signoff` |

While you design, run one bench at one corner, for example `signoff sim signoff/bisq.toml ac --corner tt`. Add `--schematic` to simulate the core's schematic in place of its extraction, except in the `headroom` bench, which reads the extracted core's net names. `make codestep` runs the Q code step from 31 to 32 at tt, which is a datasheet run and gates nothing.

## CI

`.ci/run` checks the tools, installs pytest and numpy where they are missing, prints `signoff/pending` and runs `make test`. A whole run of `.ci/run` on a clean clone of commit c743a1d, with an empty HOME and `CI=true`, on this 8-core machine took 2719 s of wall time, with scratch runs beside it for part of that time. It ended with SIGNOFF PASS for both `signoff/bisq_core.toml` and `signoff/bisq.toml`, and all five planted faults were caught. The figures in this README and in the datasheet come from that run. Most of the time is the `kick` bench, four transients at five corners and in ten mismatch samples, then `compression`, `model` and `drift` at five corners. The transient benches run on ngspice's KLU solver, and since that run the kick's two 1 us runs take 40 ps steps, which cut the `kick` bench in a clean-clone run of commit c7b7cec from 23 to 17 minutes. That run took 2266 s and ended with SIGNOFF PASS for both configurations, with every row met and all five faults caught, and the kick rows in this README and the datasheet are taken from it. CI is still over the 30 minutes that it aims at.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `bisq_core`, `bisq`, the coil model and the leads outside the core |
| `layout/` | the Magic scripts that draw the core, one for each block and one that assembles them, and the picture script |
| `rtl/` | the code register in SystemVerilog and its description |
| `flow/` | the wiring reduction and finger merge for the extracted core, the configuration that `make extract` uses, and the code register's OpenROAD flow and report parser |
| `benches/` | ngspice testbenches, the shared fixture, the trim search, the shared response measurement and margin search, the drift, tank resistance, finger and model benches, the crossing corners, the datasheet runs and the code register's Icarus testbenches |
| `model/` | the Verilog-A model, its fits, its decks and the records made with it |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | the Python tests of the scripts, the model and its fits, and their cases, and in `tests/faults/` the planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | the datasheet with its curves and the script that draws them, the design review table, the notes on design failures, the crossing runs and the layout picture |

## Trim

Every bench finds its own codes. The frequency code is found first at Q code 32, by bisection on the AC peak on a 0.5 MHz grid, and the nearer of the two final codes is kept. The Q code is then found by bisection on the signed bandwidth, the -3 dB bandwidth made negative where the phase rises through the peak, so that an oscillating code is never taken for a narrow one. The Q search brackets the code at which the signed bandwidth crosses a target of 31.3 MHz and keeps whichever of the two codes lies nearer the target, except that a code narrower than 28.3 MHz, where flatness reaches 3 dB, is never taken. The target comes from the budget that the `drift` bench prints at each process: a trim lands within half a Q step (about 1.4 MHz) of the target, the held bandwidth then rises by up to 1.5 MHz towards 47 C and falls by up to 0.6 MHz, and a mismatch sample adds up to about 1.1 MHz to the rise and 0.5 MHz to the fall, so 31.3 MHz leaves 0.6 to 1.1 MHz of room at both edges of the 28.3 to 36 MHz band. Both searches run once more at the found codes. A Q search that stops at code 63 says so in its log, and the rows judge the code it stopped at.
