Jerlo pulse test, input step and ADC kick
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 1 mV differential step at 0.3 ms
Vinp inp_src 0 dc 0 pwl(0 0 300u 0 301u 0.5m)
Vinn inn_src 0 dc 0 pwl(0 0 300u 0 301u -0.5m)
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
Cwire out 0 2p

* ADC sampling capacitor behind its multiplexer switch, away from 1.40 to 1.50 ms and
* precharged meanwhile 50 mV above VCM, where OUT rests, as another channel would leave it.
* The precharge follows VCM and not OUT, so it closes no loop around OUT through the leakage
* of the open switch.
Cload sample 0 {cload}
XMadc_n out adc_on sample 0 sg13_lv_nmos w=10u l=0.13u
XMadc_p out adc_off sample vdd sg13_lv_pmos w=20u l=0.13u
Vadc_on adc_on_src 0 dc {vdd} pwl(0 {vdd} 1.4m {vdd} 1.40001m 0 1.5m 0 1.50001m {vdd})
Vadc_off adc_off_src 0 dc 0 pwl(0 0 1.4m 0 1.40001m {vdd} 1.5m {vdd} 1.50001m 0)
Radc_on adc_on_src adc_on 1k
Radc_off adc_off_src adc_off 1k
Bprecharge precharge_src 0 v = v(vcm) + 0.05
Rprecharge precharge_src precharge 1k
XMpre_n precharge pre_on sample 0 sg13_lv_nmos w=10u l=0.13u
XMpre_p precharge pre_off sample vdd sg13_lv_pmos w=20u l=0.13u
Vpre_on pre_on_src 0 dc 0 pwl(0 0 1.41m 0 1.41001m {vdd} 1.48m {vdd} 1.48001m 0)
Vpre_off pre_off_src 0 dc {vdd} pwl(0 {vdd} 1.41m {vdd} 1.41001m 0 1.48m 0 1.48001m {vdd})
Rpre_on pre_on_src pre_on 1k
Rpre_off pre_off_src pre_off 1k

.include ip/jerlo_channel.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1u 2.5m 0 0.5u
wrdata pulse.dat v(out)
.endc
.end
