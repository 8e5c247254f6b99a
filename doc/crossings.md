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

These crossings, the leakage corner and the off-switch run were made before the macro: the coils uncoupled, coil_lg 12 um wide with its tie ring 200 um out, and coil_ls of two turns. They were not run again on the coupled coils of the macro; the sign-off's own corners were (README, "Results").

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

## Large-signal runs

These runs are made once, outside CI, on the extracted core with the coil models.

### Off switch in high gain

In high gain the low-gain switch is off, but its drain follows the tank, which swings above VDD on strong signals, so the drain junction and the channel can conduct. `make switch-two-tone` runs the transistor two-tone sweep of `make two-tone` at ff_cold, where the tank swings most, twice: once on the extracted core as drawn and once on a copy with the switch's 40 fingers left out (`signoff sim benches/two_tone.toml switch_two_tone --corner ff_cold --samples 0`, log in build/switch-two-tone.txt).

| Input per tone (dBm) | Intercept with the switch (dBm) | Intercept without it (dBm) |
|---|---|---|
| -35 | -5.16 | -5.19 |
| -30 | -5.23 | -5.27 |
| -20 | -7.00 | -6.88 |
| -19 | -7.54 | -7.45 |
| -18 | -7.85 | -7.83 |
| -16 | -7.86 | -7.99 |

IIP3 from -35 and -30 dBm is -5.20 dBm with the switch and -5.23 dBm without, 0.04 dB apart against the 0.5 dB allowed. The 1 dB compression point per tone is -19.99 dBm with the switch and -19.91 dBm without. Even above compression the intercepts stay within 0.13 dB, so the off switch does not shape the amplifier's large-signal behaviour. Without the switch the tank also loses the off switch's drain capacitance, which moves the gain by 0.02 to 0.08 dB.

### RF envelope after EN rises

`make large-signal` runs benches/wake_envelope.sp at tt and ss_cold, the corner with the slowest wake-up (`signoff sim benches/large_signal.toml wake_envelope --corner tt,ss_cold --samples 0 -j 2`, log in build/large-signal/wake_envelope.txt). A -40 dBm tone at 2.44 GHz drives RFIN from the start while EN is low, EN rises at 20 ns through 1 kohm with IBIAS switched on with it, and the output tone's amplitude is taken in 25 ns windows (61 periods) with a step of 40 points a period. The final amplitude is the mean of the windows from 0.9 us after EN rises to the end of the run.

| Corner | Output tone within 0.5 dB of its final amplitude | Wake-up of the supply current in the same run | Wake-up row (modes bench) | Final output power |
|---|---|---|---|---|
| tt | 0.459 us | 0.657 us | 0.66 us | -25.6 dBm |
| ss_cold | 0.569 us | 0.788 us | 0.82 us | -25.9 dBm |

The gain is back within 0.5 dB before the supply current is within 1 %, so the wake-up row bounds the gain's recovery too. These figures are from the run on commit 0749cbd, with the coupled coils of the macro.

### Largest input power

