Jerlo sequencer on sg13g2_stdcell at 500 kHz
* supplies: the sequencer's own, and one for the channel gates that load it
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* clock at 500 kHz with 20 ns edges, rising at 1 us and every 2 us after
Vclk clk_src 0 pulse(0 {vdd} 1u 20n 20n 980n 2u)
Rclk clk_src clk 1k

* host settle for 1 us in reset, reset released at 4 us, test mode with gain_only at 12 us
Vhost host_src 0 pwl(0 0 1.5u 0 1.52u {vdd} 2.5u {vdd} 2.52u 0)
Vrst rst_src 0 pwl(0 0 4u 0 4.02u {vdd})
Vtest test_src 0 pwl(0 0 12u 0 12.02u {vdd})
Vgain gain_src 0 {vdd}
Rhost host_src settle_host 1k
Rrst rst_src rst_n 1k
Rtest test_src test_en 1k
Rgain gain_src gain_only 1k

Xseq vdd 0 clk rst_n test_en gain_only settle_host short inj settle noise_win jerlo_seq

* load short with the inject block's buffer and the settle control's input
XMshort_inject_n short_inject short 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMshort_inject_p short_inject short vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u
XMshort_control_n short_control short 0 0 sg13_hv_nmos w=0.5u l=2u
XMshort_control_p short_control short vdd_load vdd_load sg13_lv_pmos w=0.5u l=2u
XCw_short short 0 cparasitic c=8f

* load inj with the inject block's buffer
XMinj_n inj_bar inj 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMinj_p inj_bar inj vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u
XCw_inj inj 0 cparasitic c=8f

* load settle with the settle control's input
XMsettle_n settle_n settle 0 0 sg13_hv_nmos w=0.5u l=2u
XMsettle_p settle_n settle vdd_load vdd_load sg13_lv_pmos w=0.5u l=2u
XCw_settle settle 0 cparasitic c=8f

* noise_win leaves the channel for the tester's logic
XCw_noise_win noise_win 0 cparasitic c=10f

* Hold the truncation error tight, so that the flip-flops' clock inverters are resolved. At the
* default trtol a 20 ns step let the kit's dfrbpq_1 take data on a falling clock edge.
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(rst_n) v(test_en) v(settle_host) v(short) v(inj) v(settle) v(noise_win) i(Vdd)
tran 20n 22u 0 50n
wrdata seq_cells.dat v(vdd) v(clk) v(rst_n) v(test_en) v(settle_host) v(short) v(inj) v(settle) v(noise_win) i(Vdd)
.endc
.end
