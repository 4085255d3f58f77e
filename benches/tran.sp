Jerlo whole channel with 10 Hz signal and 50 Hz common mode
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 2 mVpp differential at 10 Hz on 100 mVpp common mode at 50 Hz
Vcm_p inp_cm 0 sin(0 50m 50)
Vcm_n inn_cm 0 sin(0 50m 50)
Vinp inp_src inp_cm sin(0 0.5m 10)
Vinn inn_src inn_cm sin(0 -0.5m 10)
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* test port and controls, idle
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 0
Rshort short_src short 1k
Rinj inj_src inj 1k
Rsettle settle_src settle 1k

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out)
* 100 us steps: 1000 a 10 Hz period and 200 a 50 Hz one; against 20 us the gain at tt
* moved by under 0.001 dB and the run took a fifth of the time
tran 100u 300m 0 100u
wrdata tran.dat v(out)
.endc
.end
