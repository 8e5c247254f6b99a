* LNA with pads and coils
* Pad capacitance, routing and ESD of the pad ring, and the three coils
.subckt lna_pads_coils RFIN RFOUT IN DEGEN TANK VDD VSS
xpadin RFIN VSS cparasitic c=100f
xpadout RFOUT VSS cparasitic c=100f

xlg RFIN IN VSS coil_lg
xls DEGEN VSS VSS coil_ls
xld TANK VDD VSS coil_ld
.ends lna_pads_coils

.subckt lna RFIN RFOUT IBIAS VDD VSS
xring RFIN RFOUT IN DEGEN TANK VDD VSS lna_pads_coils
xcore VDD VSS IBIAS IN DEGEN TANK RFOUT lna_core
.ends lna