The figures of this section are from the run before the macro (coil_lg's ring 200 um out, the coils uncoupled). The run on commit 0749cbd was stopped after its first three levels at each corner, where the peaks agree with the table below within 0.01 V at both corners; the whole run takes about two hours.

`make large-signal` also runs benches/max_input.sp at tt and at ff_cold, where the swing is largest (`signoff sim benches/large_signal.toml max_input --corner tt,ff_cold --samples 0 -j 2`, log in build/large-signal/max_input.txt). One 2.44 GHz tone drives RFIN, first with EN high and then with EN low and IBIAS off. Each level runs 500 ns, by which the bias has moved to its large-signal value, and the peaks are taken over the last 50 ns. The limit is the kit's model cards' 1.6 V for every terminal pair of a low-voltage MOS (VGS_MAX, VGD_MAX and the like). The process specification, section 2.1, states V_GS at most 1.65 V at 125 C. The figure is the input at which M1's peak |V_GS| or |V_GD| reaches 1.6 V, interpolated between the levels that bracket it. Between the window 100 ns earlier and the last 50 ns, the peak moved by at most 0.8 mV at the two levels that bracket each limit, and by at most 4.6 mV at any level.

| Corner | EN high | EN low |
|---|---|---|
| tt | +1.79 dBm | -0.83 dBm |
| ff_cold | +0.90 dBm | -3.15 dBm |

With EN high, M1's gate-source voltage limits first at tt and its gate-drain voltage at ff_cold. With EN low, M1's gate sits at VSS and its drain near VDD, so its gate-drain voltage starts at about 1.2 V and reaches the limit at a lower input. The least of the four, -3.15 dBm, is the maximum input that the datasheet states. The peak voltages of M1 and of the cascode M2 at each level, in volts:

| Corner | EN | Input (dBm) | M1 V_GS | M1 V_GD | M1 V_DS | M2 V_DS | M2 V_DB |
|---|---|---|---|---|---|---|---|
| tt | high | -20 | 0.73 | 0.22 | 0.72 | 0.72 | 1.44 |
| tt | high | -10 | 0.86 | 0.60 | 0.90 | 1.03 | 1.85 |
| tt | high | -5 | 1.04 | 0.90 | 1.06 | 1.14 | 2.14 |
| tt | high | 0 | 1.40 | 1.31 | 1.21 | 1.25 | 2.37 |
| tt | high | 1.25 | 1.53 | 1.45 | 1.28 | 1.28 | 2.42 |
| tt | high | 2.5 | 1.69 | 1.61 | 1.34 | 1.31 | 2.47 |
| tt | high | 5 | 2.10 | 2.07 | 1.46 | 1.38 | 2.55 |
| tt | low | -20 | 0.11 | 1.16 | 1.09 | 0.14 | 1.21 |
| tt | low | -10 | 0.35 | 1.16 | 0.95 | 0.34 | 1.23 |
| tt | low | -5 | 0.59 | 1.29 | 0.90 | 0.47 | 1.22 |
| tt | low | -2.5 | 0.75 | 1.44 | 0.90 | 0.59 | 1.34 |
| tt | low | -1.25 | 0.84 | 1.56 | 1.00 | 0.68 | 1.46 |
| tt | low | 0 | 0.94 | 1.69 | 1.12 | 0.78 | 1.59 |
| ff_cold | high | -20 | 0.71 | 0.28 | 0.86 | 0.77 | 1.63 |
| ff_cold | high | -10 | 0.83 | 0.52 | 1.04 | 1.11 | 2.08 |
| ff_cold | high | -5 | 1.01 | 0.84 | 1.23 | 1.24 | 2.41 |
| ff_cold | high | 0 | 1.38 | 1.45 | 1.46 | 1.36 | 2.71 |
| ff_cold | high | 1.25 | 1.53 | 1.66 | 1.53 | 1.39 | 2.78 |
| ff_cold | high | 2.5 | 1.70 | 1.90 | 1.61 | 1.43 | 2.84 |
| ff_cold | high | 5 | 2.14 | 2.43 | 1.79 | 1.50 | 2.94 |
| ff_cold | low | -20 | 0.12 | 1.28 | 1.20 | 0.15 | 1.33 |
| ff_cold | low | -10 | 0.39 | 1.27 | 1.03 | 0.39 | 1.35 |
| ff_cold | low | -5 | 0.65 | 1.46 | 1.01 | 0.53 | 1.38 |
| ff_cold | low | -3.75 | 0.73 | 1.55 | 1.03 | 0.60 | 1.47 |
| ff_cold | low | -2.5 | 0.81 | 1.66 | 1.13 | 0.69 | 1.59 |
| ff_cold | low | 0 | 0.99 | 1.94 | 1.37 | 0.89 | 1.84 |

Two of M2's terminal pairs pass 1.6 V at lower inputs than M1's limits, so the stated maximum input covers M1's gate and not every device (signoff/pending, max_input_every_device). Interpolated between levels 5 to 10 dB apart, so only roughly:

| M2's pair | tt, EN high | ff_cold, EN high | tt, EN low | ff_cold, EN low |
|---|---|---|---|---|
| V_DB, TANK against VSS | about -16 dBm | below -20 dBm (1.63 V there) | above 0 dBm | about -2.4 dBm |
| V_GB, the core's VDD against VSS | about -3.8 dBm | about -8.3 dBm | about -0.9 dBm | about -3.3 dBm |

V_DB is the drain junction's reverse bias as the tank swings above VDD, which every inductively loaded cascode shows. At ff_cold TANK sits at 1.32 V before any swing. V_GB is the supply itself, VDD against VSS inside the core, as the RF currents swing it through the bond wires. M2's V_GS and V_GD stay below 1.21 V at every level. The process specification gives no limit of its own for these pairs (section 2.1 states V_GS, and the drain-source breakdown is at least 2.0 V). The header of the kit's model file for the low-voltage devices also names a maximum drain-source voltage of 1.5 V, below the cards' 1.6 V. M1's V_DS passes 1.5 V at ff_cold with EN high near +0.7 dBm, above the stated maximum input, and stays below it at tt.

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
