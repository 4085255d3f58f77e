* Jerlo readout channel

* Keep the OTA's output drains (drain) apart from OUT here, so that the loop bench can open the
* loops through Cm and Cf together. jerlo_channel below joins the two and is the product top.
.subckt jerlo_channel_open vdd vss inp inn out drain vcm iref vtest short inj settle

* bias distributor
Xbias vdd vss iref vbp vbpc vbn vbnc vps vcm jerlo_bias

* OTA, Cm's plate on OUT
Xota vdd vss ninp ninn drain out vbp vbpc vbn vbnc vdd jerlo_ota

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

* pseudo-resistors
XRps_p ninp vcm vps vdd vss jerlo_pseudores
XRps_n ninn out vps vdd vss jerlo_pseudores

* settle switches
Xsettle_p ninp vcm settle vdd vss jerlo_settle
Xsettle_n ninn out vcm settle vps vdd vss jerlo_settle_fb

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
.ends jerlo_channel_open

.subckt jerlo_channel vdd vss inp inn out vcm iref vtest short inj settle
Xcore vdd vss inp inn out out vcm iref vtest short inj settle jerlo_channel_open
.ends jerlo_channel
