* Jerlo bias distributor
.subckt jerlo_bias vdd vss iref vbp vbpc vbn vbnc vps vcm

* take the reference current
XMref iref iref vss vss sg13_lv_nmos w=1u l=8u $ bench reference, 250 nA

* Copy the reference into the vbp diode through two stacked rows of two copies each. A single
* copy runs 10% high at the drain voltage of this branch, and the stack halves that error.
XMvbp_sink_a vbp iref vbp_mid vss sg13_lv_nmos w=2u l=8u ng=2
XMvbp_sink_b vbp_mid iref vss vss sg13_lv_nmos w=2u l=8u ng=2
XMvbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=8u $ interface diode, 250 nA

* make vbn from vbp
XMvbn_source_a vbn_mid vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ stacked like the vbp sink
XMvbn_source_b vbn vbp vbn_mid vdd sg13_lv_pmos w=4u l=8u ng=2
XMvbn vbn vbn vss vss sg13_lv_nmos w=1u l=8u $ interface diode, 250 nA

* make vbpc
XMvbpc_sink_a vbpc vbn vbpc_mid vss sg13_lv_nmos w=1u l=8u $ two stacked vbn copies, 125 nA
XMvbpc_sink_b vbpc_mid vbn vss vss sg13_lv_nmos w=1u l=8u
XMvbpc vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=7u $ 0.12 V above VSG of the OTA's PMOS cascodes

* make vbnc
XMvbnc_source_a vbnc_top vbp vdd vdd sg13_lv_pmos w=2u l=8u $ two stacked vbp copies, 125 nA
XMvbnc_source_b vbnc vbp vbnc_top vdd sg13_lv_pmos w=2u l=8u
XMvbnc vbnc vbnc vbnc_low vss sg13_lv_nmos w=2u l=4u $ replica of the OTA's NMOS cascodes
XMvbnc_low_a vbnc_low vbnc_low vbnc_bot vss sg13_lv_nmos w=1u l=8u $ sink replica, sets the sinks' VDS
XMvbnc_low_b vbnc_bot vbnc_low vss vss sg13_lv_nmos w=1u l=8u

* Derive the 10 nA of the vps diode from 25 stacked vbp copies. A single narrow copy
* would not track the vbp diode.
XMvps_source_1 vps_1 vbp vdd vdd sg13_lv_pmos w=2u l=8u
XMvps_source_2 vps_2 vbp vps_1 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_3 vps_3 vbp vps_2 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_4 vps_4 vbp vps_3 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_5 vps_5 vbp vps_4 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_6 vps_6 vbp vps_5 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_7 vps_7 vbp vps_6 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_8 vps_8 vbp vps_7 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_9 vps_9 vbp vps_8 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_10 vps_10 vbp vps_9 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_11 vps_11 vbp vps_10 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_12 vps_12 vbp vps_11 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_13 vps_13 vbp vps_12 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_14 vps_14 vbp vps_13 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_15 vps_15 vbp vps_14 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_16 vps_16 vbp vps_15 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_17 vps_17 vbp vps_16 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_18 vps_18 vbp vps_17 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_19 vps_19 vbp vps_18 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_20 vps_20 vbp vps_19 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_21 vps_21 vbp vps_20 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_22 vps_22 vbp vps_21 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_23 vps_23 vbp vps_22 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_24 vps_24 vbp vps_23 vdd sg13_lv_pmos w=2u l=8u
XMvps_source_25 vps vbp vps_24 vdd sg13_lv_pmos w=2u l=8u
XMvps vps vps vss vss sg13_lv_nmos w=1u l=10u $ interface diode, 10 nA

* Make vcm as the difference of a long diode in moderate inversion and a wide follower in weak
* inversion. Their thresholds cancel and the rest rises with temperature, which keeps the
* input ceiling margin at the slow, cold corner.
XMvcm_source_a vcm_gate_top vbp vdd vdd sg13_lv_pmos w=2u l=8u $ two stacked vbp copies, 125 nA
XMvcm_source_b vcm_gate vbp vcm_gate_top vdd sg13_lv_pmos w=2u l=8u
XMvcm_diode_1 vcm_gate vcm_gate vcm_diode_1 vss sg13_lv_nmos w=1u l=10u $ four stacked, 1u/40u
XMvcm_diode_2 vcm_diode_1 vcm_gate vcm_diode_2 vss sg13_lv_nmos w=1u l=10u
XMvcm_diode_3 vcm_diode_2 vcm_gate vcm_diode_3 vss sg13_lv_nmos w=1u l=10u
XMvcm_diode_4 vcm_diode_3 vcm_gate vss vss sg13_lv_nmos w=1u l=10u
XMvcm_follower vdd vcm_gate vcm vss sg13_lv_nmos w=40u l=4u ng=5 $ weak inversion
XMvcm_sink_a vcm vbn vcm_mid vss sg13_lv_nmos w=1u l=8u $ two stacked vbn copies, 125 nA
XMvcm_sink_b vcm_mid vbn vss vss sg13_lv_nmos w=1u l=8u
XCvcm_a vcm vss cap_cmim w=57.7u l=57.7u $ 5 pF, absorbs the test-plate and input-short charge
XCvcm_b vcm vss cap_cmim w=57.7u l=57.7u $ 5 pF

* add wire loads
XCw_iref iref vss cparasitic c=10f
XCw_vbp vbp vss cparasitic c=20f
XCw_vbn vbn vss cparasitic c=20f
XCw_vbpc vbpc vss cparasitic c=10f
XCw_vbnc vbnc vss cparasitic c=10f
XCw_vps vps vss cparasitic c=10f
XCw_vcm_gate vcm_gate vss cparasitic c=5f
.ends jerlo_bias
