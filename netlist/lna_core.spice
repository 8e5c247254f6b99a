* LNA active core
.subckt lna_core VDD VSS IBIAS IN DEGEN TANK OUT
xinput IN DEGEN TANK VB VDD VSS lna_input
xbias IBIAS VB VB6 VDD VSS lna_bias
xtank TANK VDD VSS lna_tank
xbuffer TANK VB6 OUT VDD VSS lna_buffer

* supply decoupling, damped
* The rppd sits on the VDD side and the cmim's bottom plate on VSS. A plate on
* DAMP would add about 0.3 pF to the substrate across the damping, and K with
* one VSS bond wire would fall below 1.
xdamp VDD DAMP VSS rppd w=5u l=2u ; 118 ohm: damps the bond-wire resonance and keeps VDD and VSS apart in the band, which holds K
xdecap DAMP VSS cap_cmim w=200u l=200u ; 60 pF: supply resonance with the bond wires below 1 GHz

* rail overlap and wells, estimated until the core is extracted
xcrail VDD VSS cparasitic c=100f
.ends lna_core
