Jerlo bias distributor alone
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

.include benches/bias_one_core.spice
.option method=gear reltol=1e-4
.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vps_v = v(vps)
let vcm_v = v(vcm)
print vbn_v vbp_v vps_v vcm_v

* take the supply current from a transient, the reference included
tran 1u 200u
meas tran idd_avg avg i(Vdd) from=100u to=200u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
