Jerlo pseudo-resistor at zero bias, biased from the distributor
.option reltol=1e-5

* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* Hold both ends at vcm, b through the test source, and take the current that arrives at a, so
* that the junctions on b's side of the link, whose wells sit on vdd, stay out of R.
Vb b vcm dc 0 ac 1
Va a vcm 0
XR a b vps vpre 0 vdd 0 jerlo_pseudores

.include benches/bias_one_core.spice
.control
set wr_singlescale
set wr_vecnames
op
ac dec 1 1m 100m
let yb = i(Va)
wrdata pseudores.dat real(yb) imag(yb)
.endc
.end
