* Jerlo readout channel

* The core holds every block but the shared bias distributor. Its vbp port takes a current from
* a tap of the distributor, and the core makes every bias line of its own from it.
* The OTA's output drains (drain) stay apart from OUT, so that the loop bench can open the loops
* through Cm and Cf together.
.subckt jerlo_channel_core vdd vss inp inn out drain vcm vpre vbp vtest short inj settle

* bias lines from the distributor's current
Xdiodes vdd vss vbp vbn vbnc vps vbpc jerlo_bias_diodes

* OTA, Cm's plate on OUT, node 1 held during the precharge
Xota vdd vss ninp ninn drain out vbp vbpc vbn vbnc pre_n jerlo_ota

* Draw the capacitors on ninp and ninn as jerlo_mim, the kit's MIM core model without the
* cap_cmim wrapper, whose 55 mOhm plate resistor leaves the DC matrix singular beside these nodes.

* input capacitors, two 5 pF plates a side (3333 um2 each, under the 5625 um2 device limit)
XCin_p1 ninp inp jerlo_mim w=57.735u l=57.735u
XCin_p2 ninp inp jerlo_mim w=57.735u l=57.735u
XCin_n1 ninn inn jerlo_mim w=57.735u l=57.735u
XCin_n2 ninn inn jerlo_mim w=57.735u l=57.735u

* feedback capacitors, 100.2 fF with the perimeter term so that Cin/Cf is 100
XCf_p ninp vcm jerlo_mim w=8.12u l=8.12u
XCf_n ninn out jerlo_mim w=8.12u l=8.12u

* pseudo-resistors, midpoints reset to vpre during the precharge
XRps_p ninp vcm vps vpre pre vdd vss jerlo_pseudores
XRps_n ninn out vps vpre pre vdd vss jerlo_pseudores

* time the precharge and the hold from settle and from every change of short
Xcontrol vdd vss settle short vps vbn pre pre_n hold hold_n jerlo_settle_ctl

* Precharge both inputs through one matched pair to vpre. Their charge then stays off vcm,
* which the other channels of an array share.
Xprecharge_p ninp vpre pre vss jerlo_settle
Xprecharge_n ninn vpre pre vss jerlo_settle

* drive OUT to VCM during the precharge
Xfollower vdd vss vcm out pre pre_n vbn jerlo_follower

* hold ninn to OUT weakly after the precharge
Xhold ninn out vpre hold hold_n vps vdd vss jerlo_hold

* test injection
Xinject vdd vss inp inn ninn ninp vcm vtest short inj jerlo_inject

* estimated wire loads, MIM bottom plates at 10 %
XCw_inp inp vss cparasitic c=1p
XCw_inn inn vss cparasitic c=1p
XCw_ninp ninp vss cparasitic c=20f
XCw_ninn ninn vss cparasitic c=20f
XCw_vcm vcm vss cparasitic c=30f
XCw_vpre vpre vss cparasitic c=20f
XCw_out out vss cparasitic c=50f
XCw_drain drain vss cparasitic c=10f
XCw_pre pre vss cparasitic c=20f
XCw_pre_n pre_n vss cparasitic c=20f
XCw_hold hold vss cparasitic c=10f
XCw_hold_n hold_n vss cparasitic c=10f
.ends jerlo_channel_core

* one core on a distributor of its own, OUT apart from the drains for the loop bench
.subckt jerlo_channel_open vdd vss inp inn out drain vcm iref vtest short inj settle
Xbias vdd vss iref vcm vpre jerlo_bias
Xtap vss iref vbp jerlo_bias_tap
Xcore vdd vss inp inn out drain vcm vpre vbp vtest short inj settle jerlo_channel_core
.ends jerlo_channel_open

.subckt jerlo_channel vdd vss inp inn out vcm iref vtest short inj settle
Xbias vdd vss iref vcm vpre jerlo_bias
Xtap vss iref vbp jerlo_bias_tap
Xcore vdd vss inp inn out out vcm vpre vbp vtest short inj settle jerlo_channel_core
.ends jerlo_channel
