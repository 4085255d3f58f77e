Jerlo test-mode step driven by the sequencer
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

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(vtest) v(vdd) v(inj) v(settle) v(short)
tran 1u 6.8m 0 5u
wrdata tstep.dat v(out) v(vcm) v(vtest) v(vdd) v(inj) v(settle) v(short)
.endc
.end
