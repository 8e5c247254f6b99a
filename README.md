# mazecoil-lna

A 2.44 GHz low-noise amplifier for the 2.40 to 2.48 GHz receive path of a Wi-Fi and Bluetooth transceiver, on IHP SG13G2 at 1.2 V. An inductively degenerated cascode drives an LC tank, and a source follower drives the 50 ohm output through a series capacitor. Every coil is a frequency-independent spiral equivalent circuit that the project's Python calculator (`mazecoil`) writes from the coil's drawn geometry, so the match and the gain already carry each coil's oxide capacitance, substrate loss and skin effect.

```
                                 VDD                          VDDO
                                  |                            |
                       coil_ld || C_t || R_t                   |
                                  |                            |
                                TANK -------- R_g ------------ M5  follower
                                  |                            |
                                 M2  cascode, gate at VDD      +---||--- OUT = RFOUT -> 50 ohm
                                  |                            |  C_out
 RFIN --+-- coil_lg -- IN --||-- GATE -- M1                    M6  sink, gate at VB6
        = C_pad          C_in     |       |                    |
                        R_b1 -- VB      DEGEN -- coil_ls --- VSS
```

The match resonates C_pad, coil_lg, C_in and M1's gate capacitance (topped up by C_ex from gate to source) at 2.44 GHz, and coil_ls sets the real part. The tank, M2's gate and R_t return to VDD, and the core's decoupling (37 pF behind 2.6 ohm) ties VDD to the VSS landing, where coil_ls's ground end arrives. The cascode's signal current therefore closes on chip, and neither the VDD nor the VSS bond wire sits in the tank's load or in the real part of the match. The VDD wire reaches the landing through the decoupling as a second ground return, so the input loop's ground runs from zero to about 0.36 nH over the port table's range, and C_ex centres the match on half of it. The tank's loaded resistance, R_t with coil_ld and the follower's input, sets the gain. The follower draws its output current from VDDO through a bond wire of its own, and that wire's inductance makes M5's gate-drain capacitance slightly regenerative, so S21 with a stiff VDDO wire is 1.2 to 1.4 dB lower than with 1 nH. R_t is an rsil resistor, whose resistance rises with temperature as M1's transconductance falls, so the gain holds over temperature. The reference current enters at IBIAS into M_b, two of M1's unit fingers (ratio 28), whose drain sits at the source of a small cascode M_c with its gate on VDD. M_b's drain then sits one cascode V_GS below VDD, where M1's and M6's drains sit, so both copies follow IBIAS, and not the supply, at the sign-off corners. M6 takes its gate from the same reference through R_f6.

## Ports

| Port | Use |
|---|---|
| RFIN | RF input from a 50 ohm source, through the pad (100 fF) |
| RFOUT | RF output into 50 ohm, DC-free (100 fF pad) |
| IBIAS | 200 uA reference current pushed in from VDD by the chip's bias generator. Its pin voltage stays at least 0.3 V below VDD. |
| VDD | 1.2 V (1.08 to 1.32 V) for the input stage, the tank, the bias and the decoupling, through 0 to 1 nH and 0 to 0.2 ohm of bond wire |
| VDDO | the same supply for the output follower alone (6.2 mA at tt), through a bond wire of its own, 0 to 1 nH and 0 to 0.2 ohm |
| VSS | ground and substrate, through 0 to 0.5 nH and 0 to 0.1 ohm of bond wire to the board ground (two bond wires or the exposed pad) |
| VSSO | ground of the RFOUT pad's ring segment, a ground pad beside RFOUT with a bond wire of its own, 0 to 1 nH and 0 to 0.2 ohm |
| EN | static CMOS level in the VDD domain: high for on, low for off |
| LOWGAIN | static CMOS level in the VDD domain: high for the low-gain mode |

Every bench that the specification's rows use holds EN high and LOWGAIN low through 1 kohm. The bond wire figures are the wires' alone. The VSS pad, its 100 um lead and the landing in the core are carried in the top level (coils/vss_return.spice, 69 pH and 69 mOhm). Every bench places each wire at its bound (benches/board.spice), with both RF ports referred to the board ground, unless a row sets it shorter. Project rows hold S21, S11, NF and K with VDD, VDDO and VSSO stiff, with VSS stiff and with every wire stiff (1 pH and 0.1 mohm), the other wires at their bounds, and K above 1 with a single 1.1 nH VSS bond wire on top of the carried pad and lead. `make wires` runs every wire at 1 pH, half its bound and its bound in every combination, each with its bound's resistance, at the corners of the stated ranges (doc/crossings.md).

## Results

