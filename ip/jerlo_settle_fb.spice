* Jerlo feedback settle cell
.subckt jerlo_settle_fb a b vcm settle vps vdd vss

* buffer settle
XPin settle_n settle vdd vdd sg13_lv_pmos w=0.5u l=2u $ long channels keep the idle leakage low at fast
XNin settle_n settle vss vss sg13_lv_nmos w=0.5u l=2u
XPbuf settle_buf settle_n vdd vdd sg13_lv_pmos w=0.5u l=2u
XNbuf settle_buf settle_n vss vss sg13_lv_nmos w=0.5u l=2u

* precharge a to vcm
XMstrong a settle_buf vcm vss sg13_hv_nmos w=0.3u l=1u $ minimum width for the junction on a

* time the release: 1 nA into 2.3 pF, reset while settle is high
XNreset timer settle_buf vss vss sg13_hv_nmos w=1u l=0.5u $ thick oxide: thin-oxide leakage outruns the 1 nA ramp at fast
XPtimer timer pref vdd vdd sg13_lv_pmos w=1u l=10u $ one 1 nA unit
XCtimer timer vss cap_cmim w=39u l=39u $ 2.3 pF: 0.5 to 0.8 ms to the inverter threshold
XPt1 timer_n timer vdd vdd sg13_lv_pmos w=0.3u l=4u $ long channels limit the crossbar current on the slow ramp
XNt1 timer_n timer vss vss sg13_lv_nmos w=0.3u l=4u
XPlatch timer timer_n vdd vdd sg13_lv_pmos w=0.3u l=10u $ snaps the ramp to vdd once timer_n falls
XPt2 done timer_n vdd vdd sg13_lv_pmos w=0.5u l=2u
XNt2 done timer_n vss vss sg13_lv_nmos w=0.5u l=2u

* derive the reference current from vps, enabled until done
XNref pref vps ref_en vss sg13_lv_nmos w=1u l=10u $ copy of the vps diode, 10 nA
XNen ref_en timer_n vss vss sg13_hv_nmos w=1u l=1u $ thick oxide: cuts the 10 nA branch off cleanly when idle
XPref pref pref vdd vdd sg13_lv_pmos w=10u l=10u ng=10 $ ten 1u/10u units, 1 nA each

* bias the weak switch gate: 200 pA from five units in series
XPw1 bias1 pref vdd vdd sg13_lv_pmos w=1u l=10u
XPw2 bias2 pref bias1 vdd sg13_lv_pmos w=1u l=10u
XPw3 bias3 pref bias2 vdd sg13_lv_pmos w=1u l=10u
XPw4 bias4 pref bias3 vdd sg13_lv_pmos w=1u l=10u
XPw5 gate_weak pref bias4 vdd sg13_lv_pmos w=1u l=10u
XMreplica gate_weak gate_weak vcm vss sg13_hv_nmos w=1.2u l=2u ng=4 $ four fingers of the switch device, 50 pA each
XMgate_off gate_weak done vss vss sg13_hv_nmos w=0.3u l=1u $ thick oxide: a thin-oxide device would leak into the 200 pA bias

* join a to b weakly, T arrangement with the middle held at vcm when off
XMweak_a a gate_weak middle vss sg13_hv_nmos w=0.3u l=2u $ 50 pA at zero VDS: 0.5 GOhm each half
XMweak_b middle gate_weak b vss sg13_hv_nmos w=0.3u l=2u
XMhold middle done vcm vss sg13_hv_nmos w=0.3u l=1u

* add wire loads
XCw_settle_n settle_n vss cparasitic c=2f
XCw_settle_buf settle_buf vss cparasitic c=5f
XCw_timer timer vss cparasitic c=5f
XCw_timer_n timer_n vss cparasitic c=2f
XCw_done done vss cparasitic c=5f
XCw_pref pref vss cparasitic c=5f
XCw_gate_weak gate_weak vss cparasitic c=5f
XCw_middle middle vss cparasitic c=2f
.ends jerlo_settle_fb
