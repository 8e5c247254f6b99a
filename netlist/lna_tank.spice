* LNA tank
.subckt lna_tank TANK VDD VSS

* tuning and de-Q
* The input stage delivers about 40 mS from the source EMF, and the follower's
* A_f is 0.6 into 50 ohm, so S21 = 15 dB needs a loaded tank near 115 ohm by
* hand. R_t in parallel with coil_ld (about 470 ohm at Q 10) and the follower
* input (about 450 ohm) gives about 100 ohm, a loaded Q near 2.2, so the gain
* moves little when C_t and the coils shift over corners.
xct TANK VDD cap_cmim w=21.3u l=21.3u  ; 0.68 pF: with coil_ld 3.05 nH, 0.37 pF of M2 drain and 0.3 pF of follower input, 2.44 GHz
xrt TANK VDD VSS rppd w=5u l=3.6u  ; 200 ohm typ, 219 ohm wcs: S21 15.0 dB at tt, 12.5 to 16.9 dB over corners

* estimated wire load
xcw TANK VSS cparasitic c=30f

.ends lna_tank
