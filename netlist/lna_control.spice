* LNA mode control
.subckt lna_control EN LOWGAIN ENB LGB VDD VSS

* complements of the static controls, in the VDD domain
xmenn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives only the two pull-down gates
xmenp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmlgn LGB LOWGAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the low-gain switch's gate against the tank swing
xmlgp LGB LOWGAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends lna_control
