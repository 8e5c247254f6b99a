LNA S-parameters, 0.1 to 10 GHz
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

vsupply supply 0 {vdd}
xboard supply vdd vddo vss vsso ibias en lowgain board
xdut rfin rfout ibias vdd vddo vss vsso en lowgain lna

* 50 ohm ports referred to the board ground
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* gain and match over the band
sp lin 17 2.40e9 2.48e9
let s11db = db(s_1_1)
let s21db = db(s_2_1)
meas sp s21_db find s21db at=2.44e9
meas sp s11_max_db max s11db
meas sp s21_min_band_db min s21db
echo "s21_db = $&s21_db"
echo "s11_max_db = $&s11_max_db"
echo "s21_min_band_db = $&s21_min_band_db"

* centres of the match and the gain
sp lin 181 2.0e9 2.9e9
let s11db = db(s_1_1)
let s21db = db(s_2_1)
meas sp s11_min_freq min_at s11db
meas sp s21_peak_freq max_at s21db
let s11_min_freq_ghz = s11_min_freq / 1e9
let s21_peak_freq_ghz = s21_peak_freq / 1e9
echo "s11_min_freq_ghz = $&s11_min_freq_ghz"
echo "s21_peak_freq_ghz = $&s21_peak_freq_ghz"

* stability, Rollett K and the mu factor
sp dec 200 1e8 1e10
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1)*delta) + mag(s_1_2*s_2_1))
meas sp k_min min k
meas sp mu_min min mu
let s22db = db(s_2_2)
meas sp s22_db find s22db at=2.44e9

echo "k_min = $&k_min"
echo "mu_min = $&mu_min"
echo "s22_db = $&s22_db"

* write the curves of this run into its own folder
let s11db = db(s_1_1)
let s21db = db(s_2_1)
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.dat s11db s21db s22db k mu

* gain step, S21 at 2.44 GHz less S21 there with LOWGAIN high
alterparam lowgain = 1
reset
sp lin 3 2.43e9 2.45e9
let s21db_low = db(s_2_1)
meas sp s21_low_gain_db find s21db_low at=2.44e9
let gain_step_db = sp1.s21_db - s21_low_gain_db
echo "gain_step_db = $&gain_step_db"
.endc
.end
