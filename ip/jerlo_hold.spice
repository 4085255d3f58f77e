* Jerlo feedback hold path
.subckt jerlo_hold a b vpre hold hold_n vps vdd vss

* derive the reference current from vps while hold is high
XNref pref vps ref_en vss sg13_lv_nmos w=1u l=16u $ copy of the vps diode, 10 nA; 16 um against DIBL at its drain, as in jerlo_pseudores
XNen ref_en hold vss vss sg13_hv_nmos w=1u l=1u $ thick oxide: cuts the 10 nA branch off cleanly when idle
XPref pref pref vdd vdd sg13_lv_pmos w=7u l=10u ng=7 $ seven 1u/10u units, 1.5 nA each at tt

* Tie the reference to vdd while hold is low. Left to leakage, Newton fails on these nodes.
XPtie_ref ref_en hold vdd vdd sg13_hv_pmos w=0.3u l=0.5u
XPtie_pref pref hold vdd vdd sg13_hv_pmos w=0.3u l=0.5u

* bias the gate with a fifth of a unit, from five units in series
XPw1 bias1 pref vdd vdd sg13_lv_pmos w=1u l=10u
XPw2 bias2 pref bias1 vdd sg13_lv_pmos w=1u l=10u
XPw3 bias3 pref bias2 vdd sg13_lv_pmos w=1u l=10u
XPw4 bias4 pref bias3 vdd sg13_lv_pmos w=1u l=10u
XPw5 gate_weak pref bias4 vdd sg13_lv_pmos w=1u l=10u
XMreplica gate_weak gate_weak vpre vss sg13_hv_nmos w=2.4u l=2u ng=8 $ eight fingers of the path device, a 40th of a unit each
XMgate_off gate_weak hold_n vss vss sg13_hv_nmos w=0.3u l=1u $ thick oxide: a thin-oxide device would leak into the gate bias

* join a to b weakly, the middle held at vpre when off
XMweak_a a gate_weak middle vss sg13_hv_nmos w=0.3u l=2u $ one replica finger's current at zero VDS: 1.37 GOhm in all at tt (hold_r)
XMweak_b middle gate_weak b vss sg13_hv_nmos w=0.3u l=2u
XMmiddle middle hold_n vpre vss sg13_hv_nmos w=0.3u l=1u

* add wire loads
XCw_pref pref vss cparasitic c=5f
XCw_gate_weak gate_weak vss cparasitic c=5f
XCw_middle middle vss cparasitic c=2f
.ends jerlo_hold
