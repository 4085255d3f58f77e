Design failures
===============

Each failure met while designing Jerlo is kept here with its cause and fix. Block-bench runs
were made on the kit's corner models at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and
fast (ff, 1.32 V, 70 C).

Test injection
--------------

Thin-oxide input shorting switch leaked into the electrodes
   At the fast corner every sg13_lv_nmos size leaked 0.15 to 3 nA into a pad held at 0 V, and
   stacks of two or three devices still leaked 45 to 69 pA against a 100 pA aim. The cause is
   the thin-oxide device's low threshold. The NMOS half is now an sg13_hv_nmos of 1u/0.45u,
   which leaks 3.1 pA there and still shorts a 10 pF pad in 3 us at the slow corner.

Thin-oxide PMOS half of the shorting switch leaked with the pad at VDD
   A pad sweep at the fast corner found 323 pA through a minimum sg13_lv_pmos with the pad at
   1.32 V. The PMOS half is now an sg13_hv_pmos of 0.3u/0.4u, which leaks 8.4 pA there.

OTA and bias distributor
------------------------

Noise of the first cut was 9.2 uVrms at typical
   The vbn interface fixes the folding sinks' gm/ID near 14.6/V, so their gm is about 0.9 times
   the input pair's, and their 48 um2 of thin-oxide gate gave 5.4 uVrms each. The mirror added
   3.0 uVrms each, and its VSD of 0.12 V, below vdss, exposed the small cascodes' 1/f noise. The
   sinks and the mirror are now stacks of copies (eight rows of 48 copies of the 1u/8u unit, six
   36u/6u devices), which keep W/L and current with 64 times the gate area, and the cascodes are
   larger. A six-high stack still gave 3.05 uVrms at the fast corner, and the eight-high stack
   gives 2.85.

Bias currents ran 10 % high along the mirror chain
   Single copies at 0.7 to 0.9 V of VDS against the diode's 0.3 V showed drain-induced barrier
   lowering, so the tail carried 2.21 uA. Stacked copies in the vbp and vbn branches bring the
   excess to about 5 %.

A resistor VCM failed the slow ceiling margin
   rppd moves 10 % over the corners and reads high at slow, which used up the input ceiling
   margin, and rhigh moves 33 %. VCM is now the difference of a long diode in moderate inversion
   and a wide follower in weak inversion, whose thresholds cancel. A first sizing read 0.325 V at
   the fast corner and was corrected by the follower's width.

Pseudo-resistor and settle switches
-----------------------------------

Pseudo-resistor eight times lower at the fast corner
   The shift and replica diodes ran at about 11 mV of VSG at ff, below one UT, so they were not
   saturated and R fell to 2.2e12 Ohm. Their current density was raised to about 1.7 pA a square,
   and the division moved into the follower-to-shift density ratio.

Pseudo-resistor flat over corners but too low
   R held over corners at 4e12 Ohm, under the 1.2e13 Ohm aim. The pair is now three devices a
   side, and the shift and replica diodes are twice as wide.

Precharge switch above 0.4 MOhm at the slow crossings
   The first input settle switch, a 0.3u/5u thick-oxide NMOS from the node to VCM, read
   1.68 MOhm at ss, 1.08 V, 0 C (typical and bcs passives) against the 0.4 MOhm that keeps the
   input node's time constant under 5 us. With its gate at VDD and its source near 0.28 V, little
   overdrive was left above the thick-oxide threshold at the slow crossing. The matched precharge
   switch of the two-phase settle, a 0.3u/0.5u thick-oxide NMOS, reads 0.396 MOhm at both slow
   crossings with its node at 0.28 V. VCM itself sits at 0.252 V there, so the switch has a little
   more drive in the channel than on its block bench.

Pseudo-resistor bench took operating points from a transient start
   The bench swept b from 0.23 to 0.33 V with a held at 0.28 V. At ss, 1.08 V, 0 C Newton failed
   at 9 of the 101 points, all more than 30 mV above a, and ngspice took them from a transient
   start. A sweep of 25 mV either side of VCM still failed at two points at typical. R is now
   the inverse of the real part of b's small-signal admittance, from one operating point at zero
   bias, which Newton reaches at every crossing and at typical. It reads 4.31e13 Ohm at typical,
   against 4.32e13 Ohm from the slope of the narrow sweep.

Release timer never fired at the fast corner
   The thin-oxide reset NMOS leaked more than the 1 nA ramp at 70 C. It is now sg13_hv_nmos.

Release delay too short
   The mirrored timer current was 1.4 to 2 nA instead of 1 nA, because the copy and its diode sit
   at different VSD, so the delay was 0.37 ms at ff. The timer capacitor grew from 1 to 2.3 pF.

Idle current of 39 nA at the fast corner
   A thin-oxide enable switch leaked. It is now sg13_hv_nmos, which leaves 19 nA of thin-oxide
   inverter leakage at 70 C.

Pseudo-resistor follower clips at the slow corner (open)
   The follower chain needs two diode VSGs, 0.69 V at ss, while its diodes must stay saturated at
   ff. At 1.08 V the chain stops tracking once OUT is more than about 0.3 V above VCM, so the
   4 mV peak case is only partly followed at slow.

Weak settle switch saturates with OUT far from ninn (open)
   A switch of about 1 GOhm can only be subthreshold, and such a device passes at most about
   UT/R, near 35 pA, once its VDS exceeds a few UT. When OUT sits at a rail as settle is
   released, the switch moves it back at 0.35 V/ms through Cf. See the channel entry below.

Channel
-------

No operating point with the kit's MIM wrapper on the input nodes
   cap_cmim puts 55 mOhm in series with its top plate. Beside ninp and ninn, whose other
   conductance is near 1e-14 S, that resistor leaves the DC matrix singular to double precision
   (a condition number near 1e15), and gmin stepping, source stepping, the pseudo-transient
   start, KLU and larger pivot thresholds all failed. The capacitors on ninp and ninn (Cin, Cf,
   Ctest, Ctd) now call the wrapper's core model, cmim_core, directly. It keeps the kit's area
   and perimeter law, temperature coefficients and corners, but not the wrapper's mismatch draw,
   so the CMRR samples carry no MIM mismatch on those eight devices. Every other MIM is still
   cap_cmim.

