* LNA tank
.subckt lna_tank TANK VDD VSS

* tuning and de-Q
* R_L = S21/(2 G_m A_f) = 5.6/(2 * 56 mS * 0.6) is about 84 ohm. coil_ld (about 470 ohm
* in parallel at Q 10) and the follower input (about 450 ohm) take part of it, so R_t is
* 126 ohm and the loaded Q is 1.7, low enough to hold the gain within 1 dB of typical at every corner.
xct TANK VDD cap_cmim w=21.3u l=21.3u  ; 0.68 pF: with coil_ld 3.05 nH, 0.3 pF of M2 drain and 0.3 pF of follower input, 2.44 GHz
xrt TANK VDD VSS rppd w=5u l=4u  ; TMP

* estimated wire load
xcw TANK VSS cparasitic c=30f

.ends lna_tank
