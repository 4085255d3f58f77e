Jerlo kicks from the multiplexed ADC's sampling capacitor
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* electrodes at rest
Vinp inp_src 0 0
Vinn inn_src 0 0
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

* ADC sampling capacitor behind its multiplexer gate, on OUT for 90 us every 200 us from 3.15 ms.
* The OTA's offset settles from its operating point over several ms, so the kicks wait 15 quiet
* periods, and the last five show how fast OUT still relaxes.
Csample sample 0 120p
XMadc_n out adc_on sample 0 sg13_lv_nmos w=10u l=0.13u
XMadc_p out adc_off sample vdd sg13_lv_pmos w=20u l=0.13u
Vadc_on adc_on_src 0 pulse(0 {vdd} 3.15m 10n 10n 90u 200u)
Vadc_off adc_off_src 0 pulse({vdd} 0 3.15m 10n 10n 90u 200u)
Radc_on adc_on_src adc_on 1k
Radc_off adc_off_src adc_off 1k

* Recharge the capacitor between kicks, from 100 us to 10 us before each, to the level that the
* neighbour left: kick_mode 1 is VCM + 0.6 V (an R wave) and -1 is 0 V. kick_mode 2 is VCM, as an
* ADC that resets its capacitor to a reference of its own between channels leaves it, and 0 is
* OUT's own level, which moves no charge and shows what the bench itself resolves. The recharge
* gate is closed at the operating point, so the capacitor has a defined level there.
.param kick_vcm = {kick_mode > 0.5 ? 1 : 0}
.param kick_offset = {abs(kick_mode - 1) < 0.5 ? 0.6 : 0}
.param kick_out = {abs(kick_mode) < 0.5 ? 1 : 0}
* Ramp the offset in over the first 20 us, inside the first recharge. With the capacitor 0.6 V
* above OUT at the operating point, Newton ended in NaN at fast.
Voffset offset 0 pwl(0 0 20u {kick_offset})
Blevel level_src 0 v = min(max({kick_vcm} * v(vcm) + v(offset) + {kick_out} * v(out), 0), {vdd})
Rlevel level_src level 1k
XMpre_n level pre_on sample 0 sg13_lv_nmos w=10u l=0.13u
XMpre_p level pre_off sample vdd sg13_lv_pmos w=20u l=0.13u
Vpre_on pre_on_src 0 pulse({vdd} 0 140u 10n 10n 110u 200u)
Vpre_off pre_off_src 0 pulse(0 {vdd} 140u 10n 10n 110u 200u)
Rpre_on pre_on_src pre_on 1k
Rpre_off pre_off_src pre_off 1k

.include ip/jerlo_channel.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(sample)

* Tighten the transient alone, because Newton misses the operating point at slow and fast with a
* tighter deck option. Under gear, readings with the capacitor at OUT's own level stepped by up
* to 6 uV between periods at reltol=1e-5 and 1e-6; the trapezoidal method reads them smoothly.
option reltol=1e-5 method=trap
tran 0.1u 5.15m 0 0.5u
wrdata mux_kick.dat v(out) v(vcm) v(sample)
.endc
.end
