* LNA with pads and coils
.subckt lna RFIN RFOUT IBIAS VDD VSS
* pad, routing and ESD of the pad ring
xpadin RFIN VSS cparasitic c=100f
xpadout RFOUT VSS cparasitic c=100f

xlg RFIN IN VSS coil_lg
xls DEGEN VSS VSS coil_ls
xld TANK VDD VSS coil_ld

xcore VDD VSS IBIAS IN DEGEN TANK RFOUT lna_core
.ends lna
