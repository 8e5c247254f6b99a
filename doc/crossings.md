# Corner crossings

The sign-off corners hold transistors, passives, supply and temperature together. The crossings below pull them apart to the ends that the specification's ranges allow, and each bench runs once at each. Run them with:

```
make crossings
```

It calls `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 --schematic` for the sparam, noise and supply benches, and then the supply bench over ten mismatch samples at ss_cold. Each log is left in build/crossings/. The target runs outside CI.

## Corners

| Corner | Transistors | VDD | Temperature | Resistors and capacitors | tm2_rsheet, sub_rho |
|---|---|---|---|---|---|
| ss_cold (slow and cold) | ss | 1.08 V | -40 C | wcs | 0.0145, 0.375 |
| ff_hot_low (fast and hot at low supply) | ff | 1.08 V | 85 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_cold | ss | 1.08 V | -40 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_hot | ss | 1.32 V | 85 C | bcs | 0.0075, 0.625 |
| ff_slow_passives_cold | ff | 1.32 V | -40 C | wcs | 0.0145, 0.375 |
| ff_slow_passives_hot | ff | 1.08 V | 85 C | wcs | 0.0145, 0.375 |

## Results on the schematic

Schematic netlists with 100 fF of VDD-VSS wire load in the core, before the core was drawn. Every row is met at every crossing.

| Corner | S21 (dB) | S11 worst (dB) | K | K, one 1 nH VSS wire | NF worst (dB) | I_DD (mA) | M1, M2, M6 margin (V) | VDD - V(IBIAS) (V) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 14.55 | -20.4 | 1.77 | 1.19 | 1.79 | 10.02 | 0.239, 0.487, 0.214 | 0.324 |
| ff_hot_low | 14.40 | -17.4 | 1.78 | 1.26 | 2.13 | 12.40 | 0.349, 0.292, 0.296 | 0.481 |
| ss_fast_passives_cold | 15.42 | -15.9 | 1.52 | 1.058 | 1.27 | 10.10 | 0.239, 0.496, 0.221 | 0.324 |
| ss_fast_passives_hot | 14.72 | -15.4 | 1.69 | 1.17 | 2.12 | 12.56 | 0.486, 0.419, 0.429 | 0.609 |
| ff_slow_passives_cold | 15.35 | -21.8 | 1.77 | 1.24 | 1.73 | 13.38 | 0.534, 0.404, 0.469 | 0.668 |
| ff_slow_passives_hot | 12.74 | -19.0 | 1.81 | 1.51 | 3.08 | 12.26 | 0.349, 0.277, 0.284 | 0.481 |

Over the ten mismatch samples of the bias at ss_cold, VDD - V(IBIAS) stays between 0.317 and 0.335 V against the 0.3 V bound, the supply current between 8.81 and 11.09 mA, and M6's margin between 0.194 and 0.243 V.

## What the crossings found

Before the follower was changed, K with one 1 nH VSS wire was 0.993 at slow transistors with fast passives and -40 C, and it fell further once the 100 fF of VDD-VSS wire load was added (0.73 at ff_cold). The cause and the fix are in the design notes. That crossing is now the corner ss_fast_passives_cold of the sign-off, so every row, the 1 nH row too, is held there on the extracted core.

The fastest-gain crossing (ss transistors with fast passives at -40 C) gives the lowest K and the least margin on the 1 nH row. The slow passives at 85 C with fast transistors at 1.08 V give the lowest gain and the highest noise. VDD - V(IBIAS) is least at slow and cold and does not depend on the passives.
