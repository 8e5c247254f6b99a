LNA RF envelope after EN rises
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* time step, in points per period of the 2.44 GHz tone
.param wake_points=40
.csparam points_per_period={wake_points}

* The supply is up from the start with EN low. EN rises at 20 ns through
* 1 kohm, and the chip's bias generator switches IBIAS on with it from a supply
* of its own, so i(vsupply) is VDD's and VDDO's current alone.
vsupply supply 0 {vdd}
xwires supply vdd vddo vss vsso wires
vbias bias_supply 0 {vdd}
ibias bias_supply ibias pwl(0 0 20n 0 20.1n 200u)
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_drive en 1k
vlowgain lowgain_drive 0 0
rlowgain lowgain_drive lowgain 1k

* The amplifier's two halves at the top level, as in the modes bench
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo landing ibias in degen tank rfout en lowgain lna_core

* -40 dBm available from 50 ohm, 6.325 mV peak open-circuit, from the start
vtone source 0 dc 0 sin(0 6.3246m 2.44g 0 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
save v(en) v(rfout) i(vsupply)
let wake_step = 1 / (2.44e9 * points_per_period)
tran $&wake_step 1.12u 0 $&wake_step

* waveforms on the uniform step, for the post script
let isup = -i(vsupply)
let v_en = v(en)
let v_out = v(rfout)
linearize v_en v_out isup
set wr_singlescale
set wr_vecnames
wrdata wake.txt v_en v_out isup
let wake_step_ps = 1e12 * wake_step
echo "wake_step_ps = $&wake_step_ps"
.endc
.end
