LNA macro as drawn, supply current
.include $ROOT/netlist/macro.spice

* Ideal supply and reference on the macro's ports. Magic extracts each spiral
* as a wire between its two nets, so the core's tank, its degeneration and its
* input reach VDD, VSS and RFIN only through the coils' drawn metal.
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 200u
xmacro rfin rfout ibias en lowgain vdd vdd 0 lna_macro
ren vdd en 1k
rlowgain lowgain 0 1k
rin rfin 0 50
rout rfout 0 50

.control
set num_threads=1
tran 1n 5u
meas tran idd avg i(vsupply) from=4u to=5u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
.endc
.end
