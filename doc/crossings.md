# Crossing runs

The five corners of the sign-off hold process, supply, temperature and passives together. The crossings below take the other combinations that the specification's ranges allow, where passives move against the transistors, and sweep the coil's coupling. You run them with `make -k crossings`, which takes the `ac`, `headroom` and `shifter` benches to four crossing corners (`benches/crossings/bisq_crossings.toml`) and the `kick` bench to tt, ff_hot and ff_cold at a coupling of 0, 0.35 and 0.7. Every bench finds its own codes. These runs are outside CI and gate nothing, so a missed row is kept here and listed in `signoff/pending`.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.62 V | -40 C | low |
| ff_cold_phigh | ff | 1.98 V | -40 C | high |
| ss_hot_plow | ss | 1.62 V | 85 C | low |
| ff_hot_phigh | ff | 1.62 V | 85 C | high |

## On the schematic, before the core was drawn

The first run took the schematic with estimated wire loads, as it stood before layout (fixed MIM pair of 16.2 um squares, 1.0 mA shifters, 50 uA mirror units). It missed one row: at ss_cold_plow the frequency search settled on code 14 of 15, one code short of the two-code reserve. The reserve was then left to the extracted core, whose wiring moves every code down, and the fixed pair was retuned there.

| Figure | Row | ss_cold_plow | ff_cold_phigh | ss_hot_plow |
|---|---|---|---|---|
| gain at 900 MHz | at least 10 dB | 17.07 dB | 17.49 dB | 14.28 dB |
| -3 dB bandwidth | at most 36 MHz | 30.20 MHz | 30.45 MHz | 31.44 MHz |
| flatness | at most 3 dB | 2.42 dB | 1.71 dB | 2.08 dB |
| centre error | at most 8 MHz | 4.5 MHz | 0.5 MHz | 3.0 MHz |
| Q margin | at least 4 codes | 14 | 13 | 12 |
| frequency reserve | at least 2 codes | 1 (missed) | 6 | 2 |
| current-source margin | at least 0.1 V | 0.158 V | 0.345 V | 0.111 V |
| shifter lag | at most 14 deg | 7.8 deg | 7.2 deg | 10.5 deg |
| trimmed codes (Q, frequency) | | 41, 14 | 34, 6 | 52, 13 |

## On the first drawn core

Every row held at every crossing on the first drawn core, whose extraction held capacitance only, with 40 uA array tails from a plain mirror. The figures below come from `make -k crossings` on that core, with bisq_core simulated from its merged extraction and the buffer, bias and centre-tap damping from their schematics.

| Figure | Row | ss_cold_plow | ff_cold_phigh | ss_hot_plow |
|---|---|---|---|---|
| gain at 900 MHz | at least 10 dB | 18.04 dB | 17.62 dB | 15.77 dB |
| -3 dB bandwidth | at most 36 MHz | 31.05 MHz | 31.85 MHz | 30.05 MHz |
| flatness | at most 3 dB | 2.08 dB | 2.36 dB | 1.90 dB |
| centre error | at most 8 MHz | 3.0 MHz | 5.0 MHz | 1.5 MHz |
| Q margin | at least 4 codes | 13 | 12 | 18 |
| frequency reserve | at least 2 codes | 3 | 5 | 4 |
| current-source margin | at least 0.1 V | 0.189 V | 0.420 V | 0.150 V |
| shifter lag | at most 14 deg | 10.5 deg | 9.8 deg | 13.3 deg |
| trimmed codes (Q, frequency) | | 34, 12 | 28, 5 | 44, 11 |

The tightest crossing is ss_hot_plow, with the smallest current-source margin and the largest shifter lag of the three, and ss_cold_plow trims to the highest frequency code, 12 of 15.

## On the repaired core

The tank wiring was repaired, the extraction now keeps the tank nets' resistance, the coil carries its metal's temperature coefficient, and the array's tails come from the tail bias, whose ceiling is set by a poly resistor. The review of that change asked for the crossing of fast transistors with high passives at 85 C and 1.62 V, where the ceiling sits lowest against the array's need, so ff_hot_phigh was added. The first run on this design missed the headroom row at ss_cold_plow (0.064 V) and ss_hot_plow (0.051 V), on the cell-gate replica's sink, which now mirrors a sparser diode of its own (see the design failures). The figures below are from `make -k crossings` on the final design (`build/crossings/corners`), and every row held.

| Figure | Row | ss_cold_plow | ff_cold_phigh | ss_hot_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| gain at 900 MHz | at least 10 dB | 17.46 dB | 17.48 dB | 14.99 dB | 14.00 dB |
| -3 dB bandwidth | at most 36 MHz | 32.66 MHz | 32.80 MHz | 32.79 MHz | 32.81 MHz |
| flatness | at most 3 dB | 2.14 dB | 1.88 dB | 1.54 dB | 2.28 dB |
| centre error | at most 8 MHz | 4.0 MHz | 2.5 MHz | 0.5 MHz | 5.0 MHz |
| Q margin | at least 4 codes | 18 | 16 | 14 | 20 |
| first growing Q code | at most 61 in the sign-off | 51 | 44 | 47 | 60 |
| frequency reserve | at least 2 codes | 5 | 4 | 7 | 2 |
| current-source margin | at least 0.1 V | 0.136 V | 0.364 V | 0.107 V | 0.169 V |
| shifter lag | at most 14 deg | 9.5 deg | 8.9 deg | 12.4 deg | 12.6 deg |
| trimmed codes (Q, frequency) | | 33, 10 | 28, 4 | 33, 8 | 40, 2 |

The tightest crossings are ss_hot_plow, with 0.107 V of current-source margin, and ff_hot_phigh, whose first growing code is 60, one code inside the range that calibration needs, and whose frequency code sits two codes from the end of the bank.

## Coil coupling

The `kick` bench ran at each coupling with its own trim, on the repaired core (`build/crossings/coupling`). The same-sign decays hold above 40 dB for every k, and the lowest figures come at k 0.7, which is the coil model's default. The first drawn core gave 94.4 to 106.1 dB in the same sweep.

| Corner | k | Differential decay, trimmed code | Same-sign decay, trimmed code | Same-sign decay, Q code 0 |
|---|---|---|---|---|
| tt | 0 | 203.5 dB | 108.9 dB | 104.1 dB |
| tt | 0.35 | 204.2 dB | 107.4 dB | 102.1 dB |
| tt | 0.7 | 204.4 dB | 105.5 dB | 100.2 dB |
| ff_hot | 0 | 205.0 dB | 107.5 dB | 105.0 dB |
| ff_hot | 0.35 | 204.6 dB | 106.0 dB | 103.4 dB |
| ff_hot | 0.7 | 204.9 dB | 104.1 dB | 101.5 dB |
| ff_cold | 0 | 207.7 dB | 111.9 dB | 104.3 dB |
| ff_cold | 0.35 | 208.0 dB | 108.8 dB | 100.9 dB |
| ff_cold | 0.7 | 208.1 dB | 105.7 dB | 97.7 dB |

The decays run into the solver's floor, so they show only that nothing rings after the kick. A scratch AC run on the schematic before the core was drawn found the common-mode resonance between 2.2 and 2.7 GHz, with a Q of 3.2 at k 0 and 1.6 at k 0.35, and too damped at k 0.7 for half-power points.
