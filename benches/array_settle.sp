Jerlo array isolation while channel 0 settles
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 300 mV step of either sign on inp0 at 50 us, which rails OUT0; step_v comes from the row
Vinp0 inp_src0 0 dc 0 pwl(0 0 50u 0 51u {step_v})
Vinn0 inn_src0 0 0
Rinp0 inp_src0 inp0 10k noisy=0
Rinn0 inn_src0 inn0 10k noisy=0

* the other electrodes at rest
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

* test port and shared controls idle, settle0 asserted for 100 us at 250 us
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Rshort short_src short 1k
Rinj inj_src inj 1k
Vsettle0 settle_src0 0 dc 0 pwl(0 0 250u 0 250.01u {vdd} 350u {vdd} 350.01u 0)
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
save v(out0) v(out1) v(out2) v(out3) v(vcm) v(xdut.xcore0.hold)

* Run 500 us past the longest hold, which ends 0.55 to 0.86 ms after settle0 falls.
tran 0.1u 1.7m 0 0.5u
wrdata array_settle.dat v(out0) v(out1) v(out2) v(out3) v(vcm) v(xdut.xcore0.hold)
.endc
.end
