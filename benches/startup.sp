Jerlo start-up from 0 V
* supply and reference ramp over 10 us
Vdd vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdd_src vdd 1
Iref vdd iref dc 250n pwl(0 0 10u 250n)

* electrodes at rest
Vinp inp_src 0 0
Vinn inn_src 0 0
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* settle for the first 100 us, following the supply
Vvtest vtest_src 0 dc 0.38 pwl(0 0 10u 0.38)
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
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

* Take the final values from an operating point with settle low, solved at the tolerance and
* from the start values that the run script gives, then restore the default for the transient.
op
option vntol=1e-6
let final_out = v(out)
let final_vcm = v(vcm)
let final_idd = i(Vdd)
set final_out = "$&final_out"
set final_vcm = "$&final_vcm"
set final_idd = "$&final_idd"

* start every node at 0 V
save v(out) v(vcm) v(vdd) i(Vdd)
tran 0.2u 3m 0 2u uic
let out_final = $final_out + 0 * time
let vcm_final = $final_vcm + 0 * time
let idd_final = $final_idd + 0 * time
wrdata startup.dat v(out) v(vcm) v(vdd) i(Vdd) out_final vcm_final idd_final
.endc
.end
