* LNA bias
.subckt lna_bias IBIAS VB VB6 VDD VSS

* reference diode and VB filter
xmb IBIAS IBIAS VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=2 ; two of M1's 2.3 um fingers, ratio 28
xrf IBIAS VB VSS rppd w=0.5u l=20u ; 10.4 kohm, with xcb filters the mirror noise above 8 MHz
xcb VB VSS cap_cmim w=62u l=20.9u ; 2 pF, holds VB at RF so that R_b1 is the only shunt at M1's gate

* Mirror half the reference into a PMOS turn-around, because IBIAS is the only reference.
xmn TURN VB VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1 ; one of M1's fingers, 100 uA
xmpd TURN TURN VDD VDD sg13_lv_pmos w=20u l=0.3u ng=10 ; 5 uA/um, V_SG 0.61 V at ss_cold leaves xmn 0.26 V over V_DSAT
xmpo DIODE6 TURN VDD VDD sg13_lv_pmos w=22u l=0.3u ng=11 ; ratio 11/10 for 108 uA

* VB6 diode and filter
xm6d DIODE6 DIODE6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; one of M6's 3 um fingers, ratio 60 for 6.5 mA
xrf6 DIODE6 VB6 VSS rppd w=0.5u l=20u ; 10.4 kohm, filters the diode noise that M6 multiplies by 60
xcb6 VB6 VSS cap_cmim w=62u l=20.9u ; 2 pF, holds M6's gate at RF
.ends lna_bias
