* LNA with pads and coils
* Pad capacitance, routing and ESD of the pad ring, the three coils with
* their mutual inductances, and the VSS metal from the core's landing to the
* bond wire
* The RFOUT pad's ring segment returns to VSSO, a ground pad beside it with a
* bond wire of its own, so the output's pad current stays out of the VSS wire
* that M1's input loop shares.
.subckt lna_pads_coils RFIN RFOUT IN DEGEN TANK VDD VSS VSSO LANDING
xpadin RFIN LANDING cparasitic c=100f
xpadout RFOUT VSSO cparasitic c=100f

* coil_lg, coil_ls and coil_ld as placed in the macro, each P1 at its outer
* end, in the order and with the nets of coils/coils.toml
xcoils IN RFIN LANDING degen_coil VDD tank_coil LANDING coils_coupled

* metal inside the core that the C-only extraction leaves out, from M1's
* sources and M2's drains to the pins (make rules, paths m1 degen and m1 tank)
rdegen DEGEN degen_coil 0.56
rtank TANK tank_strap 0.58

* partial self inductance of the TANK strap, 42 um by 4 um from the top edge
* to its bus and 20 um by 3 um along it (mazecoil.strap.inductance)
ltank tank_strap tank_coil 35.5p
xreturn LANDING VSS vss_return
.ends lna_pads_coils

.subckt lna RFIN RFOUT IBIAS VDD VDDO VSS VSSO EN LOWGAIN
xring RFIN RFOUT IN DEGEN TANK VDD VSS VSSO LANDING lna_pads_coils
xcore VDD VDDO LANDING IBIAS IN DEGEN TANK RFOUT EN LOWGAIN lna_core
.ends lna
