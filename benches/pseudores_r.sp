pseudo-resistor zero-bias resistance
.option gmin=1e-18 abstol=1e-19 reltol=1e-5

* stand in for the distributor's vps diode
Ivps vdd vps 10n
XNvps vps vps 0 0 sg13_lv_nmos w=1u l=10u

* apply the supply and hold a and b at vcm
Vdd vdd 0 {vdd}
Va a 0 0.28
Vb b 0 dc 0.28 ac 1
XR a b vps a 0 vdd 0 jerlo_pseudores

.control
set wr_singlescale
set wr_vecnames
* Take R from the small-signal admittance at zero bias rather than from a DC sweep. Newton
* failed at scattered points of a sweep 25 mV either side of VCM, and ngspice took them from
* a transient start, while the one operating point at zero bias converges.
echo "admittance of b at zero bias"
op
ac dec 1 1m 100m
* Take the current that arrives at a, so that the junctions on b's side of the link, whose
* wells sit on vdd, stay out of R.
let yb = i(Va)
wrdata pseudores.dat real(yb) imag(yb)
.endc
.end
