* The LNA macro as drawn: the core and its three coils
* The coils' nets follow coils/coils.toml: coil_lg from IN out to RFIN, coil_ls
* from the VSS landing to DEGEN, coil_ld from VDD to TANK. Their tie rings are
* joined to the core's ring by Metal1, so SUB is VSS.
.subckt lna_macro RFIN RFOUT IBIAS EN LOWGAIN VDD VDDO VSS
xcoils IN RFIN VSS DEGEN VDD TANK VSS coils_coupled
xcore VDD VDDO VSS IBIAS IN DEGEN TANK RFOUT EN LOWGAIN lna_core
.ends lna_macro