MIM mismatch of the input nodes not drawn in the CMRR samples
   The eight capacitors are jerlo_mim cells, which apply the kit's own mismatch law to the core
   model when mm_ok=1. Sign-off loads the kit's mismatch libraries for a sample and its nominal
   libraries otherwise, and writes the same parameters into both runs, so no cell can tell a
   sample from a nominal run. mm_ok now follows a global parameter, jerlo_mim_draw, which
   ip/jerlo_mim.spice sets to 0 and the cmrr deck, which only runs as mismatch samples, sets to
   1 after its includes. Over the 30 samples at typical CMRR reads 79.7 dB or more.

First jerlo_mim cell failed with "device already exists"
   The cell chose its drawing and plain capacitor with .if and .else. Sign-off writes a cell's
   dot lines ahead of its elements, so both capacitors were built. The draw is now switched as
   the kit does it, with the sigma argument of agauss set to 0 when mm_ok is not 1, which
   returns the nominal value and takes no random number.

False operating point with the default current tolerance
   ngspice's abstol of 1 pA accepts any voltage on a node that moves at femtoamperes. The solver
   then stopped with the distributor's vbn at 0.14 V, the OTA's first stage off and the
   pseudo-resistor midpoints far from their terminals, and every analysis that followed ran on
   that state. Removing any one block changed the outcome, which showed that Newton's start
   decided it. The channel now carries a nodeset, generated from a converged operating point at
   typical (make nodeset), which starts Newton next to the true solution. A tighter abstol of
   1e-18 A gave a correct operating point but stopped transients with "timestep too small" at
   the settle timer's edge, so it is not used.
   The nodeset is gone since: it carried nowhere from typical, and it stopped Newton at slow.

No operating point by Newton away from typical
   At slow, at 0 C, at 70 C and at 1.08 V every channel bench fell back to ngspice's transient
   start. The input nodes see about 1e-14 S, while the input pair's gates carry the kit's gate
   resistance of a few ohms. The current through that resistor is computed from two almost
   equal node voltages, so its round-off moves the input nodes by tenths of a millivolt at each
   Newton step, and OUT follows them through the loop. Newton therefore never met the default
   test of 1 uV, and gmin and source stepping folded back on the way. These did not help: an
   abstol of 1e-15 to 1e-18 A, a gmin of 1e-16 to 1e-20 S, larger itl1 and itl2, more gmin and
   source steps, KLU, other pivot thresholds, start values at the design VCM, and start values
   from the settled state or from a start-up transient at rest. A pseudo-resistor follower run at
   10 nA in place of 50 pA did not help either, and with an ideal gate bias the channel still
   failed, so the pseudo-resistor's picoampere bias was not the cause; it was put back.

   Every channel bench now runs through jerlo/spicerun.py. It first solves the operating point
   alone, by Newton, accepted at 3 mV of node change, and tries 1 mV, 10 mV and 0.3 mV in turn
   where Newton misses. A small-signal deck then runs from that point as start values at the
   same tolerance, and a transient deck from it as initial conditions at the default tolerance.
   The cost is one extra ngspice run of a few seconds per bench, and input nodes and OUT known
   to about a millivolt at the operating point. At slow the operating point has ninp 1.0 mV
   below VCM and ninn 2 mV below OUT, with vbn and the tail at their design values. The same
   start cured the fast corner's tran, which read 33.0 dB from the fallback and now reads
   39.996 dB.

Transients stop with "timestep too small" at slow timer ramps
   The settle timer's ramp and, in the channel with the new settle control, every pulse and hold
   ramp, stopped some runs with "timestep too small" and a NaN at the supply node. The runs that
   stop change with the step limit, the integration method and the tolerances, and no setting
   passed at every corner. spicerun repeats such a run with the maximum step times 0.45 and 0.2,
   and last with the trapezoidal method; every retry is printed in the run's command.log.
   Backward Euler is never used, because it would damp the ringing that the pulse bench counts.

Precharge of the ADC capacitor followed OUT in the pulse bench
   A behavioural source held the sampling capacitor 50 mV above OUT. Through the leakage of the
   open multiplexer switch it closed a loop around OUT, and at fast no operating point was
   found. The precharge now follows VCM, where OUT rests.

OUT does not return to VCM after settle on entering test mode (open)
   While short and settle are asserted, ninn is held at VCM and the OTA runs open loop, so OUT
   rails within about 100 us. After release the weak feedback switch, saturated near 35 pA,
   brings OUT only from 1.2 V to 0.93 V before it opens. The test step itself stays linear
   (2.7 % at 2 ms), but OUT rests 655 mV above VCM. The settle_recovery row of the project's
   own configuration holds this case and stands in signoff/pending.

Settle recovery, attempt 1 (not kept)
   A second weak path was placed beside the first, with its gate referred to OUT through its
   own replica, so that its VGS grows with OUT - ninn where the first path saturates, and both
   paths were lengthened to keep about 0.4 GOhm near balance. At typical OUT then returned to
   within 4.3 mV of VCM, but the channel oscillated from rail to rail. While settle was high
   the new path closed a loop of feedback factor near 1 around the OTA, and after the path was
   held off during settle, the same happened once it turned on after release, because either
   path conducts strongly in one direction. The cause is general: a subthreshold switch has a
   resistance near balance times a saturation current of about UT, so no single device is both
   about 1 GOhm near balance and a few nanoamperes far from it. The cell was left as it was.
   A next attempt should keep the OTA in a defined state during settle (for example with its
   output stage held near VCM), so that OUT never leaves the weak switch's range.

