Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each fault below was shown with a concrete failing case. The
plan was then fixed, and no limit of the specification was eased. A second reading of the fixed
plan found the cases C1 to C5. Each row names the bench or run that covers it. A run that has
not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 900 um2 thin-oxide input PMOS leaks about 92 pA through its gate at typical. The
       current forward-biases the pseudo-resistor, lifts the lower band edge to tens of Hz and
       adds about 50 uVrms of shot noise.
     - blocks noise, band_low, gain_10hz
     - Every device whose gate or channel touches ninp or ninn is thick-oxide (sg13_hv_pmos or
       sg13_hv_nmos).
     - Netlist test on the input nodes; the operating-point report's input gate current; ac and
       noise at every corner.
   * - R2
     - Cm closes a loop around stages 2 and 3 whose pole pair does not depend on beta. With a
       30 dB second stage the pair is damped to about 0.2, which a loop broken at OUT alone
       cannot see, and the output rings when the ADC's sampling capacitor connects.
     - blocks phase_margin, stability
     - Cm's output plate is its own OTA port, the loop bench opens both loops at the output
       drains, and stage 2 is loaded by a diode for a damping of at least 0.5.
     - loop (both loads, every corner), pulse, the operating-point report's damping.
   * - R3
     - An unbiased thin-oxide pseudo-resistor falls to about 2e9 Ohm at the fast corner, so the
       lower edge reaches 18 Hz and the test step droops 20 % in 2 ms.
     - blocks band_low, noise, test_step
     - Thick-oxide gate-biased pair whose bias comes from a replica fed by a copy of IREF.
     - The pseudo-resistor bench (R from its admittance at zero bias); ac and tstep at every
       corner; the pseudores rows of the crossings (make crossings).
   * - R4
     - After power-up, an overload or a change of test mode the input nodes move only at
       femtoamperes, so the channel takes minutes to hours to recover.
     - costs the product its use
     - Settle switches across both pseudo-resistors, and a start-up row that waits for OUT.
     - startup; the recovery run and tstep with unequal inputs (off CI, typical). The recovery
       run shows OUT still 711 mV above VCM 5 ms after a host settle pulse (see C2).
   * - R5
     - The noise budget used 1/f for the pseudo-resistor's input-referred density instead of
       1/f^2 and left out the noise gain.
     - costs margin
     - The 1/f^2 form, the noise gain on every OTA line, noiseless electrode resistors in the
       benches.
     - noise; a measurement test with the known answer 0.98 uVrms for 5e12 Ohm on 10 pF at 70 C.
   * - R6
     - A VCM that tracks VDD moves about 0.4 V over the corners, and at the slow corner the
       input common mode can pass the input pair's ceiling.
     - costs margin
     - VCM of about 0.28 V made from IREF, and a ceiling margin of at least 75 mV.
     - The operating-point report's ceiling margin; tran at every corner; the ceiling_margin
       row of the crossings (make crossings).
   * - R7
     - A 10 pF cap_cmim is 6667 um2, above the kit's largest device of 5625 um2.
     - layout impossible
     - Each Cin is two 5 pF plates.
     - Netlist test on every cap_cmim.
   * - R8
     - The injected step was judged against an internal VCM, which a tester cannot set.
     - test_step not reproducible
     - VCM is a channel port, and the step is computed from port voltages only.
     - tstep; a measurement test with VCM shifted by 75 mV.
   * - R9
     - A noise window of 4096 clocks is 125 ms at 32.768 kHz and is blind below 8 Hz.
     - production check reads low
     - A window of 2^15 clocks, with gain_only to skip it.
     - Row logic_bench (seq bench): the self-checking testbench measures a window of exactly
       32768 clocks and the gain_only skip, failures = 0; the model's production noise check
       over the 1 s window (`make noise-window`) reads 2.76, 2.63 and 3.02 uVrms against .noise
       2.75, 2.63 and 2.98 uVrms at tt, slow and fast, an estimate.
   * - R10
     - At the slow corner the lower edge falls below a 1 mHz sweep start.
     - band_low unmeasurable
     - Sweep from 1 uHz, and report the first point as an upper bound where the response is
       still within 3 dB there.
     - ac; a measurement test with a 0.5 mHz corner.
   * - R11
     - CPU time of the whole sign-off run.
     - no fault
     - Faults aimed at short benches; tran steps at 100 us and a stopped transient tries the
       trapezoidal steps that passed before the others (Design failures, CI time). The tstep
       bench runs the sequencer's routed netlist co-simulated in Icarus with a digital clock,
       because the netlist in transistors costs about 15 s of CPU a clock period (listed in
       signoff/pending).
     - The CI run's own time, printed by .ci/run: 1559 s on 8 cores in the clean-clone run of
       the corner work, 1400 s with the model, the sequencer and its flow, and 1983 s and 171
       CPU minutes with the kick and supply-rejection rows (the clean-clone run of the ADC-kick
       landing), over the 30 minutes that CI aims at. With the OTA's extracted fingers merged
       and the array's rows added, 870 s and 79 CPU minutes (the clean-clone run of the array
       landing).
   * - R12
     - A hard settle switch from ninn to OUT closes a unity-gain loop that the OTA is not
       compensated for, and a switch of 1 to 100 MOhm leaves almost no margin.
     - blocks startup
     - A weak switch of about 1 GOhm across the feedback pseudo-resistor.
     - startup; the loop bench with settle asserted (off CI, typical), which reads 90 deg.
   * - R13
     - With the pseudo-resistor's gate bias fixed to ground, each 0.1 V of output swing lowers R
       by about a decade, so gain and lower edge move with the signal.
     - costs gain accuracy
     - The gate bias is referred to the pair's midpoint through a thick-oxide follower and
       replica inside the pseudo-resistor cell.
     - tran; the 10 Hz distortion run at 0.3 Vpp of output (off CI, typical), 0.092 % THD.
   * - C1
     - A thick-oxide PMOS settle switch with VCM at 0.28 V can only reach a VSG of 0.28 V. At
       the slow corner it is far too weak, and at the fast corner it lands in the forbidden 1
       to 100 MOhm range.
     - blocks startup
     - Thick-oxide NMOS settle switches with their gates driven towards VDD, and the weak
       switch's gate biased from an IREF replica.
     - startup; the settle cells' block benches at three corners.
   * - C2
     - A 1 GOhm switch alone cannot recharge ninn's 2.8 pC within the settle pulse, so settle
       opens with OUT at a rail.
     - blocks startup, test_step
     - A strong switch from ninn to VCM during settle, and the weak feedback switch held on for
       about 0.6 ms after release by an on-chip delay. The input-side switch is about 1 MOhm.
     - startup; tstep; the settle_recovery row of the project's own configuration, met since
       the two-phase settle (S1 to S5): 0.88, 0.81 and 1.06 mV at tt, slow and fast with the
       sequencer driving tstep.
   * - C3
     - Settle stays asserted in an ECG product with no tester, because the sequencer holds it in
       reset and its clock is the tester's.
     - costs the product its use
     - The channel's settle port is the host's. The sequencer drives its own settle pulse ORed
       with it in one gate without a clock, and holds short, inj and its pulse low in reset.
     - Row logic_reset (seq bench): no unknown output in reset with the clock stopped and
       running, reset_unknowns = 0; row logic_bench: the host's settle passes with the clock
       stopped and in reset, failures = 0; the same two benches on the routed netlist (`make
       seq-gates`).
   * - C4
     - A start-up figure taken against the transient's own last sample passes with the output
       stuck at a wrong level for minutes.
     - hides a failure
     - The start-up bench takes the final values of OUT, VCM and the supply current from an
       operating point with settle low, in the same deck, before the transient.
     - startup.
   * - C5
     - One vps shared by both pseudo-resistors cannot follow each one's terminals, so a 4 mV R
       wave lifts OUT by 0.4 V and R falls about four decades during the peak.
     - costs gain accuracy
     - The follower and level shift are inside each pseudo-resistor cell, which has a vss port,
       and the distributor hands out a bias current instead of a gate voltage.
     - The 4 mV peak run (off CI, typical): 398.7 mV at OUT, 39.97 dB, baseline shift -3.5 mV.
       At the slow corner the follower stops tracking above VCM + 0.3 V (block bench).

