pseudo-resistor zero-bias resistance
.option gmin=1e-18 abstol=1e-19 reltol=1e-5

* stand in for the distributor's vps diode
Ivps vdd vps 10n
XNvps vps vps 0 0 sg13_lv_nmos w=1u l=10u

* apply the supply and hold a at vcm
Vdd vdd 0 {vdd}
Va a 0 0.28
Vb b 0 0.28
XR a b vps vdd 0 jerlo_pseudores

.control
set wr_singlescale
set wr_vecnames
echo "sweeping b from 0.23 to 0.33 V"
dc Vb 0.23 0.33 0.001
let ib = -i(Vb)
wrdata pseudores.dat ib
.endc
.end
