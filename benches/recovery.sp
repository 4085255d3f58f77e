Jerlo recovery from a 300 mV electrode step
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 300 mV step of either sign on INP at 1.5 ms; step_v comes from the run (make recovery sets 0.3 and -0.3)
Vinp inp_src 0 dc 0 pwl(0 0 1.5m 0 1.501m {step_v})
Vinn inn_src 0 0
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* test port idle, settle asserted by the host for 100 us at 2.5 ms, after the step has railed OUT
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 dc 0 pwl(0 0 2.5m 0 2.50001m {vdd} 2.6m {vdd} 2.60001m 0)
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
tran 1u 1 0 50u
wrdata recovery.dat v(out) v(vcm)
.endc
.end
