* Jerlo SMC OTA
.subckt jerlo_ota vdd vss inp inn out cm vbp vbpc vbn vbnc hold_n

* steer the tail current through the input pair
XMtail tail vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=8 $ eight vbp copies, 2.0 uA
XMin_p fold_p inp tail tail sg13_hv_pmos w=960u l=0.95u ng=96 $ thick oxide against gate leakage, 912 um2 for 1/f noise
XMin_n fold_n inn tail tail sg13_hv_pmos w=960u l=0.95u ng=96 $ matched to XMin_p

* Build each 1.5 uA folding sink as eight stacked rows of 48 vbn copies. The stack keeps the
* current and gm of six copies and gives 64 times their gate area, because these sinks
* dominate the 1/f noise after the input pair.
XMfold_p_8 fold_p vbn fold_p_7 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_7 fold_p_7 vbn fold_p_6 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_6 fold_p_6 vbn fold_p_5 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_5 fold_p_5 vbn fold_p_4 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_4 fold_p_4 vbn fold_p_3 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_3 fold_p_3 vbn fold_p_2 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_2 fold_p_2 vbn fold_p_1 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_p_1 fold_p_1 vbn vss vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_8 fold_n vbn fold_n_7 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_7 fold_n_7 vbn fold_n_6 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_6 fold_n_6 vbn fold_n_5 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_5 fold_n_5 vbn fold_n_4 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_4 fold_n_4 vbn fold_n_3 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_3 fold_n_3 vbn fold_n_2 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_2 fold_n_2 vbn fold_n_1 vss sg13_lv_nmos w=48u l=8u ng=48
XMfold_n_1 fold_n_1 vbn vss vss sg13_lv_nmos w=48u l=8u ng=48

* cascode the folding branches
XMcasn_p n1 vbnc fold_p vss sg13_lv_nmos w=8u l=4u $ 0.5 uA, area for 1/f noise
XMcasn_n mir vbnc fold_n vss sg13_lv_nmos w=8u l=4u $ matched to XMcasn_p

* Stack the mirror devices six high for gate area (1/f noise) at the W/L of one 6u/6u device.
* Each stack runs at a VSD near 0.12 V.
XMmir_p_6 src_p mir mir_p_5 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_p_5 mir_p_5 mir mir_p_4 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_p_4 mir_p_4 mir mir_p_3 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_p_3 mir_p_3 mir mir_p_2 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_p_2 mir_p_2 mir mir_p_1 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_p_1 mir_p_1 mir vdd vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_6 src_n mir mir_n_5 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_5 mir_n_5 mir mir_n_4 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_4 mir_n_4 mir mir_n_3 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_3 mir_n_3 mir mir_n_2 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_2 mir_n_2 mir mir_n_1 vdd sg13_lv_pmos w=36u l=6u ng=6
XMmir_n_1 mir_n_1 mir vdd vdd sg13_lv_pmos w=36u l=6u ng=6

* cascode the mirror
XMcasp_p n1 vbpc src_p vdd sg13_lv_pmos w=32u l=4u ng=4 $ weak inversion, area for 1/f noise
XMcasp_n mir vbpc src_n vdd sg13_lv_pmos w=32u l=4u ng=4 $ matched to XMcasp_p

* fold node 1 over to node 2
XMs2 n2m n1 vdd vdd sg13_lv_pmos w=1u l=4u $ 0.2 uA, VSG above 0.35 V at the fast corner
XMm2d n2m n2m vss vss sg13_lv_nmos w=2u l=2u
XMm2o n2 n2m vss vss sg13_lv_nmos w=2u l=2u $ low density keeps it saturated at the low node-2 voltage of the fast corner
XMl2 n2 vbp vdd vdd sg13_lv_pmos w=2u l=8u $ one vbp copy, 0.25 uA

* Load node 2 with a small diode to hold the stage-2 gain near 4 dB. The high go2 damps the
* pole pair that Cm closes around stages 2 and 3.
XMd2 n2 n2 vss vss sg13_lv_nmos w=0.5u l=5u $ W/L one fifteenth of XMn3

* drive the output push-pull
XMn3 out n2 vss vss sg13_lv_nmos w=3u l=2u
XMff out n1 vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ four XMs2 copies, 0.8 uA

* Hold node 1 on the mirror's diode node while hold_n is low. Node 1 then sits at its balanced
* voltage, so the output stage idles at its quiescent current during settle and OUT is left to
* the settle follower instead of railing.
XMhold n1 hold_n mir vdd sg13_lv_pmos w=1u l=0.5u $ under 0.1 V across it with the whole tail current at slow

* compensate from node 1 to the output
XCm n1 cm cap_cmim w=36.5u l=36.5u $ 2.0 pF

.ends jerlo_ota
