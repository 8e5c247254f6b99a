* LNA output follower
.subckt lna_buffer TANK VB6 OUT VDDO VSS

* follower and sink
xrg TANK GATE VSS rppd w=3u l=1.15u  ; 120 ohm: Re(Z_in) above 80 ohm from 1 to 10 GHz at every corner
xm5a VDDO GATE SOURCE VSS sg13_lv_nmos w=200u l=0.13u ng=40  ; 16 uA/um, gm/ID 11 in the gm/ID table: 71 mS for both halves, A_f 0.6, OIP3 +12 dBm
xm5b VDDO GATE SOURCE VSS sg13_lv_nmos w=200u l=0.13u ng=40
xm6a SOURCE VB6 VSS VSS sg13_lv_nmos w=71.3u l=0.13u ng=31  ; both halves 62 of the reference's 2.3 um fingers at its density on VB6, 6.2 mA
xm6b SOURCE VB6 VSS VSS sg13_lv_nmos w=71.3u l=0.13u ng=31

* Bypass VB6 at M6. Its 0.24 pF of gate-drain overlap would otherwise couple the output
* onto VB6, and M6 would then sink part of the signal current (2.4 dB of gain lost with
* only the bias leg holding VB6).
xcba VB6 VSS cap_cmim w=63.6u l=63.6u  ; both 12 pF, 5 ohm at 2.44 GHz, in two plates under the kit's largest MIM area
xcbb VB6 VSS cap_cmim w=63.6u l=63.6u

* output coupling, bottom plate on OUT so that its substrate capacitance does not load SOURCE
xco SOURCE OUT cap_cmim w=63u l=63u  ; 6 pF, 11 ohm at 2.44 GHz

.ends lna_buffer
