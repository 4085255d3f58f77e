Jerlo input-node MIM mismatch draw
* supply for the corner check; the capacitors see only the ac sources
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg

* two drawing instances of the Cin plate and one of the Cf unit with the draw left off
Va a 0 dc 0 ac 1
Vb b 0 dc 0 ac 1
Vc c 0 dc 0 ac 1
Xa a 0 jerlo_mim w=57.735u l=57.735u mm_ok=1
Xb b 0 jerlo_mim w=57.735u l=57.735u mm_ok=1
Xc c 0 jerlo_mim w=8.12u l=8.12u

.control
ac lin 1 1meg 1meg
let ca = mag(i(Va))/(2*pi*1e6)
let cb = mag(i(Vb))/(2*pi*1e6)
let cc = mag(i(Vc))/(2*pi*1e6)
let plate_a_ff = ca*1e15
let plate_b_ff = cb*1e15
let unit_ff = cc*1e15
print plate_a_ff plate_b_ff unit_ff
.endc
.end
