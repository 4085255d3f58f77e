* Jerlo readout channel

* Keep the OTA's output drains (drain) apart from OUT here, so that the loop bench can open the
* loops through Cm and Cf together. jerlo_channel below joins the two and is the product top.
.subckt jerlo_channel_open vdd vss inp inn out drain vcm iref vtest short inj settle

* bias distributor
Xbias vdd vss iref vbp vbpc vbn vbnc vps vcm jerlo_bias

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

* pseudo-resistors, midpoints reset during the precharge
XRps_p ninp vcm vps vcm pre vdd vss jerlo_pseudores
XRps_n ninn out vps vcm pre vdd vss jerlo_pseudores

* time the precharge and the hold from settle and from every change of short
Xcontrol vdd vss settle short vps vbp pre pre_n hold hold_n jerlo_settle_ctl

* precharge both inputs through one matched pair
Xprecharge_p ninp vcm pre vss jerlo_settle
Xprecharge_n ninn vcm pre vss jerlo_settle

* drive OUT to VCM during the precharge
Xfollower vdd vss vcm out pre pre_n vbn jerlo_follower

* hold ninn to OUT weakly after the precharge
Xhold ninn out vcm hold hold_n vps vdd vss jerlo_hold

* test injection
Xinject vdd vss inp inn ninn ninp vcm vtest short inj jerlo_inject

* estimated wire loads, MIM bottom plates at 10 %
XCw_inp inp vss cparasitic c=1p
XCw_inn inn vss cparasitic c=1p
XCw_ninp ninp vss cparasitic c=20f
XCw_ninn ninn vss cparasitic c=20f
XCw_vcm vcm vss cparasitic c=30f
XCw_out out vss cparasitic c=50f
XCw_drain drain vss cparasitic c=10f
XCw_pre pre vss cparasitic c=20f
XCw_pre_n pre_n vss cparasitic c=20f
XCw_hold hold vss cparasitic c=10f
XCw_hold_n hold_n vss cparasitic c=10f
.ends jerlo_channel_open

.subckt jerlo_channel vdd vss inp inn out vcm iref vtest short inj settle
Xcore vdd vss inp inn out out vcm iref vtest short inj settle jerlo_channel_open
.ends jerlo_channel
