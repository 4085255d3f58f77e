Jerlo noise sampled by the ADC
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* electrodes, written noiseless so that the figure is the channel's own
Vinp inp_src 0 dc 0 ac 1
Vinn inn_src 0 0
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* test port and controls, idle
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k noisy=0
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 0
Rshort short_src short 1k noisy=0
Rinj inj_src inj 1k noisy=0
Rsettle settle_src settle 1k noisy=0

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vinp dec 20 1 1meg
setplot noise1
wrdata sampled_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
