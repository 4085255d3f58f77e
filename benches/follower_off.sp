Jerlo settle follower off-state bench
* supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Vfol vdd_f 0 {vdd}

* bias distributor for vbn and vcm
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* hold the follower off and force OUT
Ven en_src 0 0
Ven_n en_n_src 0 {vdd}
Ren en_src en 1k
Ren_n en_n_src en_n 1k
Xfollower vdd_f 0 vcm out en en_n vbn jerlo_follower
Vforce out 0 dc 0.28 ac 1

.include benches/bias_one_core.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* sweep OUT past vdd; the measurement keeps 0.05 V to vdd - 0.1 V
save v(vdd_f) i(Vforce) i(Vfol)
dc Vforce 0.05 1.32 0.01
wrdata follower_leak.dat v(vdd_f) i(Vforce) i(Vfol)

* read the capacitance that the off follower adds to OUT
ac lin 3 50k 200k
let current_real = real(i(Vforce))
let current_imag = imag(i(Vforce))
wrdata follower_cap.dat current_real current_imag
.endc
.end
