* LNA input stage
.subckt lna_input IN DEGEN TANK VB VDD VSS

* input device and cascode
* Each device is drawn as two halves with the bias reference between them.
xm1a CASCODE GATE DEGEN VSS sg13_lv_nmos w=64.4u l=0.13u ng=28 ; 42 uA/um, gm/ID 8 at 5.4 mA for both halves (gm/ID table, VDS 0.6 V): 43 mS for the match
xm1b CASCODE GATE DEGEN VSS sg13_lv_nmos w=64.4u l=0.13u ng=28
* End dummies of M1's row, every terminal on VSS
xmdl VSS VSS VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1
xmdr VSS VSS VSS VSS sg13_lv_nmos w=2.3u l=0.13u ng=1

xm2a TANK VDD CASCODE VSS sg13_lv_nmos w=320u l=0.13u ng=64 ; 8.4 uA/um, gm/ID 13: small V_GS2 leaves M1 0.24 V over V_DSAT at ss_cold
xm2b TANK VDD CASCODE VSS sg13_lv_nmos w=320u l=0.13u ng=64

* match and gate bias
xcin IN GATE cap_cmim w=64u l=64u ; 6.1 pF in the resonance, above 5 pF because a smaller C_in lowers the real part of the match
xcex GATE DEGEN cap_cmim w=18u l=12.5u ; 0.34 pF, with the drawn core's own gate capacitance, brings C_gs to resonance with coil_lg and coil_ls at 2.44 GHz with half the ground wires' range in the loop
xrb1 VB GATE VSS rppd w=0.5u l=24u ; 12.6 kohm typ and 11.3 kohm at bcs, so its noise stays near 0.1 dB
.ends lna_input
