* Jerlo input settle switch
.subckt jerlo_settle a b settle vdd vss

* drive the gate
XPin settle_n settle vdd vdd sg13_lv_pmos w=0.5u l=2u $ long channels keep the idle leakage low at fast
XNin settle_n settle vss vss sg13_lv_nmos w=0.5u l=2u
XPdrive drive settle_n vdd vdd sg13_lv_pmos w=0.5u l=2u
XNdrive drive settle_n vss vss sg13_lv_nmos w=0.3u l=10u $ weak pull-down: a slow release edge returns the channel charge to b

* close a to b while settle is high
XMswitch a drive b vss sg13_hv_nmos w=0.3u l=5u $ 0.3 to 1.8 MOhm over corners, minimum width for the junction on a

* add wire loads
XCw_settle_n settle_n vss cparasitic c=2f
XCw_drive drive vss cparasitic c=5f
.ends jerlo_settle