Every figure in this table comes from `signoff run signoff/lna.toml` of 2026-12-26 on the core whose decoupling ties VDD to the VSS landing (doc/design_notes.md, "Bond wires from stiff to their bounds"). The run simulates the drawn core as Magic extracts it (devices finger by finger and wiring capacitance, no inductance) with the coupled coil models, the pads and the carried VSS, DEGEN and TANK metal around it. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), each with the kit's resistor and capacitor corner and the coil parameters, and ss_fast_passives_cold (ss transistors at 1.08 V and -40 C with the fast resistor, capacitor and coil corner), where the corner crossings left the least stability margin. "Stiff" rows set the named bond wires to 1 pH and 0.1 mohm and leave the others at their bounds.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 14.88 dB | 13.32 dB | 14.54 dB | 15.66 dB | 15.87 dB |
| S21, VDD, VDDO and VSSO stiff | at least 11 dB | 13.48 dB | 11.96 dB | 13.12 dB | 14.30 dB | 14.24 dB |
| S21, VSS stiff | at least 11 dB | 13.94 dB | 12.54 dB | 13.68 dB | 14.61 dB | 14.62 dB |
| S21, every wire stiff | at least 11 dB | 12.88 dB | 11.59 dB | 12.59 dB | 13.43 dB | 13.42 dB |
| NF, worst over the band, 290 K source | at most 4.5 dB | 2.50 dB | 3.56 dB | 2.24 dB | 1.68 dB | 1.70 dB |
| NF, worst of the three stiff cases | at most 4.5 dB | 2.60 dB | 3.69 dB | 2.25 dB | 1.73 dB | 1.75 dB |
| S11, worst over the band | at most -8 dB | -12.4 dB | -11.6 dB | -11.3 dB | -14.1 dB | -12.5 dB |
| S11, worst of the three stiff cases | at most -8 dB | -12.2 dB | -15.1 dB | -14.7 dB | -10.6 dB | -10.3 dB |
| Rollett K, least over 0.1 to 10 GHz | above 1 | 2.31 | 2.25 | 2.20 | 2.38 | 2.08 |
| K, least of the three stiff cases | above 1 | 13.4 | 13.4 | 16.3 | 11.9 | 10.6 |
| K with one 1.1 nH VSS wire | above 1 | 1.65 | 1.91 | 1.69 | 1.41 | 1.19 |
| Supply current with IBIAS | at most 16 mA at tt | 11.68 mA | | | | |
| M1 current | 5.15 to 5.68 mA | 5.33 mA | 5.20 mA | 5.25 mA | 5.57 mA | 5.35 mA |
| Follower current, from VDDO | 5.85 to 6.45 mA | 6.15 mA | 6.04 mA | 6.06 mA | 6.39 mA | 6.08 mA |
| V_DS - V_DSAT of M1 | at least 0.1 V | 0.40 V | 0.26 V | 0.22 V | 0.53 V | 0.22 V |
| V_DS - V_DSAT of M2 | at least 0.1 V | 0.39 V | 0.38 V | 0.49 V | 0.41 V | 0.49 V |
| V_DS - V_DSAT of M6 | at least 0.1 V | 0.33 V | 0.18 V | 0.16 V | 0.48 V | 0.17 V |
| VDD - V(IBIAS) | at least 0.3 V | 0.518 V | 0.355 V | 0.308 V | 0.668 V | 0.309 V |

At tt the S11 minimum lies at 2.375 GHz and the S21 peak at 2.41 GHz with every wire at its bound, and S22 is -4.3 dB. Over ten mismatch samples of the bias at tt, S21 stays between 14.48 and 15.22 dB and the supply current between 11.05 and 12.56 mA. With the wires at their bounds the gain over the corners spans 2.55 dB. S21 at tt moves by 0.89 dB from -40 to 85 C and 1.08 to 1.32 V (`make temperature`, doc/temperature.png). The coils' coupling adds about 0.1 dB of S21 and costs up to 1 dB of S11; the figures with the coils apart, on the first cut, are in doc/design_notes.md ("Drawn coils and the macro"). The crossings of the specification's ranges and the sweep of the bond wires are in doc/crossings.md (`make crossings`, `make wires`).

The datasheet (doc/datasheet.md) gives every figure at every corner with the run that made it, the curves, the pins, the bias, the macro and the maximum input (`make datasheet`).

IIP3 comes from the Python model (`lnamodel`), which the command bench `model` of signoff/lna.toml runs at every corner on the same extracted core. The bench also runs the whole amplifier once in an AC analysis, and the model's S21 is held to it. A second command bench, `model_two_tone`, computes the model again and runs the whole amplifier twice in a two-tone transient (2.44 and 2.46 GHz, -35 and -30 dBm per tone), and the model's IIP3 is held to it. Benches share no results, so a planted fault that the model's own rows catch reruns only the first.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|---|
| IIP3, model, stages cascaded at the source | at least -10 dBm | -5.02 dBm | -4.23 dBm | -5.47 dBm | -5.33 dBm | -6.70 dBm |
| IIP3 of the input stage at the source, model | | +6.19 dBm | +4.16 dBm | +3.36 dBm | +7.61 dBm | +2.43 dBm |
| IIP3 of the follower at the source, model | | -4.68 dBm | -3.55 dBm | -4.86 dBm | -5.10 dBm | -6.14 dBm |
| IIP3, transistor two-tone | | -4.27 dBm | -3.72 dBm | -5.14 dBm | -4.79 dBm | -6.38 dBm |
| Model IIP3 less the transistors' | within 3 dB | -0.76 dB | -0.51 dB | -0.33 dB | -0.53 dB | -0.32 dB |
| Model S21 less the transistors' at 2.44 GHz | within 0.5 dB | 0.031 dB | 0.028 dB | 0.029 dB | 0.032 dB | 0.031 dB |
| NF at worst in the band, model | | 2.52 dB | 3.58 dB | 2.26 dB | 1.69 dB | 1.71 dB |
| SFDR in 20 MHz, model (stretch) | at least 58 dB | 62.3 dB | 62.1 dB | 62.2 dB | 62.6 dB | 61.7 dB |

The follower sets the intercept at every corner. It spreads over 2.5 dB and is lowest at ss_fast_passives_cold, where the gain is highest. The model's noise breakdown at tt puts 30 % of the added noise in coil_lg, 22 % in the follower's gate resistor R_g, 17 % in M1 and 7 % in R_t. R_g stays, since no other stabilisation of the follower tried held K with one 1.1 nH VSS wire (doc/design_notes.md, "The second cut for margin" and "Bond wires from stiff to their bounds"). The planted fault rt_left_off (R_t left out of the tank) raises the gain by several dB, and the iip3 row catches it.

Outside CI, `make two-tone` runs the transistor two-tone of the extracted core with the coil models at tt from -35 to -16 dBm per tone: IIP3 -4.27 dBm and input 1 dB compression -19.49 dBm per tone, against -5.02 dBm and -19.14 dBm from the model at the same corner (run of 2026-12-26). `make sweeps` draws the model's two-tone sweep with these points and its SFDR against bandwidth (doc/sweeps_two_tone.png, doc/sweeps_sfdr.png); the model's SFDR in 20 MHz is at least 61.7 dB, at ss_fast_passives_cold (`signoff run signoff/lna.toml`).

