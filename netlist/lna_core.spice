* LNA active core
.subckt lna_core VDD VDDO VSS IBIAS IN DEGEN TANK OUT EN LOWGAIN
xinput IN DEGEN TANK VB VDD VSS lna_input
xbias IBIAS VB VB6 ENB VDD VSS lna_bias
xtank TANK LGB VDD VSS lna_tank
xbuffer TANK VB6 OUT VDDO VSS lna_buffer
xcontrol EN LOWGAIN ENB LGB VDD VSS lna_control

* supply decoupling, damped
* The rppd sits on the VDD side and the cmim's bottom plate on VSS. A plate on
* DAMP would add about 0.3 pF to the substrate across the damping, and K with
* one VSS bond wire would fall below 1.
xdamp VDD DAMP VSS rppd w=5u l=3.5u ; about 200 ohm: damps the supply loop of the bond wires, the decoupling and the drawn core's rail capacitance, which holds K with one long VSS wire
* 18 pF in three plates, each under the kit's largest MIM area. On the schematic,
* 60 pF gave K only about 0.015 higher than 12 to 24 pF with one 1 nH VSS wire,
* because the resistor sets the damping.
xdecap1 DAMP VSS cap_cmim w=64u l=64u
xdecap2 DAMP VSS cap_cmim w=64u l=64u
xdecap3 DAMP VSS cap_cmim w=64u l=64u
.ends lna_core
