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

These crossings and the leakage corner were run on the second cut (the reference that sees its copies' V_DS and the rsil tank, doc/design_notes.md), with the coupled coils of the macro. The off-switch run below was made before the macro and was not run again.

`make crossings` (about 20 min on a machine shared with other runs), with the drawn core extracted by Magic (C only), the coupled coil models and the carried VSS, DEGEN and TANK metal. Every row of the specification is met at every crossing, the modes' rows among them. The stretch row s11_typical, whose -12 dB bound is the typical corner's, is missed at ff_hot_low, ss_fast_passives_cold and ss_fast_passives_hot (-11.3 dB at worst). K is the least from 0.1 to 10 GHz, and the S11 minimum and S21 peak are the sparam bench's centres at the board's nominal 0.5 nH VSS.

| Corner | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) | I_DD (mA) | M1, follower (mA) | M1, M2, M6 margin (V) | VDD - V(IBIAS) (V) | S11 min, S21 peak (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 13.99 | -13.6 | 2.57 | 1.82 | 2.43 | 11.60 | 5.34, 6.06 | 0.223, 0.486, 0.159 | 0.308 | 2.375, 2.390 |
| ff_hot_low | 14.56 | -12.0 | 2.70 | 1.74 | 2.79 | 11.90 | 5.50, 6.20 | 0.346, 0.289, 0.282 | 0.478 | 2.480, 2.440 |
| ss_fast_passives_cold | 14.64 | -11.7 | 2.39 | 1.53 | 1.91 | 11.68 | 5.40, 6.08 | 0.223, 0.495, 0.167 | 0.309 | 2.520, 2.470 |
| ss_fast_passives_hot | 15.06 | -11.3 | 2.41 | 1.47 | 2.79 | 11.93 | 5.50, 6.22 | 0.484, 0.417, 0.417 | 0.606 | 2.505, 2.485 |
| ff_slow_passives_cold | 13.72 | -15.8 | 2.56 | 2.15 | 2.44 | 12.12 | 5.56, 6.37 | 0.534, 0.401, 0.468 | 0.668 | 2.380, 2.370 |
| ff_slow_passives_hot | 12.86 | -13.4 | 2.69 | 2.35 | 3.72 | 11.77 | 5.41, 6.17 | 0.345, 0.275, 0.270 | 0.478 | 2.340, 2.350 |

M1's and the follower's currents stay within 3 % of their typical values (5.41 and 6.15 mA) at every crossing. The least S21 is 12.86 dB at ff_slow_passives_hot (fast transistors at 1.08 V and 85 C with slow passives), which is none of the sign-off's corners and lies below the second cut's 13 dB goal.

In low gain (LOWGAIN high through 1 kohm), from the same runs:

| Corner | Gain step (dB) | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) |
|---|---|---|---|---|---|---|
| ss_cold | 9.43 | 4.56 | -21.7 | 2.54 | 2.11 | 5.28 |
| ff_hot_low | 10.95 | 3.61 | -17.4 | 2.70 | 2.06 | 6.51 |
| ss_fast_passives_cold | 9.25 | 5.38 | -15.9 | 2.59 | 1.47 | 4.41 |
| ss_fast_passives_hot | 10.86 | 4.20 | -16.7 | 2.59 | 1.81 | 6.35 |
| ff_slow_passives_cold | 10.12 | 3.59 | -24.0 | 2.52 | 2.33 | 5.71 |
| ff_slow_passives_hot | 10.46 | 2.40 | -20.0 | 2.66 | 2.45 | 7.81 |

Over the ten mismatch samples of the bias at ss_cold, VDD - V(IBIAS) stays between 0.303 and 0.313 V against the 0.3 V bound, the supply current between 11.32 and 12.07 mA, M6's margin between 0.152 and 0.169 V, M1's current between 5.18 and 5.59 mA and the follower's between 5.92 and 6.28 mA. The extracted netlist holds every finger as its own device, each with its own mismatch draw.

The first cut's table, before the second cut, is in the project's history. Its least K with one 1.1 nH VSS wire was 1.31 at ss_fast_passives_cold, and its least S21 12.19 dB at ff_slow_passives_hot, before the macro.

## Leakage corner

The leakage corner (ff, 85 C, 1.32 V) is none of the sign-off's corners. `make crossings` runs the modes bench there once (`signoff sim benches/crossings.toml modes --corner leakage --samples 0`, log in build/crossings/modes.leakage.txt).

| Figure | Goal | Leakage corner |
|---|---|---|
| Supply current with EN low, VDD and VDDO, IBIAS off | at most 5 uA (1 uA at tt) | 0.58 uA |
| Wake-up | at most 1 us | 0.55 us |
| Turn-off | at most 0.2 us | 60 ns |
| Supply current with EN high | | 12.54 mA |
| Supply current change with LOWGAIN high | at most 1 % | 0.06 % |

