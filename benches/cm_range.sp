Jerlo input common-mode range after a settle
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* both electrodes ramp together by cm_v at 20 V/s from 1.7 ms, 1.5 ms after settle falls;
* cm_v comes from the run (make cm-range sets 0.5 V and -0.5 V)
Vcm cm_src 0 dc 0 pwl(0 0 1.7m 0 {1.7e-3 + abs(cm_v) / 20} {cm_v})
Rinp cm_src inp 10k noisy=0
Rinn cm_src inn 10k noisy=0

* test port idle, settle asserted by the host for 100 us at 0.1 ms
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 dc 0 pwl(0 0 0.1m 0 0.10001m {vdd} 0.2m {vdd} 0.20001m 0)
Rshort short_src short 1k
Rinj inj_src inj 1k
Rsettle settle_src settle 1k

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
* gmin 1e-18 S, as in the block benches that read the input nodes' femtoamperes, which only
* the pseudo-resistors hold
.option method=gear reltol=1e-4 gmin=1e-18
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(inp) v(inn) v(settle) v(vdd) v(xdut.xcore.ninp) v(xdut.xcore.ninn)
tran 1u 26.7m 0 10u
wrdata cm_range.dat v(out) v(vcm) v(inp) v(inn) v(settle) v(vdd) v(xdut.xcore.ninp) v(xdut.xcore.ninn)
.endc
.end
