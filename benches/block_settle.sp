Jerlo input precharge switch on-resistance
* supply and precharge asserted
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vpre pre_src 0 {vdd}
Rpre pre_src pre 1k

* hold b at VCM and move a 5 mV either side of it
Vb b_src 0 0.28
Rb b_src b 1k
Va a_src 0 0.28
Ra a_src a 1k
Xsettle a b pre 0 jerlo_settle

.option method=gear reltol=1e-4
.control
dc Va 0.275 0.285 0.005
let across = v(a) - v(b)
let through = -i(Va)
let ron_ohm = (across[2] - across[0])/(through[2] - through[0])
let ron_mohm = ron_ohm/1e6
print ron_mohm
.endc
.end
