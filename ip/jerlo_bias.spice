* Jerlo bias distributor
.subckt jerlo_bias vdd vss iref vcm vpre

* take the reference current
XMref iref iref vss vss sg13_lv_nmos w=1u l=8u $ bench reference, 250 nA

* Copy the reference into the vbp diode through two stacked rows of two copies each. A single
* copy runs 10% high at the drain voltage of this branch, and the stack halves that error.
XMvbp_sink_a vbp iref vbp_mid vss sg13_lv_nmos w=2u l=8u ng=2
XMvbp_sink_b vbp_mid iref vss vss sg13_lv_nmos w=2u l=8u ng=2
XMvbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=8u $ interface diode, 250 nA

* make the distributor's own vbn for its sinks
XMvbn_source_a vbn_mid vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ stacked like the vbp sink
XMvbn_source_b vbn vbp vbn_mid vdd sg13_lv_pmos w=4u l=8u ng=2
XMvbn vbn vbn vss vss sg13_lv_nmos w=1u l=8u $ local diode, 250 nA; the cores make their own

* Make vcm as the difference of a long diode in moderate inversion and a wide follower in weak
* inversion. Their thresholds cancel and the rest rises with temperature, which keeps the
* input ceiling margin at the slow, cold corner.
XMvcm_source_a vcm_gate_top vbp vdd vdd sg13_lv_pmos w=2u l=8u $ two stacked vbp copies, 125 nA
XMvcm_source_b vcm_gate vbp vcm_gate_top vdd sg13_lv_pmos w=2u l=8u
XMvcm_diode_1 vcm_gate vcm_gate vcm_diode_1 vss sg13_lv_nmos w=1u l=10u $ four stacked, 1u/40u
XMvcm_diode_2 vcm_diode_1 vcm_gate vcm_diode_2 vss sg13_lv_nmos w=1u l=10u
XMvcm_diode_3 vcm_diode_2 vcm_gate vcm_diode_3 vss sg13_lv_nmos w=1u l=10u
XMvcm_diode_4 vcm_diode_3 vcm_gate vss vss sg13_lv_nmos w=1u l=10u

* Run the vcm follower at 625 nA, about 54 kOhm, so that the charge Cf_p and Ctd return when a
* channel settles moves vcm under 1 mV. Five times the width keeps its density and so vcm's level.
XMvcm_follower vdd vcm_gate vcm vss sg13_lv_nmos w=200u l=4u ng=25 $ weak inversion, 25 nA/sq as before
XMvcm_sink_a vcm vbn vcm_mid vss sg13_lv_nmos w=5u l=8u ng=5 $ ten vbn copies stacked in two, 625 nA
XMvcm_sink_b vcm_mid vbn vss vss sg13_lv_nmos w=5u l=8u ng=5
XCvcm_a vcm vss cap_cmim w=57.7u l=57.7u $ 5 pF, absorbs the test-plate and input-short charge
XCvcm_b vcm vss cap_cmim w=57.7u l=57.7u $ 5 pF

* Make vpre, the precharge reference, with a copy of the vcm generator of its own gate, so that the
* charge of a settling channel's input nodes lands here and never on vcm. It matches vcm within the
* two chains' mismatch, a few mV.
XMvpre_source_a vpre_gate_top vbp vdd vdd sg13_lv_pmos w=2u l=8u $ two stacked vbp copies, 125 nA
XMvpre_source_b vpre_gate vbp vpre_gate_top vdd sg13_lv_pmos w=2u l=8u
XMvpre_diode_1 vpre_gate vpre_gate vpre_diode_1 vss sg13_lv_nmos w=1u l=10u $ as the vcm diodes
XMvpre_diode_2 vpre_diode_1 vpre_gate vpre_diode_2 vss sg13_lv_nmos w=1u l=10u
XMvpre_diode_3 vpre_diode_2 vpre_gate vpre_diode_3 vss sg13_lv_nmos w=1u l=10u
XMvpre_diode_4 vpre_diode_3 vpre_gate vss vss sg13_lv_nmos w=1u l=10u

* Run the vpre follower as the vcm one. At power-up an array precharges eight input nodes, about
* 90 pF, and at 125 nA vpre was still 5 mV low when the 100 us settle ended at fast.
XMvpre_follower vdd vpre_gate vpre vss sg13_lv_nmos w=200u l=4u ng=25 $ vcm's follower, 625 nA
XMvpre_sink_a vpre vbn vpre_mid vss sg13_lv_nmos w=5u l=8u ng=5 $ ten vbn copies stacked in two, 625 nA
XMvpre_sink_b vpre_mid vbn vss vss sg13_lv_nmos w=5u l=8u ng=5
XCvpre_a vpre vss cap_cmim w=57.7u l=57.7u $ 5 pF, takes a settling channel's input-node charge
XCvpre_b vpre vss cap_cmim w=57.7u l=57.7u $ 5 pF

* add wire loads
XCw_iref iref vss cparasitic c=10f
XCw_vbp vbp vss cparasitic c=20f
XCw_vbn vbn vss cparasitic c=10f
XCw_vcm_gate vcm_gate vss cparasitic c=5f
XCw_vpre_gate vpre_gate vss cparasitic c=5f
.ends jerlo_bias
