# Jerlo

Jerlo is a microwatt biopotential readout channel for ECG and EEG sensor chips on the IHP SG13G2
PDK. A capacitive-feedback stage gives 40 dB of midband gain, and its three-stage OTA with
single-Miller-capacitor (SMC) compensation drives the 120 pF sampling capacitor of a multiplexed
ADC directly, without a buffer. MOS pseudo-resistors set the lower band edge, a bias distributor
works from a bench reference current and also makes the input bias voltage VCM, and a
test-injection network lets a tester check gain with the electrodes disconnected.

```
 INP ──┬── Cin_p 2x5p ──┬── ninp ─────────────────┐
       │                ├── Cf_p 100f ── VCM       │ +
   short to VCM         ├── Rps_p ──── VCM      [ OTA ] out ─┬── OUT ──┬── 120 pF (ADC)
       │                ├── settle ─── VCM         │ -    cm ─┘         │
       │                └── Ctd 100f ── dummy plate │                    │
 INN ──┼── Cin_n 2x5p ──┬── ninn ─────────────────┘                    │
   short to VCM         ├── Cf_n 100f ─────────────────────────────────┤
                        ├── Rps_n ─────────────────────────────────────┤
                        ├── settle (weak to OUT, strong to VCM) ───────┘
                        └── Ctest 100f ── plate ── VCM (inj low) / VTEST (inj high)
 IREF ── bias distributor ── vbp vbpc vbn vbnc vps VCM
```

OUT - VCM = (Cin/Cf)(V(INP) - V(INN)) in the passband, and the output rests at VCM.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads) at the
typical corner (tt, 1.2 V, 27 C), from `signoff sim signoff/jerlo.toml BENCH --corner tt`, and was
measured before the OTA was drawn. The slow and fast corners are run by CI, and their misses are
listed in signoff/pending. The channel on the extracted OTA has no operating point yet (see OTA
layout below).

| row | limit | figure | bench |
|---|---|---|---|
| midband gain at 10 Hz, 120 pF | 40 dB within 0.5 dB | 39.997 dB | ac |
| input-referred noise, 1 to 200 Hz | at most 6 uVrms (stretch 3) | 2.76 uVrms | noise |
| phase margin, 120 pF / 10 pF | at least 55 deg (stretch 60) | 71.0 / 84.8 deg | loop |
| supply current, IREF included | at most 8 uA | 5.60 uA | op |
| lower band edge, 120 pF and 10 pF | at most 1 Hz | 0.038 Hz | ac |
| upper band edge, 120 pF / 10 pF | at least 250 Hz | 25.0 / 19.7 kHz | ac |
| CMRR at 50 Hz, 30 mismatch samples | at least 46 dB | 85.5 dB or more in 29 samples, one sample without an operating point | cmrr |
| test-mode step error at 2 ms | within 5 % | 2.73 % | tstep |
| whole channel in transient (main_typ) | 40 dB within 0.5 dB | 39.993 dB | tran |
| ringing peaks, 120 pF / 10 pF | at most 4 | 3 / 2 | pulse |
| start-up from 0 V | at most 1000 us | 785 us | startup |

The CMRR samples carry the kit's MOS mismatch. The MIM mismatch of the eight capacitors on the
input nodes is not drawn yet (see the design notes on jerlo_mim below).

## Setting up and running

