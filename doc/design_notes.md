# Design notes

Each failure met while the amplifier was built, with its cause and fix. Figures are from `signoff sim signoff/lna.toml BENCH --corner CORNER` on the schematic, or from a copy of that run's deck with the one change named.

## K below 1 near 1 GHz with a VSS bond wire

The first assembled amplifier, with 15 pF of undamped decoupling in the core and 1 nH on both VDD and VSS, gave K = -0.91 at 1.02 GHz at tt (sparam bench). With VSS ideal the same circuit gave K = 1.87, so the cause is the VSS return. The decoupling and the two bond wires resonate near 1 GHz, the on-chip ground then floats, and the follower's output current moves it in series with M1's input loop. More capacitance (60 pF) only moved the dip to about 0.5 GHz.

The fix has two parts. The decoupling is now 60 pF in series with 118 ohm of rppd, which damps the resonance and keeps VDD and VSS apart in the band, so the output current returns mostly through the VDD wire. The port table bounds VSS at 0.5 nH and 0.1 ohm (two bond wires or the exposed pad). With both, K is 1.62 at tt and 1.39 at ff_cold. A single 1 nH VSS wire still leaves K at 1.04 to 1.34 over the corners, and the project row rollett_k_single_vss_wire holds that case.

## S21 of 11.8 dB at tt

The tank's R_t was first chosen for 56 mS of input-stage transconductance from the source EMF. The input stage gives about 40 mS, and the VSS return takes some gain as well, so the whole amplifier gave 11.8 dB at tt. R_t went from 126 ohm to 200 ohm, which gives 15.0 dB at tt and 12.5 to 16.9 dB over the corners, with S11 at -13.7 dB at tt. The higher gain lowered K, to 1.27 at tt with 30 ohm of damping in the decoupling. The 118 ohm damping of the first note brings it to 1.62.

## Gain lost through M6's gate

With only the 10 kohm bias feed on VB6, the 0.24 pF gate-drain overlap of M6 couples the output onto its own gate, and M6 then sinks part of the signal current. In the buffer's block fixture the follower's gain fell from 0.55 to 0.42 (about 2.4 dB). A 12 pF cap_cmim from VB6 to VSS beside M6 holds its gate at RF.

## Ls0 read for the surrounding square

The equivalent square of 1.21 times an octagon's wire length is the square around the octagon, since an octagon's perimeter is 3.31 times its width across flats. That read Ls0 about 8 % high. The calculator now sums the self terms and the M+ and M- mutual terms over the drawn octagon's own sides. A test holds Ls0 within 5 % of the octagon current-sheet expression for a small and a large coil, and the three coils fall within 3 % of it (calculator's own comparison, printed by `python3 -m pytest -s tests`).

## Match and tank off centre

At tt the schematic's S11 minimum sat at 2.58 GHz and its S21 peak at 2.365 GHz (sparam bench, which now prints s11_min_freq_ghz and s21_peak_freq_ghz), so the band lay on the skirt of the match and S11 was only -11.4 dB at ff_cold. C_ex went from 15.2 um to 17.3 um a side and C_t from 21.3 um to 17.6 um, which puts both within 40 MHz of 2.44 GHz at tt. The higher tank frequency dropped S21 at ss_hot to 11.85 dB, so R_t went from 3.6 um to 4.4 um long (240 ohm typical), which gives 12.5 dB there.

## K with one 1 nH VSS wire once the rails were loaded

With the decoupling's bottom plate moved to VSS, the 100 fF of VDD-VSS wire load added and the match centred, K with one 1 nH VSS wire fell to 0.73 at ff_cold, at 4.47 GHz, where S12 had risen to -18.6 dB. Sweeping the damping resistor from 30 to 470 ohm made it worse, and even an ideal VDD wire gave only 0.93, so the supply was not the cause. The follower's 600 um of M6 drain loads SOURCE with its junction capacitance to VSS, and the output's signal current then returns through the VSS wire, which M1's input loop shares. Halving M5 made it worse (0.93). M6 is now 180 um at 36 uA/um, in 3 um fingers, and K with the 1 nH wire is 1.14 at ff_cold and 1.06 at slow transistors with fast passives (doc/crossings.md).

## Supply current spread from one diode finger

The VB6 diode is one of M6's 3 um fingers, ratio 60, so its mismatch reaches the follower's current in full. Over ten mismatch samples at ss_cold the supply current spreads from 8.81 to 11.09 mA (`make crossings`). The spread stays well inside the 16 mA limit, and M6 keeps 0.19 V of margin at the low end.

## Thin margins to watch

- VDD - V(IBIAS) is 0.32 V at ss_cold against the 0.3 V bound, set by M_b's V_GS at the mirror's current density.
- S11 is -11.4 dB at ff_cold. M2's g_m/g_ds is only about 13 at L = 0.13 um, so the input follows the tank's impedance, and the fast corner's higher gain moves the match.
- M6 carries 5.5 mA at ss_cold and 7.3 mA at ff_cold instead of 6.5 mA, because its V_DS differs from the VB6 diode's. In the buffer's block fixture the follower's OIP3 into 50 ohm was +10.2 dBm at ss_cold (two-tone transient), short of the +12 dBm that the linearity budget gives it. The IIP3 row will judge the whole amplifier once the model exists.
- Over ten mismatch samples the supply current spreads from 11.6 to 13.4 mA, because M_b is only two fingers of M1's 2.3 um.
- The rppd model prints "voltage is greater than specified by vmax" at the operating point of the resistors with their body at VSS and both ends near VDD. Every run converges.
