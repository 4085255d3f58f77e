* Jerlo precharge switch
.subckt jerlo_settle a b pre vss

* close a to b during the precharge
* One cell serves ninp and ninn, so both inputs settle together and their charge injections cancel.
XMswitch a pre b vss sg13_hv_nmos w=0.3u l=0.5u $ under 0.4 MOhm near VCM at slow, minimum width for the junction on a

* add wire loads
XCw_pre pre vss cparasitic c=2f
.ends jerlo_settle
