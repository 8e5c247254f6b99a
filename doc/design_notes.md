# Design notes

Each failure met while the amplifier was built, with its cause and fix. Figures are from `signoff sim signoff/lna.toml BENCH --corner CORNER`, or from a copy of that run's deck with the one change named. The notes up to "Supply current spread from one diode finger" are on the schematic, before the core was drawn (`--schematic`). The later notes are on the core as Magic extracts it (C only), with the coil models.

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

The VB6 diode is one of M6's 3 um fingers, ratio 60, so its mismatch reaches the follower's current in full. Over ten mismatch samples at ss_cold the supply current spread from 8.81 to 11.09 mA on the schematic (`make crossings` with `--schematic`). On the extracted core, where each finger has its own mismatch draw, it spreads from 9.53 to 10.60 mA (`make crossings`). The spread stays well inside the 16 mA limit, and M6 keeps 0.19 V of margin at the low end.

## MIM plates larger than the kit allows

The first floorplan held the decoupling as one 200 um plate and the VB6 bypass as one 90 um plate. The kit's DRC deck limits one MIM to 5625 um^2 (rule MIM.g), so the bypass is two plates of 63.6 um and the decoupling three plates of 64 um (18 pF). On the schematic with 118 ohm of damping, 60, 24 and 12 pF gave K 1.058, 1.050 and 1.037 with one 1 nH VSS wire at ss_fast_passives_cold (sparam bench), because the resistor sets the damping. C_b and C_b6 are 62 by 20.9 um, the same area as before, so that they fit one slot of the floorplan.

## Match and tank after extraction

The first extraction moved the match to 2.345 GHz and the gain peak to 2.395 GHz at tt (`signoff sim signoff/lna.toml sparam --corner tt`, extracted core), because the drawn core adds gate and tank capacitance of its own. C_ex went from 20 by 15 um to 18 by 14.5 um, and C_t stayed at 17.6 um. The extracted core now puts the S11 minimum at 2.445 GHz and the S21 peak at 2.43 GHz at tt, with coil_ld's lead holding the TANK strap.

One trial with a smaller C_t put the gain peak at 2.65 GHz and K at 0.56. Its top-plate strap had been drawn at a fixed height, so it missed the smaller plate and left C_t open. The layout script now draws every plate strap from the capacitor's own corner.

## K with one 1 nH VSS wire after extraction

The project row rollett_k_single_vss_wire failed on the first extracted core, and three attempts were needed. Figures are from the sparam bench on the extracted core (`signoff sim signoff/lna.toml sparam --corner ss_fast_passives_cold`, and the same at ff_cold) with one 1 nH VSS wire, and the causes were found by setting one extracted capacitance at a time to zero in a copy of that deck.

| Attempt | Change | K, ss_fast_passives_cold | K, ff_cold |
|---|---|---|---|
| first drawing | VDD on a 5 um TopMetal2 bus along the whole top edge, C_out's bottom plate on SOURCE | 0.878 | 0.925 |
| 1 | VDD on short straps only, C_out's bottom plate on OUT, the decoupling moved next to the follower | 0.979 | 0.991 |
| 2 | damping rppd 3.5 um long instead of 2 um (about 200 ohm instead of 118 ohm) | 1.043 | 1.100 |

The first drawing had 94 fF from VDD to VSS and 76 fF from SOURCE to VSS. Most of the VDD figure was the fringe of the long TopMetal2 bus, and 36 fF of the SOURCE figure was C_out's bottom plate over the substrate. Zeroing the extracted OUT-VSS, SOURCE-VSS and VDD-VSS capacitances gave the largest gains (to 1.05, 1.03 and 1.01), because a current from any of these nets into the chip's VSS flows through the VSS wire that M1's input loop shares. After attempt 1, VDD-VSS was 52 fF and SOURCE-VSS 46 fF.

The damping resistor was then swept in the same copy: 2, 2.5, 3, 3.5, 4 and 5 um gave K 0.979, 1.029, 1.041, 1.043, 1.023 and 0.966 at ss_fast_passives_cold, and 0.991, 1.058, 1.089, 1.101, 1.109 and 1.121 at ff_cold. The decoupling resonates with the bond wires and the core's own rail capacitance near 4 GHz, where K dipped, and about 200 ohm damps it best over both corners. A longer R_g (1.6 um) also gave K 1.02, but cost 1.45 dB of gain, because R_g and M5's gate capacitance already form a pole near 3.6 GHz.

The design review asked for less than about 25 fF of undamped VDD-VSS capacitance. The extracted core has 52 fF (Magic, C only), mostly M2's gate bars, the TopMetal2 straps and the plate straps of C_t and R_t. It is not reduced further, because the 1 nH row now holds at every corner on the extracted core (1.04 at least, `signoff run signoff/lna.toml`).

## The OUT strap

In the first drawing, OUT ran 240 um on TopMetal2 from C_out to the right edge, about 0.25 nH by the usual estimate of 1 nH/mm, which Magic does not extract and no coil can hold. OUT now leaves at the bottom edge under C_out (see the ground and current paths below). Adding 0.25 nH in series at RFOUT in a copy of the extracted core's ss_fast_passives_cold sparam deck with one 1 nH VSS wire moved S21 by -0.04 dB and K from 1.043 to 1.053.

## DRC failures while drawing

The kit's DRC deck found overlapping via arrays where two stacks met on one pad (Via1 and Via2 width and space), Metal1 and TopMetal1 notches where a strap stopped just short of a PCell's own metal, and, before the decoupling was split, MIM plates above the largest area. Each stack now stands alone on its pad, each strap overlaps the metal that it joins, and the plates are split as the MIM note says. `signoff run signoff/lna_core.toml` finds no error.

## LVS failures while drawing

- The VB6 strap on TopMetal1 ran 1 um into the decoupling's MIM and joined VB6 to DAMP. It now stops 2.5 um short.
- Each half of M2 had its own gate bar, and only the second half's was tied to VDD, so the first half's gates floated. A Metal2 strap joins the bars, and leaving it out is the planted layout fault.
- DIODE6's via column touched a PMOS source strap on Metal3, which joined DIODE6 to VDD. The column moved 1.5 um left.
- A TURN via pad overlapped a PMOS source strap on Metal3, which joined TURN to VDD. The source straps moved clear of it.
- When the decoupling moved to the top band, the strap that ties the bottom band's plates to the ring was left out, and three plates' bottom plates floated. It is back.
- The upper substrate row beside the follower missed its Metal1 strap by 0.34 um. Magic passed it, because the tie reaches the substrate, and the kit's KLayout LVS showed it as a tap of its own. The strap now overlaps the row.
- The kit's KLayout LVS takes the ptap1 and ntap1 PCells for resistors from a net to the substrate or well, and it reads devices only under the CDL letters M, C and R. The taps are now drawn from layers, `make klayout-lvs` writes the CDL form of the netlists, and the end dummies of M1's row stand in the schematic, since that deck does not drop them.

## Ground and current paths of the drawn core

The first drawn core passed DRC and LVS, but the C-only extraction took every net as one ideal node, and the drawn metal was not. coil_ls landed on a 1.4 um Metal1 VSS label that reached the rest of VSS only through the substrate ring's Metal1, the follower returned 7.4 mA at ff_cold through 0.8 um of Metal1, M2's second half fed CASCODE through four Via2 cuts, and DEGEN ran on 2.5 um of Metal4 (2.3 mA/um against 2 mA/um).

The core now has a column of its own at the left edge (24 um, so the core is 396 by 146 um). coil_lg lands on a 20 um TopMetal2 IN pin, and coil_ls on a 15 um TopMetal2 DEGEN pin and a 24 by 19 um TopMetal2 VSS landing, which also takes the VSS pad's lead and M1's substrate rows. A 3.6 um TopMetal2 bus runs from the landing past the follower to the decoupling and down the right edge to the bottom band's plates. M6's sources reach it through a 3.5 um Metal4 strap under them, DEGEN runs on 3 um of TopMetal1, and CASCODE is a Metal3 plate under the full width of M2 with Via2 along both halves. OUT leaves at the bottom edge directly under C_out, so the 240 um OUT strap is gone. `make rules` measures the three named paths at the currents of the supply bench at ff_cold (`signoff sim signoff/lna.toml supply --corner ff_cold`: M1 5.74 mA, follower 7.32 mA, core VSS pin 7.74 mA). The worst ratio to the process specification's limits is 0.57 (the Via2 cuts under one SOURCE strap), and the VSS bus drops 3.4 mV.

