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

These crossings and the leakage corner were run on the core whose decoupling ties VDD to the VSS landing (doc/design_notes.md, "Bond wires from stiff to their bounds"), with the coupled coils of the macro. The off-switch run below was made before the macro and was not run again.

`make crossings` (run of 2026-12-26, about 25 minutes on a machine shared with other runs), with the drawn core extracted by Magic (C only), the coupled coil models and the carried VSS, DEGEN and TANK metal. Every row of the specification is met at every crossing, the modes' rows and the rows with stiff bond wires among them. The stretch row s11_typical, whose -12 dB bound is the typical corner's, is missed at ss_cold, ff_hot_low, ss_fast_passives_hot and ff_slow_passives_hot (-11.3 dB at worst). K is the least from 0.1 to 10 GHz, and S21, S11 and the centres are the sparam bench's with every bond wire at its bound.

| Corner | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) | I_DD (mA) | M1, follower (mA) | M1, M2, M6 margin (V) | VDD - V(IBIAS) (V) | S11 min, S21 peak (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 14.54 | -11.3 | 2.20 | 1.69 | 2.24 | 11.51 | 5.25, 6.06 | 0.223, 0.486, 0.159 | 0.308 | 2.320, 2.385 |
| ff_hot_low | 15.33 | -11.9 | 2.38 | 1.40 | 2.59 | 11.83 | 5.43, 6.20 | 0.347, 0.289, 0.282 | 0.478 | 2.425, 2.425 |
| ss_fast_passives_cold | 15.87 | -12.5 | 2.08 | 1.19 | 1.70 | 11.64 | 5.35, 6.08 | 0.224, 0.495, 0.167 | 0.309 | 2.435, 2.440 |
| ss_fast_passives_hot | 15.76 | -11.9 | 2.21 | 1.27 | 2.59 | 11.86 | 5.43, 6.22 | 0.484, 0.416, 0.418 | 0.606 | 2.445, 2.465 |
| ff_slow_passives_cold | 14.31 | -12.2 | 2.24 | 1.86 | 2.22 | 12.03 | 5.46, 6.37 | 0.535, 0.401, 0.468 | 0.668 | 2.315, 2.360 |
| ff_slow_passives_hot | 12.99 | -11.8 | 2.32 | 1.93 | 3.53 | 11.64 | 5.27, 6.17 | 0.346, 0.274, 0.270 | 0.478 | 2.315, 2.355 |

M1's current stays within 2.6 % of its typical 5.33 mA and the follower's within 3.5 % of its 6.15 mA at every crossing. The least S21 with every wire at its bound is 12.99 dB at ff_slow_passives_hot (fast transistors at 1.08 V and 85 C with slow passives), which is none of the sign-off's corners. With every wire stiff it is 11.41 dB there, and with the supplies stiff 11.77 dB.

In low gain (LOWGAIN high through 1 kohm), from the same runs:

| Corner | Gain step (dB) | S21 (dB) | S11 worst (dB) | K | K, one 1.1 nH VSS wire | NF worst (dB) |
|---|---|---|---|---|---|---|
| ss_cold | 9.73 | 4.80 | -15.2 | 2.17 | 1.84 | 4.96 |
| ff_hot_low | 11.39 | 3.93 | -15.8 | 2.52 | 2.07 | 6.15 |
| ss_fast_passives_cold | 10.45 | 5.43 | -16.2 | 2.39 | 1.99 | 4.25 |
| ss_fast_passives_hot | 11.33 | 4.43 | -15.3 | 2.41 | 2.02 | 6.03 |
| ff_slow_passives_cold | 10.27 | 4.04 | -16.3 | 2.22 | 1.85 | 5.26 |
| ff_slow_passives_hot | 10.05 | 2.94 | -16.0 | 2.29 | 1.91 | 7.23 |

Over the ten mismatch samples of the bias at ss_cold, the supply current stays between 10.85 and 12.43 mA, M6's margin between 0.147 and 0.174 V, M1's current between 4.96 and 5.69 mA and the follower's between 5.69 and 6.54 mA. VDD - V(IBIAS) falls to 0.296 V in one sample, below the 0.3 V of the row ibias_compliance, which the sign-off holds without mismatch (0.308 V at ss_cold); that miss stands in signoff/pending. The extracted netlist holds every finger as its own device, each with its own mismatch draw, so the redrawn core drew other samples than the second cut's, whose ten stayed between 0.303 and 0.313 V.

The second cut's table, before VDD was tied to the landing, is in the project's history. Its least K with one 1.1 nH VSS wire was 1.47 at ss_fast_passives_hot, and its least S21 12.86 dB at ff_slow_passives_hot.

## Bond wires

The port table bounds each bond wire from above only. `make wires` runs the sparam and noise benches with the VDD, VDDO and VSSO wires at 1 pH, 0.5 nH and 1 nH and the VSS wire at 1 pH, 0.25 nH and 0.5 nH, in all 81 combinations, each wire with its bound's resistance, at every corner below (`signoff sim benches/wires.toml sparam` and `noise` with `--at` for each wire, logs in build/wires/). The corners are the four locked corners, every other crossing of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C (named process_supply_temperature) and the four crossings of slow and fast transistors against the other passives. It took about 40 minutes on 8 cores shared with other runs. Every row of the specification is met in every case. Each worst case names the wires at 1 pH ("stiff") and at half their bounds; the others sit at their bounds.

| Corner | S21 least (dB) | S21 most (dB) | S11 worst (dB) | K least | NF worst (dB) |
|---|---|---|---|---|---|
| tt | 12.75 (VDDO, VSS stiff) | 14.93 | -12.4 (all at bounds) | 2.31 | 2.68 (VDD, VSSO stiff; VSS half) |
| ss_hot | 11.43 (VDDO, VSS stiff) | 13.38 | -11.6 (all at bounds) | 2.25 | 3.74 (VDD, VSSO stiff; VSS half) |
| ss_cold | 12.46 (VDDO, VSS stiff) | 14.57 | -11.3 (all at bounds) | 2.20 | 2.31 (VDD, VSSO stiff; VSS half) |
| ff_cold | 13.39 (VDDO, VSS stiff) | 15.70 | -10.5 (VDD, VDDO, VSSO stiff; VSS half) | 2.38 | 1.82 (VDD, VSSO stiff; VSS half) |
| tt_low_cold | 12.76 (VDDO, VSS stiff) | 14.95 | -12.2 (all at bounds) | 2.30 | 2.06 (VDD, VSSO stiff; VSS half) |
| tt_low_hot | 12.16 (VDDO, VSS stiff) | 14.29 | -11.9 (all at bounds) | 2.35 | 3.28 (VDD, VSSO stiff; VSS half) |
| tt_high_cold | 12.96 (VDDO, VSS stiff) | 15.10 | -12.7 (VDD, VDDO, VSSO stiff) | 2.27 | 2.05 (VDD, VSSO stiff; VSS half) |
| tt_high_hot | 12.49 (VDDO, VSS stiff) | 14.61 | -12.4 (VDD, VDDO, VSSO stiff) | 2.32 | 3.24 (VDD, VSSO stiff; VSS half) |
| ss_high_cold | 12.66 (VDDO, VSS stiff) | 14.72 | -12.1 (all at bounds) | 2.16 | 2.30 (VDD, VSSO stiff; VSS half) |
| ss_high_hot | 11.67 (VDDO, VSS stiff) | 13.60 | -12.2 (all at bounds) | 2.21 | 3.72 (VDD, VSSO stiff; VSS half) |
| ff_low_cold | 13.11 (VDDO, VSS stiff) | 15.43 | -10.6 (VDD, VDDO, VSSO stiff; VSS half) | 2.39 | 1.84 (VDD, VSSO stiff; VSS half) |
| ff_low_hot | 13.00 (VDDO, VSS stiff) | 15.37 | -10.1 (VDD, VDDO, VSSO stiff) | 2.38 | 2.86 (VDD, VSSO stiff; VSS half) |
| ff_high_hot | 13.42 (VDDO, VSS stiff) | 15.80 | -10.0 (VDD, VDDO, VSSO stiff) | 2.28 | 2.81 (VDD, VSSO stiff; VSS half) |
| ss_fast_passives_cold | 13.35 (VDDO, VSS stiff) | 15.87 | -10.2 (VDD, VDDO, VSSO stiff; VSS half) | 2.08 | 1.84 (VDD, VSSO stiff; VSS half) |
| ss_fast_passives_hot | 13.33 (VDDO, VSS stiff) | 15.80 | -9.6 (VDD, VDDO, VSSO stiff) | 2.21 | 2.88 (VDD, VSSO stiff; VSS half) |
| ff_slow_passives_cold | 12.47 (VDDO, VSS stiff) | 14.39 | -12.2 (all at bounds) | 2.24 | 2.30 (VDD, VSSO stiff; VSS half) |
| ff_slow_passives_hot | 11.27 (VDDO, VSS stiff) | 13.08 | -11.8 (all at bounds) | 2.31 | 3.71 (VDD, VSSO stiff; VSS half) |

The least gain always comes with the VDDO and VSS wires stiff and the VDD wire at its bound. At ss_hot a stiff VDDO wire removes the follower's regeneration through M5's gate-drain capacitance and costs 1.2 dB, and a stiff VSS wire costs another 0.6 to 0.8 dB (13.32 dB at the bounds, 12.09 dB with VDDO stiff, 12.54 dB with VSS stiff, 11.43 dB with both, on copies of the sign-off's deck and in the sweep). That combination is none of the rows of CI, whose stiff cases hold VDD, VDDO and VSSO together, VSS alone, or every wire. The worst S11 falls where the input loop's ground is at either end of its range: every wire at its bound (slow corners), or the supplies stiff with VSS at half or all of its bound (fast transistors or fast passives, where the match sits higher).

## Leakage corner

The leakage corner (ff, 85 C, 1.32 V) is none of the sign-off's corners. `make crossings` runs the modes bench there once (`signoff sim benches/crossings.toml modes --corner leakage --samples 0`, log in build/crossings/modes.leakage.txt).

| Figure | Goal | Leakage corner |
|---|---|---|
| Supply current with EN low, VDD and VDDO, IBIAS off | at most 5 uA (1 uA at tt) | 0.58 uA |
| Wake-up | at most 1 us | 0.54 us |
| Turn-off | at most 0.2 us | 59 ns |
| Supply current with EN high | | 12.46 mA |
| Supply current change with LOWGAIN high | at most 1 % | 0.04 % |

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
| tt | 0.444 us | 0.634 us | 0.67 us | -25.1 dBm |
| ss_cold | 0.534 us | 0.753 us | 0.81 us | -25.5 dBm |

The gain is back within 0.5 dB before the supply current is within 1 %, so the wake-up row bounds the gain's recovery too. These figures are from the run of 2026-12-26 on the core whose decoupling ties VDD to the landing, with the coupled coils of the macro.

### Largest input power

`make large-signal` also runs benches/max_input.sp at tt and at ff_cold, where the swing is largest (`signoff sim benches/large_signal.toml max_input --corner tt,ff_cold --samples 0 -j 4 --at max_input_enable=1,0`, log in build/large-signal/max_input.txt). One 2.44 GHz tone drives RFIN, with EN high or, in a run of its own, with EN low and IBIAS off. Each level runs 250 ns from a fresh operating point, by which the bias has moved to its large-signal value, and the peaks of every terminal pair of every MOS and MIM capacitor of the core are taken over the last 50 ns. The search brackets the first pair's crossing of its limit in 10 dB steps and narrows the bracket to at most 1 dB, and the figure is interpolated between the two levels. The limits, with their sources, are in the datasheet ("Maximum input"): 1.6 V for the gate oxide, 1.5 V drain-source, 1.5 V on a junction in reverse (the drain-source figure, since the kit's documents give only a breakdown), 0.4 V on a junction forward, and 15 V across a MIM.

Run of 2026-12-26 on the core whose decoupling ties VDD to the landing, extracted core with the coupled coils:

| Corner | EN | Maximum input | Set by | Bracket | Deciding pair's move between the windows |
|---|---|---|---|---|---|
| tt | high | -18.44 dBm | M2 drain to bulk, reverse (TANK against VSS) | -18.84 to -18.27 dBm | 0.006 mV |
| tt | low | -1.87 dBm | M2 drain to bulk, reverse | -1.92 to -1.82 dBm | 0.85 mV |
| ff_cold | high | -23.33 dBm | M2 drain to bulk, reverse | -23.83 to -23.00 dBm | 0.001 mV |
| ff_cold | low | -4.20 dBm | M1 gate to drain, the gate oxide | -4.31 to -3.87 dBm | 1.08 mV |

In high gain the tank swings above VDD and M2's drain junction reaches 1.5 V first; at ff_cold VDD is 1.32 V, so the swing left is smaller. With EN low the core's VDD now stays at the landing's RF potential through the decoupling, so the inverters no longer limit (the second cut's limit, the EN inverter's NMOS, gave -1.27 and -4.09 dBm), and the input's own swing on M2's drain and M1's gate oxide does. The least of the four, -23.33 dBm, is the maximum input that the datasheet states. The first cut's run held M1's gate alone to 1.6 V and gave +1.79 and +0.90 dBm with EN high and -0.83 and -3.15 dBm with EN low at tt and ff_cold. Levels of 250 ns against the former 500 ns moved the figures by 0.0005 dB (EN high) and 0.003 dB (EN low) at tt on the first cut's core, and every pair's peak at each level is in the run folder's max_input.csv. The hot corners were not run: at 85 C the kit's junction model passes 1 mA/cm^2 from 0.29 V (NMOS) and 0.13 V (PMOS), below the 0.4 V forward limit.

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

With VDD tied to the landing, slow transistors with fast passives give the least K with one 1.1 nH wire (1.19 at -40 C, a sign-off corner, and 1.27 at 85 C), and slow and cold the least in low gain (1.84). Fast transistors with slow passives at 85 C and 1.08 V give the lowest gain (12.99 dB at the bounds) and the highest noise (3.53 dB), slow and cold the smallest gain step (9.73 dB) and fast, hot and low the largest (11.39 dB). VDD - V(IBIAS) is least at slow and cold and does not depend on the passives. On the second cut the least K with one wire was 1.47 and the least gain 12.86 dB, and on the first cut 1.31 and 12.19 dB.

At ff_hot_low with LOWGAIN high, ngspice first settled on a non-physical operating point (M1's gate at -1.8e13 V) and reported S21 of -17 dB. The sign-off now starts every operating point from gmin stepping (design notes, "Power-down and low gain").
