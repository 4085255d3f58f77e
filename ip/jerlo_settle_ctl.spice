* Jerlo settle control
.subckt jerlo_settle_ctl vdd vss settle short vps vbn pre pre_n hold hold_n

* buffer the inputs
XPsettle settle_n settle vdd vdd sg13_lv_pmos w=0.5u l=2u $ thick-oxide NMOS throughout: a thin-oxide one leaks 2 to 7 nA at fast
XNsettle settle_n settle vss vss sg13_hv_nmos w=0.5u l=2u
XPshort short_n short vdd vdd sg13_lv_pmos w=0.5u l=2u
XNshort short_n short vss vss sg13_hv_nmos w=0.5u l=2u
XPshort_buf short_buf short_n vdd vdd sg13_lv_pmos w=0.5u l=2u
XNshort_buf short_buf short_n vss vss sg13_hv_nmos w=0.5u l=2u

* Draw the ramp capacitors as jerlo_mim, the kit's MIM core without the cap_cmim wrapper. With
* the wrapper's 55 mOhm plate resistor beside these nanoampere nodes the transient stopped with
* "timestep too small" where a pulse ended.

* Time the pulse after a rising edge of short. The ramp node is held at vdd while short is low
* and discharged by one 10 nA copy of the vps diode once short is high, so no clock is needed
* and no branch draws current at rest.
XMrise_reset rise short_buf vdd vdd sg13_hv_pmos w=0.5u l=0.5u $ thick oxide: thin-oxide leakage would bend the 10 nA ramp at fast
XMrise_enable rise short_buf rise_sink vss sg13_hv_nmos w=0.5u l=0.5u
XMrise_sink rise_sink vps vss vss sg13_lv_nmos w=1u l=10u $ copy of the vps diode, 10 nA
XCrise rise vss jerlo_mim w=52u l=52u $ 4.0 pF: about 200 us to the detector's trip point
XNrise_1 rise_1 rise vss vss sg13_hv_nmos w=1u l=1u $ detector, as for the hold below
XPrise_load rise_top rise vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak load, off while the ramp is high
XPrise_gate rise_1 short_n rise_top vdd sg13_lv_pmos w=0.5u l=0.5u $ no detector current while short is low
XCrise_1 rise_1 vss jerlo_mim w=3.6u l=3.6u $ 20 fF
* Latch the detector once its output passes the next inverter. A slow detector edge through the
* logic stopped the transients with a NaN at the supply; the detector outruns this PMOS on reset.
XPrise_latch rise_1 rise_2 vdd vdd sg13_lv_pmos w=0.3u l=10u
XNrise_clamp rise_sink rise_1 vss vss sg13_lv_nmos w=0.3u l=10u $ empties the ramp once it has tripped, through the enable switch so that it never fights the reset
XPrise_2 rise_2 rise_1 vdd vdd sg13_lv_pmos w=0.3u l=2u
XNrise_2 rise_2 rise_1 vss vss sg13_hv_nmos w=0.3u l=2u

* gate the rising pulse
XPpulse_rise_a pulse_rise_n short_buf vdd vdd sg13_lv_pmos w=0.5u l=1u
XPpulse_rise_b pulse_rise_n rise_2 vdd vdd sg13_lv_pmos w=0.5u l=1u
XNpulse_rise_a pulse_rise_n short_buf pulse_rise_mid vss sg13_hv_nmos w=0.5u l=1u
XNpulse_rise_b pulse_rise_mid rise_2 vss vss sg13_hv_nmos w=0.5u l=1u

