# Corner crossings

The sign-off corners hold transistors, passives, supply and temperature together. The crossings below pull them apart to the ends that the specification's ranges allow, and each bench runs once at each. Run them with:

```
make crossings
```

It calls `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the sparam, noise and supply benches, and then the supply bench over ten mismatch samples at ss_cold. Each log is left in build/crossings/. The target runs outside CI. It simulates the extracted core with the coil models. Before the core was drawn, the same benches ran on the schematic with `--schematic`.

## Corners

| Corner | Transistors | VDD | Temperature | Resistors and capacitors | tm2_rsheet, sub_rho |
|---|---|---|---|---|---|
| ss_cold (slow and cold) | ss | 1.08 V | -40 C | wcs | 0.0145, 0.375 |
| ff_hot_low (fast and hot at low supply) | ff | 1.08 V | 85 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_cold | ss | 1.08 V | -40 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_hot | ss | 1.32 V | 85 C | bcs | 0.0075, 0.625 |
| ff_slow_passives_cold | ff | 1.32 V | -40 C | wcs | 0.0145, 0.375 |
| ff_slow_passives_hot | ff | 1.08 V | 85 C | wcs | 0.0145, 0.375 |

## Results on the extracted core

`make crossings` (about 3.5 min on 8 cores), with the drawn core extracted by Magic (C only), the coil models and the carried VSS, DEGEN and TANK metal, after the follower moved to its own supply VDDO. Every row is met at every crossing. K is the least from 0.1 to 10 GHz, and the S11 minimum and S21 peak are the sparam bench's centres at the board's nominal 0.5 nH VSS.

| Corner | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) | I_DD (mA) | M1, M2, M6 margin (V) | VDD - V(IBIAS) (V) | S11 min, S21 peak (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 14.29 | -12.7 | 2.31 | 1.73 | 2.23 | 9.89 | 0.240, 0.484, 0.212 | 0.324 | 2.370, 2.400 |
| ff_hot_low | 14.27 | -12.1 | 2.52 | 1.70 | 2.73 | 12.26 | 0.350, 0.288, 0.294 | 0.482 | 2.480, 2.440 |
| ss_fast_passives_cold | 15.65 | -10.6 | 2.09 | 1.28 | 1.69 | 9.97 | 0.240, 0.492, 0.219 | 0.324 | 2.505, 2.495 |
| ss_fast_passives_hot | 14.79 | -11.4 | 2.33 | 1.43 | 2.72 | 12.42 | 0.487, 0.415, 0.426 | 0.609 | 2.510, 2.485 |
| ff_slow_passives_cold | 15.24 | -14.1 | 2.31 | 1.56 | 2.16 | 13.22 | 0.535, 0.400, 0.466 | 0.669 | 2.380, 2.395 |
| ff_slow_passives_hot | 12.31 | -13.5 | 2.44 | 2.26 | 3.66 | 12.12 | 0.349, 0.272, 0.281 | 0.481 | 2.345, 2.330 |

Over the ten mismatch samples of the bias at ss_cold, VDD - V(IBIAS) stays between 0.318 and 0.331 V against the 0.3 V bound, the supply current between 9.40 and 10.47 mA, and M6's margin between 0.201 and 0.230 V. The extracted netlist holds every finger as its own device, each with its own mismatch draw.

The table that these figures replace, for the core before the ground and supply changes, is in the project's history. Its least K with one 1 nH VSS wire was 1.053 at ss_fast_passives_cold, and its least S21 12.57 dB at ff_slow_passives_hot.

## Results on the schematic

Schematic netlists with 100 fF of VDD-VSS wire load in the core, before the core was drawn (`make crossings` with `--schematic`). Every row is met at every crossing.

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

The crossing of slow transistors with fast passives at -40 C gives the lowest K and the least margin on the 1 nH row (1.053 on the extracted core). Fast transistors with slow passives at 85 C and 1.08 V give the lowest gain (12.57 dB) and the highest noise (3.11 dB). VDD - V(IBIAS) is least at slow and cold and does not depend on the passives. At the fast-passive crossings the match moves up to about 2.53 GHz and the gain peak with it, which S11 still meets with 5.9 dB to spare.
