Jerlo test-mode step
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* tester step 100 mV above the nominal VCM, electrodes disconnected
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k

* short held, settle after the change of mode, one inj edge at 1.5 ms
Vshort short_src 0 {vdd}
Vsettle settle_src 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 100.01u 0)
Vinj inj_src 0 dc 0 pwl(0 0 1.5m 0 1.50001m {vdd})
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
save v(out) v(vcm) v(vtest)
tran 1u 3.6m 0 5u
wrdata tstep.dat v(out) v(vcm) v(vtest)
.endc
.end
