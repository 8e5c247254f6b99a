* Bench board around the LNA
.param vdd_inductance=1n vdd_resistance=0.2 vddo_inductance=1n vddo_resistance=0.2
.param vss_inductance=0.5n vss_resistance=0.1 vsso_inductance=1n vsso_resistance=0.2
.param lowgain=0

* Bond wires
* Each wire sits at the port table's bound unless a row sets it shorter. VSS
* returns through two wires in parallel (or the exposed pad), and a row may
* also set one longer wire there.
.subckt wires SUPPLY VDD VDDO VSS VSSO
lvdd SUPPLY vdd_wire {vdd_inductance}
rvdd vdd_wire VDD {vdd_resistance}
lvddo SUPPLY vddo_wire {vddo_inductance}
rvddo vddo_wire VDDO {vddo_resistance}
lvss 0 vss_wire {vss_inductance}
rvss vss_wire VSS {vss_resistance}
lvsso 0 vsso_wire {vsso_inductance}
rvsso vsso_wire VSSO {vsso_resistance}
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