The landing, the pad's lead (100 by 20 um) and the pad to the bond wire's foot are carried in the top level as coils/vss_return.spice (69 pH and 69 mOhm in all, written by `python3 -m mazecoil straps coils/straps.toml`), so the board's 0.5 nH is the bond wire's alone. The drawn metal from M1's sources to the DEGEN pin (0.56 ohm) and from the TANK pin to M2's drains (0.58 ohm), as `make rules` gives them (paths m1 degen and m1 tank), sit in the top level beside the pins as well. The first drawing of this change had two TopVia2 cuts under the DEGEN pin (0.55 ohm alone) and six under the TANK pin; both now have a wide array. On copies of the final core's sparam deck, S21 is 14.50 dB at tt and 12.00 dB at ss_hot. With vss_return set to zero it is 14.60 and 12.07 dB (S11 -13.1 against -13.8 dB at tt), and with the DEGEN and TANK resistors set to zero 14.81 and 12.28 dB.

## K with one VSS wire and the follower's supply

On the core drawn before this change, K with one VSS wire crossed 1 at 1.015 nH at ss_fast_passives_cold, before the VSS pad and lead were carried. The attempts below ran on copies of that extracted sparam deck at ss_fast_passives_cold with one 1.1 nH VSS wire, where K was 0.739 at 4.47 GHz.

| Attempt | Change | K at 1.1 nH | K at 1.2 nH |
|---|---|---|---|
| 1 | M6 and the VB6 diode on a ground of their own with its own 1.1 nH wire; with the VB6 bypass too; with the decoupling too | 0.19; 0.36; -0.95 | 0.12; 0.05; -1.19 |
| 2 | the RFOUT pad's 100 fF on a ground of its own; with OUT's extracted 55 fF as well; with 200 fF between the two grounds, as a Metal1 shield under C_out would give | 1.04; 1.22; 0.46 | 0.75; 0.94; 0.19 |
| 3 | M5's drain on a supply of its own (VDDO, one 1 nH wire), R_t halved | 1.63 | 1.43 |

The damping resistor was swept again in the same copy (1.5 to 8 um long), which gave K from 0.45 to 0.81, so the decoupling was not the cause. Driving RFOUT in a copy of the deck showed the cause: 1 V at the port moved VDD by 0.20 V at 2.44 GHz and 0.48 V at 4.44 GHz, because the follower's output current returned through the VDD wire that the tank, M2's gate and the decoupling share. A ground of the follower's own (attempt 1) leaves that path in place and adds a second floating node, so K fell. With M5's drain on VDDO the VDD wire carries no output current, and S21 rose from 14.7 to 20.4 dB in the same copy. The VDD wire had been about 6 dB of negative feedback, so the gain leaned on the board's bond wire. R_t was therefore halved (now 130 ohm), and the RFOUT pad returns to VSSO, a ground pad of its own (attempt 2), because that took in-band K near 2.6 GHz from 0.93 to 1.08 at ff_cold. R_g went from 110 to 120 ohm and C_t from 17.6 to 14.5 um, which took it to 1.29. Once the DEGEN and TANK metal was carried, S21 at ss_hot fell to 11.80 dB, so C_t went to 13.5 um (the tank's peak near 2.43 GHz at tt) and R_t to 135 ohm, which gives 12.00 dB there.

K against the VSS wire's inductance, with 0.2 ohm in series, on top of the carried pad and lead after the change (`signoff sim signoff/lna.toml sparam --corner CORNER --samples 0 --at vss_inductance=... --at vss_resistance=0.2`). The first row is the core before the change, without the carried pad and lead.

| Design, corner | 0.5 nH | 1.0 nH | 1.1 nH | 1.2 nH | 1.3 nH | 1.5 nH |
|---|---|---|---|---|---|---|
| before, ss_fast_passives_cold | 1.420 | 1.053 | 0.739 | 0.503 | | |
| after, ss_fast_passives_cold | 2.089 | 1.359 | 1.284 | 1.219 | 1.163 | 1.019 |
| after, ff_cold | 1.723 | 1.167 | 1.111 | 1.063 | 1.022 | 0.904 |

Before the change, K was 0.983 at 1.02 nH and 0.884 at 1.05 nH at ss_fast_passives_cold. ff_cold is now the corner with the least K (0.987 at 1.4 nH), and the project row holds 1.1 nH at every corner (1.111 at least, `signoff run signoff/lna.toml`).

The change costs noise and output match. With R_t at 135 ohm instead of 240 ohm, the tank's noise current is larger for the same gain, and the carried DEGEN metal adds its own. NF is 2.55 dB at tt and 3.75 dB at ss_hot, against 2.03 and 3.19 dB before (`signoff run signoff/lna.toml`). S22 at 2.44 GHz is -4.4 dB at tt (sparam bench), since the follower's output now shows its own impedance to the port. S22 is not a row of the specification.

## DRC and LVS failures while redrawing

- The M2 to Metal4 stack on the VB6 diode's source touched the DIODE6 strap on Metal3 and joined DIODE6 to VSS (LVS). The diode's source now reaches VSS only through the substrate row's Metal1.
- The TopVia1 row that takes SOURCE from Metal5 to C_out's top plate was 1.25 um tall, under the 1.26 um that two enclosures and a cut need (TV1.d). It is 1.3 um.
- The DEGEN bus on TopMetal1 ended 1.58 um from C_ex's top plate (TM1.b, 1.64 um). It ends 0.2 um sooner.

## Building the model

The model's first full run agreed with the transistors at every corner, so no figure of it had to be mended. Its S21 stands 0.025 to 0.034 dB above the AC run of the extracted amplifier, its NF within 0.03 dB of the noise bench, and its IIP3 0.19 to 0.43 dB below the transistor two-tone (`signoff run signoff/lna.toml`). These failures were met while it was built:

- The replica noise run read nothing. ngspice's .noise needs an AC value on its input source, which the offset source lacked, and the one-point sweep leaves a scalar that cannot be indexed. The offset source is now given an AC value for that run, and the density is read as a whole vector.
- The third-order products failed for a device with no second-order term, because the empty sum was a number, not a sampled signal. The closed-form test of a pure cubic found it, and the sum now starts from a zero signal.
- The first closed-form test of S21 expected half the answer. The open gate of a transconductor takes the source's whole EMF, not half of it, so the test was wrong and the model right.

The model's noise breakdown shows where the noise goes at tt (model bench, 2.44 GHz): R_g 23 %, coil_lg 23 %, M1 19 %, R_t 9 %, M5 and M6 7 % each. R_g's 120 ohm sits in series with the follower's gate, after the tank, and its share grows as the tank's gain falls. It was chosen for K (Re Z_in of the follower above 80 ohm to 10 GHz) and is left as it is, since NF holds its row with 0.75 dB to spare at ss_hot.

`make two-tone` runs the transistor two-tone of the extracted core with the coil models at tt from -35 to -16 dBm per tone. It gives IIP3 -4.09 dBm and a 1 dB compression point of -19.05 dBm per tone, against -4.52 dBm and -18.80 dBm from the model at the same corner. Every level ran, and the intercepts from -35 and -30 dBm agree within 0.02 dB. From -20 dBm up the transistors' IM3 products stand 2 to 3 dB above the model's third-order line (doc/sweeps_two_tone.png, `make sweeps`), where higher orders take over as the follower compresses. `make sweeps` first failed because it read column names that the two-tone's table does not have; it now reads the table's own columns and refuses one that is missing. The datasheet's first cut named every figure of the model bench and of the two-tone by the bench's one source, so the transistor figures read "model" and the model's figures in the two-tone "extracted core"; each figure now names its own source, and a comparison names both.

The cascade rule adds the two stages' intercepts in power, as if their IM3 products were in phase. Solving both stages' nonlinear currents together gives -4.57 dBm at tt against -4.52 dBm from the cascade, so the phases are close and the rule costs little.

## Turn-closing step