The ADC's kick filled the feedback pseudo-resistor's midpoint
   The ADC's 120 pF, arriving from a neighbour 0.6 V above VCM, lifts OUT to about 0.85 V, and
   the OTA needs about 20 us to pull it back. The OUT-side devices of Rps_n then see their
   source 0.57 V above a gate that follows the midpoint at about 1 mV/us, so they fill the
   midpoint and its wells. At tt the midpoint rose from 0.27 V to 0.56 V during the first kick
   and to 0.84 V over the next 150 us, because the gate caught up through the follower and its
   gate-to-well capacitance carried the midpoint with it. From there the midpoint drains into
   ninn at the chain's saturation current for seconds. Ten kicks 200 us apart moved OUT by
   -1.09 mV (-982 uV at the first kick, then about -11 uV each), where kicks from 0 V moved it
   by -0.4 uV, because a falling OUT only draws the saturation current out of the midpoint.
   Attempt 1: the chain reaches b through a link of a thin-oxide PMOS and NMOS in series, both
   gates on the chain's end, which a 1 pF MIM holds, reset to VCM with the midpoint during the
   precharge. Whichever way b moves, one device of the link sees a VGS of zero. The kit's off
   currents at zero VGS were read from single-device operating points at the corners first. At
   tt the first kick then moved OUT by a few uV instead of -982 uV, but at fast the kicks from
   VCM + 0.6 V still moved it by -2.2 uV a kick. There a rise of 0.57 V passed 0.78 nA into the
   chain's end against 71 pA for a fall, so each kick lifted the end about 16 mV, and the chain
   passed the rectified part to ninn. A single-device check showed that most of the rising
   current at tt and slow is gate leakage of the link's thin-oxide PMOS, and at fast the NMOS's
   off current under DIBL (a 1.5 um channel). A thick-oxide PMOS of 1u/0.45u passes about
   1e-18 A at zero VGS at tt, which would leave the link open. Attempt 2, kept: the NMOS is
   10 um long, so a rise passes 14 pA at tt, 1.5 pA at slow and 0.27 nA at fast (a fall 1.4, 0.09
   and 65 pA), and the kicks from VCM + 0.6 V read +0.6 uV a kick at fast.

The link put its junctions into the pseudo-resistor's measured R
   The pseudores_r bench and the model's pseudo-resistor deck took R from b's own admittance.
   With the link, b also carries the link PMOS's junctions to its well on vdd, and R read
   5.45e12 Ohm at tt against 3.94e13 Ohm, while the channel's lower edge stayed at 0.039 Hz. In
   the clean-clone CI run the model then missed the transistors' noise by 9.5 % at tt and 319 %
   at fast, and at slow the model's deck, with gmin=1e-18 and abstol=1e-19, fell to ngspice's
   transient operating point. Both decks now take the current that arrives at a, and the
   model's deck runs at ngspice's default gmin and abstol, which Newton meets at slow. R reads
   3.87e13 Ohm at tt (pseudores_r) and the model agrees with .noise within 1.14, 0.89 and
   1.68 % (model bench at tt, slow and fast).

short_drop stopped at every retry at fast
   With the link, the short_drop deck at fast stopped with "timestep too small" at the end of
   each settle pulse (1.68 ms and 5.18 ms) at all seventeen of spicerun's tries, with "trouble
   with node vdd". Removing the chain end's reset switch and gear with trtol=1 stopped there
   too. The trapezoidal method at 0.06 of the step (0.3 us) ran through in about seven CPU
   minutes and read 1.03 mV, so spicerun now tries it last.

The kick bench could not resolve its own null run
   With the capacitor recharged to OUT's own level, which moves no charge, the mux_kick bench
   must read under 0.5 uV a kick. The first cut read -0.75 uV at tt, with steps of up to 4 uV
   between single readings. Attempt 1 took the transient's tolerances. Under gear, steps of 2 us
   read -1.06 uV, reltol=1e-5 0.33 uV, the same with chgtol=1e-17 0.08 uV and reltol=1e-6
   0.26 uV, but the readings still stepped by 3 to 6 uV from period to period, even before the
   first kick. abstol=1e-15 was stopped after 14 CPU minutes a run. reltol=1e-6 as a deck option
   also stopped Newton at slow and fast, because spicerun's operating-point runs took it too, so
   the transient's options now sit in the control block. The trapezoidal method at reltol=1e-5
   reads smoothly, at about the cost of gear, and is kept, since the bench measures neither
   ringing nor a supply current. Attempt 2 read the drift against the slope of quiet periods
   before the first kick, because OUT still settles from an operating point that Newton accepts
   at 3 mV (OUT moved 4.3 uV and then 2.6 uV over two 0.4 ms spans at slow while ninn - ninp
   held still). With five quiet periods the slope was still falling, and kicks from 0 V read
   2.0 uV at slow against a raw 0.12 uV. With fifteen, the last five wandered by up to 2.7 uV a
   period in some runs and stopped at the first kick, so the fit added errors of 2 to 2.7 uV.
   Attempt 3 ran a second, identical channel in the same deck with its gate held off, to take
   its OUT away. Newton stopped the two copies at different points (ninn 2.2 mV apart at tt),
   they relaxed by -5 and -27 uV over the record, and the null run read 1.77 uV a kick. The kept
   bench waits 15 quiet periods, so that the settling of the first ms has passed, and takes the
   slope of the eleven readings from the first kick on, printing the quiet periods' slope
   beside it. Its figures are under Results in the README (make mux-kick). With the capacitor
   0.6 V above OUT at the operating point Newton also ended in NaN at fast, so that offset now
   ramps in over the first 20 us.

OTA layout
----------

Via pads made notches on the Metal2 tracks
   The first draw put square 0.38 um pads on every Metal2 and Metal3 via. On a 0.3 um track two
   such pads closer than 0.21 um left a notch between them, and the kit's deck found 28 M2.b
   errors, most where a tie's via met the first stub of its row. Pads now follow their metal's
   direction (0.5 by 0.3 um on Metal2 and Metal4, 0.3 by 0.5 um on Metal3), so they add no notch
   and never make a line wider than 0.39 um, and each tie carries a Metal2 track over its whole
   length.

The n-well tie of the input pair lacked its thick-oxide enclosure
   The n-well under the pair ended 0.6 um below its last tie, short of the 0.62 um that NW.e1
   asks for a tie inside ThickGateOx. The wells now reach 0.9 um past their last tie.

Cm's top plate floated at the first extraction
   The Metal4 strip from Cm's top plate met the n1 trunk above the trunk's end, so LVS found the
   plate on a net of its own. The n1 trunk now runs up to that strip. The planted layout fault
   (tests/faults/cm_top_plate_via.patch) removes the via at this joint again.

Long tracks loaded node 1 and node 2
   With every row starting at the left edge, the tracks of the small second-stage devices ran
   some 400 um to the trunks, and Magic found 268 fF on n1, 223 fF on n2 and 203 fF on out
   against the 10, 5 and 50 fF of the estimated loads. Every row now ends at the trunks, the
   second-stage and output NMOS sit in a row of their own above their PMOS loads, and the trunks
   of n1, n2, n2m and out lie nearest the rows. The extraction now gives 55 fF on n1, 19 fF on
   n2 and 11 fF on out.