The off current is averaged 9 to 10 us after EN falls. At this corner it has settled, while at tt (0.026 uA) it is still falling toward the devices' leakage. The first cut drew 0.69 uA here, and its PMOS turn-around and mirror legs are gone.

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

`make large-signal` runs benches/wake_envelope.sp at tt and ss_cold, where the first cut woke slowest (`signoff sim benches/large_signal.toml wake_envelope --corner tt,ss_cold --samples 0 -j 4`, log in build/large-signal/wake_envelope.txt). A -40 dBm tone at 2.44 GHz drives RFIN from the start while EN is low, EN rises at 20 ns through 1 kohm with IBIAS switched on with it, and the output tone's amplitude is taken in 25 ns windows (61 periods) with a step of 40 points a period. The final amplitude is the mean of the windows from 0.9 us after EN rises to the end of the run.

| Corner | Output tone within 0.5 dB of its final amplitude | Wake-up of the supply current in the same run | Wake-up row (modes bench) | Final output power |
|---|---|---|---|---|
| tt | 0.446 us | 0.640 us | 0.67 us | -25.7 dBm |
| ss_cold | 0.538 us | 0.759 us | 0.81 us | -26.1 dBm |

The gain is back within 0.5 dB before the supply current is within 1 %, so the wake-up row bounds the gain's recovery too. These figures are from the run of 2026-12-26 on the second cut, with the coupled coils of the macro.

### Largest input power

`make large-signal` also runs benches/max_input.sp at tt and at ff_cold, where the swing is largest (`signoff sim benches/large_signal.toml max_input --corner tt,ff_cold --samples 0 -j 4 --at max_input_enable=1,0`, log in build/large-signal/max_input.txt). One 2.44 GHz tone drives RFIN, with EN high or, in a run of its own, with EN low and IBIAS off. Each level runs 250 ns from a fresh operating point, by which the bias has moved to its large-signal value, and the peaks of every terminal pair of every MOS and MIM capacitor of the core are taken over the last 50 ns. The search brackets the first pair's crossing of its limit in 10 dB steps and narrows the bracket to at most 1 dB, and the figure is interpolated between the two levels. The limits, with their sources, are in the datasheet ("Maximum input"): 1.6 V for the gate oxide, 1.5 V drain-source, 1.5 V on a junction in reverse (the drain-source figure, since the kit's documents give only a breakdown), 0.4 V on a junction forward, and 15 V across a MIM.

Run of 2026-12-26 on the second cut, extracted core with the coupled coils:

| Corner | EN | Maximum input | Set by | Bracket | Deciding pair's move between the windows |
|---|---|---|---|---|---|
| tt | high | -18.23 dBm | M2 drain to bulk, reverse (TANK against VSS) | -18.60 to -18.01 dBm | 0.05 mV |
| tt | low | -1.27 dBm | the EN inverter's NMOS drain to source (ENB, at the core's VDD, against VSS) | -1.53 to -1.01 dBm | 0.48 mV |
| ff_cold | high | -22.58 dBm | M2 drain to bulk, reverse | -23.03 to -22.22 dBm | 0.01 mV |
| ff_cold | low | -4.09 dBm | the EN inverter's NMOS drain to source | -4.77 to -4.02 dBm | 0.35 mV |

In high gain the tank swings above VDD and M2's drain junction reaches 1.5 V first; at ff_cold VDD is 1.32 V, so the swing left is smaller. With EN low, the core's VDD swings through its bond wire and the inverters' devices on it limit. The least of the four, -22.58 dBm, is the maximum input that the datasheet states. The first cut's run held M1's gate alone to 1.6 V and gave +1.79 and +0.90 dBm with EN high and -0.83 and -3.15 dBm with EN low at tt and ff_cold. Levels of 250 ns against the former 500 ns moved the figures by 0.0005 dB (EN high) and 0.003 dB (EN low) at tt on the first cut's core, and every pair's peak at each level is in the run folder's max_input.csv. The hot corners were not run: at 85 C the kit's junction model passes 1 mA/cm^2 from 0.29 V (NMOS) and 0.13 V (PMOS), below the 0.4 V forward limit.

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

On the second cut, slow transistors with fast passives at 85 C give the least K with one 1.1 nH wire (1.47), and the same crossing at -40 C the least in low gain (1.47). Fast transistors with slow passives at 85 C and 1.08 V give the lowest gain (12.86 dB) and the highest noise (3.72 dB), and slow transistors with fast passives at -40 C the smallest gain step (9.25 dB). VDD - V(IBIAS) is least at slow and cold and does not depend on the passives. At the fast-passive crossings the match moves up to about 2.52 GHz and the gain peak with it, which S11 still meets with 3.3 dB to spare. On the first cut the least K with one wire was 1.31, and the least gain 12.19 dB.

At ff_hot_low with LOWGAIN high, ngspice first settled on a non-physical operating point (M1's gate at -1.8e13 V) and reported S21 of -17 dB. The sign-off now starts every operating point from gmin stepping (design notes, "Power-down and low gain").
