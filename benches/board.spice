* Bench board around the LNA
.subckt board SUPPLY VDD VSS IBIAS
* One bond wire to VDD. VSS returns through two in parallel (or the exposed
* pad), the most that the port table allows.
lvdd SUPPLY vdd_wire 1n
rvdd vdd_wire VDD 0.2
lvss 0 vss_wire 0.5n
rvss vss_wire VSS 0.1

* reference current from the chip's bias generator
ibias SUPPLY IBIAS dc 200u
.ends board
