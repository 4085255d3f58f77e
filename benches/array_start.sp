Jerlo channel at rest, the start of every array deck's operating point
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
Cload out 0 120p

.include ip/jerlo_channel.spice
.control
op
.endc
.end
