# BISQ datasheet

BISQ is a 900 MHz bandpass front end for a sub-GHz receiver on SKY130. It selects one 20 MHz channel ahead of the mixer, where a receiver would otherwise use an off-chip SAW filter, with a loaded bandwidth of 31.1 to 31.8 MHz (3.5 %) and a noise figure of 3.2 to 7.4 dB over the corners. A PFET common-source pair drives a centre-tapped 16 nH coil of Q 8. A binary-weighted array of 63 unit cells, each a cross-coupled PFET pair at moderate overdrive, cancels most of the tank's loss, a 4-bit MIM bank trims the centre frequency, and a PFET source-follower buffer drives the mixer's 100 ohm differential input. The code register `bisq_ctrl` loads both codes over a three-wire serial port.

Every figure in this datasheet names its source. *Extracted* figures come from the drawn core's extraction, with the wiring resistance of the tank nets and the capacitance of every net, simulated with the coil, buffer, bias, tail bias and centre-tap damping from their schematics. *Model* figures come from the Verilog-A model, fitted at each corner to runs of the extracted circuit. *Logic* figures come from the code register's testbenches and its OpenROAD flow.

## Block diagram

```
               sdi, sclk, csn, rst_n
                        |
                 +------v------+
                 |  bisq_ctrl  |
                 +--+-------+--+
                    | q[5:0]| f[3:0]
  in_p, in_n        |       |
 +----v-------+     |  +----v---------+  +--------------+
 | input pair +--+--|--+ MIM bank     |  | bias mirror  |<-- ibias (50 uA)
 | PFET CS    |  |  |  | fixed + 4 bit|  | vbp vbq vgi  |
 +------------+  |  |  +--------------+  +--------------+
                 |  |
   tank_p, tank_n+--|-------------------------+
                 |  +--> +----------------+   |   +-------------+
   +----------+  +-----> | negative-gm    |   +-->| PFET buffer +--> out_p, out_n
   | 16 nH    |  |       | array, 63 units|       +-------------+      (mixer, 100 ohm)
   | coil Q 8 +--+       +-------^--------+
   +----+-----+  |               |
        |        +-----> level shifters
   40 ohm to vss
```

The signal path is non-inverting from (in_p - in_n) to (out_p - out_n).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V |
| in_p, in_n | input | RF input at the PFET gates, biased on chip through 10 kohm; AC-couple the source off chip |
| out_p, out_n | output | buffer outputs into the mixer's 100 ohm differential input |
| ibias | input | 50 uA reference current, drawn out of the pin towards vss |
| q5 to q0 | input | Q code, CMOS levels, q5 is the MSB; 0 adds no negative conductance |
| f3 to f0 | input | frequency code, CMOS levels; a higher code adds capacitance and lowers the centre frequency |

The code register has its own pins:

| Pin | Direction | Description |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| csn | input | frame select, active low; its rising edge applies a complete frame |
| sclk | input | serial clock, 50 MHz at most; sdi is taken on its rising edge |
| sdi | input | serial data, q5 first and f0 last |
| q[5:0], f[3:0] | output | codes to BISQ's code pins, each straight from a flip-flop |

## Operation

The source is a 200 ohm differential antenna path, AC-coupled to the input gates. The tank nodes sit about 0.17 V above vss (0.167 V in a scratch operating point of the extracted circuit at tt and its trimmed codes), because the coil's centre tap returns the tank current through 40 ohm, so every device that touches the tank is a PFET. The 40 ohm resistor damps the common mode of the tank, which the differential signal never sees. The negative-gm cells are driven through source-follower level shifters and MIM coupling capacitors, which keeps their tails in saturation at 1.62 V. Each unit of the Q code adds a cell tail of about 60 uA at 27 C, which rises with temperature to a ceiling (see Holding the trim).

### Trim

The Q code sets the bandwidth and the frequency code sets the centre. Both depend on process, supply and temperature, so you find them at each operating point with a loop around the filter. The testbenches use this procedure, and you can use the same one on a tester or with an on-chip detector:

1. Set the Q code to 32.
2. Find the frequency code by bisection on the peak of the response, and keep whichever of the last two codes peaks nearer 900 MHz.
3. At that frequency code, find the Q code by bisection on the -3 dB bandwidth, and of the two codes about 31.3 MHz keep the one whose bandwidth lies nearer it, but never one narrower than 28.3 MHz. Treat a response whose phase rises through the peak as oscillating, never as narrow.
4. Run steps 2 and 3 once more, starting from the codes just found.
5. Apply both codes.

