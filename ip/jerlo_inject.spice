* Jerlo test injection
.subckt jerlo_inject vdd vss inp inn ninn ninp vcm vtest short inj

* Buffer short
XMshort_bar_n short_bar short vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum length has the lowest lv off current
XMshort_bar_p short_bar short vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMshort_gate_n short_gate short_bar vss vss sg13_lv_nmos w=0.15u l=0.13u
XMshort_gate_p short_gate short_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_short_bar short_bar vss cparasitic c=8f
XCw_short_gate short_gate vss cparasitic c=8f

* Short the pads to vcm
* Both halves are thick oxide to keep the off current into the electrodes in the pA range at ff, 70 C.
* An lv NMOS of any size leaks 0.15 to 3 nA there, and an lv PMOS 0.3 nA with the pad at vdd.
XMshort_inp_n inp short_gate vcm vss sg13_hv_nmos w=1u l=0.45u $ 50 to 70 kOhm near vcm at ss, 3 pA off at ff
XMshort_inp_p inp short_bar vcm vdd sg13_hv_pmos w=0.3u l=0.4u $ smallest hv PMOS, conducts only for a pad well above vcm
XMshort_inn_n inn short_gate vcm vss sg13_hv_nmos w=1u l=0.45u $ 50 to 70 kOhm near vcm at ss, 3 pA off at ff
XMshort_inn_p inn short_bar vcm vdd sg13_hv_pmos w=0.3u l=0.4u $ smallest hv PMOS, conducts only for a pad well above vcm

* Buffer inj
XMinj_bar_n inj_bar inj vss vss sg13_lv_nmos w=0.15u l=0.13u
XMinj_bar_p inj_bar inj vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMinj_buffer_n inj_buffer inj_bar vss vss sg13_lv_nmos w=0.15u l=0.13u
XMinj_buffer_p inj_buffer inj_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_inj_bar inj_bar vss cparasitic c=3f
XCw_inj_buffer inj_buffer vss cparasitic c=3f

* Gate the vtest phase with the delayed vcm phase
XMtest_nor_a test_nor inj_bar vss vss sg13_lv_nmos w=0.15u l=0.13u
XMtest_nor_b test_nor vcm_feedback vss vss sg13_lv_nmos w=0.15u l=0.13u
XMtest_nor_c test_nor_stack inj_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, twice the inverter width
XMtest_nor_d test_nor vcm_feedback test_nor_stack vdd sg13_lv_pmos w=0.6u l=0.13u
XMtest_gate_p_n test_gate_p test_nor vss vss sg13_lv_nmos w=0.15u l=0.13u
XMtest_gate_p_p test_gate_p test_nor vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMtest_gate_n_n test_gate_n test_gate_p vss vss sg13_lv_nmos w=0.15u l=0.13u
XMtest_gate_n_p test_gate_n test_gate_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_test_nor test_nor vss cparasitic c=3f
XCw_test_gate_p test_gate_p vss cparasitic c=5f
XCw_test_gate_n test_gate_n vss cparasitic c=5f

* Delay the vtest phase
* The gap is set by this long-channel inverter charging 20 fF. It is driven from the NMOS gate, the
* last of the pair to turn off, so the vcm switch can only start to turn on once the vtest switch is off.
XMtest_delay_n test_delay test_gate_n vss vss sg13_lv_nmos w=0.15u l=2u $ long channel sets the gap
XMtest_delay_p test_delay test_gate_n vdd vdd sg13_lv_pmos w=0.3u l=2u $ long channel sets the gap
XCtest_delay test_delay vss cap_cmim w=3.65u l=3.65u $ 20 fF
XMtest_feedback_n test_feedback test_delay vss vss sg13_lv_nmos w=0.15u l=0.13u
XMtest_feedback_p test_feedback test_delay vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_test_feedback test_feedback vss cparasitic c=3f

* Gate the vcm phase with the delayed vtest phase
XMvcm_nor_a vcm_nor inj_buffer vss vss sg13_lv_nmos w=0.15u l=0.13u
XMvcm_nor_b vcm_nor test_feedback vss vss sg13_lv_nmos w=0.15u l=0.13u
XMvcm_nor_c vcm_nor_stack inj_buffer vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, twice the inverter width
XMvcm_nor_d vcm_nor test_feedback vcm_nor_stack vdd sg13_lv_pmos w=0.6u l=0.13u
XMvcm_gate_p_n vcm_gate_p vcm_nor vss vss sg13_lv_nmos w=0.15u l=0.13u
XMvcm_gate_p_p vcm_gate_p vcm_nor vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMvcm_gate_n_n vcm_gate_n vcm_gate_p vss vss sg13_lv_nmos w=0.15u l=0.13u
XMvcm_gate_n_p vcm_gate_n vcm_gate_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_vcm_nor vcm_nor vss cparasitic c=3f
XCw_vcm_gate_p vcm_gate_p vss cparasitic c=5f
XCw_vcm_gate_n vcm_gate_n vss cparasitic c=5f

* Delay the vcm phase
XMvcm_delay_n vcm_delay vcm_gate_n vss vss sg13_lv_nmos w=0.15u l=2u $ long channel sets the gap
XMvcm_delay_p vcm_delay vcm_gate_n vdd vdd sg13_lv_pmos w=0.3u l=2u $ long channel sets the gap
XCvcm_delay vcm_delay vss cap_cmim w=3.65u l=3.65u $ 20 fF
XMvcm_feedback_n vcm_feedback vcm_delay vss vss sg13_lv_nmos w=0.15u l=0.13u
XMvcm_feedback_p vcm_feedback vcm_delay vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCw_vcm_feedback vcm_feedback vss cparasitic c=3f

* Switch the test plate
XMplate_vcm_n plate vcm_gate_n vcm vss sg13_lv_nmos w=0.3u l=0.13u $ 3 to 11 kOhm over corners, plate settles in ns
XMplate_vcm_p plate vcm_gate_p vcm vdd sg13_lv_pmos w=0.3u l=0.13u
XMplate_test_n plate test_gate_n vtest vss sg13_lv_nmos w=0.3u l=0.13u $ 3 to 11 kOhm over corners, plate settles in ns
XMplate_test_p plate test_gate_p vtest vdd sg13_lv_pmos w=0.3u l=0.13u
* Ctest and Ctd sit on ninn and ninp, so they are jerlo_mim cells as Cin and Cf are.
* Draw Ctest and Ctd with exactly the geometry of Cf, because the kit's edge term adds 1.3 fF
* to the 100 fF core and only a matched geometry keeps Ctest/Cf at 1.
XCtest ninn plate jerlo_mim w=8.12u l=8.12u $ 100 fF, the Cf unit
XCw_plate plate vss cparasitic c=10f

* Hold the dummy plate at vcm
XMdummy_vcm_n dummy_plate vdd vcm vss sg13_lv_nmos w=0.3u l=0.13u $ copy of the plate switch, always on
XMdummy_vcm_p dummy_plate vss vcm vdd sg13_lv_pmos w=0.3u l=0.13u
XMdummy_test_n dummy_plate vss vtest vss sg13_lv_nmos w=0.3u l=0.13u $ copy of the plate switch, always off
XMdummy_test_p dummy_plate vdd vtest vdd sg13_lv_pmos w=0.3u l=0.13u
XCtd ninp dummy_plate jerlo_mim w=8.12u l=8.12u $ 100 fF, copy of Ctest
XCw_dummy_plate dummy_plate vss cparasitic c=10f

* Wire the OTA inputs
XCw_ninn ninn vss cparasitic c=3f
XCw_ninp ninp vss cparasitic c=3f
.ends
