* Jerlo core bias
.subckt jerlo_bias_diodes vdd vss vbp vbn vbnc vps vbpc

* make the core's vbp from the tap's current
XMvbp_a vbp vbp vbp_1 vdd sg13_lv_pmos w=2u l=8u $ four stacked 2u/8u: the distributor's vbp density at the tap's 65 nA
XMvbp_b vbp_1 vbp vbp_2 vdd sg13_lv_pmos w=2u l=8u
XMvbp_c vbp_2 vbp vbp_3 vdd sg13_lv_pmos w=2u l=8u
XMvbp_d vbp_3 vbp vdd vdd sg13_lv_pmos w=2u l=8u

* feed the vbn diode
XMvbn_source_a vbn_mid vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ stacked like the vbp sink, 250 nA
XMvbn_source_b vbn vbp vbn_mid vdd sg13_lv_pmos w=4u l=8u ng=2

* feed the vbnc replica
XMvbnc_source_a vbnc_top vbp vdd vdd sg13_lv_pmos w=2u l=8u $ two stacked vbp copies, 125 nA
XMvbnc_source_b vbnc vbp vbnc_top vdd sg13_lv_pmos w=2u l=8u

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

* make vbn
XMvbn vbn vbn vss vss sg13_lv_nmos w=1u l=8u $ interface diode, 250 nA

* make vbnc
XMvbnc vbnc vbnc vbnc_low vss sg13_lv_nmos w=2u l=4u $ replica of the OTA's NMOS cascodes
XMvbnc_low_a vbnc_low vbnc_low vbnc_bot vss sg13_lv_nmos w=1u l=8u $ sink replica, sets the sinks' VDS
XMvbnc_low_b vbnc_bot vbnc_low vss vss sg13_lv_nmos w=1u l=8u

* Make vbpc in the core too. A shared vbpc line carried a railing OTA's mirror swing through its
* cascodes' gate-drain capacitance to the other cores and moved their OUTs by over 10 mV.
XMvbpc_sink_a vbpc vbn vbpc_1 vss sg13_lv_nmos w=1u l=8u $ four stacked vbn copies, 62.5 nA
XMvbpc_sink_b vbpc_1 vbn vbpc_2 vss sg13_lv_nmos w=1u l=8u
XMvbpc_sink_c vbpc_2 vbn vbpc_3 vss sg13_lv_nmos w=1u l=8u
XMvbpc_sink_d vbpc_3 vbn vss vss sg13_lv_nmos w=1u l=8u
XMvbpc_a vbpc vbpc vbpc_top vdd sg13_lv_pmos w=1u l=7u $ two stacked 1u/7u: the density of one at 125 nA,
XMvbpc_b vbpc_top vbpc vdd vdd sg13_lv_pmos w=1u l=7u $ 0.12 V above VSG of the OTA's PMOS cascodes

* make vps
XMvps vps vps vss vss sg13_lv_nmos w=1u l=10u $ interface diode, 10 nA

* add wire loads
XCw_vbp vbp vss cparasitic c=20f
XCw_vbn vbn vss cparasitic c=20f
XCw_vbnc vbnc vss cparasitic c=10f
XCw_vps vps vss cparasitic c=10f
XCw_vbpc vbpc vss cparasitic c=10f
.ends jerlo_bias_diodes
