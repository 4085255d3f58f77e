Jerlo loop gain with settle asserted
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
Vsettle settle_src 0 {vdd}
Rshort short_src short 1k
Rinj inj_src inj 1k
Rsettle settle_src settle 1k

* Tian probe between the drains and OUT, which carries Cm, Cf and the load
Xdut vdd 0 inp inn out drain vcm iref vtest short inj settle jerlo_channel_open
Vprobe out drain dc 0 ac 1
Iprobe 0 out dc 0 ac 0
Cload out 0 120p

.include ip/jerlo_channel.spice
.control
set wr_singlescale
set wr_vecnames
save v(out) i(Vprobe)
ac dec 40 10 100meg
wrdata loop_voltage.dat real(v(out)) imag(v(out)) real(i(Vprobe)) imag(i(Vprobe))
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 10 100meg
wrdata loop_current.dat real(v(out)) imag(v(out)) real(i(Vprobe)) imag(i(Vprobe))
.endc
.end
