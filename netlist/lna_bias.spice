* LNA bias
.subckt lna_bias IBIAS VB VB6 ENB VDD VSS

* reference leg
* The reference's drain sits one cascode V_GS below VDD, where M1's and M6's
* drains sit, so that both copies follow IBIAS and not the supply.
xmc IBIAS VDD REFDRAIN VSS sg13_lv_nmos w=25u l=0.13u ng=5 ; five of M2's 5 um fingers at its 8 uA/um, so its V_GS tracks the cascode's
xmb REFDRAIN IBIAS VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=2 ; two of M1's 2.3 um fingers, ratio 28
xmdm VSS VSS VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1 ; fills M1's row beside the reference
xrf IBIAS VB VSS rppd w=0.5u l=5u ; 2.7 kohm: in series with R_b1 it charges the gate on wake-up, and with xcb it still filters the mirror noise above 30 MHz
xcb VB VSS cap_cmim w=62u l=20.9u ; 2 pF, holds VB at RF so that R_b1 is the only shunt at M1's gate

* VB6 filter
* R_f6 hangs on IBIAS beside R_f, so that VB6's 26 pF charges beside VB and
* not through it on wake-up.
xrf6 IBIAS VB6 VSS rppd w=0.5u l=7.7u ; 4.1 kohm: with the bypass it filters the reference noise above 1.5 MHz
xcb6 VB6 VSS cap_cmim w=62u l=20.9u ; 2 pF, holds M6's gate at RF

* pull-downs for the off state
* VB6 needs its own, because through R_f6 alone the 26 pF on it would
* hold M6 on for most of a microsecond.
xmoffb VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; sinks the whole IBIAS through R_f if the bias generator leaves it on
xmoff6 VB6 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the 26 pF on VB6 in about 20 ns
.ends lna_bias
