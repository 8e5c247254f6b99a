Quality factor of coil_ld, P2 and SUB grounded
vbias vdd 0 {vdd}
rbias vdd 0 1k
xcoil p1 0 0 coil_ld
iport 0 p1 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y11 = 1 / v(p1)
let q = -imag(y11) / real(y11)
let l = imag(v(p1)) / (2 * pi * 2.44e9) * 1e9
echo "q_2g44 = $&q"
echo "l_nh = $&l"
.endc
.end
