* Extracted core in the form Magic writes it, cut down to the low-gain switch and its neighbours
.subckt lna_core VDD VDDO VSS IBIAS IN DEGEN TANK OUT EN LOWGAIN
X14 xtank_lowgain_drain lgb VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 VDD lgb xtank_lowgain_drain VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X16 xtank_lowgain_drain LGB VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X20 lgb LOWGAIN VDD VDD sg13_lv_pmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
X21 lgb LOWGAIN VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X30 CASCODE xinput_gate DEGEN VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
C0 TANK VSS 1.2e-14
.ends lna_core
