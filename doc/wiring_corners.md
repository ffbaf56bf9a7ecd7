# Wiring corners

The sign-off simulates one extraction of the drawn core, made in Magic's typical extraction style, at every corner. The kit's own corners move the wiring too: its high-resistance corner files raise contact and via resistance (a via's rcvia is 4.5 ohm typical and 11.85 ohm high), and the sky130A tech file defines extraction styles for the high and low ends beside the default. `make wiring-corners` extracts the core in those styles and simulates each at the corner that uses it, so that you can see what the wiring does there. It runs outside the sign-off and gates nothing.

## What the target does

| Step | What it does |
|---|---|
| extract | `flow/wiring_corners.py extract` reads `build/layout/bisq_core.gds`, flattens it and runs Magic's extraction with resistance and its extraction without resistance, with the sign-off's commands and one of the styles `ngspice()`, `ngspice(hrhc)` (high resistance and capacitance) and `ngspice(lrlc)` (low) |
| name | the nets take the names of the sign-off's extraction, `build/extracted/bisq_core.spice`, device by device, and the netlist takes its subcircuit header and port order |
| reduce | `flow/reduce_wiring.py` with the Makefile's `TANK_NETS` and `flow/merge_fingers.py`, as `make extract` runs them |
| configure | a copy of `signoff/bisq.toml` for each netlist in `build/wiring_corners/`, whose `[[cell]]` bisq_core has `extracted` pointing at it |
| simulate | `ac` and `noise` at ss_hot on the high style and at ff_hot on the low style, and at both corners on the typical style and on the sign-off's own extraction |
| tabulate | the figures of every run, and the `tank_resistance` figures of every netlist, in `build/wiring_corners/table.md` |

Run it after `make netlists layout extract`. It takes about five minutes and never runs more than two ngspice processes. The verdicts that `signoff sim` prints on the rows are left as they are, because the target only simulates, but the table step fails when a run printed no figure.

The names are matched device by device, because both extractions read the same GDS and Magic lists the same 747 devices in the same order. A device of another model or size, a net that would take two names, or a port that is not the sign-off's stops the target. The pieces of a net with kept resistance are named `NET__PIECE`, as in the sign-off's netlist, and the internal nets that the benches probe (`xinput_tail`, `xcell0_tail` and so on) keep their sign-off names.

Magic's extraction with resistance writes each piece's whole capacitance to the substrate and also writes the coupling between labelled nets, so that coupling would count twice. Every pair of nets therefore takes its capacitance from the extraction without resistance, in the same style. A net with kept resistance shares it over its pieces, grouped on a 30 um grid, in proportion to the capacitance that Magic gives each piece, and between two such nets each group meets the nearest group of the other. Pieces that then carry neither a device nor a capacitor are eliminated exactly. A 10 um grid gave the same figures within 0.02 dB and 0.05 MHz.

## Results

The tables come from `make wiring-corners` on commit 82a92fd. "signoff" is the sign-off's own extraction and "typical" is this target's extraction in the default style, so the difference between those two columns is the target's own method, and the difference between "typical" and "hrhc" or "lrlc" is the style alone.

| Figure | signoff, ss_hot | typical, ss_hot | hrhc, ss_hot | signoff, ff_hot | typical, ff_hot | lrlc, ff_hot |
|---|---|---|---|---|---|---|
| gain at 900 MHz (dB) | 15.37 | 15.28 | 15.14 | 14.42 | 14.30 | 14.11 |
| -3 dB bandwidth (MHz) | 31.92 | 32.24 | 32.58 | 32.03 | 32.41 | 32.76 |
| flatness (dB) | 1.48 | 1.43 | 1.56 | 1.82 | 1.80 | 1.97 |
| centre error (MHz) | 0.0 | 0.0 | 1.0 | 2.0 | 2.0 | 3.0 |
| Q code | 35 | 35 | 32 | 39 | 39 | 38 |
| frequency code | 2 | 2 | 0 | 7 | 7 | 9 |
| frequency codes in reserve | 2 | 2 | 0 | 7 | 7 | 6 |
| 900 MHz inside the bank's range | 1 | 1 | 0 | 1 | 1 | 1 |
| Q margin (codes) | 15 | 15 | 16 | 18 | 18 | 17 |
| noise figure (dB) | 6.96 | 6.96 | 6.89 | 7.64 | 7.64 | 7.53 |

| Loss-equivalent wiring (ohm) | signoff | typical | hrhc | lrlc |
|---|---|---|---|---|
| r_fixed_ohm | 0.100 | 0.100 | 0.162 | 0.052 |
| r_bank_ohm | 0.077 | 0.078 | 0.147 | 0.036 |
| r_array_drains_ohm | 3.667 | 3.666 | 5.039 | 2.500 |
| r_input_p_ohm | 2.646 | 2.645 | 3.948 | 1.573 |
| r_input_n_ohm | 2.585 | 2.584 | 3.843 | 1.552 |

The high style raises the tank wiring's resistance by 1.4 to 1.9 times and the low style lowers it to 0.5 to 0.7 times. Gain and noise figure move by 0.2 dB or less. The larger change is in capacitance: the high style gives tank_p 864 fF of wiring capacitance against 586 fF typical (453 fF in the low style), which pulls the tank down by about two bank steps. At ss_hot the trim then stops at frequency code 0 with its peak 1 MHz low, so the `frequency_trim_range` and `frequency_reserve` rows miss there, although the centre error holds. This is listed in `signoff/pending` under `wiring_corners`.

## What it leaves out

- Only `ac` and `noise` run. The `shifter` bench, run by hand on the same netlists, gave 13.99 degrees at ss_hot in the high style and 11.25 degrees at ff_hot in the low style, against the 14 degree row.
- The mixed styles `ngspice(hrlc)` and `ngspice(lrhc)` are not run, and the high and low styles are not run at the other corners.
- The styles change the wiring alone. The devices, MIMs and poly resistors keep the models of the corner they run at.
- The tank_resistance bench's split of the array into strap and contacts depends on how finely the network is drawn, so only the total `r_array_drains_ohm` is compared.
- Magic's extraction with resistance is not reproducible from run to run, so expect a few hundredths of a dB between builds.
