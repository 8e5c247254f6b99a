LNA modes: off current, wake-up, turn-off and the low-gain supply current
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* Supply ramps up with EN high. EN falls at 5 us and rises again at 15 us,
* and LOWGAIN rises at 25 us. The chip's bias generator switches IBIAS with EN
* from a supply of its own, so i(vsupply) is VDD's and VDDO's current alone.
vsupply supply 0 pwl(0 0 1u {vdd})
xwires supply vdd vddo vss vsso wires
vbias bias_supply 0 {vdd}
ibias bias_supply ibias pwl(0 200u 5u 200u 5.0001u 0 15u 0 15.0001u 200u)
ven en_drive 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0 15u 0 15.0001u {vdd})
ren en_drive en 1k
vlowgain lowgain_drive 0 pwl(0 0 25u 0 25.0001u {vdd})
rlowgain lowgain_drive lowgain 1k

* The amplifier's two halves at the top level, as in the supply bench, so that
* GATE and VB6 can be probed on the extracted core
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo landing ibias in degen tank rfout en lowgain lna_core
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
tran 1n 30u
let isup = -i(vsupply)
let v_gate = v(xcore.xinput.gate)
let v_vb6 = v(xcore.vb6)

* settled values before EN falls, after it rises again, and in low gain
meas tran idd_on avg isup from=4u to=5u
meas tran idd_off avg isup from=14u to=15u
meas tran idd_settled avg isup from=24u to=25u
meas tran gate_settled avg v_gate from=24u to=25u
meas tran vb6_settled avg v_vb6 from=24u to=25u
meas tran idd_low_gain avg isup from=29u to=30u

* EN's edges at the pin, at half its swing
meas tran en_high max v(en_drive)
let en_half = 0.5 * en_high
meas tran t_en_fall when v(en)=$&en_half fall=1
meas tran t_en_rise when v(en)=$&en_half rise=1

* turn-off, from EN falling until the supply current is below 1 % of its on value for good
let threshold = 0.01 * idd_on
meas tran t_current_off when isup=$&threshold cross=last from=5u to=15u
let turn_off_us = 1e6 * (t_current_off - t_en_fall)

* wake-up, from EN rising until the supply current is within 1 % and GATE and VB6 within 2 mV, for good
let current_error = abs(isup - idd_settled) / (0.01 * idd_settled)
let gate_error = abs(v_gate - gate_settled) / 2m
let vb6_error = abs(v_vb6 - vb6_settled) / 2m
meas tran t_current_settled when current_error=1 cross=last from=15u to=25u
meas tran t_gate_settled when gate_error=1 cross=last from=15u to=25u
meas tran t_vb6_settled when vb6_error=1 cross=last from=15u to=25u
let current_wake_up_us = 1e6 * (t_current_settled - t_en_rise)
let gate_wake_up_us = 1e6 * (t_gate_settled - t_en_rise)
let vb6_wake_up_us = 1e6 * (t_vb6_settled - t_en_rise)
let wake_up_us = max(current_wake_up_us, max(gate_wake_up_us, vb6_wake_up_us))

let idd_on_ma = 1000 * idd_on
let off_current_ua = 1e6 * idd_off
let low_gain_current_change_pct = 100 * abs(idd_low_gain - idd_settled) / idd_settled
echo "idd_on_ma = $&idd_on_ma"
echo "off_current_ua = $&off_current_ua"
echo "turn_off_us = $&turn_off_us"
echo "current_wake_up_us = $&current_wake_up_us"
echo "gate_wake_up_us = $&gate_wake_up_us"
echo "vb6_wake_up_us = $&vb6_wake_up_us"
echo "wake_up_us = $&wake_up_us"
echo "low_gain_current_change_pct = $&low_gain_current_change_pct"
.endc
.end
