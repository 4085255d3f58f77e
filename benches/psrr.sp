Jerlo supply rejection at 50 Hz and 1 kHz
* supply with its ripple source, and reference
Vdd vdd_src 0 {vdd}
Vripple vdd_ripple vdd_src dc 0 ac 0
Rdd vdd_ripple vdd 1
Iref vdd iref 250n

* differential input, 1 V between the electrodes
Vinp inp_src 0 dc 0 ac 0.5
Vinn inn_src 0 dc 0 ac 0.5 180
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
.control
set wr_singlescale
set wr_vecnames
save v(out)
ac lin 20 50 1000
wrdata psrr_differential.dat real(v(out)) imag(v(out))
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Vripple[acmag] = 1
ac lin 20 50 1000
wrdata psrr_supply.dat real(v(out)) imag(v(out))
.endc
.end
