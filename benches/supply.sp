LNA supply current and headroom
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* supply ramps up through the bond wire
vsupply supply 0 pwl(0 0 1u {vdd})
xboard supply vdd vddo vss vsso ibias en lowgain board
* The amplifier's two halves at the top level, not the lna subcircuit, so that
* the core's inner nets can still be probed once the core is extracted.
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo_core landing_core ibias in degen_core tank rfout en lowgain lna_core

* branch currents: M1 through DEGEN, the follower from VDDO, the core's VSS pin
vdegen degen_core degen 0
vfollower vddo vddo_core 0
vlanding landing_core landing 0
rsource rfin 0 50
rload rfout 0 50

* One-finger replicas of M1, M2 and M6, biased after the transient at the
* settled terminal voltages, give V_DSAT without probing a device, so the same
* bench serves the extracted core. Fingers and lengths follow the netlists.
vm1d m1d 0 0
vm1g m1g 0 0
vm1s m1s 0 0
vm2d m2d 0 0
vm2g m2g 0 0
vm2s m2s 0 0
vm6d m6d 0 0
vm6g m6g 0 0
vbulk bulk 0 0
xm1 m1d m1g m1s bulk sg13_lv_nmos w=2.3u l=0.13u ng=1
xm2 m2d m2g m2s bulk sg13_lv_nmos w=5u l=0.13u ng=1
xm6 m6d m6g bulk bulk sg13_lv_nmos w=5u l=0.13u ng=1

.control
set num_threads=1
tran 1n 5u

* settled window
meas tran idd avg i(vsupply) from=4u to=5u
meas tran v_vdd avg v(vdd) from=4u to=5u
meas tran v_vss avg v(landing) from=4u to=5u
meas tran i_m1 avg i(vdegen) from=4u to=5u
meas tran i_follower avg i(vfollower) from=4u to=5u
meas tran i_vss avg i(vlanding) from=4u to=5u
meas tran v_ibias avg v(ibias) from=4u to=5u
meas tran v_gate avg v(xcore.xinput.gate) from=4u to=5u
meas tran v_cascode avg v(xcore.xinput.cascode) from=4u to=5u
meas tran v_degen avg v(degen) from=4u to=5u
meas tran v_tank avg v(tank) from=4u to=5u
meas tran v_vb6 avg v(xcore.vb6) from=4u to=5u
meas tran v_source avg v(xcore.xbuffer.source) from=4u to=5u

* bias the replicas
alter vm1d dc = $&v_cascode
alter vm1g dc = $&v_gate
alter vm1s dc = $&v_degen
alter vm2d dc = $&v_tank
alter vm2g dc = $&v_vdd
alter vm2s dc = $&v_cascode
alter vm6d dc = $&v_source
alter vm6g dc = $&v_vb6
alter vbulk dc = $&v_vss
op
let m1_margin_v = tran1.v_cascode - tran1.v_degen - @n.xm1.nsg13_lv_nmos[vdss]
let m2_margin_v = tran1.v_tank - tran1.v_cascode - @n.xm2.nsg13_lv_nmos[vdss]
let m6_margin_v = tran1.v_source - tran1.v_vss - @n.xm6.nsg13_lv_nmos[vdss]
let idd_ma = -1000 * tran1.idd
let ibias_compliance_v = tran1.v_vdd - tran1.v_ibias

let i_m1_ma = 1000 * tran1.i_m1
let i_follower_ma = 1000 * tran1.i_follower
let i_vss_ma = 1000 * tran1.i_vss
echo "idd_ma = $&idd_ma"
echo "i_m1_ma = $&i_m1_ma"
echo "i_follower_ma = $&i_follower_ma"
echo "i_vss_ma = $&i_vss_ma"
echo "m1_margin_v = $&m1_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "m6_margin_v = $&m6_margin_v"
echo "ibias_compliance_v = $&ibias_compliance_v"
.endc
.end
