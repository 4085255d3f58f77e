Jerlo array gain and crosstalk
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* electrodes, 1 V between each pair, driven one channel at a time below
Vinp0 inp_src0 0 dc 0 ac 0
Vinn0 inn_src0 0 dc 0 ac 0
Rinp0 inp_src0 inp0 10k noisy=0
Rinn0 inn_src0 inn0 10k noisy=0
Vinp1 inp_src1 0 dc 0 ac 0
Vinn1 inn_src1 0 dc 0 ac 0
Rinp1 inp_src1 inp1 10k noisy=0
Rinn1 inn_src1 inn1 10k noisy=0
Vinp2 inp_src2 0 dc 0 ac 0
Vinn2 inn_src2 0 dc 0 ac 0
Rinp2 inp_src2 inp2 10k noisy=0
Rinn2 inn_src2 inn2 10k noisy=0
Vinp3 inp_src3 0 dc 0 ac 0
Vinn3 inn_src3 0 dc 0 ac 0
Rinp3 inp_src3 inp3 10k noisy=0
Rinn3 inn_src3 inn3 10k noisy=0

* test port and shared controls, idle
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
.control
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3)

* drive each channel in turn
alter @Vinp0[acmag] = 0.5
alter @Vinn0[acmag] = 0.5
alter @Vinn0[acphase] = 180
ac lin 5 10 50
wrdata array_ac_0.dat real(v(out0)) imag(v(out0)) real(v(out1)) imag(v(out1)) real(v(out2)) imag(v(out2)) real(v(out3)) imag(v(out3))
alter @Vinp0[acmag] = 0
alter @Vinn0[acmag] = 0

alter @Vinp1[acmag] = 0.5
alter @Vinn1[acmag] = 0.5
alter @Vinn1[acphase] = 180
ac lin 5 10 50
wrdata array_ac_1.dat real(v(out0)) imag(v(out0)) real(v(out1)) imag(v(out1)) real(v(out2)) imag(v(out2)) real(v(out3)) imag(v(out3))
alter @Vinp1[acmag] = 0
alter @Vinn1[acmag] = 0

alter @Vinp2[acmag] = 0.5
alter @Vinn2[acmag] = 0.5
alter @Vinn2[acphase] = 180
ac lin 5 10 50
wrdata array_ac_2.dat real(v(out0)) imag(v(out0)) real(v(out1)) imag(v(out1)) real(v(out2)) imag(v(out2)) real(v(out3)) imag(v(out3))
alter @Vinp2[acmag] = 0
alter @Vinn2[acmag] = 0

alter @Vinp3[acmag] = 0.5
alter @Vinn3[acmag] = 0.5
alter @Vinn3[acphase] = 180
ac lin 5 10 50
wrdata array_ac_3.dat real(v(out0)) imag(v(out0)) real(v(out1)) imag(v(out1)) real(v(out2)) imag(v(out2)) real(v(out3)) imag(v(out3))
alter @Vinp3[acmag] = 0
alter @Vinn3[acmag] = 0
.endc
.end
