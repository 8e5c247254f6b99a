* LNA tank
.subckt lna_tank TANK VDD VSS

* tuning and de-Q
* The input stage delivers about 40 mS from the source EMF, and the follower's
* A_f is 0.6 into 50 ohm, so S21 = 15 dB needs a loaded tank near 115 ohm by
* hand. R_t in parallel with coil_ld (about 470 ohm at Q 10) and the follower
* input (about 450 ohm) gives about 100 ohm, a loaded Q near 2.2, so the gain
* moves little when C_t and the coils shift over corners.
xct VDD TANK cap_cmim w=13.5u l=13.5u  ; 0.46 pF: with coil_ld, M2's drain, the follower's input and the drawn TANK wiring, the gain peaks at 2.44 GHz at tt; bottom plate on TANK, so it adds no VDD-VSS capacitance
xrt TANK VDD VSS rppd w=5u l=2.0u  ; 120 ohm typ

.ends lna_tank