Review of the first landing
---------------------------

The first landing was reviewed against the requirements, and the settling, input-capacitor and
operating-point parts of the plan were revised and read once more (cases S1 to S5). Each row
names the run that covers it. Row figures come from `signoff run signoff/jerlo.toml` on this
landing, and runs named with a bench and a corner from `signoff sim signoff/jerlo.toml BENCH
--corner C`, with the OTA drawn and extracted. The off-CI runs were made on this landing
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No channel bench reached its operating point by Newton at the slow corner, at 0 C, at
       70 C or at 1.08 V, because the start values were taken at typical. ac found no passband
       and noise read 5e8 uVrms at slow, and CMRR seed 28 had no operating point.
     - blocks every row at slow
     - The nodeset is gone. Every channel bench solves its operating point by Newton in runs of
       its own: first with gshunt on every node, then with no shunt from that state, an
       extracted deck from its schematic's point and a mismatch sample from its corner's
       nominal point. The follower's and the hold path's inner nodes are tied while the block
       is off (Design failures, Settle control and follower).
     - Every channel bench at tt, slow and fast, and cmrr and tstep over 30 samples, with no
       fallback. `make op-points`: Newton at 3 mV at all eleven points between the corners, and 7
       of 11 pass the checker. The pseudo-resistor reference, 13.4 to 15.4 nA against 10 nA from
       DIBL in its copy, now reads 10.2 to 11.1 nA. The four points at 70 C fail on input nodes
       10.1 to 21.3 mV from their far ends, the true equilibrium with the junction leakage of
       the minimum thick-oxide switches on them (listed in signoff/pending, op_points).
   * - L2
     - At the fast corner tran read 33.0 dB and the 10 Hz output grew over 300 ms.
     - blocks main_corners
     - The cause was the start state: the transient fallback left the pseudo-resistor chains
       away from rest. From the Newton operating point tran reads 39.998 dB at fast, with the
       50 Hz common mode kept in the bench.
     - tran at fast.
   * - L3
     - Settle leaves OUT 488 to 655 mV above VCM, which also spoils test_step at slow and fast.
     - blocks settle_recovery
     - The two-phase settle (S1 to S5) is in the channel.
     - settle_recovery in the clean-clone CI run of the corner work: 0.83, 0.78 and 1.07 mV at
       tt, slow and fast, 0.02 to 9.1 mV over 30 samples; test_step -0.13, -0.08 and -0.21 %.
       With the sequencer driving tstep, in the clean-clone CI run of this landing: 0.88, 0.81
       and 1.06 mV, 0.21 to 5.0 mV over 30 samples; test_step -0.11, -0.05 and -0.22 %.
   * - L4
     - The eight capacitors on ninp and ninn carried no mismatch.
     - hides a CMRR failure
     - jerlo_mim draws the kit's MIM mismatch once per instance when jerlo_mim_draw is 1,
       which the cmrr deck sets; it only runs as mismatch samples.
     - cmrr over 30 samples on the extracted OTA, clean-clone CI run of the corner work: 70.1
       to 73.2 dB; `make mim-draw`.
   * - L5
     - startup stopped at slow with "timestep too small" at the settle timer's edge.
     - blocks startup
     - The settle control's detectors are latched CMOS inverters, which removed the stop in the
       control's own deck, and the channel's transients retry other maximum steps where a NaN
       still stops them (Design failures, Settle control and follower).
     - startup in the clean-clone CI run of the corner work: 807, 783 and 837 us at tt, slow
       and fast.
   * - L6
     - The pseudo-resistor's follower stops tracking above VCM + 0.3 V at slow.
     - costs gain accuracy at slow
     - Not mended.
     - The 4 mV peak run (`make peak`): 399.2 mV at OUT, 39.98 dB and a baseline shift of
       -4.1 mV at slow, 397.7 mV, 39.95 dB and -5.5 mV at fast (398.7 mV, 39.97 dB and -3.5 mV
       at tt two landings ago), so the gain holds through the peak at slow.
   * - L7
     - The README's set-up was two raw commands, and `make plots` named a missing module.
     - costs the user's first run
     - `make demo` sets up and runs the whole channel at typical and prints its gain; `make
       test` runs the tests. `make plots` draws the datasheet plots with jerlo/plots.py.
     - The README; the Datasheet plots guide.
   * - S1
     - The release step is 117 Vos, against about 0.2 V of swing below VCM, and the hold path
       must lie between 1 and 2 GOhm for the 20 mV check at 4 ms.
     - blocks settle_recovery
     - jerlo_hold: a T of two thick-oxide NMOS biased from a replica fed by a vps copy, on for
       the control's hold after pre. The operating-point report prints Vos, the release step
       and R_hold.
       The hold timer starts from the VGS of a thick-oxide NMOS at 250 nA and ends at the VGS
       of one of the same type at 10 nA, so the hold follows neither VDD nor the threshold: the
       timer that started from VDD held 553 us at fast with 1.08 V and 999 us at slow with
       1.32 V, where start-up took 1099 us against the 1000 us row.
     - hold_r: 1.37, 1.27 and 1.48 GOhm at tt, slow and fast, 1.59 GOhm at fast and 1.08 V
       (`make hold-r`); the operating-point report at tt: Vos 0.053 mV, release step 6.2 mV,
       R_hold 1.37 GOhm (`make op-report`); the hold 683, 664 and 709 us at tt, slow and fast,
       639 us at slow with 1.32 V and 721 us at fast with 1.08 V (`make settle-ctl`), 545 to
       863 us and 4.3 to 5.8 times R_hold Cf over the crossings (`make crossings`, where
       hold_time_short misses at the two cold crossings and is listed); start-up at slow 783 us
       with 1.08 V and 760 us with 1.32 V (startup bench); settle_recovery at every corner and
       over 30 samples (L3).
   * - S2
     - OUT tied to VCM during settle hangs 120 pF on the VCM generator.
     - blocks startup, test-mode entry
     - jerlo_follower drives OUT to VCM while pre is high, and the OTA holds node 1 on its
       mirror node (XMhold, driven by pre_n), so the output stage idles.
     - startup at every corner; tstep_offset at slow (`make tstep-offset`), INP and INN 20 mV
       apart before short: step error -0.09 %, OUT 0.79 mV from VCM before the first inj edge.
   * - S3
     - Unequal precharge of ninp and ninn.
     - blocks startup and settle_recovery at slow
     - One precharge cell (jerlo_settle, a thick-oxide NMOS) on each input, driven by pre.
     - precharge_ron at the slow crossings: 0.396 MOhm (`make crossings`); startup at slow;
       the recovery run at tt, slow and fast (S4).
   * - S4
     - The pseudo-resistor midpoints keep their charge through settle.
     - baseline walk after an overload
     - A thick-oxide NMOS in each pseudo-resistor ties its midpoint to VCM while pre is high.
       Its charge leaves the midpoints 40 to 70 mV below their ends after release at fast, and
       they relax over seconds.
     - The recovery run, 300 mV of each sign, to 1 s (`make recovery`, one run a sign): OUT
       -1.19 / +0.86 mV from VCM 4 ms after release at tt, +0.75 / +0.85 mV at slow and
       -0.21 / +1.01 mV at fast; at 1 s +8.3 / -1.3, +7.9 / +14.5 and +13.3 / +5.6 mV, as OUT
       drifts towards its resting point (6.4 mV above VCM at fast, from the input nodes'
       leakage). Each run needed 1 to 3 retries after NaN stops at the hold's end.
   * - S5
     - A reset while short is high drops short with no settle after it.
     - blocks the exit from test mode
     - jerlo_settle_ctl raises pre for about 200 us after every edge of short, without a clock,
       and the hold follows.
     - settle_exit (short_drop, own row): 0.89, 0.81 and 1.04 mV at tt, slow and fast; row
       logic_bench checks that a reset while inj toggles drops short and the pulse at once.

