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
     - The sequencer's bench (not built yet).
   * - R10
     - At the slow corner the lower edge falls below a 1 mHz sweep start.
     - band_low unmeasurable
     - Sweep from 1 uHz, and report the first point as an upper bound where the response is
       still within 3 dB there.
     - ac; a measurement test with a 0.5 mHz corner.
   * - R11
     - CPU time of the whole sign-off run.
     - no fault
     - Faults aimed at short benches.
     - The CI run's own time, printed by .ci/run.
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
     - startup; tstep; the settle_recovery row of the project's own configuration, which is
       still missed (pending): the weak switch saturates near 35 pA, so OUT rests 655 mV above
       VCM 4 ms after settle on entering test mode.
   * - C3
     - Settle stays asserted in an ECG product with no tester, because the sequencer holds it in
       reset and its clock is the tester's.
     - costs the product its use
     - The channel's settle port is the host's. The sequencer, when built, drives its own settle
       pulse ORed with it without a clock, and holds settle, short and inj low in reset.
     - Not built yet (sequencer), listed in signoff/pending.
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
