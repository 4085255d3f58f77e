Jerlo sequencer netlist in Icarus, driving the channel's gates through kit buffers
* supplies: the buffers' own, and one for the channel gates that they load
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* clock at 500 kHz with 20 ns edges, rising at 1 us and every 2 us after
Vclk clk_src 0 pulse(0 {vdd} 1u 20n 20n 980n 2u)
Rclk clk_src clk 1k

* reset released at 4 us, test mode with gain_only at 12 us, host settle low
Vrst rst_src 0 pwl(0 0 4u 0 4.02u {vdd})
Vtest test_src 0 pwl(0 0 12u 0 12.02u {vdd})
Vgain gain_src 0 {vdd}
Vhost host_src 0 0
Rrst rst_src rst_n 1k
Rtest test_src test_en 1k
Rgain gain_src gain_only 1k
Rhost host_src settle_host 1k

* run the routed netlist on the kit's Verilog cells in Icarus, compiled as jerlo_seq by rtl/tb/cosim.sh
* Threshold the inputs at one level. With a band between in_low and in_high the bridge passes
* an unknown state on a 20 ns edge, and Icarus takes 0 to X and X to 1 as two rising edges.
Ainputs [clk rst_n test_en gain_only settle_host] [clk_d rst_d test_d gain_d host_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
Asequencer [clk_d rst_d test_d gain_d host_d] [short_d inj_d settle_d window_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["jerlo_seq"]
Aoutputs [short_d inj_d settle_d window_d] [short_in inj_in settle_in window_in] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* drive every output through a kit buffer
Xshort_buffer short short_in vdd 0 sg13g2_buf_1
Xinj_buffer inj inj_in vdd 0 sg13g2_buf_1
Xsettle_buffer settle settle_in vdd 0 sg13g2_buf_1
Xwindow_buffer noise_win window_in vdd 0 sg13g2_buf_1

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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(test_en) v(short) v(inj) v(settle) v(noise_win)
tran 20n 7m 0 1u
wrdata seq_cosim.dat v(vdd) v(test_en) v(short) v(inj) v(settle) v(noise_win)
.endc
.end
