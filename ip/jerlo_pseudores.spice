* Jerlo pseudo-resistor
.subckt jerlo_pseudores a b vps vpre pre vdd vss

* build the series pair, three devices a side, wells on the midpoint
XMa1 a gate side_a1 mid sg13_hv_pmos w=0.3u l=10u $ narrow and long: femtoampere channel, small junctions on a and b
XMa2 side_a1 gate side_a2 mid sg13_hv_pmos w=0.3u l=10u
XMa3 side_a2 gate mid mid sg13_hv_pmos w=0.3u l=10u
XMb1 quiet gate side_b1 mid sg13_hv_pmos w=0.3u l=10u
XMb2 side_b1 gate side_b2 mid sg13_hv_pmos w=0.3u l=10u
XMb3 side_b2 gate mid mid sg13_hv_pmos w=0.3u l=10u

* Reset the midpoint to vpre during the precharge. The wells hold charge that would otherwise
* drain into the input node for seconds after an overload.
XMreset mid pre vpre vss sg13_hv_nmos w=0.3u l=0.5u $ thick oxide: its off leakage stays far below the chain's femtoamperes

* Join b to the chain through a link that passes only picoamperes either way, its off current and
* XMlink_p's gate leakage. The ADC's sampling capacitor kicks OUT by up to about 0.6 V for about
* 20 us. Without the link the b-side devices, whose gate lags, fill the midpoint in that time, and
* it drains into a for seconds.
XMlink_n quiet quiet link vss sg13_lv_nmos w=0.3u l=10u $ long against DIBL: rising b passes 14 pA at tt, 1.5 pA at slow, 0.27 nA at fast
XMlink_p link quiet b vdd sg13_lv_pmos w=4u l=0.13u $ falling b passes 1.4 pA at tt, 0.09 pA at slow, 65 pA at fast
XCquiet quiet vss jerlo_mim w=25.8u l=25.8u $ 1.0 pF: a 20 us kick moves it 5 mV at fast
XMquiet_reset quiet pre vpre vss sg13_hv_nmos w=0.3u l=0.5u $ start the link from vpre after every precharge

* follow the midpoint and shift down to the gate
XMfollow vss mid follow follow sg13_hv_pmos w=0.3u l=1u $ 100 times the density of XMshift, so the pair runs 100 times below the replica
XMshift shift shift follow follow sg13_hv_pmos w=30u l=1u ng=3 $ 2.5 pA/sq at tt keeps VSD above 2 UT at fast
XMreplica gate gate shift shift sg13_hv_pmos w=30u l=1u ng=3 $ replica diode, matches XMshift

* derive the reference current from vps
* The copy's drain sits near 0.75 V against the diode's 0.16 V. In weak inversion a 1u/10u copy
* then carried 13.4 to 15.4 nA for the diode's 10 nA; 16 um keeps it within 10 % of 10 nA.
XNref pref vps vss vss sg13_lv_nmos w=1u l=16u $ copy of the vps diode, 10 nA
XPref pref pref vdd vdd sg13_lv_pmos w=7u l=10u ng=7 $ seven 1u/10u units, 1.5 nA each at tt
XPcopy nref pref vdd vdd sg13_lv_pmos w=1u l=10u $ one unit, 1.5 nA
XNref_hv nref nref vss vss sg13_hv_nmos w=10u l=4u ng=10 $ ten 1u/4u units, 150 pA each

* sink the shift chain current, two units in series for 75 pA
XNsink1 gate nref sink1 vss sg13_hv_nmos w=1u l=4u
XNsink2 sink1 nref vss vss sg13_hv_nmos w=1u l=4u

* source 150 pA: half in the follower, half down the shift chain
XNtop ptop nref vss vss sg13_hv_nmos w=1u l=4u
XPtop ptop ptop vdd vdd sg13_hv_pmos w=1u l=4u
XPfollow follow ptop vdd vdd sg13_hv_pmos w=1u l=4u

* add wire loads
XCw_mid mid vss cparasitic c=2f
XCw_link link vss cparasitic c=2f
XCw_gate gate vss cparasitic c=5f
XCw_follow follow vss cparasitic c=5f
XCw_shift shift vss cparasitic c=5f
XCw_pref pref vss cparasitic c=5f
XCw_nref nref vss cparasitic c=5f
XCw_ptop ptop vss cparasitic c=5f
XCw_sink sink1 vss cparasitic c=2f
.ends jerlo_pseudores