The + input's trunk ran beside the mirror node
   The supply rejection of the channel was 64.5, 64.8 and 64.0 dB at 50 Hz (tt, slow, fast),
   about 10 dB below the channel's schematic. The extracted OTA held 4.22 fF from inp to mir
   against 0.044 fF from inn to mir, and mir follows VDD at 0.995 V/V, which alone put about
   41 mV/V of ripple at OUT. The trunks after the nearest six were placed in alphabetical
   order, so the inp trunk ran beside mir over the block's height. The input trunks now come
   last, beside vss and each other, and the extraction gives 0.227 and 0.232 fF to mir and
   0.467 and 0.504 fF to vdd. The supply rejection at 50 Hz is 74.6, 74.0 and 75.2 dB (`make
   psrr`). The rest comes from VCM's own ripple (about 19 mV/V at OUT), and at 1 kHz (about
   64 dB) from node 1, which follows VDD and reaches OUT through Cm.

The channel found no operating point with the extracted OTA
   With the layout key of jerlo_ota set, the ac and loop benches lost Newton at typical and the
   transient fallback ended in a false state (vbn near 0.13 V, the tail at VDD). Magic extracts
   the input pair as one device a finger, and each finger brings its own gate resistor beside
   the femtoampere input nodes, which is the round-off described under the channel above. With
   the operating point solved alone at 3 mV, every channel bench runs on the extracted OTA at
   every corner.

Settle control and follower
---------------------------

Hold time outside 0.6 to 0.9 ms at the corners
   The first hold timer sensed its ramp with an inverter near half the supply. The vps copies
   carry about 30 % more at fast than at slow, and the MIM moves 10 % the other way, so the
   hold ran 0.65 ms at fast, 0.92 ms at slow and 0.62 ms at fast with 1.08 V. The ramp is now
   sensed by a thick-oxide NMOS with a weak PMOS load. Its threshold, 0.58 to 0.71 V, is lowest
   where the current is highest, which narrows the spread from a ratio of 1.48 to 1.34.

Idle current of 70 nA at the fast corner
   Every thin-oxide NMOS in the control logic leaked 2 to 7 nA at 70 C with its gate at 0 V. All
   logic NMOS are now sg13_hv_nmos, which leak about 1 pA each there. The thin-oxide PMOS were
   kept, because they leak under 40 pA.

