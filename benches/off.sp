LNA off current with EN low and IBIAS left on
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* EN is low from the start, and the bias generator leaves IBIAS at 200 uA
* from a supply of its own, so i(vsupply) is VDD's and VDDO's current alone.
vsupply supply 0 pwl(0 0 1u {vdd})
xwires supply vdd vddo vss vsso wires
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc 200u
ven en_drive 0 dc 0
ren en_drive en 1k
vlowgain lowgain_drive 0 dc 0
rlowgain lowgain_drive lowgain 1k

* The amplifier's two halves at the top level, as in the modes bench
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo landing ibias in degen tank rfout en lowgain lna_core
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
tran 10n 5u
let isup = -i(vsupply)

* off current, averaged over the last microsecond
meas tran idd_off avg isup from=4u to=5u
let off_current_ua = 1e6 * idd_off
echo "off_current_ua = $&off_current_ua"
.endc
.end
