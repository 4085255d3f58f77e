Jerlo settle control block bench
* supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Vctl_a vdd_a 0 {vdd}
Vctl_b vdd_b 0 {vdd}

* bias distributor for vps
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* Drive the main cell through a settle pulse, both short edges and a settle pulse that lands
* while hold is still on, then leave it idle.
Vsettle_a settle_src_a 0 dc 0 pwl(0 0 20u 0 20.005u {vdd} 80u {vdd} 80.005u 0
+ 5.0m 0 5.00001m {vdd} 5.05m {vdd} 5.05001m 0 5.5m 0 5.50001m {vdd} 5.55m {vdd} 5.55001m 0)
Vshort_a short_src_a 0 dc 0 pwl(0 0 1.5m 0 1.50001m {vdd} 3.2m {vdd} 3.20001m 0)
Rsettle_a settle_src_a settle_a 1k
Rshort_a short_src_a short_a 1k
Xctl_a vdd_a 0 settle_a short_a vps vbn pre_a pre_n_a hold_a hold_n_a jerlo_settle_ctl

* hold short high on a second cell
Vsettle_b settle_src_b 0 0
Vshort_b short_src_b 0 {vdd}
Rsettle_b settle_src_b settle_b 1k
Rshort_b short_src_b short_b 1k
Xctl_b vdd_b 0 settle_b short_b vps vbn pre_b pre_n_b hold_b hold_n_b jerlo_settle_ctl

* Power up a third cell and its own distributor over 10 us with settle high from the start.
Vdd_c vdd_src_c 0 dc 0 pwl(0 0 10u {vdd})
Rdd_c vdd_src_c vdd_c 1
Iref_c vdd_c iref_c dc 0 pwl(0 0 10u 250n)
Xbias_c vdd_c 0 iref_c vbp_c vbpc_c vbn_c vbnc_c vps_c vcm_c vpre_c jerlo_bias1
Vsettle_c settle_src_c 0 dc 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u 0)
Vshort_c short_src_c 0 0
Rsettle_c settle_src_c settle_c 1k
Rshort_c short_src_c short_c 1k
Xctl_c vdd_c 0 settle_c short_c vps_c vbn_c pre_c pre_n_c hold_c hold_n_c jerlo_settle_ctl

* load the outputs with switch gates
Cpre_a pre_a 0 100f
Cpre_n_a pre_n_a 0 100f
Chold_a hold_a 0 100f
Chold_n_a hold_n_a 0 100f
Cpre_b pre_b 0 100f
Cpre_n_b pre_n_b 0 100f
Chold_b hold_b 0 100f
Chold_n_b hold_n_b 0 100f
Cpre_c pre_c 0 100f
Cpre_n_c pre_n_c 0 100f
Chold_c hold_c 0 100f
Chold_n_c hold_n_c 0 100f

.include benches/bias_one_core.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* keep the levels at the operating point
op
let pre_a_op = v(pre_a)
let pre_n_a_op = v(pre_n_a)
let hold_a_op = v(hold_a)
let hold_n_a_op = v(hold_n_a)
let pre_b_op = v(pre_b)
let pre_n_b_op = v(pre_n_b)
let hold_b_op = v(hold_b)
let hold_n_b_op = v(hold_n_b)
set pre_a_dc = "$&pre_a_op"
set pre_n_a_dc = "$&pre_n_a_op"
set hold_a_dc = "$&hold_a_op"
set hold_n_a_dc = "$&hold_n_a_op"
set pre_b_dc = "$&pre_b_op"
set pre_n_b_dc = "$&pre_n_b_op"
set hold_b_dc = "$&hold_b_op"
set hold_n_b_dc = "$&hold_n_b_op"

save v(vdd_a) v(settle_a) v(short_a) v(pre_a) v(pre_n_a) v(hold_a) v(hold_n_a) i(Vctl_a) i(Vctl_b) v(vdd_c) v(pre_c) v(pre_n_c)
tran 0.3u 7.2m
let pre_a_dc = $pre_a_dc + 0 * time
let pre_n_a_dc = $pre_n_a_dc + 0 * time
let hold_a_dc = $hold_a_dc + 0 * time
let hold_n_a_dc = $hold_n_a_dc + 0 * time
let pre_b_dc = $pre_b_dc + 0 * time
let pre_n_b_dc = $pre_n_b_dc + 0 * time
let hold_b_dc = $hold_b_dc + 0 * time
let hold_n_b_dc = $hold_n_b_dc + 0 * time
wrdata settle_ctl.dat v(vdd_a) v(settle_a) v(short_a) v(pre_a) v(pre_n_a) v(hold_a) v(hold_n_a) i(Vctl_a) i(Vctl_b) v(vdd_c) v(pre_c) v(pre_n_c) pre_a_dc pre_n_a_dc hold_a_dc hold_n_a_dc pre_b_dc pre_n_b_dc hold_b_dc hold_n_b_dc
.endc
.end
