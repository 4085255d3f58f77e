Jerlo test-mode step
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* tester step 100 mV above the nominal VCM, electrodes disconnected
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k

* enter test mode from normal use as the sequencer does at its 500 kHz clock: short and settle
* at 50 us, settle released 256 clocks later, the first inj edge 2^11 clocks after that
Vshort short_src 0 dc 0 pwl(0 0 50u 0 50.01u {vdd})
Vsettle settle_src 0 dc 0 pwl(0 0 50u 0 50.01u {vdd} 562u {vdd} 562.01u 0)
Vinj inj_src 0 dc 0 pwl(0 0 4.658m 0 4.65801m {vdd})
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
tran 1u 6.8m 0 5u
wrdata tstep.dat v(out) v(vcm) v(vtest)
.endc
.end