Control transient stops at an internal edge (partly mended)
   The control stopped some transients with "timestep too small", and with ngspice's debug
   output on, every such stop begins with "non-convergence, node vdd is nan": one evaluation of
   the kit's MOS returns NaN, and every smaller step fails after it. The edge that fails stays
   put when the method, the solver (KLU), the tolerances, gmin, a 1e12 Ohm shunt on every node or
   2 fF on every node change, and comes and goes with the maximum step. Two plain thin-oxide
   inverters fed by a 1 ms ramp give the same NaN warnings at slow and at typical and none at
   fast and 70 C, so the cause lies with the model, where a node sits at a rail with almost no
   current. In a deck of the control alone at slow, cutting the fall detector's second
   inverter from the next gate removed the stop. The detectors are now CMOS inverters (the weak
   load's gate is on the ramp, so no current flows while the ramp is high), each is latched by
   a weak PMOS once its second inverter has switched, and a weak NMOS behind the enable switch
   empties the ramp once it has tripped. The control alone then ran 15 of 16 runs at slow (two
   stimuli, eight step limits each). A first latch without the clamp drew a crowbar current
   through the detector after the hold, and a first clamp on the ramp node itself fought the
   reset at slow, so that the fall pulse never came; both were changed. The channel's
   transients still stop now and then, so spicerun repeats such a run with eleven other
   maximum steps and then the trapezoidal method at five, and each try is printed in the run's
   command.log with the time of its stop. A control built from thin-oxide devices only lost the
   channel's operating point at slow (at the fall detector) and was not kept.

   In the channel the stops gather at the end of the hold. The recovery deck at fast (+300 mV, 4
   ms) stopped there at 3 of 5 maximum steps; with the hold path's hold input tied high it stopped
   at none of the same 5, so the edge lies with the hold path turning off. Removing its enable
   switch XNen (which disables the path) also ran through at both step limits tried; removing the
   tie of pref, of ref_en, the gate pull-down or the middle switch did not. The hold path alone
   with its bias and the same inverters driving hold ran through at 12 of 12 maximum steps, so the
   stop needs the rest of the channel too, and it was not isolated further. Turning off the kit's
   GIDL, impact-ionisation and gate-current terms (swgidl, swimpact, swigate in a copy of the
   model cards) did not remove the stop in the recovery deck at slow either.

   In the short_drop deck at fast every gear step limit of the ladder stopped between 1.678 and
   1.686 ms, where the pulse after the rise of short ends, and the trapezoidal method at 0.2 of
   the step stopped at 5.19 ms, where the pulse after its fall ends; the previous landing's
   control passed this deck only at that last try. The trapezoidal method at 0.1, 0.14 and 0.5
   of the step ran the whole deck, so the ladder now ends with five trapezoidal step limits.
   The twelve gear tries cost about twelve minutes of that bench, so the short_drop and
   recovery decks, which measure neither ringing nor a supply current, take the trapezoidal
   tries right after the first stop (spicerun --trap-early).
   The same deck showed that while short is high with the electrodes at 0 and 20 mV through
   10 kOhm, the shorting gates pull VCM from 0.307 V down to 0.122 V at fast: VCM's follower
   cannot source the electrodes' current. OUT follows VCM and settle_exit is met, but a host
   that shorts the inputs with the electrodes on must expect VCM to move (open).

short_drop spent 40 CPU minutes on retries (partly mended)
   In the clean-clone CI run the short_drop deck stopped 14 times at slow and passed only at gear
   with 0.2 of the maximum step, and at fast it passed only with the trapezoidal method at 0.06.
   The stop at 1.70 ms is the end of the settle pulse after short rises. The rise timer's ramp
   passes about 0.58 V, rise_1 leaves 0 V and grows two- to threefold at every step, and the step
   control keeps the 5 us maximum step until the step in which rise_2, the pulse gate, pre_x,
   pre_n and pre all switch. That step fails with NaN in the whole solution (vdd is merely the
   first node named), and every smaller step fails after it. The other stops sit at edges of
   the same control: the end of each hold (2.37 and 5.87 ms at slow) and the end of the pulse
   after short falls (5.21 ms).
   A deck of the bias distributor and the settle control alone, with the short_drop stimulus,
   stops at the same times at 8 of 16 maximum steps between 1 and 9 us at slow and 7 of 16 at
   fast, and runs in 2 to 5 s, so the channel's analog blocks are not needed for the stop. Each
   device type of the detectors, biased alone at up to 10 kV in an operating point and swept to
   100 V in a transient, gave no NaN, so the device whose evaluation fails was not named. With
   the hold timer cut from pre_n the small deck ran 16 of 16 maximum steps at slow, and with only
   the timer's discharge switch XMhold_enable held off it ran 15 of 16 at slow and 14 of 16 at
   fast. These did not remove the stops: trtol=1 (8 of 8 in the small deck, but the channel
   still stopped at all three corners), chgtol=1e-16 and 1e-17, abstol=1e-15, itl4=100, KLU,
   pivrel=0.5, thick-oxide PMOS in the three second inverters, no latches, no clamps, 1 GOhm
   and 1 MOhm ties on the floating stack nodes (hold_mid rests at -52 mV and fall_top 30 mV
   above vdd at slow), and the ramp and timer switches placed below their current sinks. The
   circuit was left as it was.
   The tries that passed the deck are now the first retries of spicerun --trap-early: gear at
   0.2 of the step, then the trapezoidal method at 0.1 and at 0.06. The table gives the CPU time
   of signoff sim signoff/jerlo.toml short_drop --corner C with the extracted OTA, against the
   run folders of the clean-clone CI run. Every operating point came from Newton, and the
   figures did not change.

   =========  =====================  ==============  ========  ==================
   corner     try that passed        CPU in CI run   CPU now   out_offset_mv
   =========  =====================  ==============  ========  ==================
   slow       2 (gear, 0.2)          1133 s          239 s     0.795
   typical    3 (trapezoidal, 0.1)   349 s           398 s     0.882
   fast       4 (trapezoidal, 0.06)  961 s           718 s     1.029
   =========  =====================  ==============  ========  ==================

Follower missed 5 mV against the OTA's 0.5 uA
   A single-stage class-AB follower holds OUT within the load current over its transconductance,
   and at 4 uA that gave 13.5 mV for 0.5 uA at typical. A preamplifier with cross-coupled loads,
   a gain of about 12, now drives the output pair, and the error is 2.8 to 3.7 mV over the
   corners.

Two-phase settle in the channel, first try (not kept)
   The precharge pair, midpoint resets, the OTA's node-1 hold, the control, the follower and the
   hold path were wired into the channel once before. The control's ramps stopped the
   transients with a NaN (above), the midpoint reset moved the midpoints by 30 to 100 mV at
   release, and at the fast corner the midpoints ran away to 1.06 V after release.

Two-phase settle in the channel, second try (kept)
   The operating point came first. With the follower and the hold path in the channel, Newton
   failed at every tolerance, although each block solves on its own bench. The follower's inner
   nodes and the hold path's reference float when the block is off, so they are now tied to a
   rail while off (three NMOS in the follower, two PMOS in the hold path). Newton still failed
   with the hold path's off device beside OUT. The input nodes carry under 1e-16 A through the
   pseudo-resistors away from balance, less than the round-off of the thick-oxide gate
   resistance beside them, so Newton wanders there. Every operating point is now reached by
   continuation: first with gshunt (1e-16 S from every node to ground, then 1e-14, 1e-15 and
   1e-13 S in turn), whose state is far from balance (ninp 0.1 V at typical), then by Newton from
   that state with no shunt. Where Newton missed at the first shunt, another shunt or tolerance
   passed in every channel run made. An extracted deck first solves its schematic the same way
   and starts from that point. The cost is four operating-point runs a bench, and two more for
   every shunt or tolerance that misses. The midpoint resets leave each midpoint 40 to 70 mV below
   its ends after release at fast, from their own charge, and the midpoints relax over seconds.
   No runaway was seen in that run, since the follower now holds OUT at VCM during the
   precharge.

Hold path bench lost its operating point
   With the two PMOS that tie the hold path's reference off while hold is low, the hold_r bench
   found no operating point at tt at its own tolerances (abstol 1e-19 A, reltol 1e-5), although
   those devices are off in it. It now runs through spicerun at the default tolerances, like the
   channel's benches, and reads 1.46 GOhm at tt, as the operating-point report's own hold path
   does.

Hold time outside 0.6 to 0.9 ms at the passive crossings
   The hold timer runs 564 us at ss, 1.08 V, 0 C with bcs MIM and 1060 us at ff, 1.32 V, 70 C
   with wcs MIM (make crossings). The ramp starts at VDD and ends at the detector threshold, so
   the supply alone moves the hold by 1.45 at ss (564 us at 1.08 V, 817 us at 1.32 V, bcs) and by
   1.34 at ff (791 us and 1060 us, wcs). The MIM corners add 10 % either way. At 1.08 V alone the
   hold spans 564 us (ss, bcs) to 791 us (ff, wcs), a ratio of 1.40 against the window's 1.5,
   because the detector threshold still falls where the vps copies carry more. With the
   detector made a CMOS inverter (above), the hold spans 565 us (ff, 1.08 V, 70 C) to 786 us
   (ff, 1.32 V, wcs MIM), a ratio of 1.39, and the hold ramp was lengthened by 8 % to centre it:
   614 to 855 us over the crossings (make crossings). A ramp that starts from a level that does
   not follow VDD would widen the margin. The hold_time_short and hold_time_long rows of the
   crossings configuration hold the case.

Hold time and start-up followed VDD (timer replaced)
   The timer above starts its ramp at VDD, so the supply moved the hold by about 25 % either
   way: 553 us at fast with 1.08 V and 999 us at slow with 1.32 V (settle_ctl bench), and the
   channel's start-up at slow with 1.32 V took 1099 us against the startup row's 1000 us
   (startup bench, --at vdd=1.32). The ramp current, two stacked 1u/10u copies of the vps diode,
   also carried about 6 nA against a nominal 5 nA. The timer now starts at the gate voltage of a
   thick-oxide NMOS carrying 250 nA (31 nA/sq) and ends where a second one of the same type,
   loaded by about 10 nA (0.33 nA/sq), stops pulling its drain down: the swing is a difference of
   two VGS, about 0.15 V at 0 C and 0.19 V at 70 C, free of VDD and of the threshold. Two block
   tries on the way: a detector load of two 0.15u/10u vbp copies carried 7.2 nA at ss and 14 nA
   at ff, which moved the trip by 20 mV, and is now two 1u/50u copies (10.4 to 10.9 nA); and with
   a wider start device the detector's latch held the detector high through pre, so the hold
   never began, and the latch is now off while pre is high. The ramp current is four stacked
   1u/16u copies (1.9 to 2.2 nA); eight stacked 1u/10u copies spread 1.17 to 1.40 nA and four
   1u/32u copies 1.2 to 1.7 nA. The hold now reads 683 us at tt, 664 and 639 us at slow with
   1.08 and 1.32 V, and 721 and 709 us at fast with 1.08 and 1.32 V (settle_ctl bench), and the
   start-up at slow 783 us with 1.08 V and 760 us with 1.32 V (startup bench).

Hold under 0.6 ms at the cold crossings (open)
   A swing of a few UT rises with absolute temperature, and the MIM corner adds 10 % either
   way, so the new timer spans 545 us (ss, 1.08 V, 0 C, bcs MIM) to 863 us (ff, 1.32 V, 70 C, wcs
   MIM), a ratio of 1.58 against the crossing rows' window of 600 to 900 us, which is 1.5
   (make crossings). The upper end was kept inside 900 us because the start-up row adds about
   0.12 ms to the hold; hold_time_short misses at ss_passives_bcs (545 us) and at slow_cold_high
   (583 us). R_hold Cf falls with the same temperature and MIM corner, and the hold is 4.28 to
   5.81 times R_hold Cf at every crossing (the hold over R_hold Cf check of jerlo/crossings.py,
   which asks for 3). A timer that meets the window would need a reference voltage that is
   constant over temperature, which the channel has not got. Listed in signoff/pending.

CI time
   With the twelve gear tries first, a transient that stopped paid for every one of them before
   the trapezoidal steps that ran it through, and the clean-clone CI ran past the 30 minutes it
   aims at. The trapezoidal steps at 0.1, 0.14 and 0.5 of the maximum step, which had run every
   stopped deck so far, now come first in the ladder, and the whole-channel transient (tran)
   steps at 100 us instead of 20 us, which read 39.998 dB at fast and 40.001 dB at slow, the
   figures of the 20 us step. The clean-clone CI run then took 1559 s on 8 cores, with every row
   of the channel met at every corner. The short_drop deck at slow ran through only at the first
   trapezoidal try in that run.

Channel operating point between the corners
-------------------------------------------

No Newton point with the extracted OTA at 1.32 V and at fast
   `make op-points` found no operating point by Newton at tt with 1.32 V at 0 C and 35 C, at
   fast with 1.2 V at 0 C and 35 C, and at fast with 70 C and 1.08 V. At every vntol the shunted
   run or the run after it ended in ngspice's transient start. At tt with 0 C and 1.32 V, at
   fast with 0 C and with 35 C at 1.2 V, and at fast with 70 C and 1.08 V, the same
   continuation reaches Newton at 3 mV when the schematic OTA is included ahead of the
   extracted one, and the extracted channel then reaches Newton at 3 mV from that point as
   start values. The extracted input pair's per-finger gate resistance, described under the channel
   above, is the likely cause. A proposed fix is to solve every extracted deck from its
   schematic point, as a mismatch sample starts from its nominal point.
   spicerun now does this for every deck with an extracted cell, and the next `make op-points`
   reached Newton at 3 mV at all eleven points.

Input nodes sink below their far ends at 70 C (open)
   At 70 C, at tt with either supply and at slow with 1.2 V, ninp sat 9.8 to 11.8 mV below VCM and
   ninn 20 to 23 mV below OUT, and OUT rested 10 to 12 mV above VCM. The op bench at the fast
   corner itself (70 C, 1.32 V) reached Newton with ninn 18 mV below OUT. At slow and 70 C each
   pseudo-resistor's midpoint, which carries the wells of its chain and the reset switch's drain,
   sat 9 to 12 mV below its far end, so the junction leakage of the midpoint to the substrate
   draws the chain's femtoamperes. With the hold path removed from a copy of the channel at slow
   and 70 C, both input nodes sat 14 mV below their far ends and OUT came to within 0.2 mV of VCM,
   so the extra drop on ninn is leakage into the hold path. A fix must feed these junction
   currents from a low-impedance node rather than through the chain, for example by driving the
   chain wells from a copy of the midpoint.

   Attempt 2 measured the junctions on the kit's models, with one pseudo-resistor, its own
   precharge switch on a floating node and the far end at 0.3 V. At tt and 70 C the node sat 11.7
   mV below the far end and the midpoint 7.4 mV (ss 12.8 mV, ff 9.7 mV), so the two minimum
   thick-oxide NMOS on these nodes, the precharge switch and the midpoint reset, account for the
   drop. Each leaks 0.33 fA at 70 C and 0.058 fA at 27 C, the same at ss, tt and ff. A thick-oxide
   PMOS junction in a well at VDD sources current the other way, but 17 fA at 70 C, 0.2 fA at 27 C
   and 0.008 fA at 0 C (tt), so no size cancels the NMOS at more than one temperature, and a p+
   diode (dpantenna) leaks a 19th of the NMOS at 70 C and a 700th at 27 C (tt). A midpoint reset
   made a thick-oxide PMOS in the chain's own well moved the midpoint 64 to 173 mV down and the
   node 197 to 244 mV over ff, tt and ss at 70 C, so it was not kept. Attempt 3 tried the
   thin-oxide NMOS: 0.15u/0.13u and 0.15u/0.5u leak 2.8 to 19 fA at 70 C, 8 to 60 times the
   thick-oxide device, from the gate. Lowering R by three, which would bring the drop to about 4
   mV, puts R at 1.3e13 Ohm at tt and 0.7e13 Ohm at ff_passives_wcs, under the crossings'
   pseudores_low row (1.2e13 Ohm, the pseudo-resistors' share of the noise budget), and the noise
   at fast read 2.98 uVrms against the 3 uVrms stretch in the previous landing's sign-off. The
   drop stays, as the true equilibrium with the junction leakage. With the reference mended
   (below), the last `make op-points` passes 7 of its 11 points and fails the four at 70 C: at
   worst ninp 13.9 mV below VCM and ninn 21.3 mV below OUT (slow, 70 C), with OUT at most 8.3 mV
   above VCM. It is listed in signoff/pending (op_points).

Pseudo-resistor reference 34 to 54 % above its 10 nA design value
   XNref in each pseudo-resistor read 13.4 to 15.4 nA at every point of `make op-points`. The
   stack of 25 vbp copies is not the cause: on its own at tt it gives 9.93 nA, a 25th of the
   diode. XNref's drain sits near 0.75 V against the vps diode's 0.16 V, and in weak inversion a
   1u/10u copy carries 12.8 nA at a 0.7 V drain and 14.7 nA at 1.2 V for the diode's 10 nA (tt, 27
   C). Two stacked 2u/10u copies still read 11.3 to 13.6 nA at a 0.8 V drain over ss, tt and ff at
   0 and 70 C. XNref is now 1u/16u, which reads 9.86 to 10.95 nA over ss, tt and ff at 0, 27 and
   70 C, and the PMOS diode above it is seven units instead of ten, so that every current below it
   keeps the value the chain was sized at (about 1.5 nA a unit at tt). R at zero bias reads 3.75
   to 4.25e13 Ohm at ff, tt and ss and 27 C, against 3.74 to 4.81e13 Ohm before. A narrower
   0.7u/10u copy was tried first and spread 8.5 to 11.3 nA. The hold path's reference had the same
   copy and got the same change; R_hold reads 1.37 GOhm at tt against 1.46 before.

Model
-----

OTA noise bench read the tail's noise on one input
   The first OTA deck for the model closed the loop through 1 GOhm onto inn, which carried only
   the pair's own 1.9 pF, while inp sat on 10 nF. The tail's noise, coupled through the pair's
   gate capacitance, then reached inn alone and appeared as input noise rising above 10 Hz
   (0.53 uV/sqrt(Hz) at 100 Hz against 0.095). The model gave 9.3 uVrms against the channel's
   2.75 uVrms at tt. Both inputs now sit on 10 nF, as the channel's matched input nodes cancel
   that coupling, and the model reads within 2 % of .noise at tt, slow and fast.

OTA input capacitance read 16 pF at low frequency
   Below the OTA's dominant pole the stage-1 drains move with the open-loop gain, and their
   Miller current made the differential input capacitance read 16.1 pF at 1 mHz and 4.8 pF at 10
   Hz (tt). In the channel that current is referred to OUT divided by the loop gain, so it is no
   load on the input node. The capacitance and the gain-bandwidth are now read where the OTA
   integrates (phase of A between -85 and -95 degrees), 1.92 pF at tt.

Noise window read 8 % high with the mean alone removed
   The tester's reading of a 1 s window, with only the mean removed, gave a median of 2.99 uVrms
   over 32 windows against the model's 2.78 uVrms (tt), because 1/f noise below 1 Hz leaked into
   the lowest bins. Removing each window's straight line gives 2.76 uVrms.

Upper band edge from beta gm1/Cm reads 35 % low (open)
   The model's upper edge, beta gm1/(2 pi Cm), is 16.5 kHz at tt against the ac bench's 25.0 kHz
   with 120 pF. The OTA's phase at that frequency is already about -125 degrees, and the closed
   loop's edge moves up with the excess phase. Closing beta around the OTA's measured A(f) gives
   25.7 kHz (f_high_loop_hz). Both are printed, and neither is fitted.

Datasheet plots
---------------

The start-up bench did not start its internal nodes at 0 V
   The start-up plot at every corner showed OUT at 0.269 V and VCM at 0.271 V at the first time
   point (2 ns, tt), while the supply was at 2 mV and pushed 2.1 mA back into its source. Under
   uic, ngspice starts each node from its .nodeset value, and the .nodeset lines that
   `jerlo.spicerun --nodeset` places ahead of the control block, meant only for the deck's own
   operating point, set the transient's start too, so only the supply, the reference and the
   controls started from 0 V. spicerun now adds an .ic line at 0 V for every node of the point
   when the deck's transient uses uic. The op command ignores .ic, so the final values are
   unchanged. OUT now starts below 0.2 uV, and the bench reads 807, 783 and 837 us at tt, slow and
   fast, the figures of the wrong start (startup bench).

Test-mode sequencer
-------------------

Hold repair filled the sequencer with delay cells
   The first flow run applied the 0.5 ns clock uncertainty to hold as well as setup, with a hold
   margin of 0.2 ns. The repair after the clock tree inserted 84 sg13g2_dlygate4sd3_1 cells, which
   more than doubled the netlist that the channel's transient must carry. The hold uncertainty is
   now 0.05 ns and the margin 0.05 ns, and the routed block has no delay cell, with 0.075 ns of
   hold slack left at the fast corner.

The kit's flip-flop took data on a falling clock edge in ngspice
   In the first run of benches/seq_cells.sp (trapezoidal, 50 ns step limit) short toggled at
   falling clock edges and noise_win rose while test_en was low, although the same routed
   netlist passes the self-checking testbench in Icarus on the kit's Verilog cells. Four
   sg13g2_dfrbpq_1 in a chain, clocked through 1 kOhm with 20 ns edges, showed the cause: at a
   20 ns step limit and the default trtol, a flip-flop took data on a falling edge. With trtol=1,
   or with a 1 ns step limit, every edge was right. The deck now sets trtol=1.

Transient of the sequencer's netlist stops at clock edges (partly mended)
   Every run of the whole netlist longer than a few clock periods stopped at least once with
   "timestep too small" at a clock edge, mostly at an inner node of a flip-flop or at clk. Gear
   and the trapezoidal method, step limits of 5, 40, 50 and 100 ns or none, trtol=1,
   gmin=1e-10, rshunt=1e9, abstol=1e-10 and the Sparse solver in place of KLU each stopped
   somewhere between 4 and 17 us. This looks like the NaN of the kit's MOS that the settle
   control met (above). With every net loaded by its wire capacitance from the flow's SPEF
   (0.1 to 8 fF), gear with trtol=1 ran the 22 us deck through on its first try at tt and at
   fast. At slow all 17 tries of jerlo.spicerun (gear at twelve step limits, then the
   trapezoidal method at five) stopped between 2 and 12 us, so the deck has no figures there.

Co-simulated sequencer counted two clock edges for one
   The first run of benches/seq_cosim.sp gave a 398 us settle pulse and a first inj edge 2.89 ms
   after it, where 512 us and 4.096 ms were due. adc_bridge passed an unknown state while the
   20 ns clock edge crossed the band between its two thresholds, and Icarus took both 0 to X and
   X to 1 as rising edges. Both thresholds are now vdd/2, and the three corners read 512 us and
   4.096 ms.

Co-simulated routed netlist held settle high from the start
   The first tstep run on the routed netlist in Icarus raised settle at 0 s and never raised
   short. d_cosim joins its input and output vectors to the module's ports in the order in which
   they are declared, and the routed netlist declares them alphabetically, so rst_n went to
   gain_only and gain_only to settle_host. A wrapper (rtl/tb/jerlo_seq_cosim.sv) now restores the
   RTL's port order, and the same deck reads short at 56 us, settle released at 568 us and the
   first inj edge 4.096 ms later at tt, slow and fast.

An analog clock made the test-mode bench cost half an hour a corner
   With the clock fed to the co-simulated netlist through 1 kOhm and 20 ns edges, the tstep deck
   took 3057 time points for its first 0.2 ms at tt, about 18 ms of CPU each, so 6.8 ms would
   have taken about half an hour at each corner and over an hour for the 30 mismatch samples. A
   run stopped after 18 CPU minutes. The clock now comes from a digital oscillator (d_osc)
   straight into the co-simulation, which took 587 time points for the same 0.2 ms, and the
   whole bench takes 95 to 210 s a corner, as the port-driven deck did (tstep_offset, 92 s at tt).


Four-channel array
------------------

Every channel bench paid for the extracted OTA's 1077 fingers
   Magic returns each finger of a multi-finger device as a device of its own, and the kit's
   wrapper expands every device into several hundred lines, so an ngspice run of the array
   spent about 14 s expanding its netlist and a channel bench two to five times its
   schematic's time. The channel's benches simulate Magic's netlist with its parallel fingers
   merged again into one device each (jerlo.merge_devices, `make extract`), which keeps every
   wire capacitance and the junction areas and perimeters as drawn: 1077 fingers in 44 devices.
   At tt the two netlists gave the same gain (40.0006 and 40.0007 dB), noise (2.7495 and
   2.7502 uVrms), phase margin (69.59 and 69.65 deg) and upper edge (25486 and 25484 Hz), and
   a transient bench ran three to five times faster (tstep 68 s to 29 s, mux_kick 265 s to
   55 s, signoff sim at tt).

Merged fingers draw one length deviation a device (open)
   With the fingers merged, the kit's mismatch wrapper draws one width and one length deviation
   for each device instead of one a finger. The threshold term scales with the whole area and
   is unchanged, but the length term no longer averages over the 96 fingers of the input pair,
   so the mismatch samples are now pessimistic. In the clean-clone CI run the OTA's offset in
   the operating point of tstep's sample 18 read 1.13 mV against 0.01 mV with Magic's fingers,
   its release step 146 mV against 5 mV, and settle_recovery_mismatch 18.97 mV at worst against
   8.87 mV (limit 20 mV); CMRR read 70.3 dB at worst against 70.9 dB. The nominal corners are
   unchanged (as above). A netlist that keeps each finger's draw and still costs one device a
   group would need a mismatch model of the project's own, and was not made.

No operating point for the array at slow
   From 0 V Newton, both gmin-stepping methods and source stepping failed on the array at slow
   with every shunt and tolerance that spicerun tries, and ngspice fell back to its transient
   start. An array deck now starts from the operating point of one channel at rest (benches/
   array_start.sp), copied onto each core with the array's node names, and Newton then meets
   the array's point at the first shunt at every corner. From 0 V, source stepping alone
   (gminsteps=0) now comes first, since Newton and gmin stepping failed before it on every
   deck and cost three times as long.

array_settle_isolation, attempt 1: shared vbpc carried one channel's overload to the others
   With channel 0 railed by a -300 mV electrode step, array_settle moved OUT - VCM on the other
   three channels by 14.1 mV at tt. A diagnostic run showed vbpc, the OTAs' PMOS cascode gate,
   moving by +16.7 mV when OUT0 railed and -14.8 mV when its settle began: the railing OTA's
   mirror nodes swing by volts under its cascodes' gate-drain capacitance. Each core now makes
   its own vbpc from its own vbn (62.5 nA, jerlo_bias_diodes), and the figure fell to 10.7 mV.

array_settle_isolation, attempt 2: the settle control kicked the shared vbp
   The rest came from vbp, which the settle control of the settling channel loaded with its
   timer's start source and the detector's load: when the detector tripped, timer_1 fell by
   1.2 V under a 1u/50u device in triode and moved vbp by -1.6 mV, which reached the other
   OTAs' second-stage loads and, through the taps, their vbn and vbnc lines. The settle control
   now makes its own PMOS bias from the core's vbn (a ten-unit diode at 25 nA), and the figure
   fell to 1.91 mV at tt. The hold of the settle control's block bench is unchanged (683.04 us
   against 683.37 us at tt). At slow it still read 5.79 mV (+300 mV step), from OTA0's own
   tail and second-stage load kicking vbp by about 0.9 mV while OUT0 slewed.

