Jerlo 10 Hz distortion at 0.3 Vpp of output
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 3 mVpp differential at 10 Hz, no common mode
Vcm_p inp_cm 0 0
Vcm_n inn_cm 0 0
Vinp inp_src inp_cm sin(0 0.75m 10)
Vinn inn_src inn_cm sin(0 -0.75m 10)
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
tran 20u 300m 0 20u
wrdata tran.dat v(out)
.endc
.end