* time the pulse after a falling edge of short
XMfall_reset fall short_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u $ matched to the rising timer
XMfall_enable fall short_n fall_sink vss sg13_hv_nmos w=0.5u l=0.5u
XMfall_sink fall_sink vps vss vss sg13_lv_nmos w=1u l=10u
XCfall fall vss jerlo_mim w=52u l=52u
XNfall_1 fall_1 fall vss vss sg13_hv_nmos w=1u l=1u
XPfall_load fall_top fall vdd vdd sg13_lv_pmos w=0.15u l=10u
XPfall_gate fall_1 short_buf fall_top vdd sg13_lv_pmos w=0.5u l=0.5u
XCfall_1 fall_1 vss jerlo_mim w=3.6u l=3.6u
XPfall_latch fall_1 fall_2 vdd vdd sg13_lv_pmos w=0.3u l=10u
XNfall_clamp fall_sink fall_1 vss vss sg13_lv_nmos w=0.3u l=10u
XPfall_2 fall_2 fall_1 vdd vdd sg13_lv_pmos w=0.3u l=2u
XNfall_2 fall_2 fall_1 vss vss sg13_hv_nmos w=0.3u l=2u

* gate the falling pulse
XPpulse_fall_a pulse_fall_n short_n vdd vdd sg13_lv_pmos w=0.5u l=1u
XPpulse_fall_b pulse_fall_n fall_2 vdd vdd sg13_lv_pmos w=0.5u l=1u
XNpulse_fall_a pulse_fall_n short_n pulse_fall_mid vss sg13_hv_nmos w=0.5u l=1u
XNpulse_fall_b pulse_fall_mid fall_2 vss vss sg13_hv_nmos w=0.5u l=1u

* OR settle with both pulses
XPpre_a pre_x settle_n vdd vdd sg13_lv_pmos w=0.5u l=1u
XPpre_b pre_x pulse_rise_n vdd vdd sg13_lv_pmos w=0.5u l=1u
XPpre_c pre_x pulse_fall_n vdd vdd sg13_lv_pmos w=0.5u l=1u
XNpre_a pre_x settle_n pre_mid_a vss sg13_hv_nmos w=0.5u l=1u
XNpre_b pre_mid_a pulse_rise_n pre_mid_b vss sg13_hv_nmos w=0.5u l=1u
XNpre_c pre_mid_b pulse_fall_n vss vss sg13_hv_nmos w=0.5u l=1u

* drive pre and pre_n
XPpre_n pre_n pre_x vdd vdd sg13_lv_pmos w=1u l=0.5u
XNpre_n pre_n pre_x vss vss sg13_hv_nmos w=0.5u l=0.5u
XPpre pre pre_n vdd vdd sg13_lv_pmos w=1u l=0.5u
XNpre pre pre_n vss vss sg13_hv_nmos w=0.5u l=0.5u

* Make the timer's and the detector's PMOS bias here from the core's vbn, a diode of ten
* stacked vbp-diode units at 25 nA. On the shared vbp line the detector's swing and the start
* source's switching moved the other channels of an array by up to 10 mV.
XNlocal_1 vbp_local vbn local_n1 vss sg13_lv_nmos w=1u l=8u $ ten stacked vbn copies, 25 nA
XNlocal_2 local_n1 vbn local_n2 vss sg13_lv_nmos w=1u l=8u
XNlocal_3 local_n2 vbn local_n3 vss sg13_lv_nmos w=1u l=8u
XNlocal_4 local_n3 vbn local_n4 vss sg13_lv_nmos w=1u l=8u
XNlocal_5 local_n4 vbn local_n5 vss sg13_lv_nmos w=1u l=8u
XNlocal_6 local_n5 vbn local_n6 vss sg13_lv_nmos w=1u l=8u
XNlocal_7 local_n6 vbn local_n7 vss sg13_lv_nmos w=1u l=8u
XNlocal_8 local_n7 vbn local_n8 vss sg13_lv_nmos w=1u l=8u
XNlocal_9 local_n8 vbn local_n9 vss sg13_lv_nmos w=1u l=8u
XNlocal_10 local_n9 vbn vss vss sg13_lv_nmos w=1u l=8u
XPlocal_1 local_p1 vbp_local vdd vdd sg13_lv_pmos w=2u l=8u $ ten stacked 2u/8u: the vbp diode's density
XPlocal_2 local_p2 vbp_local local_p1 vdd sg13_lv_pmos w=2u l=8u
XPlocal_3 local_p3 vbp_local local_p2 vdd sg13_lv_pmos w=2u l=8u
XPlocal_4 local_p4 vbp_local local_p3 vdd sg13_lv_pmos w=2u l=8u
XPlocal_5 local_p5 vbp_local local_p4 vdd sg13_lv_pmos w=2u l=8u
XPlocal_6 local_p6 vbp_local local_p5 vdd sg13_lv_pmos w=2u l=8u
XPlocal_7 local_p7 vbp_local local_p6 vdd sg13_lv_pmos w=2u l=8u
XPlocal_8 local_p8 vbp_local local_p7 vdd sg13_lv_pmos w=2u l=8u
XPlocal_9 local_p9 vbp_local local_p8 vdd sg13_lv_pmos w=2u l=8u
XPlocal_10 vbp_local vbp_local local_p9 vdd sg13_lv_pmos w=2u l=8u

