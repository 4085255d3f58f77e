Jerlo hold path resistance
.option gmin=1e-18

* bias from the distributor
Vdd vdd 0 {vdd}
Iref vdd iref 250n
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* hold both ends at vcm, path enabled
Va a 0 0.28
Vb b 0 dc 0.28 ac 1
Vhold hold 0 {vdd}
Vhold_n hold_n 0 0
XH a b a hold hold_n vps vdd 0 jerlo_hold

.include benches/bias_one_core.spice
.control
set wr_singlescale
set wr_vecnames
op
ac dec 1 1m 100m
let yb = -i(Vb)
wrdata hold.dat real(yb) imag(yb)
.endc
.end
