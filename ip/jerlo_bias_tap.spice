* Jerlo bias tap

* Sink one core's current from the reference into the vbp diode of that core. Currents travel
* to the cores, not voltages: on a shared vbp line a railing OTA's tail and second-stage load
* moved the other cores' bias and their OUTs by several mV. The 4 % above a quarter of IREF
* restores the core currents (vbn near 260 nA) at which the channel's noise was signed off,
* 2.99 uVrms at fast against 3.
.subckt jerlo_bias_tap vss iref vbp
XMsink_a vbp iref sink_1 vss sg13_lv_nmos w=1.04u l=8u $ four stacked reference copies, 65 nA
XMsink_b sink_1 iref sink_2 vss sg13_lv_nmos w=1.04u l=8u
XMsink_c sink_2 iref sink_3 vss sg13_lv_nmos w=1.04u l=8u
XMsink_d sink_3 iref vss vss sg13_lv_nmos w=1.04u l=8u
.ends jerlo_bias_tap
