* LNA tank
.subckt lna_tank TANK LGB VDD VSS

* tuning and de-Q
* R_t in parallel with coil_ld and the follower's input sets the tank's loaded
* resistance, and with it the gain, for a loaded Q near 2, so the gain moves
* little when C_t and the coils shift over corners. The tank returns to VDD,
* which the core's decoupling ties to the VSS landing at RF.
xct VDD TANK cap_cmim w=9.5u l=9.5u  ; 0.14 pF: with coil_ld, M2's drain, the follower's input, the off low-gain switch and the drawn TANK wiring, the gain peaks near 2.44 GHz at tt; bottom plate on TANK, so it adds no VDD-VSS capacitance
xrt TANK VDD VSS rsil w=1.15u l=36u  ; 223 ohm typ, of rsil (TC1 +3.1e-3/K), so that the tank's gain rises with temperature as M1's g_m falls; 1.15 um wide to fit the drawn core's height

* low-gain branch
* LOWGAIN high loads the tank with about 40 ohm more, returned to VDD beside
* R_t and never through VSS. Its ends sit only coil_ld's DC drop apart, so the
* mode moves no bias, but the branch takes 0.3 to 0.65 mA of the cascode's
* current past coil_ld.
* The rppd sits on the TANK side, so that it limits the current of the switch's
* drain junction when the tank swings above VDD.
xrlg TANK LOWGAIN_DRAIN VSS rppd w=16u l=1.5u ; 29 ohm: with the switch, a gain step near 10 dB over the corners
xmlg LOWGAIN_DRAIN LGB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 ; 10 ohm on at tt, 7 at ff_cold and 14 at ss_hot
.ends lna_tank