Review of the array and drawn-block plan
----------------------------------------

The single channel met its specification at every corner with the OTA drawn. The plan then
gained the four-channel array on one bias distributor and the next drawn blocks, and it was read
again for faults between the parts: a multiplexed ADC on OUT, overloads, settles, test mode and
power-up in the array, and the budgets. A1 was checked by a transient before it was mended. The
cases A2, A3 and A5 belong to the four-channel array and are covered by its rows and make targets.
A4 belongs to the drawn capacitor array and has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The ADC's 120 pF arrives from a neighbour 0.6 V above VCM and lifts OUT by about 0.57 V for
       about 20 us. The OUT-side devices of Rps_n, whose gate bias lags, fill the midpoint of the
       chain (0.27 V to 0.84 V after one kick at tt), and the midpoint then drains into ninn for
       seconds. Ten kicks moved OUT by -1.09 mV at tt, -0.98 mV of it at the first kick.
     - blocks the channel's use under a multiplexed ADC
     - Each pseudo-resistor reaches its far end through a link of a thin-oxide NMOS (10 um
       long) and PMOS in series with both gates on the chain's end, which passes only
       picoamperes in either direction (0.27 nA at most, rising at fast), and a 1 pF MIM holds
       the chain's end. The chain's end is reset to VCM with the midpoint.
     - mux_kick_drift (mux_kick bench, kicks from VCM + 0.6 V and from 0 V, every corner) and
       mux_kick_null (the capacitor at OUT's own level, tt); `make mux-kick` at tt, slow and
       fast. Figures under Results in the README.
   * - A2
     - A settle of one channel after a +-300 mV electrode step returns about 52 fC from Cf_p and
       Ctd to the shared VCM, about 4.5 mV on its 11 pF, and the midpoint resets add more.
     - blocks array_settle_isolation
     - Precharge switches, midpoint resets and the hold path's reference on vpre, a precharge
       reference of its own matched to VCM (within 2 mV over the mismatch samples), and VCM's
       driver at 625 nA. The array run then showed two more paths: the railing OTA kicked the
       shared bias lines (mended by giving each core its own vbpc, then its own vbp from a
       traveling current, and the settle control its own PMOS bias), and the electrode step
       moves VCM itself (52.5 pF more on VCM in the array). Still open: a pad at -0.3 V turns on
       its shorting NMOS, which draws about 48 nA from VCM at fast.
     - array_settle_isolation (both signs, CI at its worst corner), `make array-settle`. Not met
       at every corner; listed in signoff/pending with its three attempts (Design failures,
       Four-channel array).
   * - A3
     - One vbn line for four OTAs carries about 178 pF of gate and comes up in about 0.2 ms from
       250 nA, after the 100 us power-up settle has released the input nodes.
     - blocks array_startup
     - The distributor hands each core one current (jerlo_bias_tap), and each core makes its
       own vbp, vbn, vbnc, vps and vbpc from it. vpre's follower runs at 625 nA, since it
       precharges the eight input nodes of the array at power-up.
     - array_startup (CI at its worst corner, `make array-startup`) and array_current (tt).
   * - A4
     - Magic returns the drawn input capacitors as cap_cmim, whose 55 mOhm plate resistor beside
       the input nodes makes the DC matrix singular.
     - blocks every channel row once the capacitors are drawn
     - Sign the capacitor array off on the project's own extracted netlist, with jerlo_mim on
       ninp and ninn.
     - Not run yet (the capacitor array's own configuration).
   * - A5
     - The array's eight transients cost one to two CPU-hours beside the channel's sign-off.
     - blocks the 30-minute CI
     - Each array transient runs in CI at its worst corner, and the others are recorded make
       targets. The channel and array benches also simulate the extracted OTA with its parallel
       fingers merged (1077 fingers in 44 devices), which cut a transient's time three- to
       fivefold.
     - The CI run's time in the README (Results) and the records of `make array-settle`,
       `make array-mux`, `make array-startup` and `make array-tstep` under doc/runs.
   * - A6
     - A capacitance on iref delays the bias past a 100 us power-up settle, so hold never
       runs and OUT stays below VCM.
     - misleads integration
     - The datasheet asks for settle 100 us after supply and iref settle.
     - Not simulated here.
   * - A7
     - The cm_range deck ran at ngspice's default gmin, which could bias the input nodes.
     - misleads integration
     - The deck sets gmin to 1e-18 S.
     - `make cm-range` then read the same figures, to five digits, as at the default.