* Time the hold after pre falls. While pre is high the timer is held at the gate voltage of
* XMstart carrying 250 nA. After pre falls it is discharged at about 2 nA, and the detector
* XNdetect, loaded by about 10 nA, lets timer_1 rise once the timer is below the gate voltage at
* which XNdetect carries that current. The swing is the difference of two VGS of one device type
* at current densities about 100 times apart, a few n UT, so the thresholds cancel and the hold
* follows neither VDD nor the process corner. It rises with absolute temperature, as R_hold does,
* and with the MIM corner, as Cf does, so the hold tracks R_hold Cf: 4.3 to 5.8 times it over
* the crossings (make crossings).
XMstart_src start_src vbp_local vdd vdd sg13_lv_pmos w=2u l=8u $ ten times the local diode: 250 nA while pre is high, charges the timer in about 20 us
XMstart_en start pre_n start_src vdd sg13_lv_pmos w=1u l=0.5u
XMstart start start vss vss sg13_hv_nmos w=8u l=1u ng=2 $ 31 nA/sq, about 100 times the detector's density
XMstart_tie start pre_n vss vss sg13_hv_nmos w=0.3u l=0.5u $ defines the start node while pre is low
XMstart_pass timer pre_n start vdd sg13_lv_pmos w=1u l=0.5u $ joins the timer to the start level while pre is high
XMhold_enable timer pre_n timer_sink vss sg13_hv_nmos w=0.5u l=0.5u $ discharges the timer while pre is low
XMhold_sink_a timer_sink vps timer_mid_a vss sg13_lv_nmos w=1u l=16u $ four stacked vps copies, about 2 nA
XMhold_sink_b timer_mid_a vps timer_mid_b vss sg13_lv_nmos w=1u l=16u $ (16 um: a 10 um stack of eight spread 1.17 to 1.40 nA over the corners)
XMhold_sink_c timer_mid_b vps timer_mid_c vss sg13_lv_nmos w=1u l=16u
XMhold_sink_d timer_mid_c vps vss vss sg13_lv_nmos w=1u l=16u
XCtimer_a timer vss jerlo_mim w=53u l=53u $ 4.2 pF
XCtimer_b timer vss jerlo_mim w=53u l=53u $ 4.2 pF: the hold is 0.55 to 0.86 ms over the corners and crossings