The first drawing of coil_lg failed the kit's DRC deck with 10 errors, all on rule 3.2 (TopMetal2 edges at 0, 45 or 90 degrees only). The calculator's outline closed each turn with one slanted side from the old turn's vertex at -22.5 degrees to the new turn's vertex at +22.5 degrees, about 74 degrees, and the drawing used the calculator's vertices. Those sides also brought the turns to 2.84 um of each other at the 22.5-degree corners. Each turn now closes on its 0-degree flat with a vertical run, a 45-degree jog of one pitch and a second vertical run. Each jog sits half a pitch below the one before, so neighbouring jogs stay a pitch apart, and the calculator refuses a spacing so wide against the inner flats that no step fits. The drawn coil_lg has no DRC error and keeps every space at 5 um or more (`signoff run signoff/coil_lg.toml`). coil_lg's wire grows from 3803.1 to 3829.8 um, its L at 2.44 GHz from 7.240 to 7.255 nH and its R_dc from 3.706 to 3.731 ohm.

A whole number of turns exposed a second fault. coil_ls (2 turns) ended its last turn on the point where that turn began, so its last side ran over the step that opened the turn, and its summed Ls0 counted that overlap. A whole last turn now stops half a width below the jog's start. coil_ls lost 10 % of its inductance by that (0.403 nH at D_in 52 um), and its D_in went from 52 to 59 um, which restores 0.449 nH. The amplifier is then within 0.01 dB of its earlier S21, S11 and NF at tt (sparam and noise benches). The calculator's Ls0 test against the current-sheet expression now takes the turns as drawn. The 5.0-turn example reads -2.4 % and coil_ls +0.6 % with that.

## Ground shield under coil_lg

coil_lg's shielded form is coils/shielded/coils.toml: the amplifier's coil_lg on a Metal1 shield with 6 um strips, 0.6 um slots and a 20 um ring. The calculator gives it Q 16.5 at 2.44 GHz against 14.6 bare, and its self-resonance falls from 17.1 to 5.3 GHz. The shield adds about 123 fF of nearly lossless capacitance from each end of the coil to the VSS landing, where the bare coil has C_ox in series with about 4 kohm of substrate. With the narrow slots the substrate branch under them is small, and the 20 um ring leaves R_shield at 1.43 ohm (ring 0.53, tap 0.89, strips 0.01). A 10 um ring gives 2.9 ohm and Q 16.1, and a 2 um ring 14.9 ohm and Q 13.5, below the bare coil's 14.6, as the review expected. A GatPoly shield (7 ohm/sq) with a 20 um ring takes Q to 8.2 (calculator at tt).

The amplifier keeps the bare coil_lg. Three attempts to adopt the shield were made on a copy of the project with `[coil_lg.shield]` added to coils/coils.toml, each simulated with `signoff sim signoff/lna.toml sparam` and `noise` at every corner. C_ex (18 um wide) and coil_lg's D_in were changed in the copy's layout script, netlist and coil file. K is the least over 0.1 to 10 GHz with the bench's 0.5 nH VSS wire and with one 1.1 nH wire.

| Case | S11 at tt | NF at tt | NF at ss_hot | K at ff_cold | K, 1.1 nH, ff_cold |
|---|---|---|---|---|---|
| bare, as built (C_ex 14.5 um, D_in 117 um) | -13.8 dB | 2.56 dB | 3.76 dB | 1.73 | 1.12 |
| 1: shield as it is | -8.9 dB | 2.64 dB | 3.88 dB | 0.72 | 0.71 |
| 2: match re-centred, C_ex 12 um, D_in 110 um | -10.5 dB | 2.32 dB | 3.40 dB | 0.92 | 0.91 |
| 3: as 2, with coil_ls at D_in 79 um (0.59 nH) | -11.9 dB | 2.41 dB | 3.50 dB | 1.39 | 1.07 |
| bare, re-centred the same way (C_ex 12 um, D_in 121 um) | -13.2 dB | 2.39 dB | 3.50 dB | 1.69 | 1.09 |

The shield's capacitance at IN sits in parallel with the gate branch and lowers the match's real part from 34 to 28 ohm at tt, and it moves the match down to 2.28 GHz. The same capacitance returns the input's current to the VSS landing that M1's loop shares, so K at ff_cold fell below 1 in attempts 1 and 2. Attempt 3 holds every locked row, but the stretch row s11_typical (-12 dB at tt) is missed. More to the point, most of the NF that attempt 2 gains comes from the smaller C_ex, not from the shield. The bare coil re-centred in the same way gives the same NF (2.39 against 2.41 dB at tt, 3.50 dB at ss_hot in both) with its match and stability intact. So the noise figure does not fall with the shield, and the plan's condition for adopting it is not met. The model bench on attempt 3 at tt (`signoff sim signoff/lna.toml model --corner tt` in the copy) gives S21 within 0.029 dB of the transistors and IIP3 -4.52 dBm, so the model takes the shielded coil as it is.

Two findings remain for the macro. With the tie ring at 40 um, the bare coil_lg's Q falls to 11.5 and the amplifier's NF rises to 2.78 dB at tt, against 2.34 dB for the shielded coil re-centred as in attempt 2 (same copy). A compact coil_lg therefore needs the shield together with a match designed for its capacitance. Also, the smaller C_ex with a larger coil_lg lowers NF by 0.16 dB at tt and 0.26 dB at ss_hot on the bare coil, at 0.5 dB more gain. That change is not taken here, because it leaves less IIP3 margin at ss_fast_passives_cold and takes S11 to -9.5 dB there.

## Drawing and checking coil_lg

layout/coil.py draws coil_lg from the calculator's vertices and shield polygons, and layout/coil_check.py holds the drawing to the calculator (`make coil-check`). These failures were met on the way:

- A TopMetal2 path through the outline put every 45-degree edge width/sqrt(2) off the centre line, which can never fall on the 5 nm grid, so the deck reported 88 off-grid vertices. The spiral is now the path's outline as one polygon, with each edge snapped to the grid. Its area over the width still gives the calculator's wire length within 0.01 %.
- In the shield's 0-degree sector the middle strip was wider than the ring's 5 um gap, so it joined both ends of the ring and closed it. Strips that overlap the gap are left out, which leaves a 9 um unshielded lane on +x.
- The shield octagon first took its apothem from D_out/2, but the outer half turn reaches 8.5 um farther on four flats, where the strips then overhung the winding by only 1.5 um. The apothem now comes from the outermost turn.
- The first capacitance comparison extracted the winding with its two 200 um leads and the underpass, which the calculator's C_ox leaves out, and read 37 % below Magic for both forms. That hid part of a shield-model error in the leads' share. The check now extracts the spiral alone and reads -22.4 % bare and -21.9 % shielded, 0.5 points apart (bound 10 points).

## Power-down and low gain

EN and LOWGAIN were added as the plan's section on the modes gives them: NMOS pull-downs on VB and VB6 driven from an inverter on EN, and a PMOS switch with an rppd from TANK to VDD for the low gain. Figures are from `signoff sim signoff/lna.toml modes` (and sparam) on the schematic while sizing, and from `signoff run signoff/lna.toml` on the extracted core once the core was drawn.

With R_f6 at 4 kohm alone, the modes bench gave a wake-up of 1.04 us at tt on the schematic, and GATE, not VB6, was the last node to settle (0.99 us). The plan's estimate charged GATE through R_b1 from a held VB. In the circuit VB is not held, because R_f (10.4 kohm) sits in series with R_b1 on the way from the reference diode, so about 23 kohm charges C_in, C_ex and M1's gate (about 6.7 pF) and the time constant is nearer 170 ns than 85 ns. R_f went to 2.7 kohm (l 5 um). Its corner with C_b moves from 8 MHz to 30 MHz, where C_b still holds VB at RF. R_f6 is 4.1 kohm (l 7.7 um). The wake-up is then 0.54 to 0.82 us on the extracted core, and the NF at every corner moved by less than 0.001 dB on the schematic for the two resistor changes together.

The plan's planted fault, R_f6 left at 10.4 kohm, is not caught at every corner once R_f is 2.7 kohm. The wake-up is then 1.01 us at tt, 1.24 us at ss_hot and 1.23 us at ss_cold, but 0.82 us at ff_cold and 0.85 us at ss_fast_passives_cold (schematic). The planted fault is instead the VB6 pull-down left out (tests/faults/vb6_pulldown_left_out.patch), a slip that relies on the mirror shutting down to empty VB6. Through its diode alone the 26 pF on VB6 holds M6 on, and the turn-off takes 0.51 to 0.89 us at every corner against 0.2 us, with 3.4 to 7.9 uA left after 10 us (fault run of `signoff run signoff/lna.toml`).

