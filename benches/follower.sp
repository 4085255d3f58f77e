Jerlo settle follower block bench
* supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Vfol vdd_f 0 {vdd}
Vfol_load vdd_l 0 {vdd}

* bias distributor for vbn and vcm
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* enable every follower at 10 us
Ven en_src 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
Ven_n en_n_src 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.005u 0)

* start OUT at 0 V and at vdd, with 120 pF and 10 pF
Ren_1 en_src en_1 1k
Ren_n_1 en_n_src en_n_1 1k
Xfollower_1 vdd_f 0 vcm out_1 en_1 en_n_1 vbn jerlo_follower
Cload_1 out_1 0 120p
Ren_2 en_src en_2 1k
Ren_n_2 en_n_src en_n_2 1k
Xfollower_2 vdd_f 0 vcm out_2 en_2 en_n_2 vbn jerlo_follower
Cload_2 out_2 0 120p
Ren_3 en_src en_3 1k
Ren_n_3 en_n_src en_n_3 1k
Xfollower_3 vdd_f 0 vcm out_3 en_3 en_n_3 vbn jerlo_follower
Cload_3 out_3 0 10p
Ren_4 en_src en_4 1k
Ren_n_4 en_n_src en_n_4 1k
Xfollower_4 vdd_f 0 vcm out_4 en_4 en_n_4 vbn jerlo_follower
Cload_4 out_4 0 10p
.ic v(out_1)=0 v(out_2)={vdd} v(out_3)=0 v(out_4)={vdd}

* Load a fifth follower with the OTA's idle output stage, which sources 0.5 uA from 150 us and
* sinks 0.5 uA from 250 us.
Ren_l en_src en_l 1k
Ren_n_l en_n_src en_n_l 1k
Xfollower_l vdd_l 0 vcm out_l en_l en_n_l vbn jerlo_follower
Cload_l out_l 0 120p
Iota 0 out_l dc 0 pwl(0 0 150u 0 151u 0.5u 250u 0.5u 251u -0.5u)
.ic v(out_l)=0.28

.include benches/bias_one_core.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vdd_f) v(vcm) v(out_1) v(out_2) v(out_3) v(out_4) v(out_l) i(Vfol_load)
tran 0.1u 350u
wrdata follower.dat v(vdd_f) v(vcm) v(out_1) v(out_2) v(out_3) v(out_4) v(out_l) i(Vfol_load)
.endc
.end
