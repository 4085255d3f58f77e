Jerlo array start-up from 0 V
* supply and reference ramp over 10 us
Vdd vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Iref vdd iref dc 250n pwl(0 0 10u 250n)

* electrodes at rest
Vinp0 inp_src0 0 0
Vinn0 inn_src0 0 0
Rinp0 inp_src0 inp0 10k noisy=0
Rinn0 inn_src0 inn0 10k noisy=0
Vinp1 inp_src1 0 0
Vinn1 inn_src1 0 0
Rinp1 inp_src1 inp1 10k noisy=0
Rinn1 inn_src1 inn1 10k noisy=0
Vinp2 inp_src2 0 0
Vinn2 inn_src2 0 0
Rinp2 inp_src2 inp2 10k noisy=0
Rinn2 inn_src2 inn2 10k noisy=0
Vinp3 inp_src3 0 0
Vinn3 inn_src3 0 0
Rinp3 inp_src3 inp3 10k noisy=0
Rinn3 inn_src3 inn3 10k noisy=0

* every channel settles for the first 100 us, following the supply
Vvtest vtest_src 0 dc 0.38 pwl(0 0 10u 0.38)
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Rshort short_src short 1k
Rinj inj_src inj 1k
Vsettle0 settle_src0 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
Rsettle0 settle_src0 settle0 1k
Vsettle1 settle_src1 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
Rsettle1 settle_src1 settle1 1k
Vsettle2 settle_src2 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
Rsettle2 settle_src2 settle2 1k
Vsettle3 settle_src3 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
Rsettle3 settle_src3 settle3 1k

Xdut vdd 0 iref vtest vcm inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 out0 out1 out2 out3 short inj settle0 settle1 settle2 settle3 jerlo_array4
Cload0 out0 0 120p
Cload1 out1 0 120p
Cload2 out2 0 120p
Cload3 out3 0 120p

.include ip/jerlo_channel.spice
.include ip/jerlo_array4.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* Take the final values from an operating point with settle low, solved at the tolerance and
* from the start values that the run script gives, then restore the default for the transient.
op
option vntol=1e-6
let final_vcm = v(vcm)
let final_idd = i(Vdd)
let final_vbp = @n.xdut.xbias.xmvbp.nsg13_lv_pmos[ids]
let final_out0 = v(out0)
let final_out1 = v(out1)
let final_out2 = v(out2)
let final_out3 = v(out3)
let final_vbn0 = @n.xdut.xcore0.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let final_vps0 = @n.xdut.xcore0.xdiodes.xmvps.nsg13_lv_nmos[ids]
let final_vbn1 = @n.xdut.xcore1.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let final_vps1 = @n.xdut.xcore1.xdiodes.xmvps.nsg13_lv_nmos[ids]
let final_vbn2 = @n.xdut.xcore2.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let final_vps2 = @n.xdut.xcore2.xdiodes.xmvps.nsg13_lv_nmos[ids]
let final_vbn3 = @n.xdut.xcore3.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let final_vps3 = @n.xdut.xcore3.xdiodes.xmvps.nsg13_lv_nmos[ids]
set final_vcm = "$&final_vcm"
set final_idd = "$&final_idd"
set final_vbp = "$&final_vbp"
set final_out0 = "$&final_out0"
set final_out1 = "$&final_out1"
set final_out2 = "$&final_out2"
set final_out3 = "$&final_out3"
set final_vbn0 = "$&final_vbn0"
set final_vbn1 = "$&final_vbn1"
set final_vbn2 = "$&final_vbn2"
set final_vbn3 = "$&final_vbn3"
set final_vps0 = "$&final_vps0"
set final_vps1 = "$&final_vps1"
set final_vps2 = "$&final_vps2"
set final_vps3 = "$&final_vps3"

* start every node at 0 V and keep each core's vbn and vps diode currents
save v(out0) v(out1) v(out2) v(out3) v(vcm) v(vdd) i(Vdd) @n.xdut.xbias.xmvbp.nsg13_lv_pmos[ids]
save @n.xdut.xcore0.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore0.xdiodes.xmvps.nsg13_lv_nmos[ids]
save @n.xdut.xcore1.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore1.xdiodes.xmvps.nsg13_lv_nmos[ids]
save @n.xdut.xcore2.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore2.xdiodes.xmvps.nsg13_lv_nmos[ids]
save @n.xdut.xcore3.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore3.xdiodes.xmvps.nsg13_lv_nmos[ids]
tran 0.2u 2m 0 2u uic
let vbp = @n.xdut.xbias.xmvbp.nsg13_lv_pmos[ids]
let vbn0 = @n.xdut.xcore0.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vps0 = @n.xdut.xcore0.xdiodes.xmvps.nsg13_lv_nmos[ids]
let vbn1 = @n.xdut.xcore1.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vps1 = @n.xdut.xcore1.xdiodes.xmvps.nsg13_lv_nmos[ids]
let vbn2 = @n.xdut.xcore2.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vps2 = @n.xdut.xcore2.xdiodes.xmvps.nsg13_lv_nmos[ids]
let vbn3 = @n.xdut.xcore3.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vps3 = @n.xdut.xcore3.xdiodes.xmvps.nsg13_lv_nmos[ids]
let vcm_final = $final_vcm + 0 * time
let idd_final = $final_idd + 0 * time
let vbp_final = $final_vbp + 0 * time
let out0_final = $final_out0 + 0 * time
let out1_final = $final_out1 + 0 * time
let out2_final = $final_out2 + 0 * time
let out3_final = $final_out3 + 0 * time
let vbn0_final = $final_vbn0 + 0 * time
let vbn1_final = $final_vbn1 + 0 * time
let vbn2_final = $final_vbn2 + 0 * time
let vbn3_final = $final_vbn3 + 0 * time
let vps0_final = $final_vps0 + 0 * time
let vps1_final = $final_vps1 + 0 * time
let vps2_final = $final_vps2 + 0 * time
let vps3_final = $final_vps3 + 0 * time
wrdata array_startup.dat v(out0) v(out1) v(out2) v(out3) v(vcm) v(vdd) i(Vdd) vbp vbn0 vps0 vbn1 vps1 vbn2 vps2 vbn3 vps3 vcm_final idd_final vbp_final out0_final out1_final out2_final out3_final vbn0_final vbn1_final vbn2_final vbn3_final vps0_final vps1_final vps2_final vps3_final
.endc
.end