The low-gain switch sits on the tank when it is off. On the first drawing (C_t 11.5 um, the branch's rppd 16 by 0.9 um) the extracted S21 peak fell from 2.42 to 2.385 GHz at tt, and the gain step was 8.44 dB at ss_hot and 10.8 dB at ff_cold, close to the lower bound. C_t went to 9.5 um a side (0.14 pF), which puts the peak back at 2.415 GHz, and the rppd to 0.75 um long (17 ohm), which centres the step at 8.79 to 11.22 dB.

The DC operating point of the sparam bench at ff, 85 C and 1.08 V (the crossing ff_hot_low) with LOWGAIN high came out with M1's gate at -1.8e13 V and VB at -12 V, and ngspice reported no failure. S21 read -17 dB and S11 -2.7 dB, and `make crossings` stopped there. ngspice's first plain Newton iteration had settled on the wrong solution. Gmin stepping finds the right one (GATE 0.597 V), so signoff/lna.toml now gives ngspice `noopiter`, which starts the operating point from gmin stepping. At the five corners of the sign-off every row gave the same figure with and without it, the modes bench's times within 0.03 % (`signoff run signoff/lna.toml` before and after).

Figures of the high-gain rows before and after the modes, both from `signoff run signoff/lna.toml` on the extracted core:

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|
| S21 before, after (dB) | 14.50, 14.39 | 11.99, 11.91 | 14.28, 14.18 | 16.61, 16.49 | 15.65, 15.60 |
| NF before, after (dB) | 2.557, 2.574 | 3.759, 3.777 | 2.233, 2.248 | 1.643, 1.656 | 1.687, 1.694 |
| S11 before, after (dB) | -13.8, -13.9 | -13.2, -13.3 | -12.7, -12.8 | -11.6, -11.6 | -10.7, -10.6 |
| K before, after | 2.38, 2.42 | 2.40, 2.43 | 2.31, 2.34 | 1.73, 1.81 | 2.10, 2.16 |
| K with one 1.1 nH VSS wire before, after | 1.69, 1.71 | 2.24, 2.26 | 1.73, 1.72 | 1.12, 1.17 | 1.29, 1.32 |
| IIP3, model, before, after (dBm) | -4.51, -4.40 | -3.69, -3.64 | -6.84, -6.75 | -5.56, -5.43 | -8.31, -8.25 |

The NF rises by at most 0.018 dB, at ss_hot, against the 0.1 dB allowed. The off switch's drain and its 60 fF of wiring load the tank a little, so S21 falls by 0.06 to 0.12 dB and IIP3, which the follower sets, rises with it. The supply current at tt is 11.888 mA in both.

## The model in low gain

The model takes the low gain from block simulations of its own with LOWGAIN held high, in the command bench model_low_gain, which also runs the transistors in low gain (an AC run and a two-tone transient). The low-gain switch is a third stage beside the input stage and the follower, with its replica built finger by finger from the extracted netlist. Figures are from `signoff sim signoff/lna.toml model_low_gain` at each corner, on the extracted core with the coil models, and the same to four digits in `signoff run signoff/lna.toml`.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|
| IIP3, model (dBm) | 3.51 | 2.06 | 0.86 | 4.16 | 0.16 |
| input stage, follower, switch (dBm) | 6.06, 7.56, 16.5 | 3.86, 7.42, 15.2 | 3.28, 5.11, 13.9 | 6.91, 7.89, 17.6 | 2.79, 4.17, 12.6 |
| IIP3, transistors (dBm) | 3.50 | 2.23 | 0.93 | 4.14 | 0.32 |
| S21, model and transistors (dB) | 4.38, 4.36 | 3.13, 3.12 | 4.52, 4.50 | 5.29, 5.27 | 5.41, 5.40 |

The input stage's intercept rises in low gain by 0.15 dB at tt and by 2.0 dB at ss_fast_passives_cold (+6.06 against +5.91 dBm, +2.79 against +0.82 dBm), because M2's drain swings less on the loaded tank. The follower rises by more than the gain step for the same reason.

The plan said that neither end of the low-gain branch carries DC. The model's operating point has the switch carrying 0.40 to 0.84 mA. The branch lies across coil_ld, whose series resistance drops about 15 mV at the cascode's 5.2 mA, so the branch takes its share of that current. The bias does not move (the supply current changes by under 0.1 %), and the current is far inside the rppd's 19 mA and the switch's 40 fingers. The netlist, the README and the datasheet now state it. `make rules` measures the DC paths at the currents of the supply bench, which runs in high gain, so the branch's wiring is not among the measured paths.

The device table printed a gamma of 253 for the switch in low gain, its triode channel's noise divided by its small g_m. The table now leaves gamma out wherever g_m is below g_ds.

At -35 dBm per tone the low-gain IM3 products would sit near -100 dBm, so the low-gain two-tone takes its intercept from -30 and -25 dBm, whose intercepts agree within 0.14 dB at every corner.

## Fault builds side by side

One `signoff run signoff/lna.toml` failed its planted fault vb6_pulldown_left_out because the fault's `make layout` stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds its faults side by side, and the kit's PCell library writes each preprocessed PCell module under a fixed name in the temporary folder and removes it once loaded, so one KLayout removed the file that another was loading. Every KLayout run with the kit's PCells now gets a temporary folder of its own (TMPDIR, KIT_KLAYOUT_RUN in the Makefile). The core drawn this way is identical to the one before (KLayout's LayoutDiff).

## Drawn coils and the macro

layout/coil.py draws coil_ls and coil_ld from coils/coils.toml as it draws coil_lg, and layout/macro.py places the core and the three coils in lna_macro (`make macro`). coils/coils.toml gives each coil its centre, its orientation and the nets at its two ends; the calculator refuses footprints that overlap, naming both coils, and centres off the 5 nm grid.

Failures and changes on the way:

