Jerlo 4 mV positive peak
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* a 4 mV triangular R wave, 40 ms wide at its base, centred at 150 ms
Vinp inp_src 0 dc 0 pwl(0 0 130m 0 150m 2m 170m 0)
Vinn inn_src 0 dc 0 pwl(0 0 130m 0 150m -2m 170m 0)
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
tran 20u 500m 0 20u
wrdata peak.dat v(out)
.endc
.end
