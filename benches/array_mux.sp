Jerlo array on the multiplexed ADC with channel 0 overloaded
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 100 mV electrode offset on inp0 from 20 us, which rails OUT0 high before the first slot
Vinp0 inp_src0 0 dc 0 pwl(0 0 20u 0 21u 0.1)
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

* test port and controls idle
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
Cwire0 out0 0 2p
Cwire1 out1 0 2p
Cwire2 out2 0 2p
Cwire3 out3 0 2p

* ADC sampling capacitor, never reset, visiting out0 to out3 in 125 us slots from 300 us
Csample sample 0 120p
XMmux_n0 out0 mux_on0 sample 0 sg13_lv_nmos w=10u l=0.13u
XMmux_p0 out0 mux_off0 sample vdd sg13_lv_pmos w=20u l=0.13u
XMmux_n1 out1 mux_on1 sample 0 sg13_lv_nmos w=10u l=0.13u
XMmux_p1 out1 mux_off1 sample vdd sg13_lv_pmos w=20u l=0.13u
XMmux_n2 out2 mux_on2 sample 0 sg13_lv_nmos w=10u l=0.13u
XMmux_p2 out2 mux_off2 sample vdd sg13_lv_pmos w=20u l=0.13u
XMmux_n3 out3 mux_on3 sample 0 sg13_lv_nmos w=10u l=0.13u
XMmux_p3 out3 mux_off3 sample vdd sg13_lv_pmos w=20u l=0.13u

* Open each gate 0.5 us before its slot ends and close the next 0.5 us after, so two OUTs never
* share the capacitor. The capacitor rests on out3 at the operating point, so it has a defined
* level there and arrives at out0 holding out3's level.
Vmux_on0 mux_on_src0 0 pulse(0 {vdd} 300.5u 10n 10n 123.99u 500u)
Vmux_off0 mux_off_src0 0 pulse({vdd} 0 300.5u 10n 10n 123.99u 500u)
Vmux_on1 mux_on_src1 0 pulse(0 {vdd} 425.5u 10n 10n 123.99u 500u)
Vmux_off1 mux_off_src1 0 pulse({vdd} 0 425.5u 10n 10n 123.99u 500u)
Vmux_on2 mux_on_src2 0 pulse(0 {vdd} 550.5u 10n 10n 123.99u 500u)
Vmux_off2 mux_off_src2 0 pulse({vdd} 0 550.5u 10n 10n 123.99u 500u)
Vmux_on3 mux_on_src3 0 pulse({vdd} 0 299.5u 10n 10n 375.99u 500u)
Vmux_off3 mux_off_src3 0 pulse(0 {vdd} 299.5u 10n 10n 375.99u 500u)
Rmux_on0 mux_on_src0 mux_on0 1k
Rmux_off0 mux_off_src0 mux_off0 1k
Rmux_on1 mux_on_src1 mux_on1 1k
Rmux_off1 mux_off_src1 mux_off1 1k
Rmux_on2 mux_on_src2 mux_on2 1k
Rmux_off2 mux_off_src2 mux_off2 1k
Rmux_on3 mux_on_src3 mux_on3 1k
Rmux_off3 mux_off_src3 mux_off3 1k

.include ip/jerlo_channel.spice
.include ip/jerlo_array4.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out0) v(out1) v(out2) v(out3) v(vcm) v(vdd) v(sample)

* eight rounds of four slots
tran 0.2u 4.31m 0 1u
wrdata array_mux.dat v(out0) v(out1) v(out2) v(out3) v(vcm) v(vdd) v(sample)
.endc
.end
