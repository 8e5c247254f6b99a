* Bench board around the LNA
.param vss_inductance=0.5n vss_resistance=0.1 lowgain=0

* Bond wires
* One bond wire each to VDD and to the follower's VDDO. VSS returns through two in parallel (or the exposed
* pad), the most that the port table allows, unless a row asks for more.
.subckt wires SUPPLY VDD VDDO VSS VSSO
lvdd SUPPLY vdd_wire 1n
rvdd vdd_wire VDD 0.2
lvddo SUPPLY vddo_wire 1n
rvddo vddo_wire VDDO 0.2
lvss 0 vss_wire {vss_inductance}
rvss vss_wire VSS {vss_resistance}
lvsso 0 vsso_wire 1n
rvsso vsso_wire VSSO 0.2
.ends wires

* Board
* The chip's bias generator feeds IBIAS, and its logic holds EN high and
* LOWGAIN at {lowgain} (0 or 1), each through 1 kohm.
.subckt board SUPPLY VDD VDDO VSS VSSO IBIAS EN LOWGAIN
xwires SUPPLY VDD VDDO VSS VSSO wires
ibias SUPPLY IBIAS dc 200u
ren SUPPLY EN 1k
vlowgain lowgain_level 0 {lowgain * vdd}
rlowgain lowgain_level LOWGAIN 1k
.ends board
