* LNA input stage
.subckt lna_input IN DEGEN TANK VB VDD VSS

* input device and cascode
xm1 CASCODE GATE DEGEN VSS sg13_lv_nmos w=128.8u l=0.13u ng=56 ; 42 uA/um, gm/ID 8 at 5.4 mA (gm/ID table, VDS 0.6 V): 43 mS for the match
xm2 TANK VDD CASCODE VSS sg13_lv_nmos w=640u l=0.13u ng=128 ; 8.4 uA/um, gm/ID 13: small V_GS2 leaves M1 0.24 V over V_DSAT at ss_cold

* match and gate bias
xcin IN GATE cap_cmim w=64u l=64u ; 6.1 pF in the resonance, above 5 pF because a smaller C_in lowers the real part of the match
xcex GATE DEGEN cap_cmim w=15.2u l=15.2u ; 0.35 pF, brings C_gs to resonance with coil_lg and coil_ls at 2.44 GHz
xrb1 VB GATE VSS rppd w=0.5u l=24u ; 12.6 kohm typ and 11.3 kohm at bcs, so its noise stays near 0.1 dB

* Wire loads are estimates until the core is extracted.
xcwg GATE VSS cparasitic c=20f
xcwd DEGEN VSS cparasitic c=30f
xcwt TANK VSS cparasitic c=30f
.ends lna_input
