LNA core alone, supply current
.include $ROOT/netlist/lna_core.spice

* ideal supply and reference, coil_ls and coil_ld as their DC resistances at 27 C (calculator table)
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 200u
xcore vdd vdd 0 ibias in degen tank out en lowgain lna_core
ren vdd en 1k
rlowgain lowgain 0 1k
rls degen 0 0.49
rld vdd tank 3.76
rin in 0 1g
rout out 0 50

.control
set num_threads=1
tran 1n 5u
meas tran idd avg i(vsupply) from=4u to=5u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
.endc
.end
