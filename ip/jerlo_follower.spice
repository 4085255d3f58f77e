* Jerlo settle follower
.subckt jerlo_follower vdd vss vcm out en en_n vbn

* mirror vbn into the PMOS bias, cut while en is low
XMbias_sink bias_sink vbn vss vss sg13_lv_nmos w=2u l=8u ng=2 $ two vbn copies, 500 nA
XMbias_enable bias en bias_sink vss sg13_hv_nmos w=1u l=0.5u $ thick oxide: a thin-oxide switch leaks 7 nA at fast
XMbias bias bias vdd vdd sg13_lv_pmos w=5u l=4u ng=5 $ five 1u/4u units, 100 nA each
XMbias_off bias en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* Preamplify OUT - VCM. Each load is a diode beside a 0.85 copy of the other side's
* diode, which raises the differential gain to 1.85/0.15 while the common mode stays low-ohmic.
XMpre_tail pre_tail bias vdd vdd sg13_lv_pmos w=8u l=4u ng=8 $ eight units, 0.8 uA
XMpre_ref pre_n vcm pre_tail pre_tail sg13_lv_pmos w=1u l=1u $ small gates keep the off load on vcm and out low
XMpre_out pre_p out pre_tail pre_tail sg13_lv_pmos w=1u l=1u
XMload_n pre_n pre_n vss vss sg13_lv_nmos w=1u l=2u
XMload_p pre_p pre_p vss vss sg13_lv_nmos w=1u l=2u
XMcross_n pre_n pre_p vss vss sg13_lv_nmos w=0.85u l=2u $ under 1, so the loads never latch
XMcross_p pre_p pre_n vss vss sg13_lv_nmos w=0.85u l=2u

* steer the main tail through a 1:6 pair
XMtail tail bias vdd vdd sg13_lv_pmos w=25u l=4u ng=25 $ 25 units, 2.5 uA
XMin_ref mirror pre_p tail tail sg13_lv_pmos w=0.5u l=1u
XMin_out drive pre_n tail tail sg13_lv_pmos w=3u l=1u ng=6 $ six copies of XMin_ref, so the pair balances at 1:6

* Mirror the reference side 1:6 into the output. With OUT high the whole tail flows in the
* reference side, so the output sinks six times the tail and slews down from vdd quickly.
XMmirror mirror mirror vss vss sg13_lv_nmos w=1u l=2u
XMsink drive mirror vss vss sg13_lv_nmos w=6u l=2u ng=6
XMmirror_off mirror en_n vss vss sg13_lv_nmos w=0.3u l=0.5u

* Join the output through a thick-oxide switch. Every other device reaches OUT only through
* this switch or a gate, which keeps the off leakage at picoamperes at fast.
XMout drive en out vss sg13_hv_nmos w=2u l=0.5u

* Tie the inner nodes while en is low. Left floating they are set by leakage alone, and Newton
* then fails to find the channel's operating point.
XMtie_pre_tail pre_tail en_n vss vss sg13_hv_nmos w=0.3u l=0.5u
XMtie_tail tail en_n vss vss sg13_hv_nmos w=0.3u l=0.5u
XMtie_drive drive en_n vss vss sg13_hv_nmos w=0.3u l=0.5u

* add wire loads
XCw_bias bias vss cparasitic c=10f
XCw_pre_tail pre_tail vss cparasitic c=5f
XCw_pre_n pre_n vss cparasitic c=3f
XCw_pre_p pre_p vss cparasitic c=3f
XCw_tail tail vss cparasitic c=10f
XCw_mirror mirror vss cparasitic c=5f
XCw_drive drive vss cparasitic c=5f
.ends jerlo_follower