array_settle_isolation, attempt 3: every core on a vbp of its own, and more VCM capacitance
   The distributor now hands each core one current (jerlo_bias_tap, four stacked reference
   copies), and the core makes vbp and every other bias line from it, so no voltage line but
   vcm and vpre is shared. That took slow to 1.33 mV. What was left at every corner is VCM
   itself: the electrode step's 1 us edge pushes about 36 fC through channel 0's Cf_p and Ctd
   into vcm faster than its 54 kOhm follower answers, and the other OUTs, which follow VCM only
   at the loop's speed, read 1.2 to 1.3 mV against it for about a microsecond (30 pF on vcm),
   and the precharge's edge adds 0.65 mV. The array carries 52.5 pF more on vcm (62.5 pF in
   all). The single channel keeps its 10 pF. The core currents were first 5 % lower than the
   channel's with the tap at a quarter of IREF, which put array_noise at 3.007 uVrms at fast,
   so the tap now sinks 65 nA (vbn 258.5 nA at tt, array_noise 2.996 uVrms at fast).

vpre lagged at power-up
   array_startup at fast ended with OUT 11.8 mV from its final value. At power-up vpre
   precharges the eight input nodes of four cores, about 90 pF, and with a 125 nA follower it
   was still 5.4 mV below VCM when the 100 us settle ended, so every input node was released
   5 mV low. The vpre follower now runs at 625 nA, as VCM's does.
