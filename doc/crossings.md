# Corner crossings

The sign-off corners hold transistors, passives, supply and temperature together. The crossings below pull them apart to the ends that the specification's ranges allow, and each bench runs once at each. Run them with:

```
make crossings
```

It calls `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the sparam, noise and supply benches, then the supply bench over ten mismatch samples at ss_cold, and last the modes bench once at the leakage corner. Each log is left in build/crossings/. The target runs outside CI. It simulates the extracted core with the coil models. Before the core was drawn, the same benches ran on the schematic with `--schematic`.

## Corners

| Corner | Transistors | VDD | Temperature | Resistors and capacitors | tm2_rsheet, sub_rho |
|---|---|---|---|---|---|
| ss_cold (slow and cold) | ss | 1.08 V | -40 C | wcs | 0.0145, 0.375 |
| ff_hot_low (fast and hot at low supply) | ff | 1.08 V | 85 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_cold | ss | 1.08 V | -40 C | bcs | 0.0075, 0.625 |
| ss_fast_passives_hot | ss | 1.32 V | 85 C | bcs | 0.0075, 0.625 |
| ff_slow_passives_cold | ff | 1.32 V | -40 C | wcs | 0.0145, 0.375 |
| ff_slow_passives_hot | ff | 1.08 V | 85 C | wcs | 0.0145, 0.375 |
| leakage (modes bench only) | ff | 1.32 V | 85 C | bcs | 0.0075, 0.625 |

## Results on the extracted core

`make crossings` (about 6 min on 8 cores), with the drawn core extracted by Magic (C only), the coil models and the carried VSS, DEGEN and TANK metal, on the core with the power-down and low-gain switches. Every row is met at every crossing, the modes' rows among them. K is the least from 0.1 to 10 GHz, and the S11 minimum and S21 peak are the sparam bench's centres at the board's nominal 0.5 nH VSS.

| Corner | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) | I_DD (mA) | M1, M2, M6 margin (V) | VDD - V(IBIAS) (V) | S11 min, S21 peak (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 14.18 | -12.8 | 2.34 | 1.72 | 2.25 | 9.89 | 0.240, 0.483, 0.212 | 0.324 | 2.370, 2.400 |
| ff_hot_low | 14.17 | -12.2 | 2.57 | 1.75 | 2.75 | 12.25 | 0.350, 0.287, 0.294 | 0.482 | 2.480, 2.430 |
| ss_fast_passives_cold | 15.60 | -10.6 | 2.16 | 1.31 | 1.69 | 9.97 | 0.240, 0.492, 0.219 | 0.324 | 2.505, 2.480 |
| ss_fast_passives_hot | 14.72 | -11.5 | 2.42 | 1.48 | 2.73 | 12.42 | 0.487, 0.415, 0.426 | 0.609 | 2.505, 2.470 |
| ff_slow_passives_cold | 15.07 | -14.3 | 2.35 | 1.58 | 2.18 | 13.22 | 0.535, 0.400, 0.466 | 0.669 | 2.380, 2.390 |
| ff_slow_passives_hot | 12.19 | -13.7 | 2.48 | 2.29 | 3.69 | 12.11 | 0.349, 0.272, 0.281 | 0.481 | 2.345, 2.325 |

In low gain (LOWGAIN high through 1 kohm), from the same runs:

| Corner | Gain step (dB) | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) |
|---|---|---|---|---|---|---|
| ss_cold | 9.68 | 4.50 | -20.9 | 2.33 | 2.18 | 5.15 |
| ff_hot_low | 10.18 | 3.98 | -16.6 | 2.58 | 1.88 | 6.28 |
| ss_fast_passives_cold | 10.20 | 5.40 | -15.7 | 2.48 | 1.60 | 4.29 |
| ss_fast_passives_hot | 10.12 | 4.60 | -15.9 | 2.50 | 1.65 | 6.10 |
| ff_slow_passives_cold | 10.57 | 4.49 | -26.0 | 2.33 | 1.99 | 5.26 |
| ff_slow_passives_hot | 9.36 | 2.83 | -20.8 | 2.46 | 2.28 | 7.51 |

Over the ten mismatch samples of the bias at ss_cold, VDD - V(IBIAS) stays between 0.310 and 0.333 V against the 0.3 V bound, the supply current between 9.14 and 10.86 mA, and M6's margin between 0.191 and 0.227 V. The extracted netlist holds every finger as its own device, each with its own mismatch draw. The samples differ from those of the core before the modes, because the new devices take draws of their own.

The table that these figures replace, for the core before the modes, is in the project's history. Its least K with one 1.1 nH VSS wire was 1.28 at ss_fast_passives_cold, and its least S21 12.31 dB at ff_slow_passives_hot.

## Leakage corner

The leakage corner (ff, 85 C, 1.32 V) is none of the sign-off's corners. `make crossings` runs the modes bench there once (`signoff sim benches/crossings.toml modes --corner leakage --samples 0`, log in build/crossings/modes.leakage.txt).

| Figure | Goal | Leakage corner |
|---|---|---|
| Supply current with EN low, VDD and VDDO, IBIAS off | at most 5 uA (1 uA at tt) | 0.69 uA |
| Wake-up | at most 1 us | 0.53 us |
| Turn-off | at most 0.2 us | 58 ns |
| Supply current with EN high | | 14.06 mA |
| Supply current change with LOWGAIN high | at most 1 % | 0.06 % |

The off current is averaged 9 to 10 us after EN falls. At this corner it has settled, while at tt (0.027 uA) it is still falling toward the devices' leakage.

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

The crossing of slow transistors with fast passives at -40 C gives the lowest K and the least margin on the single-wire row (1.31 with one 1.1 nH wire on the extracted core). Fast transistors with slow passives at 85 C and 1.08 V give the lowest gain (12.19 dB), the highest noise (3.69 dB) and the smallest gain step (9.36 dB). VDD - V(IBIAS) is least at slow and cold and does not depend on the passives. At the fast-passive crossings the match moves up to about 2.505 GHz and the gain peak with it, which S11 still meets with 2.6 dB to spare.

At ff_hot_low with LOWGAIN high, ngspice first settled on a non-physical operating point (M1's gate at -1.8e13 V) and reported S21 of -17 dB. The sign-off now starts every operating point from gmin stepping (design notes, "Power-down and low gain").
