Jerlo test-mode step with the inputs 20 mV apart before short
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* electrodes 20 mV apart, disconnected at 40 us by the tester's relay
Vinp inp_src 0 0.02
Vinn inn_src 0 0
Rinp inp_src inp_relay 10k noisy=0
Rinn inn_src inn_relay 10k noisy=0
XMrelay_p inp relay_on inp_relay 0 sg13_lv_nmos w=10u l=0.13u
XMrelay_n inn relay_on inn_relay 0 sg13_lv_nmos w=10u l=0.13u
Vrelay relay_src 0 dc {vdd} pwl(0 {vdd} 40u {vdd} 40.01u 0)
Rrelay relay_src relay_on 1k

* tester step 100 mV above the nominal VCM
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k

* test mode as in the tstep bench
Vshort short_src 0 dc 0 pwl(0 0 50u 0 50.01u {vdd})
Vsettle settle_src 0 dc 0 pwl(0 0 50u 0 50.01u {vdd} 562u {vdd} 562.01u 0)
Vinj inj_src 0 dc 0 pwl(0 0 4.658m 0 4.65801m {vdd})
Rshort short_src short 1k
Rinj inj_src inj 1k
Rsettle settle_src settle 1k

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
* The settle timer edge stops this run at reltol=1e-4, so the tolerance is looser here.
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(vtest)
tran 1u 6.8m 0 5u
wrdata tstep.dat v(out) v(vcm) v(vtest)
.endc
.end