## Modes

EN and LOWGAIN are static CMOS inputs in the VDD domain, and each drives a small inverter in the core.

| EN | LOWGAIN | Mode |
|---|---|---|
| low | either | off: the supply current is leakage |
| high | low | high gain, the mode of the specification's rows |
| high | high | low gain, about 10 dB less gain for strong signals |

EN low pulls VB and VB6 to VSS through NMOS switches, so M1, M6 and the reference leg carry no current. The chip's bias generator is expected to switch IBIAS off with EN. If it leaves IBIAS on, its 200 uA flows to VSS through R_f and the VB switch, and the VB6 switch holds M6 off (row off_current_ibias_left_on). LOWGAIN high closes a PMOS switch (200 um, about 10 ohm at tt) in series with a 29 ohm rppd from TANK to VDD beside R_t, which lowers the tank's loaded resistance. Its ends sit only coil_ld's DC drop apart, so the bias and the match stay put, although the branch takes 0.3 to 0.65 mA of the cascode's current past coil_ld. The modes bench (benches/modes.sp) ramps the supply with EN high, takes EN low at 5 us and high at 15 us and raises LOWGAIN at 25 us, with 100 ps edges through 1 kohm, and switches IBIAS with EN. The off bench (benches/off.sp) holds EN low from power-up with IBIAS left at 200 uA. The rows below are the project's own, in signoff/lna.toml, on the extracted core with the coil models (`signoff run signoff/lna.toml`).

| Figure | Goal | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|---|
| Supply current with EN low, VDD and VDDO | at most 1 uA at tt, 5 uA at every corner | 0.026 uA | 0.030 uA | 0.017 uA | 0.021 uA | 0.014 uA |
| The same with IBIAS left at 200 uA, EN low from power-up (off bench) | at most 5 uA | 0.095 uA | 0.188 uA | 0.045 uA | 0.049 uA | 0.037 uA |
| Wake-up, EN rising until the current is within 1 % and GATE and VB6 within 2 mV | at most 1 us | 0.67 us | 0.82 us | 0.81 us | 0.54 us | 0.56 us |
| Turn-off, EN falling until the current is below 1 % | at most 0.2 us | 54 ns | 69 ns | 52 ns | 41 ns | 36 ns |
| Supply current change with LOWGAIN high | at most 1 % | 0.05 % | 0.11 % | 0.05 % | 0.02 % | 0.02 % |
| Gain step, S21 high less S21 low at 2.44 GHz | 8 to 12 dB | 10.63 dB | 9.69 dB | 9.73 dB | 11.11 dB | 10.45 dB |
| S11 in low gain, worst over the band | at most -8 dB | -17.6 dB | -15.6 dB | -15.2 dB | -17.6 dB | -16.2 dB |
| K in low gain | above 1 | 2.29 | 2.22 | 2.17 | 2.45 | 2.39 |
| K in low gain with one 1.1 nH VSS wire | above 1 | 1.92 | 1.89 | 1.84 | 2.01 | 1.99 |
| NF in low gain, worst over the band | at most 10 dB | 5.74 dB | 6.97 dB | 4.96 dB | 4.60 dB | 4.26 dB |

The off current is averaged 9 to 10 us after EN falls, while it still falls toward the devices' leakage. At the leakage corner (ff, 85 C, 1.32 V), which `make crossings` runs once, it is 0.58 uA (doc/crossings.md). Adding the modes moved the high-gain NF by at most 0.018 dB (doc/design_notes.md, "Power-down and low gain").

In low gain the model runs in a command bench of its own, model_low_gain, with LOWGAIN held high in every block simulation. The low-gain switch is a third stage beside the input stage and the follower, and the bench holds the model to a transistor AC run and a two-tone transient at -30 and -25 dBm per tone in low gain. These rows are the project's own (`signoff run signoff/lna.toml`).

| Figure | Goal | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|---|
| IIP3 in low gain, model | at least 0 dBm at tt, -3 dBm at every corner | +3.77 dBm | +2.39 dBm | +1.81 dBm | +4.15 dBm | +1.23 dBm |
| IIP3 of the input stage, follower and switch in low gain, model | | +6.52, +7.12, +25.0 dBm | +4.24, +7.18, +20.5 dBm | +3.97, +5.98, +22.5 dBm | +7.11, +7.23, +30.5 dBm | +3.31, +5.57, +20.6 dBm |
| IIP3 in low gain, transistor two-tone | | +3.46 dBm | +2.37 dBm | +1.76 dBm | +4.16 dBm | +1.18 dBm |
| Model IIP3 less the transistors' in low gain | within 3 dB | +0.31 dB | +0.02 dB | +0.05 dB | -0.01 dB | +0.05 dB |
| Model S21 less the transistors' in low gain | within 0.5 dB | 0.019 dB | 0.018 dB | 0.019 dB | 0.019 dB | 0.019 dB |
| SFDR in 20 MHz in low gain, model | | 66.0 dB | 64.3 dB | 65.2 dB | 67.0 dB | 65.3 dB |

In low gain the input stage sets the intercept, as the follower's intercept at the source rises by more than the gain step.

