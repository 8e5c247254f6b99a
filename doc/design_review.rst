Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked cases through it by hand, and each
finding was checked against the plan, the kit and the sign-off tool before the
plan was changed. A second review of the plan followed (rows B1 to B3), and a review of the
core's layout plan and the corner crossings once the schematic met every row
(rows L1 to L4 and C1). The drawn core was then reviewed with cut lines on the
GDS and from the README as a new user would (rows G1 to G5 and N1 to N3), and
the plan's ground, model, datasheet and shield sections were reviewed (rows P1
to P7). The modes and macro sections were reviewed before they were built
(rows M1 to M4), and the second cut and the coils' sign-off before they were
built (rows S1 to S4, in a table of their own at the end). The
table keeps each failing case, its severity, the fix, and the test or run that
covers it. A row whose part is not built yet names the part and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The match fixes g_m1 = (R_s - R_lg)/(w0^2 L_s (L_g + L_s)). With L_g 8 nH,
       L_s 0.8 nH and 7 mA, M1 sits at g_m/I_D 3.3 and leaves V_DS 0.28 V
       against V_DSAT 0.24 V at ss_cold. Without C_ex the input's real part is
       about 128 ohm (S11 -7.2 dB).
     - high
     - L_s 0.4 to 0.5 nH, L_g 7 to 7.5 nH, C_ex about 0.4 pF, C_in of at least
       5 pF counted in the resonance, M1 at 5.5 mA and g_m/I_D near 8, M2 at
       g_m/I_D of at least 12.
     - Project rows m1_headroom, m2_headroom and m6_headroom (supply bench,
       every corner); locked rows s11 and s21.
   * - R2
     - The thesis's skin-effect ratios belong to the network
       Rs0' || (Rs1' + jwLs1'). Put into Rs0 + (Rs1 || jwLs1) they give about
       6 R_dc at high frequency and Q near 4 for coil_lg, and the
       specification's own calculator tests still pass.
     - high
     - Exact equivalent scaled to R_dc: Rs1 = 0.375 R_dc and
       Ls1 = 0.0914 Ls0/(1 + D_in/D_out).
     - test_series_branch_equals_thesis_network: the emitted series branch
       equals the thesis's network at 0.1, 2.44 and 10 GHz within 0.1 %.
   * - R3
     - Without TopMetal2's 3800 ppm/K the coils read too good at ss_hot
       (coil_lg Q 9.7 instead of 8.8) and too lossy at ff_cold.
     - medium
     - Rs0 and Rs1 carry tc1 = 3.8e-3 about 27 C.
     - test_dc_resistance_follows_temperature: R at DC at 85 C is 1.22 times
       its 27 C value within 1 %, from ngspice.
   * - R4
     - D_ground is unchecked and the substrate depth uncapped. Q moves from 12
       to 20 between D_ground 50 and 1000 um, and 5000 um would be accepted.
     - medium
     - D_ground is a deliberate value for each coil, the depth is capped at a
       stated substrate thickness, and undrawable geometries are refused by
       coil and field.
     - test_refused_geometry, one case each in tests/cases/, and
       test_substrate_depth_is_capped.
   * - R5
     - The tank and follower share of the noise figure was two to three times
       too low. With the first plan's coils the sum reached 4.4 to 4.7 dB at
       ss_hot.
     - high
     - With R1's L_s the budget is 0.6 dB for tank and follower. Typical target
       2.8 dB, every corner 3.8 dB.
     - Locked row nf (noise bench, every corner). The model bench prints
       each source's part of the noise factor at 2.44 GHz
       (``signoff run signoff/lna.toml``, model/CORNER/command.log).
   * - R6
     - The IIP3 rule was misstated, and the stage that sets the intercept was
       misnamed. The plan named the input stage. The model puts the input stage
       at +0.9 to +5.9 dBm referred to the source and the follower at -2.8 to
       -7.7 dBm, so the follower sets the intercept at every corner
       (``signoff run signoff/lna.toml``, iip3_input_dbm and
       iip3_follower_dbm).
     - medium
     - IIP3 = OIP3 into 50 ohm - S21, both stages cascaded at the source as
       1/A^2 = 1/A_input^2 + 1/A_follower^2. The input stage keeps M1 at
       g_m/I_D near 8, and the follower's intercept is the one to watch.
     - Locked row iip3 (model bench, every corner, -8.3 dBm at worst at
       ss_fast_passives_cold); project row iip3_error against the transistor
       two-tone in the same bench; ``make two-tone`` at tt.
   * - R7
     - M6 mirrored from VB inherits M1's overdrive and leaves 0.06 V of margin
       at ss_cold, and V(IBIAS) near VDD leaves the chip's current source no
       compliance.
     - medium
     - M6 takes its gate from its own diode leg (VB6). V(IBIAS) at most
       VDD - 0.3 V. In the second cut M6 mirrors the reference again, whose
       drain now sits at its copies' V_DS, and both rows still hold (0.159 V
       and 0.308 V at ss_cold).
     - Project rows m6_headroom and ibias_compliance (supply bench, every
       corner).
   * - R8
     - lna_tank had no VSS port, so the rppd body would land on a signal net in
       the schematic and on the substrate in the layout.
     - medium
     - lna_tank has TANK, VDD and VSS. Every block with an rppd has VSS.
     - Netlists. LVS of the drawn core will follow the layout.
   * - R9
     - Claimed: the core's analog configuration would fail the lock check
       without a locked limits file of its name.
     - none
     - Wrong. The lock check asks for a locked file of the configuration's
       name only where one exists.
     - None needed.
   * - B1
     - The benches gave VDD a 1 nH bond wire and VSS none. With 1 nH on VSS
       the follower's output current moves the on-chip ground in series with
       M1's input loop, and K falls near 0.9.
     - high
     - Held. The first assembled amplifier gave K = -0.91 at 1.02 GHz. The
       decoupling is now damped (60 pF with 118 ohm, later 18 pF with about
       200 ohm, row L1), and the port table
       bounds VSS at 0.5 nH and 0.1 ohm. Every bench returns VSS through that
       bound, with both RF ports referred to the board ground.
     - Locked rows rollett_k, s11 and s21 at every corner; project row
       rollett_k_single_vss_wire holds K above 1 with one 1 nH VSS wire.
   * - B2
     - Ls0 came from the surrounding square, since 1.21 times an octagon's
       perimeter (3.31 D) is 4.0 D. A 5-turn coil of 300/150 um read 8.0 nH
       where the octagon's current-sheet expression gives 7.4 nH.
     - medium
     - Held. The self terms and the M+ and M- mutual terms are summed over the
       drawn octagon's own sides.
     - test_ls0_against_current_sheet: Ls0 within 5 % of the octagon
       current-sheet expression for a small and a large coil.
   * - B3
     - A large D_ground needs long leads to the core, which no netlist held.
       Two 500 um leads add 0.37 nH to coil_ls and cost 2.4 dB of gain.
     - medium
     - Held. Each coil's leads are part of its model (R and L), and D_ground
       may not exceed the lead length, where the core's own substrate ties are.
     - test_leads_are_included, and the refusal case
       coil_ground_beyond_lead in tests/cases/.
   * - L1
     - The decoupling's bottom plate on DAMP adds about 311 fF to the
       substrate across the damping rppd once drawn. K with one 1 nH VSS wire
       fell from 1.04 to 0.45 at ff_cold in the reviewer's copy, and 50 fF of
       undamped VDD-VSS capacitance alone took it to 0.97.
     - high
     - Held. The rppd sits on the VDD side and the plates on VSS. On the first
       extracted core K was still 0.88, from a long VDD bus and C_out's plate
       on SOURCE. VDD now runs on short straps, C_out's bottom plate is on
       OUT, and the damping is about 200 ohm (design notes, three attempts).
       The extracted VDD-VSS capacitance is 52 fF, above the review's 25 fF,
       and K with the 1 nH wire is 1.04 or more.
     - Project row rollett_k_single_vss_wire on the extracted core at every
       corner, ss_fast_passives_cold included (``signoff run
       signoff/lna.toml``).
   * - L2
     - At slow transistors with fast passives and -40 C, K with one 1 nH VSS
       wire was 0.993 on the schematic.
     - medium
     - Held. The follower's sink M6 is 180 um at 36 uA/um, which loads SOURCE
       with less drain capacitance, and the crossing is a corner of the
       sign-off (ss_fast_passives_cold), so every row holds there.
     - Project row rollett_k_single_vss_wire and every locked row at
       ss_fast_passives_cold; ``make crossings`` (doc/crossings.md).
   * - L3
     - The planted C_ex fault patched only the netlist, so the extracted core
       kept C_ex and S11 stayed in bounds.
     - medium
     - Held. The patch removes C_ex from the netlist and from the layout
       script, and the fault rebuilds the GDS (``build = "make layout"``).
     - Faults check of signoff/lna.toml (fault cex_left_off, row s11).
   * - L4
     - End dummies beside M1 with their gate on VSS and their diffusion on
       DEGEN would appear in LVS as two extra devices.
     - low
     - Held. Each dummy has its own diffusion and every terminal on VSS. The
       kit's KLayout LVS does not drop such dummies, so they also stand in
       lna_input's netlist.
     - LVS of signoff/lna_core.toml (Magic and netgen) and ``make
       klayout-lvs``, both matching.
   * - C1
     - The crossings of the specification's ranges were not run.
     - medium
     - Held. ``make crossings`` runs every bench at slow and cold, fast and
       hot at 1.08 V, and slow transistors with fast passives and the
       reverse, at both temperatures, and the bias's ten mismatch samples at
       ss_cold. Every row is met at every crossing. The slow-transistor,
       fast-passive crossing at -40 C leaves the least K, and it became a
       sign-off corner.
     - doc/crossings.md, with the command that made each figure.
   * - G1
     - coil_ls landed on a 1.4 um Metal1 VSS label, joined to the rest of VSS
       only through the substrate ring's Metal1 (about 9 ohm and 0.25 nH).
       With that in series with coil_ls's ground end, S21 fell to 11.72 dB at
       tt and 9.58 dB at ss_hot, and M1's current gave 1.8 mA/um on Metal1.
     - high
     - Held. A 24 by 19 um TopMetal2 landing at the left edge takes coil_ls's
       ground end, the VSS pad's lead and M1's substrate rows. A 3.6 um
       TopMetal2 bus runs from it past the follower and the decoupling to the
       right edge and down to the bottom band's plates. The landing, the pad's
       lead and the pad (69 pH, 69 mOhm) are carried in the top level
       (coils/vss_return.spice), so the board's 0.5 nH is the bond wire's
       alone.
     - ``make rules`` (path "vss bus", 3.4 mV at ff_cold); locked rows on the
       extracted core with vss_return in the netlist (``signoff run
       signoff/lna.toml``).
   * - G2
     - The follower's 6.4 to 7.4 mA returned through a 0.8 um Metal1 strap,
       eight times the limit, with about 48 mV of drop off M6's margin.
     - high
     - Held. M6's sources are stacked to a 3.5 um Metal4 strap under them and
       from there to the TopMetal2 bus. The Metal1 links from the follower's
       substrate rows to the ring are gone.
     - ``make rules`` (path "follower", worst ratio 0.57); project row
       m6_headroom.
   * - G3
     - The second half of M2 took its source current through four Via2 cuts.
     - medium
     - Held. Via2 runs along both halves' source bars into a Metal3 plate
       under the full width of M2, which M1's drain straps reach.
     - ``make rules`` (path "m1", 136 Via2 cuts under M2b).
   * - G4
     - DEGEN ran on 2.5 um of Metal4 (2.3 mA/um at ff_cold), and its pin was
       smaller than coil_ls's 15 um lead.
     - medium
     - Held. DEGEN runs on 3 um of TopMetal1 to a 15 um TopMetal2 pin. IN is a
       20 um TopMetal2 pin like coil_lg's lead, TANK and VDD 5 um like
       coil_ld's, and VDDO and OUT sit on TopMetal2 too.
     - ``make rules`` (path "m1"); LVS of signoff/lna_core.toml.
   * - G5
     - The 240 um OUT strap was not simulated.
     - low
     - Held. OUT leaves at the bottom edge directly under C_out, so the output
       has no strap.
     - Layout picture; locked rows on the extracted core.
   * - N1
     - A new user could not set up from the README.
     - medium
     - Held. The README has a set-up section, and ``make`` and ``make test``
       check the tools, Python and the PDK, and install requirements.txt.
     - A fresh clone with an empty HOME runs ``make`` and ``make test`` (.ci/run).
   * - N2
     - The layout script passed silently without the kit, because SystemExit
       exits 0 under ``klayout -zz``.
     - medium
     - Held. The script prints to stderr and exits 1, and the Makefile checks
       that the GDS was written.
     - ``make layout`` with KLAYOUT_PATH unset fails with a message.
   * - N3
     - The kit's LVS hid its crashes, and the calculator answered overflowing
       numbers with tracebacks, accepted a 10 cm lead and blamed an unclosed
       header on the previous coil.
     - medium
     - Held. ``make klayout-lvs`` and ``make crossings`` print the failing
       log's tail. The calculator refuses out-of-range numbers by coil and
       field, with upper bounds, and names the line's own table on a syntax
       error.
     - test_refused_geometry and test_extreme_value_is_refused, with the cases
       in tests/cases/.
   * - P1
     - K with one VSS wire crossed 1 at 1.015 nH at ss_fast_passives_cold, and
       the VSS pad, its lead and the landing (50 to 100 pH) were counted
       nowhere.
     - high
     - Held, at a cause other than the one named. Giving the follower's sink a
       ground of its own made K worse (0.35 at 1.1 nH). The follower's output
       current returned through the VDD wire, which the tank shares, so its
       drain now draws from VDDO, a supply pin of its own, and the RFOUT pad
       returns to VSSO, a ground pad of its own (design notes, three
       attempts). The pad and lead are carried, and the project row holds K
       with one 1.1 nH VSS wire on top of them.
     - Project row rollett_k_single_vss_wire at 1.1 nH, every corner; K
       against VSS inductance in the design notes.
   * - P2
     - A model over the nodes of the plan's list misses the board's wires and
       the follower's gate resistor. With both wires at 1 pH S21 rises 1.5 to
       2.4 dB, and with R_g shorted 2.4 dB, each beyond the 0.5 dB agreement.
     - high
     - Held. The model reads the sparam bench's own circuit (benches/board.spice,
       netlist/lna.spice and the extracted core) and keeps every element: the
       board's wires, the pads, the coils, the VSS return, R_g, the VB6 and VB
       bypasses, DAMP and every extracted wiring capacitance.
     - Locked row model_agreement at every corner, 0.025 to 0.034 dB
       (``signoff run signoff/lna.toml``).
   * - P3
     - The follower's intercept from a DC sweep of M5 alone reads about 4 dB
       high, because its second-order currents at 2 w and at the beat see
       SOURCE, C_out and the VDDO wire, and the follower sets IIP3.
     - high
     - Held. Each device's drain current is a Taylor series in v_gs, v_ds and
       v_bs to third order. Its second-order currents at DC, 20 MHz and the
       second harmonics are solved through the whole network and mixed again
       with the fundamentals, so every stage's own second-order terms reach
       its IM3 through the real impedances there.
     - Project row iip3_error, -0.43 to -0.19 dB at every corner, against a
       transistor two-tone at -35 and -30 dBm per tone whose intercepts agree
       within 0.11 dB (project row two_tone_levels); test_intercept_of_a_polynomial
       holds the method to the closed form of a degenerated stage within 0.1 dB.
   * - P4
     - A replica written as the schematic's multi-finger instance has 30 to
       33 % less C_gg than the extracted fingers.
     - medium
     - Held. Each replica is a copy of the device's fingers as the extracted
       netlist holds them, one ng=1 instance a finger with its diffusion
       areas, with drain and source swapped where the finger has them swapped.
     - Locked row model_agreement at every corner.
   * - P5
     - signoff refuses to extract a coil whose two ports are one net of metal,
       and on a one-net copy the specification's area formula reads 24.5 %
       below Magic for the bare coil_lg and 24 % for the shielded one, so a
       15 % bound against C_ox would judge the fringe, not the shield.
     - medium
     - Held. layout/coil_check.py extracts the spiral alone (leads and
       underpass removed) with Magic, bare and on its shield, and holds the
       shielded coil's difference to the bare coil's within 10 points.
     - ``make coil-check`` (in ``make test``): -22.4 % bare, -21.9 % shielded,
       0.5 points; tests/test_coil_check.py; pending row coil_lg:pex gives
       why signoff cannot make this extraction.
   * - P6
     - The shield model left out the open ring's resistance, which collects
       C_ox's current along its length. A 2 um Metal1 ring gains nothing over
       the bare coil, and a salicided GatPoly ring lowers Q to about 7.
     - medium
     - Held. R_shield is the strips' share, the ring's two arms (tapped
       opposite the gap, each a third of its resistance, in parallel) and the
       tap to the tie ring, in series with C_shield. The drawn ring is Metal1
       of 20 um.
     - tests/test_shield.py (R_shield by hand, Q against ngspice); calculator
       on coil_lg: Q at 2.44 GHz 16.5 with a 20 um ring, 16.1 with 10 um,
       13.5 with 2 um, 8.2 on GatPoly, 14.6 bare.
   * - P7
     - signoff's values.csv calls every run "schematic" while the coils have no
       layout, and holds one number a row and corner, so it can neither label
       the datasheet's figures nor give its curves.
     - low
     - Held. The sparam and noise benches write their sweeps into their run
       folders with wrdata, and the datasheet's generator takes each figure's
       source from the configuration: a bench on lna_core, which has a layout
       key, is the extracted core with the coil models, and the bench model is
       the model.
     - tests/test_datasheet.py; ``make datasheet``.
   * - M1
     - The wake-up estimate left out most of the bias chain. VB6 starts only
       once VB has risen through the turn-around, then charges through R_f6
       and the diode's 1/g_m (about 11.5 kohm) into 14.3 pF, and 2 mV of the
       settled value takes about six time constants: 1.25 us at tt and 1.5 us
       at the slow corners against the 1 us goal.
     - medium
     - R_f6 is 4.1 kohm. GATE then set the wake-up (0.99 us at tt), because
       R_f sits in series with R_b1, so R_f went from 10.4 to 2.7 kohm as
       well. The NF moved by less than 0.001 dB at every corner for the two.
     - Project row wake_up (modes bench, every corner), 0.54 to 0.82 us, and
       0.54 to 0.83 us in the second cut, where R_f6 hangs on IBIAS and the
       turn-around is gone;
       locked row nf, up by at most 0.018 dB (``signoff run
       signoff/lna.toml``; design notes, "Power-down and low gain").
   * - M2
     - ngspice refuses a K card inside the subcircuit that holds the coils
       ("coupling to non-existent inductor"), and a top-level card would need
       each bench's instance path.
     - medium
     - Held. The calculator writes the three coils, each element and node
       named after its coil, and a K card for each pair between their LS0 as
       one subcircuit, coils/coils_coupled.spice, which lna_pads_coils
       instances in place of the three; signoff/lna.toml lists it as a cell.
       M is summed over each coil's whole circuit (spiral, underpass and
       leads): k is -1.57 % for coil_lg and coil_ls, -0.18 % for coil_lg and
       coil_ld and -0.66 % for coil_ls and coil_ld.
     - tests/test_coupling.py: coaxial loops against the elliptic closed
       form (within 0.04 %), far coplanar coils against the dipole (within
       0.2 %), the same M either way, its sign with the winding, the
       committed subcircuit current, and an ngspice AC run that gives the
       calculator's M. Every locked and project row with the coupling in
       place (``signoff run signoff/lna.toml``), and S21, S11, K and NF at
       every corner with the coils apart and coupled (``make
       coupling-record``; design notes, "Drawn coils and the macro").
   * - M3
     - The plan gave two figures for the input stage's intercept and no corner
       for either, and left out the low-gain switch's own distortion.
     - low
     - Held. The model computes low gain from its own block simulations with
       LOWGAIN high, and counts the switch as a third stage (its replica built
       finger by finger from the extracted netlist, a PMOS in triode with the
       tank's swing across it). The bench model_low_gain runs it with its own
       transistor AC run and two-tone. In low gain the input stage sets the
       intercept (+6.06 dBm at tt, +2.79 dBm at ss_fast_passives_cold), the
       follower follows (+7.56 and +4.17 dBm) and the switch adds little
       (+12.6 dBm at worst).
     - Project rows iip3_low_gain_typical and iip3_low_gain (model, +3.51 dBm
       at tt and +0.16 dBm at ss_fast_passives_cold, the worst),
       model_agreement_low_gain (0.02 dB at worst), iip3_error_low_gain
       (0.18 dB at worst) and two_tone_levels_low_gain (``signoff run
       signoff/lna.toml``).
   * - M4
     - With EN low and IBIAS left on, current flows through R_f into the VB
       switch, which the plan did not state.
     - low
     - Stated in the datasheet. The off-current rows assume IBIAS off, and the
       modes bench switches IBIAS with EN. With R_f at 2.7 kohm the whole
       200 uA then flows to VSS through M_b and the VB switch, from the bias
       generator's own supply.
     - Project rows off_current_typical and off_current (modes bench), 0.014
       to 0.032 uA over the corners and 0.69 uA at the leakage corner
       (``make crossings``, doc/crossings.md).

Review of the second cut and of the coils' sign-off
---------------------------------------------------

Before the second cut was built, the plan's section on margin and its paragraph
on the coils' sign-off were reviewed by hand and with small calculations
against the built netlists, the kit's resistor cards and the first cut's
sign-off run (rows S1 to S4). The rows B1 to B3 above belong to the plan's
earlier review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The intercept goal and the gain goal exclude each other at the slow
       corners with the first cut's bias: the follower's output intercept
       follows its own current, which was 23 % below tt at
       ss_fast_passives_cold.
     - high
     - Held. The reference M_b's drain sits on the source of a cascode M_c
       with its gate on VDD, so it sees the V_DS of its copies, and M6 takes
       its gate from the same reference. M1 and the follower stay within
       -1.7 to +3.9 % of tt, and the model's IIP3 is at least -5.71 dBm at
       every corner (-8.28 dBm in the first cut).
     - Project rows follower_current and m1_current (supply bench, every
       corner), with the planted fault m6_fingers_left_long caught by
       follower_current at every corner; the iip3 row; the operating-point
       currents and the goals table in doc/design_notes.md, "The second cut
       for margin".
   * - S2
     - A noise figure of 3.0 dB at ss_hot is out of reach of the second cut,
       since it leaves the front end (coil_lg and M1, about 0.70 of F - 1)
       alone.
     - high
     - The goal is 3.3 dB at every corner. It is not met: R_g stays, because
       none of the follower's stabilisations tried on copies of the extracted
       netlist held K with one 1.1 nH VSS wire (design notes), and NF is
       3.72 dB at ss_hot (3.99 dB in the first cut).
     - Locked row nf at every corner (``signoff run signoff/lna.toml``); the
       attempts' table and the goals table in doc/design_notes.md.
   * - S3
     - The coils cannot be the kit's inductor2 cells in the amplifier's
       benches and coupled at once, since no K card reaches inside three
       inductor2 instances.
     - high
     - Held. signoff/lna.toml simulates coils/coils_coupled.spice. Each drawn
       coil is signed off in its own configuration as inductor2: the cell
       carries the kit's inductor recognition, its schematic and extracted
       netlist hold one inductor2 with the drawn dimensions, and
       coils/inductor2/inductor2.spice gives it the calculator's circuit.
     - Every locked row with the coupling in place; signoff/coil_ls.toml and
       coil_ld.toml (pex and Q on the extraction pass);
       signoff/coil_lg.toml, whose extraction signoff refuses and whose Q on
       the project's extraction misses at ss_hot (signoff/pending);
       tests/test_inductor2.py.
   * - S4
     - Coil LVS could be made to pass by writing the deck's readings (for
       coil_lg, d 229 um and 2 turns) into the schematic.
     - medium
     - Not taken: the schematic would then describe a coil that was not
       drawn. Each coil's LVS stands in signoff/pending with a 'tool:' reason
       that gives the deck's readings against the drawing.
     - ``make coil-check`` (wire length, diameters, closed loops and the
       capacitance to SUB against the calculator); the pending rows' reasons.
   * - W1
     - Bond wires shorter than their bounds: S21 9.7 dB with stiff supplies,
       S11 -7.7 dB with stiff VSS.
     - high
     - VDD decoupled to the landing on chip (37 pF, 2.6 ohm); coil_ls 0.80 nH.
     - Rows for stiff wires; ``make wires``.
