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

Every figure below is from the schematic with estimated wire loads, at the corners of the specification, after each bench found its own codes. The runs are the benches named in the first column, as run by `signoff run signoff/bisq.toml` (see CI below). The worst corner is the one the sign-off judges.

RESULTS_TABLE

## Sign-off

You need `signoff`, the project's sign-off command, with ngspice, xschem and the sky130A PDK under `PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not yet built, each with its reason.

Two commands do all the work from a clean clone:

| Command | What it does |
|---|---|
| `make signoff` | netlists the xschem cells and runs the whole sign-off (`signoff run signoff/bisq.toml`) |
| `make test` | the test command that CI runs: the same sign-off, whole |

While you design, run one bench at one corner, for example `signoff sim signoff/bisq.toml ac --corner tt`. `make codestep` runs the Q code step from 31 to 32 at tt, which is a datasheet run and gates nothing.

CI_TIME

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
