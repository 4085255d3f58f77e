Jerlo OTA open-loop gain at 10 Hz
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* bias distributor
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* Close the DC loop through a 1.4 MOhm rhigh to a 7 pF MIM on inn. The follower sets the
* operating point, and at 10 Hz the ratio below is the open-loop gain wherever inn settles.
Vsig sig vcm dc 0 ac 1
Rsig sig inp 10k noisy=0
Xdut vdd 0 inp inn out out vbp vbpc vbn vbnc hold_n jerlo_ota
Xfeedback out inn 0 rhigh w=0.5u l=500u
Xhold inn 0 cap_cmim w=70u l=70u
Vhold hold_src 0 {vdd}
Rhold hold_src hold_n 1k
Cload out 0 120p

.include ip/jerlo_bias.spice
.include ip/jerlo_bias_tap.spice
.include ip/jerlo_bias_diodes.spice
.include benches/bias_one_core.spice
.control
save v(out) v(inp) v(inn)
op
print v(out) v(inp) v(inn)
ac lin 1 10 10
let gain_db = vdb(out) - db(v(inp) - v(inn))
print gain_db
.endc
.end
