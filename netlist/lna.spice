* LNA with pads and coils
* Pad capacitance, routing and ESD of the pad ring, the three coils, and the
* VSS metal from the core's landing to the bond wire
* The RFOUT pad's ring segment returns to VSSO, a ground pad beside it with a
* bond wire of its own, so the output's pad current stays out of the VSS wire
* that M1's input loop shares.
.subckt lna_pads_coils RFIN RFOUT IN DEGEN TANK VDD VSS VSSO LANDING
xpadin RFIN LANDING cparasitic c=100f
xpadout RFOUT VSSO cparasitic c=100f

xlg RFIN IN LANDING coil_lg
xls degen_coil LANDING LANDING coil_ls
xld tank_coil VDD LANDING coil_ld

* metal inside the core that the C-only extraction leaves out, from M1's
* sources and M2's drains to the pins (make rules, paths m1 degen and m1 tank)
rdegen DEGEN degen_coil 0.56
rtank TANK tank_coil 0.58
xreturn LANDING VSS vss_return
.ends lna_pads_coils

.subckt lna RFIN RFOUT IBIAS VDD VDDO VSS VSSO EN LOWGAIN
xring RFIN RFOUT IN DEGEN TANK VDD VSS VSSO LANDING lna_pads_coils
xcore VDD VDDO LANDING IBIAS IN DEGEN TANK RFOUT EN LOWGAIN lna_core
.ends lna
