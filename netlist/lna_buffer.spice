* LNA output follower
.subckt lna_buffer TANK VB6 OUT VDD VSS

* follower and sink
xrg TANK GATE VSS rppd w=3u l=1u  ; 110 ohm: Re(Z_in) above 80 ohm from 1 to 10 GHz at every corner
xm5 VDD GATE SOURCE VSS sg13_lv_nmos w=400u l=0.13u ng=80  ; 16 uA/um, gm/ID 11 in the gm/ID table: 71 mS, A_f 0.6, OIP3 +12 dBm
xm6 SOURCE VB6 VSS VSS sg13_lv_nmos w=600u l=0.13u ng=120  ; 60 times the VB6 diode: 6.5 mA at gm/ID 12, V_DSAT 0.16 V

* Bypass VB6 at M6. Its 0.24 pF of gate-drain overlap would otherwise couple the output
* onto VB6, and M6 would then sink part of the signal current (2.4 dB of gain lost with
* only the bias diode on VB6).
xcb VB6 VSS cap_cmim w=90u l=90u  ; 12 pF, 5 ohm at 2.44 GHz

* output coupling, bottom plate on the driven source
xco OUT SOURCE cap_cmim w=63u l=63u  ; 6 pF, 11 ohm at 2.44 GHz

* estimated wire loads
xcg GATE VSS cparasitic c=20f
xcs SOURCE VSS cparasitic c=50f

.ends lna_buffer