* Detect the end of the ramp. The load is two long vbp_local copies: 0.15 um wide copies spread 7 to
* 14 nA between ss and ff, and their log moved the trip point by 20 mV.
XNdetect timer_1 timer vss vss sg13_hv_nmos w=32u l=1u ng=4 $ trips at 0.33 nA/sq
XPdetect_a detect_mid vbp_local vdd vdd sg13_lv_pmos w=1u l=50u $ about 10.6 nA, within 3 % over the corners
XPdetect_b timer_1 vbp_local detect_mid vdd sg13_lv_pmos w=1u l=50u
XCtimer_1 timer_1 vss jerlo_mim w=3.6u l=3.6u $ 20 fF
* Latch the detector once its output passes the next inverter, but not while pre is high, so
* that XNdetect resets it against its load alone.
XPtimer_latch timer_1 timer_2 latch_top vdd sg13_lv_pmos w=0.3u l=10u
XPtimer_latch_en latch_top pre vdd vdd sg13_lv_pmos w=0.3u l=1u
XPtimer_2 timer_2 timer_1 vdd vdd sg13_lv_pmos w=0.3u l=2u
XNtimer_2 timer_2 timer_1 vss vss sg13_hv_nmos w=0.3u l=2u
XPtimer_3 timer_3 timer_2 vdd vdd sg13_lv_pmos w=0.3u l=2u
XNtimer_3 timer_3 timer_2 vss vss sg13_hv_nmos w=0.3u l=2u

* OR pre with the timer
XPhold_a hold_x pre_n vdd vdd sg13_lv_pmos w=0.5u l=1u
XPhold_b hold_x timer_3 vdd vdd sg13_lv_pmos w=0.5u l=1u
XNhold_a hold_x pre_n hold_mid vss sg13_hv_nmos w=0.5u l=1u
XNhold_b hold_mid timer_3 vss vss sg13_hv_nmos w=0.5u l=1u

* drive hold and hold_n
XPhold_n hold_n hold_x vdd vdd sg13_lv_pmos w=1u l=0.5u
XNhold_n hold_n hold_x vss vss sg13_hv_nmos w=0.5u l=0.5u
XPhold hold hold_n vdd vdd sg13_lv_pmos w=1u l=0.5u
XNhold hold hold_n vss vss sg13_hv_nmos w=0.5u l=0.5u

* add wire loads
XCw_settle_n settle_n vss cparasitic c=2f
XCw_short_n short_n vss cparasitic c=3f
XCw_short_buf short_buf vss cparasitic c=3f
XCw_rise rise vss cparasitic c=5f
XCw_fall fall vss cparasitic c=5f
XCw_timer timer vss cparasitic c=5f
XCw_vbp_local vbp_local vss cparasitic c=5f
XCw_pre_x pre_x vss cparasitic c=2f
XCw_pre pre vss cparasitic c=5f
XCw_pre_n pre_n vss cparasitic c=5f
XCw_hold hold vss cparasitic c=5f
XCw_hold_n hold_n vss cparasitic c=5f
XCw_fall_2 fall_2 vss cparasitic c=2f
XCw_fall_sink fall_sink vss cparasitic c=2f
XCw_fall_top fall_top vss cparasitic c=2f
XCw_hold_mid hold_mid vss cparasitic c=2f
XCw_hold_x hold_x vss cparasitic c=2f
XCw_pre_mid_a pre_mid_a vss cparasitic c=2f
XCw_pre_mid_b pre_mid_b vss cparasitic c=2f
XCw_pulse_fall_mid pulse_fall_mid vss cparasitic c=2f
XCw_pulse_fall_n pulse_fall_n vss cparasitic c=2f
XCw_pulse_rise_mid pulse_rise_mid vss cparasitic c=2f
XCw_pulse_rise_n pulse_rise_n vss cparasitic c=2f
XCw_rise_2 rise_2 vss cparasitic c=2f
XCw_rise_sink rise_sink vss cparasitic c=2f
XCw_rise_top rise_top vss cparasitic c=2f
XCw_timer_2 timer_2 vss cparasitic c=2f
XCw_timer_3 timer_3 vss cparasitic c=2f
XCw_timer_sink timer_sink vss cparasitic c=2f
XCw_start start vss cparasitic c=2f
XCw_start_src start_src vss cparasitic c=2f
XCw_detect_mid detect_mid vss cparasitic c=2f
XCw_latch_top latch_top vss cparasitic c=2f
XCw_timer_mid_a timer_mid_a vss cparasitic c=2f
XCw_timer_mid_b timer_mid_b vss cparasitic c=2f
XCw_timer_mid_c timer_mid_c vss cparasitic c=2f
.ends jerlo_settle_ctl
