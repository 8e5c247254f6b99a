* LNA active core
.subckt lna_core VDD VDDO VSS IBIAS IN DEGEN TANK OUT EN LOWGAIN
xinput IN DEGEN TANK VB VDD VSS lna_input
xbias IBIAS VB VB6 ENB VDD VSS lna_bias
xtank TANK LGB VDD VSS lna_tank
xbuffer TANK VB6 OUT VDDO VSS lna_buffer
xcontrol EN LOWGAIN ENB LGB VDD VSS lna_control

* supply decoupling
* The tank, M2's gate and R_t return to VDD, and M1's source loop to the VSS
* landing, so the cascode's signal current must close through this path on
* chip and not through the bond wires. Its series resistance damps the
* resonance of the decoupling with the supply and ground wires.
xdamp VDD DAMP VSS rsil w=14u l=4u ; 2.6 ohm, about 3.2 ohm with the VSS bus: damps the wires' resonance with 37 pF near 0.7 GHz, and the path stays near 3.5 ohm at 2.44 GHz
* 37 pF in six plates, each under the kit's largest MIM area. Less capacitance
* lets a short supply wire and the decoupling resonate near the band.
xdecap1 DAMP VSS cap_cmim w=64u l=64u
xdecap2 DAMP VSS cap_cmim w=64u l=64u
xdecap3 DAMP VSS cap_cmim w=64u l=64u
xdecap4 DAMP VSS cap_cmim w=64u l=64u
xdecap5 DAMP VSS cap_cmim w=64u l=64u
xdecap6 DAMP VSS cap_cmim w=64u l=64u
.ends lna_core
