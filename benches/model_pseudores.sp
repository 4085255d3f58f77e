Jerlo pseudo-resistor at zero bias, biased from the distributor
.option gmin=1e-18 abstol=1e-19 reltol=1e-5

* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm jerlo_bias

* hold both ends at vcm, b through the test source, midpoint reset off
Vb b vcm dc 0 ac 1
XR vcm b vps vcm 0 vdd 0 jerlo_pseudores

.control
set wr_singlescale
set wr_vecnames
op
ac dec 1 1m 100m
let yb = -i(Vb)
wrdata pseudores.dat real(yb) imag(yb)
.endc
.end
