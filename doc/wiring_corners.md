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

The tables come from `make wiring-corners` on the design of the CI run recorded in the README (fixed pair 13.3 um). "signoff" is the sign-off's own extraction and "typical" is this target's extraction in the default style, so the difference between those two columns is the target's own method, and the difference between "typical" and "hrhc" or "lrlc" is the style alone.

| Figure | signoff, ss_hot | typical, ss_hot | hrhc, ss_hot | signoff, ff_hot | typical, ff_hot | lrlc, ff_hot |
|---|---|---|---|---|---|---|
| gain at 900 MHz (dB) | 15.19 | 15.09 | 15.27 | 14.56 | 14.48 | 14.44 |
| -3 dB bandwidth (MHz) | 31.64 | 31.96 | 32.12 | 31.77 | 32.04 | 31.28 |
| flatness (dB) | 2.11 | 2.10 | 1.79 | 1.52 | 1.53 | 2.38 |
| centre error (MHz) | 3.5 | 3.5 | 1.5 | 0.5 | 0.5 | 4.5 |
| Q code | 32 | 32 | 31 | 35 | 35 | 34 |
| frequency code | 3 | 3 | 0 | 9 | 9 | 11 |
| frequency codes in reserve | 3 | 3 | 0 | 6 | 6 | 4 |
| 900 MHz inside the bank's range | 1 | 1 | 1 | 1 | 1 | 1 |
| Q margin (codes) | 14 | 15 | 15 | 17 | 17 | 16 |
| noise figure (dB) | 6.84 | 6.84 | 6.86 | 7.37 | 7.37 | 7.25 |

| Loss-equivalent wiring (ohm) | signoff | typical | hrhc | lrlc |
|---|---|---|---|---|
| r_fixed_ohm | 0.112 | 0.112 | 0.181 | 0.060 |
| r_bank_ohm | 0.084 | 0.084 | 0.155 | 0.041 |
| r_array_drains_ohm | 3.650 | 3.650 | 5.019 | 2.488 |
| r_input_p_ohm | 2.631 | 2.632 | 3.932 | 1.563 |
| r_input_n_ohm | 2.571 | 2.570 | 3.825 | 1.541 |

The high style raises the tank wiring's resistance by 1.5 to 1.8 times and the low style lowers it to 0.5 to 0.6 times. Gain and noise figure move by 0.2 dB or less. The larger change is in capacitance: the high style gives the tank more wiring capacitance, which pulls it down by three bank steps at ss_hot. The trim there ends at frequency code 0 with its peak 1.5 MHz from 900 MHz, so the centre error and the frequency search hold, but no code is left in reserve, against the two that the `frequency_reserve` row asks. This is listed in `signoff/pending`, beside the 'tool:' row for the extraction that the sign-off cannot vary by corner.

## What it leaves out

- Only `ac` and `noise` run. The `shifter` bench, run by hand on the high and low style netlists of the layout before the fixed pair went to 13.3 um, gave 13.99 degrees at ss_hot in the high style and 11.25 degrees at ff_hot in the low style, against the 14 degree row, and was not run again.
- The mixed styles `ngspice(hrlc)` and `ngspice(lrhc)` are not run, and the high and low styles are not run at the other corners.
- The styles change the wiring alone. The devices, MIMs and poly resistors keep the models of the corner they run at.
- The tank_resistance bench's split of the array into strap and contacts depends on how finely the network is drawn, so only the total `r_array_drains_ohm` is compared.
- Magic's extraction with resistance is not reproducible from run to run, so expect a few hundredths of a dB between builds.
