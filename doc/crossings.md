# Crossing runs

The five corners of the sign-off hold process, supply, temperature and passives together. The crossings below take the other combinations that the specification's ranges allow, where passives move against the transistors, and sweep the coil's coupling. You run them with `make -k crossings`, which takes the `ac`, `headroom` and `shifter` benches to three crossing corners (`benches/crossings/bisq_crossings.toml`) and the `kick` bench to tt, ff_hot and ff_cold at a coupling of 0, 0.35 and 0.7. Every bench finds its own codes. These runs are outside CI and gate nothing, so a missed row is kept here and listed in `signoff/pending`.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.62 V | -40 C | low |
| ff_cold_phigh | ff | 1.98 V | -40 C | high |
| ss_hot_plow | ss | 1.62 V | 85 C | low |
