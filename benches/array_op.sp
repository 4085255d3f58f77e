Jerlo array idle supply current
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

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

* test port and controls, idle
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Rshort short_src short 1k
Rinj inj_src inj 1k
Vsettle0 settle_src0 0 0
Rsettle0 settle_src0 settle0 1k
Vsettle1 settle_src1 0 0
Rsettle1 settle_src1 settle1 1k
Vsettle2 settle_src2 0 0
Rsettle2 settle_src2 settle2 1k
Vsettle3 settle_src3 0 0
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

* keep each core's vbn diode current beside the supply, to show every core biased
save i(Vdd) v(vcm) v(out0) v(out1) v(out2) v(out3)
save @n.xdut.xcore0.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore1.xdiodes.xmvbn.nsg13_lv_nmos[ids]
save @n.xdut.xcore2.xdiodes.xmvbn.nsg13_lv_nmos[ids] @n.xdut.xcore3.xdiodes.xmvbn.nsg13_lv_nmos[ids]
tran 2u 400u
let vbn0 = @n.xdut.xcore0.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vbn1 = @n.xdut.xcore1.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vbn2 = @n.xdut.xcore2.xdiodes.xmvbn.nsg13_lv_nmos[ids]
let vbn3 = @n.xdut.xcore3.xdiodes.xmvbn.nsg13_lv_nmos[ids]
wrdata array_op.dat i(Vdd) v(vcm) v(out0) v(out1) v(out2) v(out3) vbn0 vbn1 vbn2 vbn3
.endc
.end
