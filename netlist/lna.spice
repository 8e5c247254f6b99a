* LNA with pads and coils
* Pad capacitance, routing and ESD of the pad ring, the three coils, and the
* VSS metal from the core's landing to the bond wire
.subckt lna_pads_coils RFIN RFOUT IN DEGEN TANK VDD VSS LANDING
xpadin RFIN LANDING cparasitic c=100f
xpadout RFOUT LANDING cparasitic c=100f

xlg RFIN IN LANDING coil_lg
xls DEGEN LANDING LANDING coil_ls
xld TANK VDD LANDING coil_ld
xreturn LANDING VSS vss_return
.ends lna_pads_coils

.subckt lna RFIN RFOUT IBIAS VDD VDDO VSS
xring RFIN RFOUT IN DEGEN TANK VDD VSS LANDING lna_pads_coils
xcore VDD VDDO LANDING IBIAS IN DEGEN TANK RFOUT lna_core
.ends lna
