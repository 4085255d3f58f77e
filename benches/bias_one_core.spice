* Bias distributor with one core's tap and diodes, for the block testbenches
.subckt jerlo_bias1 vdd vss iref vbp vbpc vbn vbnc vps vcm vpre
Xshared vdd vss iref vcm vpre jerlo_bias
Xtap vss iref vbp jerlo_bias_tap
Xdiodes vdd vss vbp vbn vbnc vps vbpc jerlo_bias_diodes
.ends jerlo_bias1