- coil_lg's tie ring came in from 200 um to keep the macro within 0.4 mm^2, which took three attempts. (1) A 10 um winding with D_in 119 um and the ring 50 um out kept the bare coil's peak Q above the band, but the shielded coil's Q at ss_hot fell to 9.68, below the coil's own row (coil_lg_q, at least 10). (2) The original 12 um winding with D_in 117 um: with the ring 40 um out, the shield's ring came within 1.5 um of the tie ring's gap, which the drawing refuses (5 um); at 44 um the shielded Q held (10.33 at ss_hot), but the bare coil's peak Q fell to 2.35 GHz, below the plan's "at or above 2.44 GHz" (tests/test_coils.py, test_coil_targets). (3) An 11 um winding with D_in 117 um and the ring 44 um out: 7.21 nH, Q 11.55 at 2.44 GHz bare with its peak at 2.51 GHz, and 15.7, 10.05 and 29.5 at tt, ss_hot and ff_cold with the shield (`signoff sim signoff/coil_lg.toml coil_q --schematic`). The shielded figure at ss_hot is 0.5 % above its bound.
- coil_ls went from two turns (D_in 59 um) to one and a half (D_in 84 um, 0.445 nH at 2.44 GHz as before). With a whole number of turns the leads leave at the middle of the coil's side; a half turn puts them at the bottom of the side, which leaves room for coil_lg's leads below the coil and for the core's pins in line with them.
- The first macro placed the core at y = 85.073 um, off the kit's 5 nm grid, and the deck reported about 170,000 off-grid shapes (rule 3.1). Every coil centre is now refused off the grid, and so is the core's origin in layout/macro.py.
- Moving coil_lg's ring out from 40 to 44 um widened its footprint by 8 um, and the calculator refused the coil file: coil_lg's footprint overlapped coil_ls's. coil_ls, coil_ld and the core moved right by 4 um more than coil_lg's centre, and coil_lg's leads grew from 238 to 242 um to reach the core.
- The first mutual-inductance sum looped over every pair of segments in Python and took about 5 minutes for the coupling tests. The same Neumann sum now stacks the segment pairs that share a number of pieces into one array operation (spiral.filament_mutual takes stacks), and the tests take 15 s with the same figures to four digits.
- The datasheet's generator refused layout/lna_core.py once the VSS landing's label took its edges from a tuple ("label at line 188 is not plain numbers and names"). The landing is written with plain numbers again; the drawn core is identical (KLayout's LayoutDiff).
- The core's VSS landing moved above DEGEN, so that the VSS pad's lead comes down between coil_ls and the core while coil_lg's leads reach IN below DEGEN, and the VDD pin widened to the left so that coil_ld's VDD lead lands one coil spacing beside TANK. The TANK strap from the core's edge to its bus has 35.5 pH of partial self-inductance (mazecoil.strap.inductance), now in series with rtank in netlist/lna.spice. `make rules` measures the carried resistances within 1 % (rtank 0.576 against 0.58 ohm, rdegen 0.561 against 0.56 ohm).

Coupling. The mutual inductance of a pair is the Neumann sum over each coil's whole circuit: spiral, underpass and the two leads, closed across the leads' far ends. The spiral alone is an open path, whose coupling to a far coil falls as one over the distance; doubling the distance divided it by 1.95 instead of 8 (tests/test_coupling.py). With the whole circuit, k is -1.56 % for coil_lg and coil_ls (their centres 273 um apart, with coil_lg's 242 um leads passing under coil_ls), -0.17 % for coil_lg and coil_ld (492 um) and -0.66 % for coil_ls and coil_ld (226 um). The calculator writes the three coils with a K card for each pair as coils/coils_coupled.spice, which netlist/lna.spice instances.

The specification's area formula for C_ox (D_out^2 - D_in^2) reads 24.2 % below Magic's whole capacitance to SUB for the bare coil_lg, 38.9 % for coil_ls and 53.1 % for coil_ld (`make coil-check`). coil_ls's one and a half turns and coil_ld's 5 um winding have more fringe outside their annulus, so both miss the check against the bare coil_lg's difference (14.7 and 28.9 points against 10), and both stand in signoff/pending. Their effect on the amplifier was measured by giving every coil Magic's whole capacitance in place of the formula's (magic_c below): at most 0.13 dB less S21 and 0.08 dB more NF, at ss_hot.

The one-and-a-half-turn coil_ls's Ls0 was 9.5 % above the current-sheet expression (bound 5 %). At the same D_in the difference is 9.5 % at 1.5 turns, 3.4 % at 2.5 turns and within 1 % at 1, 2 and 3 turns, so it comes from the half turn, which the expression spreads evenly round the coil. The test stood in as a listed miss until coil_ls went to two and a half turns (+3.8 %, below).

S21, S11, K and NF at every corner with the coils apart (the coupled subcircuit without its K cards), coupled (as built) and coupled on Magic's capacitance to SUB (`make coupling-record`, run of 2026-12-26 on the extracted core, `signoff sim` of the sparam and noise benches without mismatch samples). K is the least over 0.1 to 10 GHz with the bench's 0.5 nH VSS wire, and with one 1.1 nH wire.

| Corner | Coils | S21 dB | S11 dB | K | K 1.1 nH | NF dB | step dB | S11 low dB | K low | K low 1.1 nH |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | apart | 14.28 | -13.95 | 2.49 | 1.72 | 2.76 | 10.08 | -23.93 | 2.48 | 2.18 |
| tt | coupled | 14.39 | -13.15 | 2.48 | 1.65 | 2.73 | 10.07 | -22.07 | 2.47 | 2.10 |
| tt | magic_c | 14.31 | -13.26 | 2.52 | 1.67 | 2.79 | 10.03 | -22.51 | 2.51 | 2.16 |
| ff_cold | apart | 16.39 | -12.07 | 1.84 | 1.17 | 1.78 | 11.24 | -16.72 | 2.49 | 1.52 |
| ff_cold | coupled | 16.52 | -11.02 | 1.72 | 1.12 | 1.77 | 11.22 | -16.16 | 2.47 | 1.47 |
| ff_cold | magic_c | 16.45 | -11.15 | 1.74 | 1.12 | 1.80 | 11.19 | -16.35 | 2.51 | 1.49 |
| ss_cold | apart | 14.04 | -12.70 | 2.45 | 1.74 | 2.43 | 9.72 | -19.78 | 2.44 | 2.28 |
| ss_cold | coupled | 14.16 | -12.23 | 2.45 | 1.67 | 2.41 | 9.71 | -19.33 | 2.43 | 2.27 |
| ss_cold | magic_c | 14.03 | -12.33 | 2.50 | 1.70 | 2.48 | 9.66 | -19.40 | 2.48 | 2.31 |
| ss_fast_passives_cold | apart | 15.49 | -11.04 | 2.19 | 1.32 | 1.83 | 10.22 | -16.79 | 2.51 | 1.75 |
| ss_fast_passives_cold | coupled | 15.60 | -10.14 | 2.05 | 1.26 | 1.81 | 10.20 | -15.92 | 2.49 | 1.68 |
| ss_fast_passives_cold | magic_c | 15.53 | -10.26 | 2.08 | 1.27 | 1.85 | 10.17 | -16.12 | 2.53 | 1.71 |
| ss_hot | apart | 11.77 | -13.16 | 2.54 | 2.35 | 4.02 | 8.86 | -18.56 | 2.52 | 2.35 |
| ss_hot | coupled | 11.87 | -12.90 | 2.53 | 2.31 | 3.99 | 8.86 | -18.35 | 2.52 | 2.34 |
| ss_hot | magic_c | 11.75 | -12.98 | 2.58 | 2.34 | 4.07 | 8.80 | -18.41 | 2.57 | 2.38 |

The coupling adds about 0.1 dB of S21, costs up to 1 dB of S11 (at ss_fast_passives_cold and ff_cold) and takes K with one 1.1 nH wire from 1.17 to 1.12 at ff_cold. The coil_lg-coil_ls pair sets most of it: coil_ls carries M1's source current, and M = -27 pH against its 417 pH of Ls0 acts as a change of the degeneration seen from the input. Against the figures before this work (the mode rows' table above), NF at ss_hot rose from 3.78 to 3.99 dB, mostly from coil_lg's Q at the 44 um ring (11.55 against 14.6 with the ring at 200 um).

The macro is 966.06 by 398.92 um, 0.3854 mm^2, with coil_lg and coil_ld 492 um apart (`make macro`, `make macro-check`). It is clean in the kit's KLayout DRC deck (`signoff run signoff/lna_macro.toml`). signoff's LVS refuses the macro: its schematic holds the coils' ideal R, L, C and K, and the project's own extracted netlist under the `extracted` key is refused too, because an ideal inductor is no kit device. That item stands in signoff/pending with a 'tool:' reason; the core's LVS and macro-check's landings (each coil's two leads end on the TopMetal2 of their own nets) stand in.

## The second cut for margin

The first cut met every row, but its gain ran from 11.9 dB at ss_hot to 16.5 dB at ff_cold, its bias currents followed the supply, and the follower's intercept fell with its current at the slow 1.08 V corners. The second cut changes the bias, the tank's load and the gain step's resistor, and keeps the topology, the pins and the typical current.

Bias. Every copy of IBIAS now mirrors one reference whose drain sits where its copies' drains sit. The reference M_b (two of M1's fingers) takes its gate from IBIAS and its drain from REFDRAIN, the source of a small cascode M_c (five of M2's 5 um fingers, gate on VDD). REFDRAIN then sits one cascode V_GS below VDD, as M1's drain (CASCODE) does, so M_b's V_DS moves with VDD as M1's does. The follower's sink M6 now takes its gate from the same reference through R_f6 (62 fingers of 2.3 um at M_b's current density), and the PMOS turn-around, its mirror and the VB6 diode are gone, which saves 0.2 mA. M6's drain sits about 60 mV below CASCODE, so it shares the tracking. A single-device sweep showed why a longer channel alone would not do: from 0.40 to 0.70 V of V_DS the copy's current moves by 16 % at 0.13 um and still by 13 % at 0.5 um at the same overdrive (tt, 27 C), because at these current densities the drain conductance comes from DIBL as much as from the length.

M_c's V_DS is only about 40 mV at tt, and at ff_cold M1's V_DS (0.76 V) is above M_b's gate (0.65 V), so M_c sits in triode there and REFDRAIN stops near V(IBIAS). The copies then run 4 % high at ff_cold against tt, inside the band. On the schematic a narrower M_c (12 um) narrowed the spread to +2.9 % but raised the typical supply current to 11.97 mA, and a wider one (48 um) lowered every current by 1.3 %. M_c at M2's current density (24 um on the schematic, drawn as five 5 um fingers) was kept.

Operating-point currents (supply bench on the extracted core, `signoff run signoff/lna.toml`; the first cut's from `signoff sim signoff/lna.toml supply` on commit cb0badf). M5 and M6 carry the same current, the follower's, since SOURCE has no other DC path.

| Corner | M1 first cut (mA) | M1 second cut (mA) | Follower first cut (mA) | Follower second cut (mA) | Supply first cut (mA) | Supply second cut (mA) |
|---|---|---|---|---|---|---|
| tt | 5.23 | 5.41 | 6.26 | 6.15 | 11.90 | 11.77 |
| ss_hot | 4.85 (-7.3 %) | 5.32 (-1.7 %) | 5.21 (-16.8 %) | 6.04 (-1.8 %) | 10.45 | 11.57 |
| ss_cold | 4.72 (-9.7 %) | 5.34 (-1.4 %) | 4.79 (-23.4 %) | 6.06 (-1.5 %) | 9.90 | 11.60 |
| ff_cold | 5.58 (+6.6 %) | 5.62 (+3.9 %) | 7.31 (+16.9 %) | 6.39 (+3.8 %) | 13.32 | 12.21 |
| ss_fast_passives_cold | 4.77 (-8.7 %) | 5.40 (-0.3 %) | 4.81 (-23.1 %) | 6.08 (-1.1 %) | 9.97 | 11.68 |

The rows follower_current (5.85 to 6.45 mA) and m1_current (5.15 to 5.68 mA) hold these bands at every corner. The planted fault m6_fingers_left_long (M6 keeps its 3 um fingers after its gate moved onto the reference, in the netlist and the drawn core) takes the follower to about a quarter above its band at every corner, and follower_current catches it.

M_b's V_GS at REFDRAIN's lower V_DS is about 15 mV higher than as a diode, so VDD - V(IBIAS) fell from 0.324 to 0.308 V at ss_cold against the 0.3 V bound. M6 at M_b's density leaves 0.159 V of V_DS - V_DSAT at ss_cold (0.213 V before). Both rows (ibias_compliance and m6_headroom) hold. Review row R7 had kept M6 off VB because of exactly these two margins with the plan's first degeneration. R_f6 now hangs on IBIAS beside R_f: on VB, the 26 pF behind it slowed VB and M1's gate, and the wake-up rose to 1.10 us at ss_cold (1.00 us with R_f6 halved). From IBIAS it is 0.83 us at ss_hot, as before.

Tank. R_t is one rsil, 2 um by 36.5 um (131 ohm at tt, TC1 +3.1e-3/K), in place of the rppd. rsil rises with temperature as M1's g_m falls, and its wcs and bcs corners pair with the transistors' ss and ff, so the tank takes out most of the temperature spread and part of the process spread. A first what-if on a copy of the first cut's extracted netlist with R_t as rsil (4 by 76 um, about 135 ohm) and the new bias gave S21 from 13.45 to 14.88 dB and the worst model IIP3 -6.01 dBm at ss_fast_passives_cold, so R_t went to 73 um (131 ohm), which gave 13.29 to 14.63 dB and -5.76 dBm. The gain step fell to 8.86 dB at ss_fast_passives_cold there, so the low-gain branch's rppd went from 0.75 to 0.6 um long (14 ohm), which gives 9.25 to 10.38 dB. The drawn R_t is 2 um wide and 36.5 um long, the same squares in one straight resistor beside TANK's strap. C_t was not changed. ngspice's rsil and rppd make the thermal noise 4kTR (tests/test_model.py, test_kit_resistor_thermal_noise), and the model's noise split names R_t as "rsil vdd/tank" (0.08 of F - 1 at ss_hot, 6 %).

Follower. R_g (120 ohm) stays. Each candidate was tried on a copy of the first cut's extracted netlist, edited for the new bias and an rsil R_t of 4 by 76 um, with ideal elements for the added parts (`signoff sim` of the sparam and noise benches at every corner). Attempt 5 ran on a copy of the second cut's own extraction. K is the least over 0.1 to 10 GHz with one 1.1 nH VSS wire, and NF is the noise bench's worst in the band with the 0.5 nH wire. Row 0 is the core as built.

| # | Candidate | K 1.1 nH ff_cold | K 1.1 nH ss_fast_passives_cold | NF ss_hot (dB) | NF ff_cold (dB) | NF ss_fast_passives_cold (dB) |
|---|---|---|---|---|---|---|
| 0 | R_g 120 ohm, as built | 1.83 | 1.53 | 3.72 | 1.92 | 1.91 |
| 1 | R_g shorted, series 50 ohm and 1 pF from SOURCE to VSS | -0.92 | -1.03 | not run | not run | not run |
| 2 | R_g shorted, series 100 ohm and 0.3 pF from the follower's gate to VSS | -6.60 | -6.62 | not run | not run | not run |
| 3 | R_g about 58 ohm, VDDO decoupled on chip through 30 ohm and 10 pF | 0.80 | 0.76 | 3.38 | 1.67 | 1.67 |
| 3b | as 3, R_g about 88 ohm | 0.82 | 0.77 | 3.56 | 1.79 | 1.79 |
| 4 | R_g about 58 ohm, series 100 ohm and 0.5 pF from SOURCE to VSS | 0.36 | 0.27 | 3.33 | 1.63 | 1.64 |
| 5 | R_g about 58 ohm, series 100 ohm and 10 pF from SOURCE to VSS (second cut's extraction) | 0.81 | 0.67 | 3.32 | 1.63 | 1.63 |
| - | R_g about 88 ohm alone | 1.28 | 1.07 | 3.48 | 1.74 | 1.74 |
| - | R_g about 58 ohm alone | 0.91 | 0.74 | 3.31 | 1.61 | 1.62 |

Any capacitance at SOURCE or at the gate made K worse: with R_g shorted, K fell below 1 from 2.48 to 7.94 GHz with its least near 7.4 GHz, and a shunt network there adds capacitance in the band. The VDDO decoupling moved the least K to 1.4 to 2.1 GHz, where the follower's output current then returns through the core's VSS. With the source shunt, S11 with the 1.1 nH wire rose to -0.45 dB, a sign of regeneration in the band. A lower R_g alone raised the gain by 1.3 to 2.4 dB partly through the same regeneration. None held K at 1.2, so R_g stays, and the noise figure goal of 3.3 dB is not met (3.72 dB at ss_hot).

Goals of the second cut, first cut against second cut at every corner. S21, S11, K, NF, the gain step and the currents are from the extracted core with the coupled coils (first cut: `signoff sim signoff/lna.toml BENCH` on commit cb0badf; second cut: `signoff run signoff/lna.toml`); IIP3 is the model's. K is the least over 0.1 to 10 GHz with the bench's 0.5 nH VSS wire and with one 1.1 nH wire, high gain and low gain (LG).

| Figure | Goal | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold | Met |
|---|---|---|---|---|---|---|---|
| S21 (dB) | at least 13 | 14.39 / 14.31 | 11.87 / 13.26 | 14.16 / 13.99 | 16.52 / 14.39 | 15.60 / 14.64 | yes |
| S21 spread (dB) | at most 2.5 | 4.65 / 1.38 | | | | | yes |
| NF, worst in the band (dB) | at most 3.3 | 2.73 / 2.70 | 3.99 / 3.72 | 2.41 / 2.43 | 1.77 / 1.92 | 1.81 / 1.91 | no, 3.72 at ss_hot |
| S11, worst in the band (dB) | at most -8 (row) | -13.16 / -14.28 | -12.90 / -12.79 | -12.23 / -13.64 | -11.02 / -13.40 | -10.14 / -11.66 | yes |
| K, 0.5 nH | above 1 (row) | 2.48 / 2.58 | 2.53 / 2.64 | 2.45 / 2.57 | 1.72 / 2.57 | 2.05 / 2.39 | yes |
| K, 1.1 nH | at least 1.2 | 1.65 / 1.82 | 2.31 / 2.01 | 1.67 / 1.82 | 1.12 / 1.83 | 1.26 / 1.53 | yes |
| K LG, 1.1 nH | at least 1.2 | 2.10 / 2.14 | 2.34 / 2.41 | 2.27 / 2.11 | 1.47 / 1.60 | 1.68 / 1.46 | yes |
| IIP3, model (dBm) | at least -6 | -4.42 / -4.25 | -3.63 / -4.25 | -6.75 / -5.18 | -5.48 / -3.89 | -8.28 / -5.71 | yes |
| M1 current, of tt | within 5 % | 5.23 / 5.41 mA | -7.3 / -1.7 % | -9.7 / -1.4 % | +6.6 / +3.9 % | -8.7 / -0.3 % | yes |
| Follower current, of tt | within 5 % | 6.26 / 6.15 mA | -16.8 / -1.8 % | -23.4 / -1.5 % | +16.9 / +3.8 % | -23.1 / -1.1 % | yes |
| Supply current (mA) | at most 11.9 at tt | 11.90 / 11.77 | 10.45 / 11.57 | 9.90 / 11.60 | 13.32 / 12.21 | 9.97 / 11.68 | yes |
| Gain step (dB) | 9 to 11 | 10.07 / 10.38 | 8.86 / 9.94 | 9.71 / 9.43 | 11.22 / 9.97 | 10.20 / 9.25 | yes |

S21 at 2.44 GHz against temperature at the tt process and three supplies (`make temperature`, doc/temperature.png) now runs from 13.87 to 14.45 dB over -40 to 85 C and 1.08 to 1.32 V, against 12.94 to 15.71 dB in the first cut. NF at 2.44 GHz rises from 2.12 dB at -40 C to 3.19 dB at 85 C (2.00 to 3.36 dB before).

Failures and changes on the way:

- R_f6 from VB slowed the wake-up to 1.10 us at ss_cold (above). It now hangs on IBIAS.
- The first drawing of M_c tied its source bar to the substrate tap beside it, as every other NMOS's source is, and ran REFDRAIN on Metal4 through R_damp's via stack. signoff's LVS merged REFDRAIN, DAMP and CASCODE with VSS. M_c's source now has no tie, and REFDRAIN runs above the stack.
- The planted fault vb6_pulldown_left_out (the VB6 pull-down left out) was no longer caught by turn_off: without the pull-down, VB6 now drains through R_f6 into the reference when IBIAS switches off, and the turn-off took 0.097 us against 0.2 us (`signoff run signoff/lna.toml`, faults). The pull-down's remaining task is the case of review row M4, a bias generator that leaves IBIAS on while EN is low: VB6 would then follow the IBIAS node. The new row off_current_ibias_left_on holds that case at every corner on the off bench (EN low from power-up, benches/off.sp, 0.04 to 0.19 uA), and with the fault VDDO draws 1.6 mA at tt there. A first version of the row ran on the modes bench, whose 30 us transient made the fault's five serial runs the longest of the faults.
- The maximum-input run now watches every MOS and MIM of the core against its own pair's limit. In its first run each level started from the previous level's end, and one level at tt converged with M1's gate at 13.8 V falling to 5.8 V, which set a false limit. Every level now starts from a fresh operating point (reset), and levels of 250 ns instead of 500 ns moved the figures by at most 0.003 dB on the first cut's core. With EN high and low as runs of their own side by side, the run at tt and ff_cold takes about 42 minutes instead of about two hours. Its figures are in doc/crossings.md.
- make klayout-lvs failed once R_t was an rsil ("Netlists don't match"), because the CDL it writes turned only rppd lines into R elements. rsil lines are now converted too, and the kit's LVS passes.
- A coil's Q on its extraction: with the inductor markers drawn, coil_ls and coil_ld now pass signoff's pex and their Q rows on the extraction (10.91 and 9.10 at tt, 7.17 and 6.05 at ss_hot). coil_lg does not. Its extraction adds Magic's 165 fF beyond the calculator's circuit (the leads', the underpass' and the spiral's fringe), and its Q at ss_hot falls from 10.05 to 8.29 against 10 (signoff/pending). signoff also refuses the extraction, since the 245 fF inside inductor2 is not counted as wiring.

## Bond wires from stiff to their bounds

The port table bounds each bond wire from above only, but every bench ran the wires at their bounds, so the rows were shown at one end of the range. With VDD, VDDO and VSSO stiff (1 pH, 0.1 mohm) the second cut gave S21 of 9.71 dB at ss_hot to 10.38 dB at tt, with VSS stiff S11 of -7.72 dB at ss_cold and -7.74 dB at ss_fast_passives_cold, and with every wire stiff S21 of 10.70 dB at ss_hot (`signoff sim signoff/lna.toml sparam` and `noise` at each sign-off corner, once benches/board.spice gave every wire a parameter). The tank, M2's gate and R_t returned to VDD, which had no RF ground on chip, since the decoupling sat behind 200 ohm. M1's drain current therefore closed through the VDD and VSS wires, so the supply wires were part of the tank's load, and the VSS wire carried M1's drain current in series with coil_ls and set half of the match's real part. The rows s21, s11, nf and rollett_k with stiff supplies, with a stiff VSS and with every wire stiff now stand in signoff/lna.toml.

The fix ties VDD to the VSS landing on chip. The decoupling is 37 pF in six plates behind 2.6 ohm of rsil, so the cascode's signal current closes through it and not through the wires, and coil_ls alone sets the real part of the match. coil_ls went from one and a half turns (0.445 nH) to two and a half (12 um winding, D_in 60 um, 0.80 nH, same D_out within 1 um, so its cell stays within 33,000 um^2), R_t from 131 to 223 ohm (rsil 1.15 by 36 um), C_ex from 18 by 14.5 to 18 by 12.5 um and the low-gain rppd from 0.6 to 1.5 um long. Three plates were added in a band of their own above the core's right half, beside coil_ld, so the core is now L-shaped (396 by 221 um) inside the macro's outline, which is unchanged.

The VDD wire now reaches the VSS landing through the decoupling as a second ground return, so the input loop's ground runs from zero to about 0.36 nH over the port table's range. C_ex centres the match on half of that range. The follower's drain still draws its output current through the VDDO wire, which is inherent to a source follower into a load on the board's ground. An inductive drain makes M5's gate-drain capacitance regenerative, so the gain at ss_hot is about 1.2 dB lower with a stiff VDDO wire than with 1 nH. Decoupling VDDO on chip would return the output current through the VSS wire, which M1's input loop shares (see "The second cut for margin", attempt 3).

The attempts below ran on copies of the second cut's extracted sparam deck, with ideal elements in place of the parts not yet drawn and the kit's devices resized where named. "Bounds and stiff" sets each wire at its bound or at 1 pH and 0.1 mohm, in every combination, with K taken with one 1.1 nH VSS wire and the other wires at their bounds. "Three levels" adds half the bound, and takes K over every combination with the VSS wire at 1.1 nH in place of its bound.

| # | Change | Run | Result |
|---|---|---|---|
| 1 | 40 pF with 0.5 ohm from VDD to the landing | the bounds, the three stiff cases and the 1.1 nH wire at tt, ss_hot and ss_cold | S21 10.69 to 13.71 dB, S11 at the bounds -6.2 to -6.7 dB, K -111 at 0.68 GHz (tt) |
| 2 | as 1 with 0.45 nH more in series with coil_ls and R_t 212 ohm, damped by 0.3, 1 or 2 ohm | three levels at tt, ff_cold and ss_fast_passives_cold | K -145 with 0.3 ohm and -10 with 1 ohm; with 2 ohm S21 11.97 dB least and K 1.55 |
| 3 | 37 pF with 2 ohm, coil_ls of two and a half turns (0.80 nH), R_t 219 ohm, C_ex 18 by 12.5 um | bounds and stiff at the five corners | S21 11.46 dB least (ss_hot, VDDO and VSS stiff), S11 -10.55 dB, K 1.21 |
| 3b | 27 pF with 3 ohm, a 0.90 nH coil_ls, R_t 247 ohm, C_ex as before, R_g 92 ohm instead of 120 ohm | three levels at the five corners | S21 11.83 dB least, K 0.78 (1.20 with R_g at 120 ohm) |
| 3c | 18.4 pF (the three plates that were there) with 3 ohm, the 0.90 nH coil_ls, R_t 247 ohm, C_ex 18 by 12.5 um | bounds and stiff at the five corners | S21 11.12 dB, S11 -8.10 dB (ss_fast_passives_cold, VDD and VDDO stiff), K 1.10 |

Attempt 1 returned the cascode's current on chip, but the match lost the VSS wire's part of its real part, and the decoupling's resonance with the wires near 1 GHz was undamped. A larger coil_ls and a higher R_t gave the match and the gain back, and about 2 ohm of damping held K (attempts 2 and 3). A lower R_g raised the gain through the follower's regeneration and lost K with the 1.1 nH wire (3b), so R_g stays at 120 ohm, and R_t trades the last tenths of a dB of gain against K with that wire. The three existing plates alone left S11 at -8.1 dB with stiff supplies (3c), so the decoupling was doubled. coil_ls's 0.80 nH keeps its Q at ss_hot at 7.2, 10 % above its row, where a 0.90 nH coil in the same outline gave 6.7.

The drawn core first had R_damp 20 um wide (1.85 ohm). K with the 1.1 nH VSS wire then fell to -49 at 0.72 GHz at ff_cold, the resonance of the decoupling with the VDD and VSS wires, which the copies with an ideal 2 ohm had damped. R_damp is 14 um wide (2.6 ohm), which leaves K 1.19 in the band at ss_fast_passives_cold. Over bounds and stiff at the five corners, R_t of 223 ohm gives the least S21 11.45 dB (ss_hot, VDDO and VSS stiff) with that K on the drawn core, where 229 ohm gave 11.52 dB and 1.15 on a copy of its first drawing. The straps from the VDD pin to R_damp and from the plates along the VSS bus to the landing add about 0.6 ohm and some 0.2 to 0.3 nH, which the C-only extraction does not carry. With the changes of attempt 3 as ideal elements and 2.5 ohm of damping, 0.3 nH in series with the 37 pF improved S11 from -10.87 to -12.48 dB and K with the 1.1 nH wire from 1.20 to 1.32, and moved the least S21 from 11.41 to 11.51 dB, so leaving the strap out of the sign-off is the cautious side.

Figures of the fixed core from `signoff run signoff/lna.toml` on the extracted core with the coupled coils:

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_fast_passives_cold |
|---|---|---|---|---|---|
| S21 at the bounds (dB) | 14.88 | 13.32 | 14.54 | 15.66 | 15.87 |
| S21, VDD, VDDO and VSSO stiff (dB) | 13.48 | 11.96 | 13.12 | 14.30 | 14.24 |
| S21, VSS stiff (dB) | 13.94 | 12.54 | 13.68 | 14.61 | 14.62 |
| S21, every wire stiff (dB) | 12.88 | 11.59 | 12.59 | 13.43 | 13.42 |
| S11 worst of the four cases (dB) | -12.19 | -11.55 | -11.35 | -10.60 | -10.34 |
| NF worst of the four cases (dB) | 2.60 | 3.69 | 2.25 | 1.73 | 1.75 |
| K least of the four cases | 2.31 | 2.25 | 2.20 | 2.38 | 2.08 |
| K, one 1.1 nH VSS wire | 1.65 | 1.91 | 1.69 | 1.41 | 1.19 |

`make wires` runs the sparam and noise benches with every wire at 1 pH, half its bound and its bound, in every combination (81), at the four locked corners and the thirteen others of benches/wires.toml, which cover every crossing of tt, ss and ff with 1.08 and 1.32 V and -40 and 85 C and the passives against the transistors. Each wire keeps its bound's resistance there. Its worst figures are in doc/crossings.md.

Goals of the second cut after this change (`signoff run signoff/lna.toml`). The gain at the bounds still meets 13 dB at every corner (13.32 dB at ss_hot), but its spread over the corners is 2.55 dB against 2.5. NF is 3.56 dB at ss_hot against 3.3 dB (3.72 dB before), the model's IIP3 -6.70 dBm at ss_fast_passives_cold against -6 dBm (-5.71 dBm before, the higher gain lowers it), K with one 1.1 nH wire 1.19 at ss_fast_passives_cold against 1.2 (1.53 before), the gain step 9.69 to 11.11 dB against 9 to 11 dB, and the supply current 11.68 mA at tt against 11.9 mA. Every row holds. coil_ls's higher DC resistance sits in M1's source, so M1 runs 1.6 % lower (5.33 mA at tt, 5.20 mA at ss_hot), inside the band of m1_current (5.15 to 5.68 mA).

Failures on the way:

- The first rebase of three planted faults lost the blank line between each patch's header and its first file line, because a shell substitution dropped the header's last newline. The patches were mended before the faults ran.
- tests/test_coils.py held coil_ls to the plan's 0.40 to 0.50 nH and failed on the 0.80 nH coil. The target is now 0.75 to 0.85 nH, and the current-sheet comparison, which the half turn of the old coil had missed, passes for coil_ls (+3.8 %), so its listed miss is gone.
- The datasheet read the core's height from HEIGHT, the pins' top edge, and gave 396 by 146 um, and its test of the layout's outline then failed against the new 221 um. The generator takes the higher of HEIGHT and the band's TOP, and the test holds 221 um.
- The macro's Metal1 tie from coil_ld's ring ran up to the core's bounding box, which is now the top of the decoupling's band, so it ended inside coil_ld's ring and tied nothing. layout/macro.py now ends each tie on the core's ring where the strap lands (146 um above the core's origin under coil_ld).

## Tests that a default tolerance passed

pytest.approx adds an absolute tolerance of 1e-12 to its relative one, which is larger than every capacitance and most inductances in farads and henries. Five comparisons in the tests of the shield, the straps, the leads and the coupling therefore passed whatever the value. They now set abs=0. That showed the leads' test off by 2 % on coil_ld: at P1 the deck's C_ox shunts the input and takes R_dc^2 C_ox (0.31 pH) off the inductance that it reads, which the test now counts. The shield's hand calculation had kept coil_lg's old D_out of 294 um, which the same tolerance hid; it now takes the coil's own.

## CI's time with the macro

The first clean-clone CI with the macro ran past 30 minutes: `signoff run signoff/lna.toml` alone took 652 s for its rows and 887 s for its faults, since rt_left_off reruns the model bench at every corner and that bench ran the two transistor two-tones (about 140 s each) beside the model. It also stopped on signoff/lna_macro.toml, whose spec check needs at least one row on a bench. The model's transistor runs are now split: the bench model runs the model and the transistor AC run that its S21 is held to, and model_two_tone runs the model again with the two-tones that its IIP3 is held to (iip3_error and two_tone_levels). The faults then took 671 s, and CI passed in 28 min 57 s (commit 0749cbd). The macro gained the bench macro_dc, its supply current through the coils' drawn metal: 12.25, 10.84 and 13.62 mA at tt, ss_hot and ff_cold on the extracted macro (`signoff run signoff/lna_macro.toml` in that CI run).

## CI's time with the second cut

The second cut's first clean-clone CI passed in 18 min 50 s (commit c117f34), against 29 min 37 s before it (commit cb0badf). `signoff run signoff/lna.toml` took 648 s for its rows and 147 s for its four faults, which run side by side. The faults had taken 671 s, and the longest of them was vb6_pulldown_left_out, whose row turn_off reran the modes bench's 30 us transient at every corner, one run after another. Its row is now off_current_ibias_left_on on the off bench (5 us, about 13 s a run).

## CI's time with the bond wires' range

The twelve rows with stiff bond wires add three sparam and three noise runs at each corner. The clean-clone CI of commit 7fb5b7a passed in 19 min 39 s, against 18 min 50 s for the second cut (commit c117f34): `signoff run signoff/lna.toml` took 673 s for its rows and 149 s for its faults. Its values.csv matched the local run that the documents cite, row for row.

## Thin margins to watch

Figures are from `signoff run signoff/lna.toml` on the extracted core with the coupled coils, with VDD tied to the VSS landing by the decoupling ("Bond wires from stiff to their bounds" above), unless named otherwise.

- VDD - V(IBIAS) is 0.308 V at ss_cold and 0.309 V at ss_fast_passives_cold against the 0.3 V bound, set by M_b's V_GS at the mirror's current density and REFDRAIN's V_DS (0.324 V in the first cut). Over ten mismatch samples at ss_cold it falls to 0.296 V in one sample, below the bound (`make crossings`, signoff/pending), where the second cut's samples stayed above 0.303 V.
- The maximum input is -23.33 dBm at ff_cold with EN high, where M2's drain junction reaches the 1.5 V reverse limit that the project applies because the kit gives none (`make large-signal`). The hot corners are not run (signoff/pending).
- S21 is 11.59 dB at ss_hot with every wire stiff against the 11 dB limit, and 11.27 dB at fast transistors with slow passives, 1.08 V and 85 C with VDDO and VSS stiff and VDD and VSSO at their bounds (`make wires`), which no row of CI runs. NF is 3.69 dB at ss_hot with stiff supplies against 4.5 dB.
- S11 is -10.3 dB at ss_fast_passives_cold with stiff supplies against -8 dB, and -9.6 dB at slow transistors with fast passives, 1.32 V and 85 C in the sweep of `make wires`.
- K with one 1.1 nH VSS wire is 1.19 at ss_fast_passives_cold in high gain, in the band (2.34 GHz).
- IIP3 is -6.70 dBm at ss_fast_passives_cold against the -10 dBm limit (model), where the follower's own intercept is lowest.
- M1 runs at 5.20 mA at ss_hot against the lower bound of 5.15 mA of m1_current, since coil_ls's DC resistance sits in its source.
