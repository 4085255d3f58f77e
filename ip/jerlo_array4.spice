* Jerlo four-channel array

* One distributor feeds four cores. Each core takes one current from a tap of its own and makes
* its bias lines from it, and the cores share vcm and vpre. short and inj are shared, so a
* tester checks the four channels at once, and each channel has its own settle.
.subckt jerlo_array4 vdd vss iref vtest vcm inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 out0 out1 out2 out3 short inj settle0 settle1 settle2 settle3

* shared distributor
Xbias vdd vss iref vcm vpre jerlo_bias

* one tap a core
Xtap0 vss iref vbp0 jerlo_bias_tap
Xtap1 vss iref vbp1 jerlo_bias_tap
Xtap2 vss iref vbp2 jerlo_bias_tap
Xtap3 vss iref vbp3 jerlo_bias_tap

* four channel cores
Xcore0 vdd vss inp0 inn0 out0 out0 vcm vpre vbp0 vtest short inj settle0 jerlo_channel_core
Xcore1 vdd vss inp1 inn1 out1 out1 vcm vpre vbp1 vtest short inj settle1 jerlo_channel_core
Xcore2 vdd vss inp2 inn2 out2 out2 vcm vpre vbp2 vtest short inj settle2 jerlo_channel_core
Xcore3 vdd vss inp3 inn3 out3 out3 vcm vpre vbp3 vtest short inj settle3 jerlo_channel_core

* Hold the shared vcm with 62.5 pF in all. A 300 mV electrode step with a 1 us edge pushes about
* 36 fC through one channel's Cf_p and Ctd into vcm faster than the follower answers, and with
* 30 pF that still moved every other channel's OUT - VCM by 1.2 to 1.3 mV.
XCvcm_1 vcm vss cap_cmim w=75u l=75u $ 7.5 pF each
XCvcm_2 vcm vss cap_cmim w=75u l=75u
XCvcm_3 vcm vss cap_cmim w=75u l=75u
XCvcm_4 vcm vss cap_cmim w=75u l=75u
XCvcm_5 vcm vss cap_cmim w=75u l=75u
XCvcm_6 vcm vss cap_cmim w=75u l=75u
XCvcm_7 vcm vss cap_cmim w=75u l=75u

* Estimate the wire loads of the lines that run from the distributor past all four cores
* (about 1 mm of metal 2 each) and of each core's own current line.
XCw_vbp0 vbp0 vss cparasitic c=30f
XCw_vbp1 vbp1 vss cparasitic c=30f
XCw_vbp2 vbp2 vss cparasitic c=30f
XCw_vbp3 vbp3 vss cparasitic c=30f
XCw_iref iref vss cparasitic c=100f
XCw_vcm vcm vss cparasitic c=150f
XCw_vpre vpre vss cparasitic c=100f
XCw_short short vss cparasitic c=100f
XCw_inj inj vss cparasitic c=100f
XCw_vtest vtest vss cparasitic c=100f
.ends jerlo_array4

