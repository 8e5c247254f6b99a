* LNA bias
.subckt lna_bias IBIAS VB VB6 ENB VDD VSS

* reference diode and VB filter
xmb IBIAS IBIAS VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=2 ; two of M1's 2.3 um fingers, ratio 28
xrf IBIAS VB VSS rppd w=0.5u l=5u ; 2.7 kohm: in series with R_b1 it charges the gate on wake-up, and with xcb it still filters the mirror noise above 30 MHz
xcb VB VSS cap_cmim w=62u l=20.9u ; 2 pF, holds VB at RF so that R_b1 is the only shunt at M1's gate

* Mirror half the reference into a PMOS turn-around, because IBIAS is the only reference.
xmn TURN VB VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1 ; one of M1's fingers, 100 uA
xmpd TURN TURN VDD VDD sg13_lv_pmos w=20u l=0.3u ng=10 ; 5 uA/um, V_SG 0.61 V at ss_cold leaves xmn 0.26 V over V_DSAT
xmpo DIODE6 TURN VDD VDD sg13_lv_pmos w=22u l=0.3u ng=11 ; ratio 11/10 for 108 uA

* VB6 diode and filter
xm6d DIODE6 DIODE6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; one of M6's 3 um fingers, ratio 60 for 6.5 mA
xrf6 DIODE6 VB6 VSS rppd w=0.5u l=7.7u ; 4.1 kohm: VB6 settles within 0.75 us of EN rising, and with the bypass it filters the diode noise above 1.5 MHz
xcb6 VB6 VSS cap_cmim w=62u l=20.9u ; 2 pF, holds M6's gate at RF

* pull-downs for the off state
* VB6 needs its own, because through its diode alone the 26 pF on it would
* hold M6 on for most of a microsecond.
xmoffb VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; sinks the whole IBIAS through R_f if the bias generator leaves it on
xmoff6 VB6 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the 26 pF on VB6 in about 20 ns
.ends lna_bias
