* LNA active core
.subckt lna_core VDD VSS IBIAS IN DEGEN TANK OUT
xinput IN DEGEN TANK VB VDD VSS lna_input
xbias IBIAS VB VB6 VDD VSS lna_bias
xtank TANK VDD VSS lna_tank
xbuffer TANK VB6 OUT VDD VSS lna_buffer

* supply decoupling, damped
xdecap VDD DAMP cap_cmim w=200u l=200u ; 60 pF: supply resonance with the bond wires below 1 GHz
xdamp DAMP VSS VSS rppd w=5u l=2u ; 118 ohm: damps the bond-wire resonance and keeps VDD and VSS apart in the band, which holds K
.ends lna_core
