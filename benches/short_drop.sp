Jerlo test-mode exit with no settle pulse
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* electrodes 20 mV apart
Vinp inp_src 0 0.02
Vinn inn_src 0 0
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* A tester asserts short at 1.5 ms and drops it at 5 ms, and never asserts settle, as after a
* reset of the sequencer.
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 dc 0 pwl(0 0 1.5m 0 1.50001m {vdd} 5m {vdd} 5.00001m 0)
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
save v(out) v(vcm)
tran 1u 9.5m 0 5u
wrdata offset.dat v(out) v(vcm)
.endc
.end
