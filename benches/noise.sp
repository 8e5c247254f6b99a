LNA noise figure, 2.40 to 2.48 GHz
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

vsupply supply 0 {vdd}
xboard supply vdd vddo vss vsso ibias en lowgain board
xdut rfin rfout ibias vdd vddo vss vsso en lowgain lna

* Source and load resistors are noiseless: the source's noise is added back at
* 290 K below, whatever the corner's temperature, and the load's belongs to the
* next stage.
vsig source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) vsig lin 17 2.40e9 2.48e9
setplot noise1

* noise factor against a 50 ohm source at 290 K
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_density)
let nf_max_db = vecmax(nf)
* point 8 of the 17 is 2.44 GHz
let nf_center_db = nf[8]
echo "nf_max_db = $&nf_max_db"
echo "nf_center_db = $&nf_center_db"

* NF from 1 to 4 GHz against the same 290 K source, into this run's folder
noise v(rfout) vsig lin 301 1e9 4e9
setplot noise3
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf = 10 * log10(1 + inoise_spectrum^2 / source_density)
set wr_singlescale
set wr_vecnames
wrdata noise_curve.dat nf
.endc
.end