The array pulls the centre by a different amount at Q code 32 than at the trimmed Q code, so the second pass is needed: the trimmed codes and every trimmed figure in this datasheet come from two passes.

The target of 31.3 MHz sits below the middle of the 28.3 to 36 MHz band that the flatness and bandwidth limits leave, because a held trim widens by up to 1.5 MHz towards 47 C and hardly narrows towards 7 C, and mismatch adds up to about 1.1 MHz to that rise (see Holding the trim).

The array's lagging admittance pulls the centre down by about 0.68 MHz a Q code, from 918.3 MHz at code 0 to 899.4 MHz at code 28, and the frequency trim absorbs it. Near the trim, one Q code moves the bandwidth by about 2.8 MHz and the peak gain by about 0.7 dB. These figures are from the `qcode` run at tt and frequency code 6 (`make datasheet-runs`) on the design before the held-margin work, and a frequency code now moves the centre by 7.3 to 12.5 MHz about the trimmed codes (see Frequency trim and coil capacitance).

### Holding the trim

A trim holds while the temperature and supply stay near the point where it was made, because the array's tail current follows the coil's loss (see the README's Array tail bias). The tail current rises 1.75 times from 7 to 47 C and falls about 5 % per 0.1 V of supply, up to a ceiling that it meets near 70 C, so a trim made at 27 C and 1.8 V holds every `ac` row over the hold window, 7 to 47 C and 1.71 to 1.89 V, corners included. The `drift` bench holds the trimmed codes at the window's four corners and at the middles of its edges, and prints a budget of the held band at each process: half a Q step either side of the target, the widest and narrowest held bandwidth against the trimmed one, and the extra rise and fall that mismatch adds. In the CI run recorded in the README the sum was 5.9 to 6.4 MHz of the 7.7 MHz between 28.3 and 36 MHz, which leaves 0.6 to 1.1 MHz of room at each edge for a trim that lands at the far end of its step.

| Process and passives | Q step at the trim | Rise to the widest point | Fall to the narrowest point | Room at 28.3 MHz | Room at 36 MHz |
|---|---|---|---|---|---|
| tt | 2.79 MHz | 1.31 MHz | 0.11 MHz | 0.99 MHz | 0.80 MHz |
| ss, passives high | 2.82 MHz | 1.40 MHz | 0.0 MHz | 1.09 MHz | 0.69 MHz |
| ff, passives low | 2.66 MHz | 1.47 MHz | 0.56 MHz | 0.61 MHz | 0.70 MHz |

How far beyond the window a trim holds is swept by `make hold-window`: the temperature from -40 to 85 C in 5 C steps at 1.71 and at 1.89 V, and the supply from 1.62 to 1.98 V in 30 mV steps at 7 and at 47 C, at tt, ss and ff, and a range counts only where it holds at both edges. That sweep was not run to its end on this design, so this datasheet gives no range beyond the window. The table that an earlier design's sweep gave no longer applies, because the tail current's rise, its ceiling and the trim's target have all changed since.

The held peak moves about 4.5 MHz over the window at every process, about -0.2 MHz a kelvin, mostly because the array's pull grows with the tail current. With the bank's step of 8 to 12.5 MHz the trim itself can leave the peak up to half a step from 900 MHz, so a part whose trim lands near the end of its step can miss the 8 MHz centre error at the window's edges even where the signed-off corners meet it (6 MHz worst, at ss). Outside the window your radio must trim the filter again.

Noise on the tail bias modulates the enhancement, and so the gain. Neither .noise, which has no carrier, nor a transient, whose devices make no noise, shows it, so the `amnoise` bench estimates it from the tail current's noise and the gain's sensitivity to that current. The tail bias's reference is filtered below about 0.2 MHz ahead of the array's tail master.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Gain change over tail current change, relative | 1.15 | 0.94 | 0.84 | 1.26 | 0.92 |
| Tail current noise at 100 kHz (ppm/sqrt(Hz)) | 1.54 | 2.18 | 1.87 | 1.97 | 1.99 |
| AM sidebands from 1 kHz to 1 MHz offset, flicker included (dBc) | -61.7 | -60.4 | -62.6 | -58.5 | -61.3 |

These figures are from `signoff sim signoff/bisq.toml amnoise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` on the design of the CI run. Most of the integral lies below the filter's pole, in the flicker noise of the tail bias's sense and reference devices.

### Frequency trim and coil capacitance

The bank's step is 7.3 to 12.5 MHz (32 to 54 fF of tank capacitance) about the trimmed codes, and the five corners trim to frequency codes 3 to 12, which leaves at least three codes in reserve at each end. A real centre-tapped 16 nH spiral carries a few hundred femtofarads of its own across the coil, which the lumped coil model leaves out and which you must take off the fixed MIM pair. The `tank_resistance` bench prints how much capacitance across the tank the bank absorbs with two codes still in reserve, and the fixed pair that a coil of 300 fF would need.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Trimmed frequency code | 7 | 3 | 5 | 9 | 12 |
| Step to the next lower code | 9.5 MHz, 41 fF | 12.5 MHz, 54 fF | 11.9 MHz, 51 fF | 9.3 MHz, 40 fF | 8.8 MHz, 38 fF |
| Step to the next higher code | 8.2 MHz, 36 fF | 12.1 MHz, 54 fF | 12.1 MHz, 54 fF | 7.3 MHz, 32 fF | 8.0 MHz, 35 fF |
| Coil capacitance absorbed with two codes in reserve | 219 fF | 39 fF | 146 fF | 261 fF | 379 fF |
| Fixed MIM side for a coil of 300 fF | 12.5 um | 10.9 um | 12.0 um | 12.9 um | 14.1 um |

The fixed pair is two antiparallel MIMs of 13.3 um. ss_hot sets the smallest absorbed capacitance, so a coil of more than about 40 fF of its own needs a smaller pair, 10.9 um for 300 fF. The layout script and the bank's netlist take the size from one make variable (`make FIXED_MIM=10.9 netlists layout extract`), and the drawn core passes DRC and LVS at 13.3 um (`signoff run signoff/bisq_core.toml`). It passed at 10.0, 11.3 and 15.0 um too, before the shifter lines and the input drains were redrawn, and those sizes were not checked again since. Such a variant is not signed off here, and its trim and every row must be run again on it.

### Code register

You load both codes with one frame. Pull csn low, send q[5:0] and then f[3:0], each MSB first on rising sclk edges, and raise csn. The register applies the ten bits together on the rising edge of csn, and only when exactly ten bits arrived while csn was low. A frame with fewer or more bits is discarded and the old codes stay, because a cut frame could otherwise load a large Q code and make the filter oscillate. Keep sclk low while csn is high.

| Timing parameter | Value |
|---|---|
| sclk frequency | 50 MHz at most |
| sdi setup and hold around rising sclk | 5 ns each |
| csn low to the first rising sclk edge | 10 ns at least |
| last rising sclk edge to csn rising | 10 ns at least |
| csn high between frames | 20 ns at least |
| rst_n released before the next edge of sclk or csn | 10 ns at least |

Reset sets q to 0, so the filter cannot oscillate at power-up, and f to 8, the middle of the bank. A reset during a frame clears the bit count, so that frame is applied only if exactly ten bits follow the release of rst_n.

A Q code step passes through the array while the tails switch. With the code pins driven through 1 kohm with 100 ps edges, as the testbenches drive them, a step from 31 to 32, which turns off five cells and turns on the largest, drops the output by 3.9 dB, which returns within 0.5 dB of its earlier level in 28 ns and within 0.5 dB of its final level in 56 ns (the code-step curve below, at tt, from `make datasheet-runs` on the design before the held-margin work). On this design the `codestep` bench at tt (`make codestep`) reads a dip of 3.87 dB and 28.35 ns to come within 0.5 dB of the final level. Pins driven straight from logic cells, such as the register's flip-flops, dip deeper: with a sky130_fd_sc_hd buf_2 in place of each Q pin's 1 kohm the same step dipped 5.05 dB, and with a buf_1 7.02 dB, with 27.2 and 29.5 ns to come within 0.5 dB of the final level (scratch copies of the `codestep` deck at tt, not kept as benches). Step the Q code while no wanted signal is present, or in small steps.

## Electrical characteristics

The table gives the minimum, typical and maximum over the five signed-off corners, at each corner's own trimmed codes, with the typical figure at tt. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with the resistors and capacitors high at ss and low at ff. The source is 200 ohm differential and the load is 100 ohm differential with 0.5 pF on each side. Gain is the differential output over the differential voltage at the input pins, and input power is the power available from the source.

Extracted and logic figures come from the CI run of `signoff run signoff/bisq.toml` recorded in the README, and model figures from the same run's `model` bench, except the records, which come from `make model-records RECORD_CORNERS=tt,ss_hot,ss_cold,ff_hot,ff_cold` on the design before the held-margin work (commit 1c0bce5) and were not run again on this design.

| Parameter | Source | Bench | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|---|
| Gain at 900 MHz | extracted | `ac` | 14.56 | 16.43 | 17.92 | dB | at least 10 |
| -3 dB bandwidth | extracted | `ac` | 31.06 | 31.52 | 31.76 | MHz | at most 36 |
| Gain at 890 and 910 MHz against 900 MHz | extracted | `ac` | 1.52 | 1.74 | 2.11 | dB | at most 3 |
| Trimmed peak from 900 MHz | extracted | `ac` | 0.5 | 1.0 | 3.5 | MHz | at most 8 |
| Noise figure at 900 MHz | extracted | `noise` | 3.25 | 5.19 | 7.37 | dB | at most 12 |
| Input 1 dB compression | extracted | `compression` | -33.4 | -29.5 | -29.5 | dBm | at least -42 |
| Gain of a -50 dBm tone, by transient | extracted | `function` | 14.52 | 16.41 | 17.92 | dB | at least 10 |
| Kick decay in 1 us, trimmed Q code | extracted | `kick` | 203.6 | 204.4 | 209.6 | dB | at least 40 |
| Kick decay in 1 us, one Q code above | extracted | `kick` | 202.8 | 202.8 | 208.5 | dB | at least 40 |
| Same-sign kick decay in 1 us, trimmed Q code | extracted | `kick` | 97.1 | 114.2 | 114.2 | dB | at least 40 |
| Q codes from the trim to the first growing resonance | extracted | `ac` | 12 | 12 | 18 | codes | at least 4 |
| First growing Q code | extracted | `ac` | 37 | 37 | 52 |  | at most 61 |
| Frequency codes in reserve | extracted | `ac` | 3 | 7 | 7 | codes | at least 2 |
| Smallest current-source margin | extracted | `headroom` | 0.137 | 0.237 | 0.314 | V | at least 0.1 |
| Shifter lag at 900 MHz | extracted | `shifter` | 8.5 | 10.6 | 12.7 | deg | at most 14 |
| Bank bits on at the trim, share of the coil's loss | extracted | `tank_resistance` | 1.36 | 2.03 | 2.18 | % | at most 3 |
| Held bandwidth over the hold window | extracted | `drift` | 32.27 | 32.83 | 33.88 | MHz | at most 36 |
| Held flatness over the hold window | extracted | `drift` | 2.16 | 2.28 | 2.37 | dB | at most 3 |
| Held gain over the hold window | extracted | `drift` | 14.25 | 15.01 | 15.39 | dB | at least 10 |
| Held centre error over the hold window | extracted | `drift` | 5.5 | 5.5 | 6.0 | MHz | at most 8 |
| Held Q margin over the hold window | extracted | `drift` | 12 | 12 | 13 | codes | at least 1 |
| Wiring resistance, coil port to fixed MIM pair | extracted | `tank_resistance` | | 0.112 | | ohm | at most 0.5 |
| Wiring resistance, coil port to a bank bit's plates | extracted | `tank_resistance` | | 0.084 | | ohm | at most 0.5 |
| Wiring resistance, coil port to the array's strap | extracted | `tank_resistance` | | 0.252 | | ohm | at most 1 |
| Total power at tt | extracted | `power` | | 29.8 | | mW | at most 32 |
| Power without the output buffer, at tt | extracted | `power` | | 15.0 | | mW | |
| Model gain error at 900 MHz | model | `model` | 0.004 | 0.012 | 0.025 | dB | at most 1 |
| Dynamic range in 1 MHz | model | `model` | 74.3 | 79.6 | 79.6 | dB | at least 64 (stretch) |
| Input 1 dB compression | model | `model` | -32.9 | -29.1 | -29.1 | dBm | |
| Input IP3, tones at 898 and 902 MHz | model | records, earlier design | -25.9 | -21.3 | -21.3 | dBm | |
| Gain at 880 MHz | model | records, earlier design | 11.15 | 12.16 | 13.10 | dB | |
| Gain at 920 MHz | model | records, earlier design | 9.26 | 11.96 | 14.61 | dB | |
| 920 MHz blocker that compresses 900 MHz by 1 dB | model | records, earlier design | -34.3 | -28.6 | -26.9 | dBm | |
| Code register testbench failures | logic | `logic` | | 0 | | | at most 0 |
| Unknown outputs after reset | logic | `logic` | | 0 | | | at most 0 |
| Routing and antenna violations | logic | `flow` | | 0 | | | at most 0 |
| Worst setup slack, slow and fast, 5 % derate | logic | `flow` | | 4.871 | | ns | at least 0 |
| Worst hold slack, slow and fast, 5 % derate | logic | `flow` | | 0.214 | | ns | at least 0 |

The 1 dB compression point of the transistors is found by transient, and the model's by transient of the model. The dynamic range is the model's input 1 dB compression point over its input-referred noise in 1 MHz, with the source's own noise at 290 K. The kick decays run into the solver's floor, so they show that nothing rings after the kick. The held figures come from the `drift` bench, which trims at 27 C and 1.8 V and holds the codes at the four corners and the middles of the edges of 7 to 47 C and 1.71 to 1.89 V (see Holding the trim). The adjacent channels at 880 and 920 MHz lay only 1.5 to 5.1 dB below the wanted channel in the earlier design's records, because a bandwidth above 30 MHz leaves them close to its edges. A single resonator gives no more selectivity than that, and a receiver that needs adjacent-channel rejection must take it after the mixer.

The trimmed codes at each corner, from the same CI run, are:

| Corner | Q code | Frequency code | Centre |
|---|---|---|---|
| tt | 25 | 7 | 899.0 MHz |
| ss_hot | 32 | 3 | 896.5 MHz |
| ss_cold | 28 | 5 | 897.5 MHz |
| ff_hot | 35 | 9 | 899.5 MHz |
| ff_cold | 29 | 12 | 902.5 MHz |

## Typical curves

Every curve is drawn from runs of the extracted core by `make datasheet-runs` (`signoff sim benches/datasheet/bisq_datasheet.toml`) and `make datasheet-plots` (`doc/plots.py`), and each plot names its run in its footnote. The curves were drawn on the design before the held-margin work (commit 1c0bce5) and were not drawn again for this design, so their codes, steps and figures differ from the tables above, most of all the centre frequency against frequency code, whose step is now smaller.

![Gain against frequency at the five corners](datasheet_gain.png)

The gain peaks within 8 MHz of 900 MHz at every corner after trim. The skirts are those of a single resonator.

![Noise figure against frequency](datasheet_noise_figure.png)

The noise figure is nearly flat across the channel. It is highest at the hot corners, where the input pair's transconductance is lowest.

![Output power against input power](datasheet_compression.png)

At tt the gain falls by 1 dB at -29.5 dBm available input, with -6.5 dBm out into 100 ohm, from ten tones between -60 and -20 dBm. The `compression` bench finds -29.3 dBm by bisection in the CI run.

![Bandwidth against Q code](datasheet_bandwidth_q.png)

At tt and frequency code 6 the bandwidth falls from 121 MHz at Q code 0 to 33.5 MHz at the trimmed code 28, and the resonance grows from Q code 41.

![Centre frequency against frequency code](datasheet_centre_frequency.png)

Each corner's bank covers 900 MHz with at least three codes to spare on either side. The range is 809 to 990 MHz at tt.

![Output during a Q code step from 31 to 32](datasheet_codestep.png)

The Q code step is described under Code register.

## Behavioural model

`model/bisq.va` is a Verilog-A model of the whole front end for OpenVAF, which ngspice loads as an OSDI device after `make model`. It holds the input transconductance, the coil with its series loss, the tank capacitance of the frequency code, the array as the Q code times a negative unit conductance and a unit capacitance with tanh compression, the buffer's transconductance and output admittance, and white noise on the input and the tank. Its parameters are fitted at each corner by the `model` bench from AC, .noise and transient runs of the whole extracted circuit at the trimmed codes and at Q codes three either side, and the README's Model section lists them. Use the model for system simulations and for records that are too long for transistors, at the corner whose fit you take from `model_parameters.json` in the bench's run folder.

In the CI run's fit at tt, a unit conductance is 35.2 uS and a unit capacitance 2.27 fF. The tank loses 1.26 mS at Q code 0, coil included, and the trimmed array (code 25) cancels 0.88 mS of it. The fit takes the coil's series resistance at the corner's temperature.

## Dynamic range and figure of merit

The reference paper for this design is "Dynamic Range of On-Chip RF Bandpass Filters", whose Section VI reports a 900 MHz Q-enhanced filter with a 16 nH coil of Q 8 and NFET cells. Its figure of merit is the dynamic range in 1 Hz over the DC power, with the output buffer left out. BISQ's figures are from the model's dynamic range and the `power` bench at tt.

| Figure | Reference paper, measured | BISQ at tt |
|---|---|---|
| Centre frequency | 900 MHz | 899.0 MHz |
| -3 dB bandwidth | 20 MHz | 31.5 MHz |
| Gain | 11 dB | 16.4 dB |
| Noise figure | 21 dB | 5.2 dB |
| Dynamic range in 1 MHz | 78 dB | 79.6 dB (model) |
| Dynamic range in 1 Hz | 137 dB Hz | 139.6 dB Hz (model) |
| DC power, output buffer excluded | 39 mW | 15.0 mW |
| Figure of merit | 121 dB Hz/mW | 127.8 dB Hz/mW |

The paper takes its dynamic range at the output, as the 1 dB compressed output power over the output noise floor, and BISQ takes it at the input, as the input 1 dB point over the input-referred noise. At the 1 dB point the output is 1 dB short of the linear gain, so an output-referred figure would read about 1 dB lower. The lowest dynamic range over the corners is 74.3 dB, at ff_hot. BISQ's noise figure is 16 dB lower than the paper's, which the PFET input pair and cells at moderate overdrive give. Its input compression point is lower too, -29.5 dBm at tt against about -15 dBm for the paper's design (from the paper's output compression point of -5.5 dBm and its 11 dB of gain), because BISQ has 5.4 dB more gain and runs from 1.8 V instead of 3 V. The dynamic range therefore gains only 1.6 dB in 1 MHz (2.6 dB in 1 Hz, where the paper corrects for its analyser's noise bandwidth), and the figure of merit gains 6.8 dB, mostly from the lower power.

## Crossings and mismatch

The five corners hold process, supply, temperature and passives together. The `ac`, `headroom` and `shifter` benches also ran on the extracted core at four crossings where the passives move against the transistors (ss_cold and ss_hot with low passives, ff_cold and ff_hot with high passives), and every row held there, on the design before the redrawn bank, the kept shifter lines and the new tail ceiling. Those runs were not repeated on this design. The tightest crossings were ss_hot with low passives, with 0.107 V of current-source margin, and ff_hot with high passives, whose first growing Q code is 60. The `kick` bench ran at a coil coupling of 0, 0.35 and 0.7 at tt, ff_hot and ff_cold, and every same-sign decay held above 97 dB. The tables are in the crossing notes (`doc/crossings.md`), and `make -k crossings` repeats the runs. The wiring's own corners, Magic's high and low resistance extraction styles, are run by `make wiring-corners` and described in the wiring corner notes (`doc/wiring_corners.md`).

The kick rows and the held window also run under mismatch: ten samples at tt with fixed seeds, each with its own trim. In the CI run the worst samples decayed by 199.3 dB at the trimmed code and 197.2 dB one code above, against the 40 dB limit, the held flatness stayed at 2.52 dB or less and the held bandwidth between 31.02 and 34.06 MHz. The differential decays run into the solver's floor, so they show that nothing rings, and the Q margin printed by the `ac` bench (12 codes at the worst corner) is the figure that tells how far the trim sits from oscillation.

## Layout

![The drawn BISQ core](bisq_core_layout.png)

The core measures 255 um by 160.5 um (the GDS's bounding box) and holds the input pair, the level shifters, the negative-gm array and the capacitor bank. The coil connects at tank_p and tank_n, which are labelled on metal5 over the capacitor bank, so that the tank's current reaches its capacitors through 0.1 ohm or less a side. It is DRC clean in Magic and in the PDK's KLayout deck and matches its schematic in netgen (`signoff run signoff/bisq_core.toml`). The coil stays outside the core as a lumped model. The picture is made by `make layout-png`.
