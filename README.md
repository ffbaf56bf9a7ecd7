# BISQ

BISQ is a 900 MHz Q-enhanced LC bandpass front end on SKY130 for a sub-GHz receiver. It amplifies one 20 MHz channel ahead of the mixer, in place of an off-chip SAW filter. A PFET common-source pair drives a centre-tapped 16 nH tank, whose loss is mostly cancelled by a 6-bit binary-weighted array of PFET cross-coupled cells at moderate overdrive, so the loaded bandwidth falls from about 130 MHz to about 31 MHz. A 4-bit MIM bank trims the centre frequency, and a PFET source-follower buffer drives the mixer's 100 ohm differential input. Every active device in the signal path is a PFET at 0.2 to 0.3 V of overdrive, where its channel noise stays close to the long-channel value, so the headline figure is a low noise figure at 3 % bandwidth.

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

Every figure below comes from one run of `make test` (`signoff run signoff/bisq.toml`) on a clean clone, on the schematic with estimated wire loads, at the four corners of the specification. Each bench found its own codes at each corner. The worst corner is the one that the sign-off judges.

| Figure | Bench | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|---|
| gain at 900 MHz | ac | at least 10 dB | 13.04 dB | 12.16 dB | ss_hot |
| -3 dB bandwidth | ac | at most 36 MHz | 30.26 MHz | 31.97 MHz | ff_cold |
| flatness, 890 and 910 MHz against 900 MHz | ac | at most 3 dB | 2.40 dB | 2.40 dB | tt |
| centre error of the trimmed peak | ac | at most 8 MHz | 4.0 MHz | 4.0 MHz | tt |
| noise figure at 900 MHz | noise | at most 12 dB | 6.47 dB | 7.91 dB | ss_hot |
| input 1 dB compression | compression | at least -42 dBm | -30.4 dBm | -33.6 dBm | ss_cold |
| kick decay in 1 us, trimmed code | kick | at least 40 dB | 209 dB | 206 dB | ff_cold |
| kick decay in 1 us, one code above | kick | at least 40 dB | 209 dB | 207 dB | ff_cold |
| kick decay under mismatch, trimmed and one above (10 samples) | kick | at least 40 dB | 209 dB | 209 dB | tt sample 8 |
| same-sign kick decay, trimmed code | kick | at least 40 dB | 112 dB | 110 dB | ff_cold |
| same-sign kick decay, Q code 0 | kick | at least 40 dB | 113 dB | 112 dB | ff_cold |
| gain of a -50 dBm tone, by transient | function | at least 10 dB | 13.06 dB | 12.16 dB | ss_hot |
| total power | power | at most 32 mW at tt | 20.6 mW | | |
| smallest current-source margin, Vsd over Vdsat | headroom | at least 0.1 V | 0.25 V | 0.23 V | ss_hot |
| shifter lag at 900 MHz | shifter | at most 14 deg | 8.7 deg | 10.6 deg | ss_hot |

The decays are far below the solver's floor after 1 us, which is why they read near 200 dB. Every row above is met. The model's agreement, the stretch row on dynamic range and the code register's rows are not measured yet, because those parts are not built, and stand in `signoff/pending`.

BISQ has no feedback amplifier and no self-biased block, because every bias comes from the external 50 uA reference, so the stability runs are the `kick` bench's differential and same-sign kicks.

The trim settles on these codes, taken from the `ac` bench:

| Corner | Q code | Frequency code | Centre | Bandwidth |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 42 | 7 | 904.0 MHz | 30.26 MHz |
| ss_hot (1.62 V, 85 C) | 47 | 3 | 900.5 MHz | 30.15 MHz |
| ss_cold (1.62 V, -40 C) | 39 | 4 | 896.0 MHz | 30.23 MHz |
| ff_cold (1.98 V, -40 C) | 35 | 13 | 898.0 MHz | 31.97 MHz |

At tt the gain is 2 dB below the plan's 15 dB at the pins. The `ac` bench at tt prints the split: the tank gives 18.3 dB rather than 19 dB, and the buffer gives -5.3 dB (0.54) into the 50 ohm half-load rather than 0.6, because its short-channel followers lose gain to their own output conductance. The compression point is 8 dB better than the plan's -38 dBm, and power is 20.6 mW against 18.5 mW, because the shifters run at 1.0 mA (see `doc/failures.md`).

## Sign-off

You need `signoff`, the project's sign-off command, with ngspice, xschem and the sky130A PDK under `PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not yet built, each with its reason.

Two commands do all the work from a clean clone:

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells and runs the whole sign-off (`signoff run signoff/bisq.toml`) |
| `make test` | the test command that CI runs: the same sign-off, whole |

While you design, run one bench at one corner, for example `signoff sim signoff/bisq.toml ac --corner tt`. `make codestep` runs the Q code step from 31 to 32 at tt, which is a datasheet run and gates nothing.

## CI

`.ci/run` checks the tools, prints `signoff/pending` and runs `make test`. A whole run of `.ci/run` on a clean clone on this 8-core machine took 222 s of wall time, most of it the kick bench at four corners and ten mismatch samples.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the levels above the leaves: `bisq_core`, `bisq`, the coil model, the core's wire loads and the leads outside the core |
| `benches/` | ngspice testbenches, the shared fixture and the trim search |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | the design review table and the notes on design failures |

## Trim

Every bench finds its own codes. The frequency code is found first at Q code 32, by bisection on the AC peak, and the nearer of the two final codes is kept. The Q code is then found by bisection on the signed bandwidth, the -3 dB bandwidth made negative where the phase rises through the peak, so that an oscillating code is never taken for a narrow one. The trimmed Q code is the highest code whose signed bandwidth is at least 30 MHz. Both searches run once more at the found codes.
