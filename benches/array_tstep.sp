Jerlo array test-mode step driven by the sequencer
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* tester step 100 mV above the nominal VCM, electrodes disconnected
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k

* Clock the co-simulated netlist with digital events at 500 kHz. An analog clock with real edges
* cost about 30 time points a period and 18 ms of CPU each with the channel, about half an hour a
* corner; the clock input in transistors is exercised by the seq_cells block deck.
Aclock clock_rate clock clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[500k 500k] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
Vclock_rate clock_rate 0 0.5

* reset released at 10 us, test mode with gain_only entered at 50 us, host settle low
Vrst rst_src 0 pwl(0 0 10u 0 10.02u {vdd})
Vtest test_src 0 pwl(0 0 50u 0 50.02u {vdd})
Vgain gain_src 0 {vdd}
Vhost host_src 0 0
Rrst rst_src rst_n 1k
Rtest test_src test_en 1k
Rgain gain_src gain_only 1k
Rhost host_src settle_host 1k

* routed sequencer on the kit's Verilog cells in Icarus, compiled into the run folder as jerlo_seq
* Threshold the inputs at one level, because a band between two levels passes an unknown state.
Ainputs [rst_n test_en gain_only settle_host] [rst test gain host] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
Asequencer [clock rst test gain host] [short_logic inj_logic settle_logic window_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["jerlo_seq"]
Aoutputs [short_logic inj_logic settle_logic window_logic] [short_in inj_in settle_in window_in] to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* sequencer output buffers in transistors, as the netlist ends
Xshort_buffer short short_in vdd 0 sg13g2_buf_1
Xinj_buffer inj inj_in vdd 0 sg13g2_buf_1
Xsettle_buffer settle settle_in vdd 0 sg13g2_buf_1
Xwindow_buffer noise_win window_in vdd 0 sg13g2_buf_1
XCw_short short 0 cparasitic c=20f
XCw_inj inj 0 cparasitic c=20f
XCw_settle settle 0 cparasitic c=20f
XCw_noise_win noise_win 0 cparasitic c=10f

* OR the sequencer's settle with each channel's host request, held low
Vrequest0 request_src0 0 0
Rrequest0 request_src0 request0 1k
Vrequest1 request_src1 0 0
Rrequest1 request_src1 request1 1k
Vrequest2 request_src2 0 0
Rrequest2 request_src2 request2 1k
Vrequest3 request_src3 0 0
Rrequest3 request_src3 request3 1k
Xsettle_or0 settle0 settle request0 vdd 0 sg13g2_or2_1
Xsettle_or1 settle1 settle request1 vdd 0 sg13g2_or2_1
Xsettle_or2 settle2 settle request2 vdd 0 sg13g2_or2_1
Xsettle_or3 settle3 settle request3 vdd 0 sg13g2_or2_1
XCw_settle0 settle0 0 cparasitic c=10f
XCw_settle1 settle1 0 cparasitic c=10f
XCw_settle2 settle2 0 cparasitic c=10f
XCw_settle3 settle3 0 cparasitic c=10f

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
save v(out0) v(out1) v(out2) v(out3) v(vcm) v(vtest) v(vdd) v(inj) v(settle0) v(settle1) v(settle2) v(settle3)
tran 1u 6.8m 0 5u
wrdata array_tstep.dat v(out0) v(out1) v(out2) v(out3) v(vcm) v(vtest) v(vdd) v(inj) v(settle0) v(settle1) v(settle2) v(settle3)
.endc
.end
