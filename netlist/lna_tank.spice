* LNA tank
.subckt lna_tank TANK LGB VDD VSS

* tuning and de-Q
* R_t in parallel with coil_ld (about 470 ohm at Q 10) and the follower's input
* (about 450 ohm) loads the tank to about 85 ohm, a loaded Q near 1.8, so the
* gain moves little when C_t and the coils shift over corners. The gain no
* longer leans on the VDD wire, since the follower draws from VDDO, and R_t
* sets it alone.
xct VDD TANK cap_cmim w=9.5u l=9.5u  ; 0.14 pF: with coil_ld, M2's drain, the follower's input, the off low-gain switch and the drawn TANK wiring, the gain peaks near 2.42 GHz at tt, so the slow corners keep their gain; bottom plate on TANK, so it adds no VDD-VSS capacitance
xrt TANK VDD VSS rsil w=2u l=36.5u  ; 128 ohm typ, of rsil (TC1 +3.1e-3/K), so that the tank's gain rises with temperature as M1's g_m falls: S21 13.3 to 14.6 dB over the corners

* low-gain branch
* LOWGAIN high loads the tank with about 30 ohm more, returned to VDD beside
* R_t and never through VSS. Its ends sit only coil_ld's DC drop apart, so the
* mode moves no bias, but the branch takes 0.4 to 0.85 mA of the cascode's
* current past coil_ld.
* The rppd sits on the TANK side, so that it limits the current of the switch's
* drain junction when the tank swings above VDD.
xrlg TANK LOWGAIN_DRAIN VSS rppd w=16u l=0.6u ; 14 ohm: with the switch, a gain step of 9.2 to 10.4 dB over the corners
xmlg LOWGAIN_DRAIN LGB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 ; 10 ohm on at tt, 7 at ff_cold and 14 at ss_hot
.ends lna_tank
