* LNA tank
.subckt lna_tank TANK VDD VSS

* tuning and de-Q
* R_t in parallel with coil_ld (about 470 ohm at Q 10) and the follower's input
* (about 450 ohm) loads the tank to about 85 ohm, a loaded Q near 1.8, so the
* gain moves little when C_t and the coils shift over corners. The gain no
* longer leans on the VDD wire, since the follower draws from VDDO, and R_t
* sets it alone.
xct VDD TANK cap_cmim w=13.5u l=13.5u  ; 0.29 pF: with coil_ld, M2's drain, the follower's input and the drawn TANK wiring, the gain peaks near 2.44 GHz at tt, so the slow corners keep their gain; bottom plate on TANK, so it adds no VDD-VSS capacitance
xrt TANK VDD VSS rppd w=5u l=2.3u  ; 135 ohm typ: S21 12.0 dB at ss_hot, and K with one 1.1 nH VSS wire 1.11 at ff_cold

.ends lna_tank