Jerlo needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout,
Python 3 with numpy, pytest and the klayout module (from PyPI), and the project's sign-off tool
`signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

```
python3 -m venv build/venv && build/venv/bin/pip install numpy pytest klayout
PATH="$PWD/build/venv/bin:$PATH" make test
```

`make test` runs the unit tests, draws the OTA (`make layout`, which needs KLayout), signs off the
drawn OTA on its own with `signoff run signoff/ota.toml`, and then runs `signoff run
signoff/jerlo.toml`, which simulates every bench at the three corners of the specification and
the CMRR bench over 30 fixed mismatch seeds.
`bash .ci/run` does both steps from a clean clone and prints the open items. The specification
names scipy as well, but no measurement needs it, so it is not installed.

While you design, run one bench at one corner:

```
signoff sim signoff/jerlo.toml loop --corner tt
```

## Channel ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | electrode pads, AC-coupled through Cin |
| out | output | channel output, rests at VCM, drives the ADC's 120 pF |
| vcm | output | input bias voltage, about 0.28 V, for the tester's step reference |
| iref | input | 250 nA reference current drawn from vdd |
| vtest | input | tester step level, about VCM + 100 mV |
| short | logic input | ties inp and inn to VCM |
| inj | logic input | moves Ctest's plate from VCM to vtest |
| settle | logic input | closes the settle switches (host or sequencer) |

## Blocks

| block | file | content |
|---|---|---|
| OTA | ip/jerlo_ota.spice | three-stage SMC OTA with Cm as cap_cmim, Cm's output plate on its own port |
| bias distributor | ip/jerlo_bias.spice | mirrors IREF into vbp, vbpc, vbn, vbnc, the 10 nA vps line and VCM |
| pseudo-resistor | ip/jerlo_pseudores.spice | thick-oxide pair, gate bias referred to its midpoint through a follower and replica |
| input settle switch | ip/jerlo_settle.spice | thick-oxide NMOS from ninp to VCM, about 1 MOhm |
| feedback settle cell | ip/jerlo_settle_fb.spice | strong switch from ninn to VCM during settle, weak subthreshold switch to OUT held on about 0.7 ms after release |
| test injection | ip/jerlo_inject.spice | input shorting gates, Ctest, the Ctd dummy, non-overlapping plate switches |
| input-node MIM | ip/jerlo_mim.spice | the kit's MIM core model with its area, perimeter and mismatch law, without the wrapper's plate resistor |
| settle control | ip/jerlo_settle_ctl.spice | makes pre from settle and a pulse after every change of short, and stretches it into hold |
| settle follower | ip/jerlo_follower.spice | drives OUT to VCM while enabled, thick-oxide switch to OUT |
| channel | ip/jerlo_channel.spice | Cin, Cf and the blocks above |

Every device whose gate or channel touches ninp or ninn is thick-oxide (sg13_hv_pmos or
sg13_hv_nmos): the input pair, the pseudo-resistors, the settle switches. A 900 um2 thin-oxide
PMOS at the input leaks about 92 pA through its gate, which would swamp the femtoampere
pseudo-resistors, lift the lower band edge to tens of Hz and add about 50 uVrms of shot noise.
This departs from the specification's sg13_lv device list for these devices only. The input
shorting gates on the pads are thick-oxide too, because every thin-oxide size leaked above
100 pA into the electrodes at the fast corner.

## Settle control and follower

Two cells for the two-phase settle are built and checked on their own block benches. The
channel does not instantiate them yet.

The settle control raises pre while settle is high and for a pulse after every edge of short,
without a clock. Each pulse is timed by a MIM ramp that a 10 nA copy of the vps diode discharges
from vdd, and it ends when the ramp falls below the threshold of a thick-oxide NMOS with a weak
load. Hold follows pre and stays high while a second ramp, held at vdd by pre and discharged at
5 nA by two stacked vps copies, is above the same kind of threshold. A new pre recharges that ramp,
so the hold restarts. The detector threshold is lowest at the fast corner, where the vps copies
carry the most current, which keeps the hold time inside its window over the corners. The cell
contains no latch, so its operating point is unique for every input state, and with settle low
and short steady every ramp sits at a rail and no branch carries current.

| port | direction | function |
|---|---|---|
| settle, short | logic input | settle request, input short |
| vps | bias | 10 nA line of the distributor, gates only |
| pre, pre_n | logic output | high while settle is high and for a pulse after each edge of short |
| hold, hold_n | logic output | high while pre is high and for 0.6 to 0.9 ms after pre falls |

The follower drives OUT to VCM while en is high. A PMOS preamplifier with cross-coupled loads
(a differential gain of about 12) drives a 1:6 PMOS pair whose small side feeds a 1:6 NMOS mirror.
With OUT far above VCM the mirror sinks six times the 2.5 uA tail, and with OUT below VCM the pair
sources the whole tail, so OUT reaches VCM from either rail in about 13 us with 120 pF. OUT is
the only high-impedance node, so the load sets the dominant pole at 10 pF as well as at 120 pF.
While en is low the bias branch and the tail are cut and a thick-oxide NMOS separates the output
stage from OUT, so only that switch and a preamplifier gate touch OUT.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| vcm | input | target voltage, gate only |
| out | output | channel output |
| en, en_n | logic input | enable and its complement |
| vbn | bias | 250 nA NMOS diode line of the distributor |

Block-bench figures, from `signoff sim signoff/jerlo.toml BENCH --corner C` (the crossing is
`--corner fast --at vdd=1.08`):

| figure | tt | slow | fast | fast, 1.08 V |
|---|---|---|---|---|
| pre pulse after a rising / falling short edge, us | 209.5 / 209.5 | 183.6 / 183.6 | 220.1 / 220.1 | 169.6 / 169.6 |
| hold after pre falls (settle, both pulses, restart), us | 811.7 to 811.8 | 689.1 to 689.2 | 867.5 to 867.5 | 647.3 to 647.3 |
| pre and hold at the operating point, uV | 0.3 and 0.06 | 0.06 and 0.004 | 2.7 and 1.7 | 3.0 and 2.4 |
| idle current of the control, short low / high, nA | 0.78 / 0.78 | 0.16 / 0.16 | 4.27 / 4.26 | 2.36 / 2.36 |
| pre after the 10 us power-up ramp, V | 1.152 | 1.032 | 1.282 | 1.033 |
| follower, time to within 5 mV from 0 V / vdd, 120 pF, us | 12.3 / 9.0 | 12.7 / 8.7 | 12.9 / 11.1 | 13.6 / 9.9 |
| follower, the same with 10 pF, us | 1.28 / 1.11 | 1.47 / 1.19 | 1.26 / 1.14 | 1.36 / 1.16 |
| follower ringing peaks, 120 pF / 10 pF | 0 / 1 | 0 / 1 | 0 / 0 | 0 / 0 |
| OUT - VCM idle, sourcing 0.5 uA, sinking 0.5 uA, mV | 0.01, 2.60, -2.83 | 0.74, 3.68, -2.54 | -0.87, 1.57, -3.49 | -0.85, 1.70, -3.61 |
| follower supply current, enabled, uA | 4.19 | 3.74 | 4.60 | 4.27 |
| follower off: largest OUT leakage over 0.05 V to vdd - 0.1 V, pA | 1.12 | 0.19 | 10.4 | 7.55 |
| follower off: capacitance on OUT, fF | 3.98 | 3.97 | 3.56 | 3.62 |
| follower off: supply current, nA | 0.07 | 0.009 | 1.25 | 1.08 |

The settle_ctl bench steps at most 0.3 us. Copies of it with other step limits between 0.3 and
2 us still stop with "timestep too small" at an internal edge in some runs at the slow and fast
corners, as doc/failures.rst records.

## Design notes

- The capacitors on ninp and ninn (Cin, Cf, Ctest, Ctd) are jerlo_mim cells, which call the
  kit's MIM core model `cmim_core` directly. The `cap_cmim` wrapper puts 55 mOhm in series with
  the top plate, which beside these femtoampere nodes leaves the DC matrix singular to double
  precision. The cell keeps the kit's area and perimeter law and corners, and with `mm_ok=1` it
  draws the kit's mismatch (1 % over the square root of the area in um2) once per instance.
  The draw is off, because sign-off writes the same parameters into a nominal run and a
  mismatch sample, so a cell can't tell the two apart. `make mim-draw` shows the draw.
- The channel carries a nodeset (ip/jerlo_channel_nodeset.inc, generated by `make nodeset`) from
  a converged operating point at typical. Without it Newton stops in a false state.
- Cin/Cf is 100 with the MIM perimeter term, since Cf is drawn at 8.12 um square, and Ctest and
  Ctd use the same geometry as Cf, so Ctest/Cf is exactly 1.

The failures met during design, with their causes and fixes, are in doc/failures.rst, and the
review of the plan is in doc/design_review.rst.

## OTA layout

The OTA is drawn by layout/jerlo_ota.py, a klayout.db script that places the kit's PCells
(library SG13_dev) and wires them with rectangles. `make layout` writes
build/layout/jerlo_ota.gds, and `make layout-png` renders doc/ota_layout.png. Every row of
transistors sits over a channel of Metal2 tracks, one a net, with a substrate or n-well tie
under the last track. Each transistor drops Metal3 stubs from its gate, drain and source bars
onto the tracks, and Metal3 trunks at the right join the tracks of each net. Every row ends at
the trunks, and the ports are labelled on their trunks in Metal3.

| group | devices | arrangement |
|---|---|---|
| second stage | XMm2d, XMm2o, XMd2, XMn3 | one NMOS row above the PMOS well, beside their loads |
| PMOS | XMtail, XMl2, XMs2, XMff, XMhold; XMcasp_p/n; the mirror stacks | one n-well on vdd; cascodes in 2-finger units ABBA; each mirror stage one row of 2-finger units ABABAB |
| input pair | XMin_p, XMin_n | own n-well on tail under thick oxide; four rows of twelve 4-finger units, ABBAABBAABBA and BAABBAABBAAB, with a 2-finger dummy (gate, drain, source on tail) at each row end |
| NMOS | XMcasn_p/n; the folding sink stacks | each stack stage in two rows of 8-finger units, ABABAB over BABABA |
| Cm | XCm | one cmim of 36.5 um square beside the trunks, top plate to n1 through TopMetal1 |

`signoff run signoff/ota.toml` checks the layout with the kit's DRC deck on one thread, matches it
against ip/jerlo_ota.spice, and runs the row below on the extracted netlist at the corners of
the specification. Its planted fault, tests/faults/cm_top_plate_via.patch, removes the via
between Cm's top plate and node 1, which LVS must catch.

| item | result |
|---|---|
| DRC, kit deck | no error |
| LVS | match |
| area | 501 x 326 um (0.163 mm2) |
| open-loop gain at 10 Hz, 120 pF, at least 80 dB (ota_gain) | 105.0 dB (tt), 104.0 dB (slow), 103.9 dB (fast) |
| planted fault | caught by LVS |
| wiring on n1, n2, out (Magic, C only) | 55, 19, 11 fF |

The ota_gain bench biases the OTA from jerlo_bias and closes its DC loop from OUT to INN through a
rhigh of about 1.4 MOhm with a 7 pF MIM from INN to ground. The gain is OUT over INP - INN at 10 Hz.

`make layout-rules` measures two of the kit's rules on the drawn OTA with jerlo/layout_rules.py
and records them in doc/runs/layout_rules_ota.txt. LU.b asks that every part of an N+ area in
the substrate lie within 20 um of a substrate tie. The wide-line rules ask for the larger spaces
beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, Mn.e, Mn.f, TM2.bR).

| rule | figure on the OTA |
|---|---|
| LU.b | farthest N+ point 12.4 um from a tie, no area beyond 20 um |
| M1.e, M2.e to M5.e, M2.f to M5.f, TM2.bR | no violation |

With the layout key of jerlo_ota set in signoff/jerlo.toml, the channel's benches simulate the
extracted OTA. At typical its DC solve then fails and ngspice's transient fallback ends in a false
state, so the channel's rows are open on the drawn OTA (doc/failures.rst).

## Runs outside CI

These runs are make targets whose output is recorded under doc/runs (`make offci`, or one target
with `CORNER=tt`). All were run at typical only.

| target | what it shows | result at tt |
|---|---|---|
| op-report | gm, gds, gate current and capacitances by device; beta; go2/Cp2 against gm1/Cm and beta gm1/Cm; the inner pair; VCM and the input ceiling | beta 1/116, go2/Cp2 6.0 MHz against gm1/Cm 2.1 MHz and beta gm1/Cm 18 kHz, pair damping 6.6 (120 pF) and 2.1 (10 pF), ceiling margin 288 mV |
| pseudores-r | one pseudo-resistor's R at zero bias, from its small-signal admittance | 4.31e13 Ohm, 0.037 Hz with Cf |
| recovery | a 300 mV electrode step, with and without a host settle pulse | OUT ends 711 mV above VCM with settle and 926 mV without, 5 ms after the step |
| tstep-offset | tstep with INP and INN 20 mV apart before short | 2.73 %, OUT resting 658 mV above VCM |
| loop-settle | the loop bench with settle asserted | 90.3 deg, 32 dB of loop gain at 10 Hz |
| distortion | 10 Hz at 0.3 Vpp of output | 39.99 dB, THD 0.092 % |
| peak | a 4 mV positive peak, 40 ms wide | 398.7 mV at OUT, baseline shift -3.5 mV |

| mim-draw | two 5009.2 fF jerlo_mim plates with mm_ok=1 and one 100.2 fF unit with the draw off, nominal and over two mismatch seeds | 5008.2 and 5010.0 fF (nominal and seed 1), 5008.6 and 5007.9 fF (seed 2); 100.2 fF in every run |

The recovery and tstep-offset runs show the open fault of the settle scheme: after settle, OUT
does not return to VCM within milliseconds, because the weak feedback switch saturates near
35 pA. The settle_recovery row of the project's own configuration holds this case.

## Block benches at the crossings

Before the corners count as closed, each block's shortest bench is run once at the crossings of
the specification's ranges. `make crossings` runs benches/crossings.toml, a configuration of
its own outside signoff/ so that CI does not run it, and records the verdict and every figure in
doc/runs/crossings.txt. The target fails when a row is missed or when any operating point came
from ngspice's transient start.

| crossing | process | supply | temperature | passives | why |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | typical | least headroom and switch drive |
| fast_hot_low | ff | 1.08 V | 70 C | typical | most leakage with the least gate drive |
| ss_passives_bcs | ss | 1.08 V | 0 C | bcs | slow transistors at their own hard case |
| ff_passives_wcs | ff | 1.32 V | 70 C | wcs | most leakage and the lowest pseudo-resistance |

The design has no kit resistor, and its capacitors only set timing that these DC benches do
not see, so the passive crossings take the supply and temperature that are hardest for their
transistors. For these benches ss_passives_bcs therefore reads exactly as slow_cold.

| bench | deck | figures |
|---|---|---|
| bias | benches/block_bias.sp | vbn, vbp, vps and VCM from an operating point, supply current with IREF from a transient |
| ota | benches/block_ota.sp | the OTA and distributor with OUT fed back to the inverting input: node 1, node 2, offset, ceiling margin |
| pseudores_r | benches/pseudores_r.sp | R at zero bias |
| settle | benches/block_settle.sp | jerlo_settle's on-resistance with settle high, node near VCM |
| inject | benches/block_inject.sp | the shorting switch's on-resistance near VCM, and its off current into a pad at 0 V and at VDD |

The feedback settle cell (jerlo_settle_fb) is being redesigned and has no crossing bench yet.
The rows are the project's own, and each gives its reason in its `about`.

| row | limit | slow_cold | fast_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| bias_current | 0.94 to 1.56 uA | 1.267 | 1.334 | 1.267 | 1.366 |
| ceiling_margin | at least 75 mV | 102.7 | 255.5 | 102.7 | 488.1 |
| ota_offset | within 1.2 mV | 0.020 | 0.153 | 0.020 | 0.151 |
| pseudores_low, pseudores_high | 1.2e13 to 1e15 Ohm | 4.59e13 | 2.20e13 | 4.59e13 | 2.17e13 |
| precharge_ron | at most 0.4 MOhm, slow crossings | 1.68 (missed) | | 1.68 (missed) | |
| short_ron | at most 1000 kOhm, slow crossings | 56.4 | | 56.4 | |
| short_leakage | at most 100 pA, fast crossings | | 7.8 | | 8.4 |

Every operating point of these runs was reached by Newton. The precharge switch misses its row
at both slow crossings (see doc/failures.rst).