Large-signal runs are made outside CI on the extracted core with the coil models, and recorded in doc/crossings.md. After EN rises, the output of a -40 dBm tone is within 0.5 dB of its final amplitude after 0.44 us at tt and 0.53 us at ss_cold, before the supply current settles, so the wake-up row stands for the gain (`make large-signal`, run of 2026-12-26). The largest input that keeps every MOS and MIM of the core within its voltage limits is -18.44 dBm at tt and -23.33 dBm at ff_cold with EN high, set by M2's drain junction as the tank swings above VDD, and -1.87 and -4.20 dBm with EN low, set by M2's drain junction at tt and M1's gate oxide at ff_cold (same run). The limits are the kit's (1.6 V on the gate oxide, 1.5 V drain-source) and, where its documents give none, 1.5 V on a junction in reverse and 0.4 V forward; the datasheet gives each with its source. The hot corners were not run, and that stands open in signoff/pending (max_input_every_device). In high gain at ff_cold on the first cut, the transistor two-tone gave IIP3 -5.20 dBm as drawn and -5.23 dBm with the low-gain switch left out, so the off switch, whose drain follows the tank above VDD, does not shape the intercept (`make switch-two-tone`, not run again since).

## Layout

![The drawn core](doc/lna_core_layout.png)

The active core (lna_core: the four blocks and the decoupling) is 396 um wide and 146 um high, and rises to 221 um right of x = 150 um for the decoupling's upper row, 87,553 um^2 (`signoff run signoff/lna_core.toml`). layout/lna_core.py draws it with the kit's PCells, and `make picture` writes the picture above. A 24 um column at the left edge takes the coils and the VSS pad. coil_lg lands on a 20 um TopMetal2 IN pin, and coil_ls on a 15 um TopMetal2 DEGEN pin beside a 24 by 19 um TopMetal2 VSS landing. The VSS pad's lead and M1's substrate rows join the landing, so the input loop closes there. M2 stands directly above M1, with CASCODE a Metal3 plate under its full width, and the reference M_b and a dummy sit between the two halves of M1, with a dummy at each end. The follower sits beside the input stage, with the reference's cascode M_c above it. R_t, one rsil of 1.15 by 36 um, stands beside TANK's strap above M2. Between the input stage and the follower stand R_b1, R_f and R_f6, the two pull-downs and the EN and LOWGAIN inverters, whose inputs run down to the bottom edge beside IBIAS. The low-gain branch's rppd lies under TANK's Metal5 bus, so TANK gains only the stack on its head, and its 200 um PMOS switch stands above the bus in its own n-well, with a TopMetal2 strap to the VDD strap. TANK, VDD and VDDO leave at the top edge on TopMetal2 (5 um, like coil_ld's lead), OUT at the bottom edge directly under C_out, and IBIAS, EN and LOWGAIN at the bottom on Metal4. A 3.6 um TopMetal2 VSS bus runs from the landing past the follower, whose sources reach it on Metal4, to the decoupling and down the right edge to the bottom band's plates. Three of the decoupling's six plates fill the top band and three a band of their own above it, beside coil_ld, with their bottom plates on the VSS bus and the ring, and R_damp (rsil, 14 by 4 um) above the reference's cascode between a TopMetal2 strap from VDD and the plates' top plates. The VB6 bypass, C_out and the bias capacitors fill the bottom band, and a substrate ring of ties surrounds the core with rows of ties beside every transistor row.

| Check | Result | Run |
|---|---|---|
| KLayout DRC, the kit's deck | 0 errors | `signoff run signoff/lna_core.toml` |
| LVS, Magic and netgen | match | same run |
| LVS, the kit's KLayout deck (run_lvs.py, deep) | match | `make klayout-lvs` |
| LU.b, N+ area to a substrate tie | 11.1 um at worst, bound 20 um | `make rules` |
| Wide-line spacing, Metal2 and Metal3 | 0.37 and 0.28 um at worst, bound 0.24 um | same run |
| DC paths against the current-density limits at ff_cold | worst ratio 0.50 (follower), 0.46 (M1), 0.11 (VSS bus) | same run |
| Drawn metal carried into the top level, typed against drawn | DEGEN 0.56 against 0.561 ohm, TANK 0.58 against 0.576 ohm, bound 10 % | same run |
| Supply current of the core alone | 11.93 mA at tt, 11.81 mA at ss_hot, 12.30 mA at ff_cold, at most 16 mA | `signoff run signoff/lna_core.toml` |

The other wide-line rules find either no line wide enough to apply or no pair within twice their bound. `make rules` also runs `signoff sim signoff/lna.toml supply --corner ff_cold`, whose branch currents (M1 5.57 mA through DEGEN, the follower 6.39 mA from VDDO, 6.59 mA at the core's VSS pin) layout/paths.py holds against the process specification's limits (section 2.15) for every strap and via array of the paths named in layout/paths.toml. It prints each path's narrowest width on each layer, its vias, its density against the limit and its resistance, each element weighted by its share of the path's current. The resistances of the paths m1 degen and m1 tank stand in the top level beside the DEGEN and TANK pins (rdegen and rtank in netlist/lna.spice), and `make rules` fails when a typed value differs from the drawn path by more than 10 %. The VSS bus drops 2.8 mV. Beside the decoupling, Magic extracts 63 fF between VDD and VSS, 50 fF between the follower's source and VSS and 38 fF between OUT and VSS (`signoff run signoff/lna.toml`, extracted netlist), and the 1.1 nH row above holds with them. The straps from the VDD pin to R_damp and from the plates along the VSS bus to the landing add about 0.6 ohm and 0.2 to 0.3 nH to the decoupling's path, which the extraction does not carry; with them the figures improve (doc/design_notes.md). Magic extracts no inductance, so coil_ld's lead holds the core's TANK strap, and the VSS landing, pad lead and pad are carried in coils/vss_return.spice.

## Coils

`python3 -m mazecoil coils coils/coils.toml` writes coils/coil_lg.spice, coil_ls.spice and coil_ld.spice from coils/coils.toml, and coils/coils_coupled.spice, the three coils as placed in the macro with a K card for each pair, which the top level instances. It prints the tables below (tt, 27 C, leads included).

| Coil | Turns | Width / spacing | D_in / D_out | D_ground | Leads | L at 2.44 GHz | R at DC | Peak Q at | Q at 2.44 GHz | Self-resonance |
|---|---|---|---|---|---|---|---|---|---|---|
| coil_lg | 5.5 | 11 / 5 um | 117 / 283 um | 44 um | 242 by 20 um | 7.21 nH | 3.99 ohm | 11.6 at 2.51 GHz | 11.55 | 12.6 GHz |
| coil_ls | 2.5 | 12 / 5 um | 60 / 135 um | 15 um | 45 by 15 um | 0.801 nH | 0.85 ohm | 41 at 17.2 GHz | 11.0 | 59 GHz |
| coil_ld | 5.5 | 5 / 2 um | 52 / 125 um | 15 um | 30 by 5 um | 3.11 nH | 3.76 ohm | 20.1 at 9.6 GHz | 9.3 | 32 GHz |

| Pair | M | k | Centres apart |
|---|---|---|---|
| coil_lg, coil_ls | -38.4 pH | -1.65 % | 273 um |
| coil_lg, coil_ld | -8.0 pH | -0.17 % | 492 um |
| coil_ls, coil_ld | -9.7 pH | -0.63 % | 226 um |

Each pair's mutual inductance is the Neumann sum over the two coils' whole circuits, spiral, underpass and leads, closed across the leads' far ends, with the same side-by-side segment sums that give each coil's Ls0. The spiral alone is an open path, whose coupling to a far coil would fall as one over the distance instead of its cube. tests/test_coupling.py holds the sums to the elliptic closed form of two coaxial loops and to the dipole estimate of two far coplanar coils, and an ngspice run of the coupled subcircuit to the calculator's M. The K cards sit with the coils in one subcircuit because ngspice refuses a K card that names an inductor inside a child instance.

Each coil is an octagonal spiral on TopMetal2. Its series branch is Rs0 + jwLs0 + (Rs1 || jwLs1), with Ls0 summed side by side over the drawn outline (self terms and the M+ and M- mutual terms). A turn closes on its 0-degree flat with a 45-degree jog of one pitch between two vertical runs, since the kit allows TopMetal2 edges at 0, 45 and 90 degrees only, and a whole last turn stops short of the jog that opened it. The oxide capacitance covers D_out^2 - D_in^2, and the substrate branch reaches a depth of D_ground + (D_out - D_in)/2, capped at the 750 um substrate. Element values are expressions of the corner parameters tm2_rsheet and sub_rho, and the metal resistances carry TopMetal2's 3800 ppm/K. The leads to the core are part of each model, and D_ground may not exceed the lead length, because the core's own substrate ties sit at the leads' far end. Magic extracts no inductance from the drawn core, so the TANK strap's partial self-inductance (35.5 pH) stands beside rtank in the top level. A geometry that is missing, unreadable or cannot be drawn is refused with the coil and field named, and nothing is written.

A coil can sit on a patterned ground shield, given as a sub-table such as `[coil_lg.shield]` with its layer (Metal1 or GatPoly), strip width, slot width and ring width. The strips run across the windings in eight sectors and join an octagonal ring 10 um outside the outermost turn. The ring is open opposite a tap that grounds it on the substrate-tie ring, so no closed loop carries image current. With a shield, each end of the coil sees the oxide capacitance to the shield over the strips' share of the area, in series with the shield's resistance (strips, the ring's two arms and the tap), and the substrate branch only under the slots. The calculator then prints the coil bare beside it.

coils/shielded/coils.toml holds coil_lg on a Metal1 shield (6 um strips, 0.6 um slots, 20 um ring), and `python3 -m mazecoil coils coils/shielded/coils.toml` writes coils/shielded/coil_lg.spice.

| coil_lg | L at 2.44 GHz | Peak Q at | Q at 2.44 GHz | Self-resonance | Capacitance to SUB |
|---|---|---|---|---|---|
| bare | 7.21 nH | 11.6 at 2.51 GHz | 11.55 | 12.6 GHz | 223 fF |
| on its shield | 7.19 nH | 16.3 at 2.92 GHz | 15.7 | 5.6 GHz | 245 fF |

The amplifier uses the bare coil_lg. The shield raises Q, but its capacitance at IN lowers the match's real part and returns the input's current to the VSS landing, and once the match is re-centred the bare coil gives the same noise figure (doc/design_notes.md, "Ground shield under coil_lg").

`python3 -m mazecoil straps coils/straps.toml` writes coils/vss_return.spice, the TopMetal2 pieces from the core's VSS landing to the bond wire. Each piece is a resistor with TopMetal2's sheet and temperature coefficient in series with the partial self inductance of a straight bar.

## Drawn coils and the macro

![The macro](doc/lna_macro_layout.png)

layout/coil.py draws each coil with the calculator's own vertices (and coil_lg's shield polygons), into build/gds/coil_lg.gds and, without the shield, build/gds/coil_lg_bare.gds from coils/shielded/coils.toml, and coil_ls.gds and coil_ld.gds from coils/coils.toml (`make coil-layout`). The two leads leave side by side, one spacing apart, at the lead width and length of the coil file, the inner end reaches its lead through a TopMetal1 underpass, and a ptap ring at D_ground, open on the far side, carries the SUB label. An IND marker covers each spiral.

layout/macro.py places the core and coil_lg (bare), coil_ls and coil_ld into lna_macro at the centres and orientations of coils/coils.toml, each lead ending on its core pin, ties each coil's ring to the core's substrate ring with Metal1, and labels the ports RFIN (coil_lg's far lead end), RFOUT, IBIAS, EN, LOWGAIN, VDD, VDDO and VSS (the landing) on the metal of what lands there (`make macro`; `make macro-picture` writes the picture above). The macro is 966.06 by 398.92 um, 0.3854 mm^2, with coil_lg and coil_ld 492 um apart. The pads and their ring segments stay the chip's.

`make coil-check` holds each drawn coil to the calculator, and `make macro-check` the macro to the coil file. `make test` runs both.

| Check | coil_lg | coil_ls | coil_ld | Bound |
|---|---|---|---|---|
| Wire length, drawn TopMetal2 area over the width | 3724.71 against 3724.61 um | 849.99 against 849.97 um | 1647.62 against 1647.74 um | 1 % |
| D_out and D_in, least of the four flat-to-flat widths | 283.00 and 117.00 um | 135.00 and 60.00 um | 125.00 and 52.00 um | 1 % |
| Closed loops on Metal1, GatPoly and Activ | none, shielded and bare | none | none | none |
| Capacitance to SUB, calculator less Magic, spiral alone | -23.5 % shielded, -24.2 % bare | -34.7 % | -53.1 % | 10 points from coil_lg bare |
| The kit's KLayout DRC deck | 0 errors | 0 errors | 0 errors | `signoff run signoff/coil_*.toml` |

The specification's area formula for C_ox misses more of the fringe of coil_ls's two and a half narrow turns and of coil_ld's 5 um winding than of coil_lg's, so those two miss the capacitance check. Both stand in signoff/pending. With Magic's whole capacitance in place of the formula's on every coil, S21 fell by at most 0.13 dB and NF rose by at most 0.08 dB, at ss_hot, on the first cut with the earlier one-and-a-half-turn coil_ls (doc/design_notes.md, "Drawn coils and the macro"); that run was not repeated.

| Macro check | Result | Bound |
|---|---|---|
| Area of the bounding box | 0.3854 mm^2 | 0.4 mm^2 |
| Centre and orientation of each coil, from its tie ring | as in coils/coils.toml, 0.000 % | 1 % |
| Length and width of each lead | as in coils/coils.toml, 0.000 % | 1 % |
| Each lead's far end on the TopMetal2 of its own net and of no other | IN, RFIN, VSS, DEGEN, VDD, TANK | |
| Centres of coil_lg and coil_ld | 492 um apart | at least 320 um |
| LU.b and the wide-line spacing rules | as for the core | |
| The kit's KLayout DRC deck on the whole macro | 0 errors | `signoff run signoff/lna_macro.toml` |

Each coil cell carries the kit's inductor recognition (IND over the coil, IND pins labelled LA and LB where the leads cross its edge, and the text inductor2), so signoff extracts it as the kit's inductor2. The coil's schematic (coils/inductor2/COIL.spice) and its extracted netlist (build/coils/COIL.extracted.spice, written by `make coil-layout`) hold one inductor2 with the drawn w, s, D_in and turns, and the extracted netlist adds, half at each port, the capacitance that Magic finds beyond the calculator's circuit. `python3 -m mazecoil inductor2` writes one inductor2 model for every coil, whose values are picked by the instance's dimensions; other dimensions stop ngspice.

| Coil, Q at 2.44 GHz on the extraction | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| coil_lg, shielded | 12.98 | 8.29 | 24.40 | at least 10, missed at ss_hot |
| coil_ls | 10.97 | 7.19 | 20.79 | at least 6.5 |
| coil_ld | 9.10 | 6.05 | 16.87 | at least 5.5 |

coil_ls's and coil_ld's figures are `signoff run signoff/coil_ls.toml` and coil_ld.toml. signoff refuses coil_lg's extraction, since it counts the 245 fF that the calculator's circuit holds inside inductor2 as no wiring, so coil_lg's figures come from the same deck run with ngspice on the project's extraction. The kit's LVS deck measures an inductor2 as the kit's own symmetric octagon and reads coil_lg as d 229 um and 2 turns (drawn 117 um and 5.5 turns), so no coil's LVS can match. These items stand in signoff/pending, and `make coil-check`, the core's LVS and `make macro-check`'s landings stand beside them. The macro's LVS is refused because its schematic holds the coils' ideal R, L, C and K.

## Model

`lnamodel` is a small-signal and distortion model of the amplifier that sits beside the coil calculator and takes the coils' elements from it. At each corner it first runs block simulations on the extracted core: the operating point from a transient of the whole amplifier, a DC grid and an AC run of a replica of every transistor (its fingers as the extracted netlist holds them, biased at the operating point), .noise of each replica, and an AC run of every kit resistor and capacitor at its bias. From these it builds the circuit of the sparam bench node for node, with the board's wires, the pads, the coils, the VSS return and every extracted wiring capacitance, and solves it by modified nodal analysis.

| Figure | How the model gets it |
|---|---|
| S21, S11 | S-parameters of the network between 50 ohm ports |
| NF | every resistor's thermal noise at the corner's temperature and each replica's drain noise, against a 290 K source |
| IIP3 of each stage | the drain current of each device is a Taylor series to third order in v_gs, v_ds and v_bs; its second-order currents at DC, 20 MHz and the second harmonics flow through the network and mix again with the fundamentals (nonlinear currents, one 50 ns period sampled 1024 times) |
| IIP3 | the input stage (M1, M2) and the follower (M5, M6) cascaded at the source, 1/A^2 = 1/A_input^2 + 1/A_follower^2; in low gain the switch (its PMOS in triode) is a third stage |
| SFDR | 2/3 (IIP3 - (-174 dBm/Hz + NF + 10 log10 B)) with B = 20 MHz |

The model leaves out the devices' nonlinear capacitances, induced gate noise and the correlation between noise sources. A failed block simulation or an unreadable output stops the bench with the block named.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at every corner and over mismatch, holds each figure to the specification's locked limits, and plants the faults listed in the configurations. Only a last line of SIGNOFF PASS is signed off. signoff/lna.toml and signoff/lna_core.toml end SIGNOFF PASS. signoff/coil_lg.toml, coil_ls.toml and coil_ld.toml end SIGNOFF OPEN, so the drawn coils are not signed off. Each coil carries the kit's inductor recognition, and signoff extracts it as the kit's inductor2, whose model (coils/inductor2/inductor2.spice, written by the calculator) is the calculator's circuit picked by the instance's w, s, d and turns. coil_ls and coil_ld pass their DRC, area, extraction and Q rows on the extraction. Their LVS stands in `signoff/pending` with a 'tool:' reason, because the kit's deck measures a spiral as its own symmetric octagon. coil_lg passes its DRC and area rows. Its LVS and its extraction stand open with 'tool:' reasons, and its Q on the extraction misses its row at ss_hot (8.29 against 10), because the leads' and the spiral's fringe capacitance that Magic finds lowers it (see "Drawn coils and the macro"). signoff/lna_macro.toml ends SIGNOFF OPEN as well: its DRC and extraction pass, and its LVS stands in `signoff/pending` with a 'tool:' reason.

| Configuration | What it judges |
|---|---|
| signoff/lna.toml | every locked row and the project's own rows on the extracted core with the coil models, at tt, ss_hot, ss_cold, ff_cold and ss_fast_passives_cold, the model's rows in both gain modes and the modes' rows among them; the planted faults cex_left_off (C_ex left out, caught by s11), rt_left_off (R_t left out, caught by iip3), m6_fingers_left_long (M6 left at its first cut's 3 um fingers, caught by follower_current at every corner) and vb6_pulldown_left_out (the VB6 pull-down left out, caught by off_current_ibias_left_on) |
| signoff/lna_core.toml | the drawn core on its own: the kit's KLayout DRC, Magic and netgen LVS, C-only extraction, its supply current at tt, ss_hot and ff_cold, and the planted layout fault m2_gates_unjoined |
| signoff/coil_lg.toml | the drawn coil_lg on its shield as the kit's inductor2: the kit's KLayout DRC, its area with the leads and the tie ring (at most 230,000 um^2), and its Q at 2.44 GHz on the extraction (benches/coil_q.sp, at least 10) at tt, ss_hot and ff_cold |
| signoff/coil_ls.toml, signoff/coil_ld.toml | the drawn coil_ls and coil_ld as the kit's inductor2: the kit's KLayout DRC, the area with the leads and the tie ring (at most 33,000 and 27,500 um^2), the extraction, and Q at 2.44 GHz on it (benches/coil_q_ls.sp and coil_q_ld.sp, at least 6.5 and 5.5) at tt, ss_hot and ff_cold |
| signoff/lna_macro.toml | the macro lna_macro: the kit's KLayout DRC on the whole macro, LVS against netlist/macro.spice, the C-only extraction, and the extracted macro's supply current with 200 uA into IBIAS at tt, ss_hot and ff_cold (benches/macro_dc.sp, 9 to 16 mA), which reaches M1's source and M2's drain only through the coils' drawn metal |

signoff/lna.toml gives ngspice the option noopiter, so every operating point starts from gmin stepping. ngspice's first plain Newton iteration once settled on a non-physical operating point without a warning (doc/design_notes.md, "Power-down and low gain").

Every run of a bench simulates the core as Magic extracts it (lna_core) with the three coupled coils (coils_coupled) and the VSS return (vss_return) as the calculator's subcircuits. These have no layout, so they stay models, and signoff counts them as schematics. `make` therefore closes each bench with a line such as

```
Not a sign-off. Schematic of coils_coupled, vss_return; runs in build/signoff/lna.sim.sparam/spec
```

and the rows of signoff/lna.toml read "met on the schematic" for the same reason. The line does not mean that the core is simulated from its schematic. signoff/lna.toml judges the extracted core with the coil models, and each run's cells.spice (for example build/signoff/lna/spec/sparam/tt/cells.spice) says which cells were extracted: lna_core comes first under `* lna_core, extracted by Magic`, followed by the generated subcircuits of the coils and the VSS return.

## Set-up

You need the following on the machine:

| Requirement | Used for |
|---|---|
| ngspice, on PATH | the benches and the calculator's tests |
| KLayout (`klayout`), on PATH | drawing the core, the kit's DRC and LVS |
| Magic (`magic`) and netgen (`netgen`), on PATH | extraction and LVS in the sign-off |
| `signoff`, on PATH | the sign-off command |
| Python 3.11 or later (`python3`) | the calculator, which reads coils/coils.toml with tomllib, the model, the rule measure, the datasheet's generator and the tests |
| PDK_ROOT | the folder that holds ihp-sg13g2 |

From a fresh clone, `make` runs the main job and `make test` runs the checks, and both work with an empty HOME. Before anything else, make checks the tools, the Python version and PDK_ROOT, and it stops with a line that names what is missing (for example `setup: not found on PATH: ngspice` or `setup: PDK_ROOT=/nonexistent does not hold ihp-sg13g2`). It then installs the Python packages of requirements.txt with `python3 -m pip install -r requirements.txt` and leaves build/requirements.stamp, so they are installed again only when requirements.txt changes or after `make clean`.

`make test` prints one line as each long stage starts (`test: pytest`, `test: rules`, `test: klayout-lvs`, `test: coil-check`, `test: macro-check` and `test: signoff run` for each configuration). coil-check reads signoff/pending: a miss listed there under coil_check:COIL:ITEM is printed and does not fail, and a listed item that passes fails the run until its row is removed. It ends with the results table of each configuration (for example build/signoff/lna/spec/table.md), which gives the worst value of every row and the corner where it occurs. A missing table fails the run.

On a fresh clone on an 8-core machine, with an empty HOME, shared/ beside it and no earlier `make`, `bash .ci/run` (which first installs make, patch and rsync with apt-get, then runs `make test` and last prints its own time) took 19 min 39 s on commit 7fb5b7a, and its values.csv of signoff/lna.toml matched the run that the figures above come from, row for row. Of that, `signoff run signoff/lna.toml` took its rows 673 s, the model in both gain modes and the twelve rows with stiff bond wires among them, and its four planted faults 149 s, since each fault reruns its row at every corner and the faults run side by side.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the coils, draws the core and runs the sparam, noise and supply benches at tt, then prints a table of results |
| `make layout` | draws the core into build/gds/lna_core.gds (KLayout with the kit's PCells) |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn core and prints the worst case of each, then measures the DC paths at the supply bench's currents at ff_cold and holds rdegen and rtank in netlist/lna.spice to the drawn paths within 10 % |
| `make klayout-lvs` | runs the kit's own KLayout LVS (run_lvs.py, deep mode) on the drawn core |
| `make picture` | writes doc/lna_core_layout.png from the drawn core |
| `make coil-layout` | draws coil_lg from coils/shielded/coils.toml into build/gds/coil_lg.gds (shielded) and build/gds/coil_lg_bare.gds, and coil_ls and coil_ld from coils/coils.toml, and writes coils/shielded/coil_lg.spice |
| `make coil-check` | holds each drawn coil to the calculator: wire length, diameters, closed loops and, with Magic, the capacitance to SUB (coil_lg bare and shielded; coil_ls and coil_ld against coil_lg bare) |
| `make macro` | places the core and the three coils into build/gds/lna_macro.gds |
| `make macro-check` | holds the macro to coils/coils.toml: area, each coil's centre and orientation, each lead's length, width and landing, the coil_lg to coil_ld distance, LU.b and the wide-line spacing rules |
| `make macro-picture` | writes doc/lna_macro_layout.png from the macro |
| `make coupling-record` | runs the sparam and noise benches at every corner with the coils apart, coupled and on Magic's capacitance to SUB, and prints one table (design notes), outside CI |
| `make coil-picture` | writes doc/coil_lg_layout.png from the drawn coil |
| `make crossings` | runs the sparam, noise and supply benches once at each corner crossing and the modes bench at the leakage corner (doc/crossings.md), outside CI |
| `make wires` | runs the sparam and noise benches with every bond wire at 1 pH, half its bound and its bound in every combination, at the sign-off corners and the crossings of benches/wires.toml, and prints each row's worst case (doc/crossings.md), outside CI |
| `make two-tone` | runs the transistor two-tone of the whole amplifier at tt from -35 to -16 dBm per tone and prints its IIP3 and 1 dB compression beside the model's, outside CI |
| `make large-signal` | runs the RF envelope of a -40 dBm tone after EN rises at tt and ss_cold, and the largest input power that keeps every MOS and MIM of the core within its voltage limits, with EN high and low at tt and ff_cold (benches/large_signal.toml, doc/crossings.md), outside CI |
| `make switch-two-tone` | runs the same two-tone sweep at ff_cold in high gain, once as drawn and once with the low-gain switch left out, and prints both intercepts and compression points (doc/crossings.md), outside CI |
| `make sweeps` | writes the model's two-tone sweep at tt in both gain modes and its SFDR against bandwidth at every corner (doc/sweeps_two_tone.png, doc/sweeps_sfdr.png), from the model runs of `signoff run signoff/lna.toml`, the points of `make two-tone` and the low-gain points of the model_low_gain bench |
| `make temperature` | runs the sparam and noise benches at tt from -40 to 85 C at 1.08, 1.2 and 1.32 V on the extracted core and draws S21 and NF at 2.44 GHz against temperature, with the first cut's curves dashed (doc/temperature.png), outside CI |
| `make datasheet` | writes doc/datasheet.md and its plots from the results already in build/ |
| `make test` | runs the tests of the calculator, the coupling, the shield, the model, the two-tone, the datasheet's generator, the layout measures, the coil check and the macro check, then the layout measures, the kit's LVS, the coil check and the macro check, prints `signoff/pending`, then `signoff run` on each configuration in signoff/, and ends with every configuration's results table |

`make gmid` writes the gm/ID table of sg13_lv_nmos (netlist/gmid_sg13_lv_nmos_tt.txt) that the device comments cite. CI (`.ci/run`) installs what it uses and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one block a file: lna_input, lna_bias, lna_tank, lna_buffer, lna_control (the EN and LOWGAIN inverters), the core lna_core, the top lna, and the macro lna_macro (the core and its coils as drawn) |
| layout/ | the core's layout script, the coils' layout script and its check against the calculator, the macro's placement script and its check against the coil file, the picture script, the rule measure, the path measure with its path file, and the kit's GDS layer numbers that all of them share (layers.py) |
| coils/ | coil and strap geometries with the coils' places in the macro, and the generated subcircuits, the coupled coils among them; coils/shielded/ holds coil_lg on its shield, and coils/inductor2/ the kit's inductor2 model of every drawn coil and each coil's schematic |
| mazecoil/ | the coil and strap calculator, the coils' placement and their mutual inductance |
| lnamodel/ | the amplifier's model, its block simulations, and the transistor two-tone |
| benches/ | ngspice decks: sparam, noise, supply, modes, off, the core on its own, the board they share, each coil's Q, the RF envelope after EN rises and the largest input; the configurations of the crossings, the bond-wire sweep, the two-tone runs and the large-signal runs |
| signoff/ | the locked limits, the six configurations and the pending list |
| scripts/ | the gm/ID table, the datasheet's generator, the coupling record, the sweep over temperature, and the reader of run logs that the last two share |
| tests/ | calculator, coupling, shield, model, two-tone, datasheet, rule-measure, path-measure, coil-check and macro-check tests, refusal cases and planted faults |
| doc/ | the datasheet and its plots, design review table, design notes, the crossings, the sweeps and the layout pictures |
