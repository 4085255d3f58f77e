# Jerlo

Jerlo is a microwatt biopotential readout channel for ECG and EEG sensor chips on the IHP SG13G2
PDK. A capacitive-feedback stage gives 40 dB of midband gain, and its three-stage OTA with
single-Miller-capacitor (SMC) compensation drives the 120 pF sampling capacitor of a multiplexed
ADC directly, without a buffer. MOS pseudo-resistors set the lower band edge, a bias distributor
works from a bench reference current and also makes the input bias voltage VCM, and a
test-injection network lets a tester check gain with the electrodes disconnected. A test-mode
sequencer in SystemVerilog on sg13g2_stdcell runs that check from the tester's clock, and a
Python model of the channel covers the records that are too long for a transistor transient.
Four channels on one bias distributor form the array, jerlo_array4, which a chip places under one
multiplexed ADC (Four-channel array, below). The user guide is the Jerlo datasheet
(doc/datasheet.md).

```
 INP ──┬── Cin_p 2x5p ──┬── ninp ─────────────────┐
       │                ├── Cf_p 100f ── VCM       │ +
   short to VCM         ├── Rps_p ──── VCM      [ OTA ] out ─┬── OUT ──┬── 120 pF (ADC)
       │                ├── precharge ─ vpre       │ -    cm ─┘         │
       │                └── Ctd 100f ── dummy plate │                    │
 INN ──┼── Cin_n 2x5p ──┬── ninn ─────────────────┘                    │
   short to VCM         ├── Cf_n 100f ─────────────────────────────────┤
                        ├── Rps_n ─────────────────────────────────────┤
                        ├── precharge ── vpre                          │
                        ├── hold path 1.5 GOhm (after pre) ────────────┘
                        └── Ctest 100f ── plate ── VCM (inj low) / VTEST (inj high)
 IREF ── bias distributor ── VCM, vpre, and one current ── core's vbp vbpc vbn vbnc vps
 VCM ── follower, while pre is high ── OUT
```

OUT - VCM = (Cin/Cf)(V(INP) - V(INN)) in the passband, and the output rests at VCM.

## Results

The figures below come from `signoff run signoff/jerlo.toml` in the clean-clone CI run of this
landing (`bash .ci/run` on c4e19a3, 870 s and 79 CPU minutes on 8 cores), with the OTA drawn and
extracted (capacitance only, its parallel fingers merged) and every other block as its
schematic with estimated wire loads. The CMRR and settle mismatch rows take 30 fixed mismatch
seeds at typical, with the kit's MOS mismatch and the MIM mismatch of the eight input-node
capacitors. A transient that ngspice stops with "timestep too small" is repeated with other
maximum steps, and each run's command.log lists its tries. In that run 22 of the 151 bench runs
were repeated after such a stop, and no operating point came from ngspice's transient start.
The run ends with SIGNOFF OPEN: every row below is met except the array's settle isolation at
fast, which stands in signoff/pending (Four-channel array).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| midband gain at 10 Hz, 120 pF (ac) | 40 dB within 0.5 dB | 40.001 dB | 40.002 dB | 40.005 dB |
| input-referred noise, 1 to 200 Hz (noise) | at most 6 uVrms, stretch 3 | 2.75 uVrms | 2.64 uVrms | 3.00 uVrms (2.996) |
| phase margin, 120 pF / 10 pF, opened at the OTA's output drains, so the loops through Cm and Cf are both open (loop) | at least 55 deg, stretch 60 | 69.0 / 83.1 deg | 71.6 / 82.4 deg | 67.0 / 83.5 deg |
| supply current, IREF included (op) | at most 8 uA | 7.11 uA | | |
| lower band edge, 120 pF and 10 pF (ac) | at most 1 Hz | 0.039 Hz | 0.021 Hz | 0.079 Hz |
| upper band edge, 120 pF / 10 pF (ac) | at least 250 Hz | 25.4 / 19.8 kHz | 25.0 / 19.4 kHz | 24.1 / 19.0 kHz |
| CMRR at 50 Hz, 30 mismatch samples (cmrr) | at least 46 dB | 70.3 to 74.6 dB | | |
| test-mode step error at 2 ms, driven by the sequencer (tstep) | within 5 % | -0.07 % | -0.08 % | -0.13 % |
| whole channel in transient (tran) | 40 dB within 0.5 dB | 39.998 dB | 40.002 dB | 40.002 dB |
| ringing peaks, 120 pF / 10 pF (pulse) | at most 4 | 2 / 1 | 2 / 1 | 2 / 1 |
| start-up from 0 V (startup) | at most 1000 us | 790 us | 724 us | 824 us |
| OUT against VCM 4 ms after settle on entering test mode (tstep, own row) | at most 20 mV | 0.89 mV | 0.82 mV | 1.04 mV |
| the same over 30 mismatch samples at tt (own row) | at most 20 mV | 0.03 to 18.97 mV | | |
| OUT against VCM 4.5 ms after short falls with no settle (short_drop, own row) | at most 20 mV | 0.89 mV | 0.82 mV | 1.11 mV |
| supply rejection at 50 Hz (psrr, own row) | at least 60 dB | 74.5 dB | 74.0 dB | 74.5 dB |
| OUT's drift a kick of the ADC's 120 pF from VCM + 0.6 V / 0 V (mux_kick, own row) | within 2 uV | -0.03 / -0.06 uV | +0.07 / +0.05 uV | -0.60 / -0.38 uV |
| the same with the capacitor at OUT's own level, what the bench resolves (mux_kick, own row) | within 0.5 uV | -0.005 uV | | |
| model's 1 to 200 Hz noise against .noise (model, model view) | within 15 % | 1.09 % | 0.84 % | 1.61 % |
| sequencer's self-checking bench, failed checks (seq) | 0 | 0 | | |
| sequencer's outputs unknown after reset (seq) | 0 | 0 | | |
| sequencer's worst setup / hold slack over the slow and fast Liberty, 5 % derate (flow) | at least 0 ns | 10.91 / 0.075 ns | | |
| sequencer's routing violations (flow) | 0 | 0 | | |

The supply current is a row at typical only, and the kick bench's null run runs in CI at typical
only, as a check of the bench. The sequencer's rows come from its command benches, which run
once (the flow times its own slow and fast corners). The test-mode step runs the sequencer's
routed netlist co-simulated on the kit's Verilog cells, with its output buffers and the whole
channel in transistors. The run with the netlist itself in the kit's standard-cell transistors
is out of reach (about 15 hours a corner, and it stops at clock edges), and stands in
signoff/pending with its three attempts (Test-mode sequencer, Co-simulation).

The settle mismatch row's worst sample rose from 8.87 mV on the previous landing to 18.97 mV.
The merged OTA netlist draws one length deviation for each multi-finger device instead of one a
finger, so its mismatch samples are pessimistic (Design failures, Four-channel array); the
nominal figures of the merged and of Magic's netlist agree within 0.001 dB of gain and 0.03 % of
noise at tt. The supply current grew from 5.59 uA by the precharge reference (0.75 uA), VCM's faster
driver (0.5 uA) and the core's own bias lines.

The kick bench reads OUT over 60 us before each of ten kicks, after 15 quiet periods in which
the operating point settles, and takes the slope of those readings. The ADC itself must keep its
capacitor on OUT for about 90 us (Jerlo datasheet, Integration notes).

## Four-channel array

jerlo_array4 (ip/jerlo_array4.spice) holds four channel cores on one bias distributor, for a chip
that reads four leads through one multiplexed ADC. The distributor makes VCM and vpre and hands
each core one current through a tap of its own, from which the core makes vbp, vbn, vbnc, vbpc
and vps. No bias voltage but VCM and vpre is shared, so an overloaded or settling channel moves
only its own lines. The single channel is one core on a distributor and tap of its own, and keeps
every row it has.

```
 IREF ── distributor ── VCM (62.5 pF in all), vpre
             │
             ├── tap 0 (65 nA) ── core 0: vbp vbn vbnc vbpc vps ── OTA, settle ── OUT0
             ├── tap 1 ───────── core 1 ─────────────────────────────────────── OUT1
             ├── tap 2 ───────── core 2 ─────────────────────────────────────── OUT2
             └── tap 3 ───────── core 3 ─────────────────────────────────────── OUT3
 INP0..3, INN0..3 ── their cores    short, inj, vtest ── all cores    settle0..3 ── one core each
```

| port | function |
|---|---|
| vdd, vss, iref, vtest | as the channel's |
| vcm | the shared input bias, and the reference against which the ADC reads every OUT |
| inp0..3, inn0..3, out0..3 | the four channels |
| short, inj | shared, so a tester checks the four channels at once |
| settle0..3 | one a channel, so the host settles the channel that was overloaded or lost a lead |

The sequencer has one settle output. The array_tstep bench ORs it into each channel's settle
with one sg13g2_or2_1 a channel, in transistors, beside the host's request for that channel.

The array's rows are the project's own, in signoff/jerlo.toml, with 120 pF on every OUT unless
the row switches it. The small-signal rows run in CI at every corner; each transient runs in CI
at the corner where one recorded run of all three was worst, and its make target records the
three corners under doc/runs.

| row | limit | tt | slow | fast | in CI |
|---|---|---|---|---|---|
| each channel's gain at 10 Hz, the farthest from 40 dB (array_ac) | 40 dB within 0.5 dB | 40.001 dB | 40.002 dB | 40.005 dB | every corner |
| crosstalk, quiet OUTs against the driven OUT at 10 and 50 Hz (array_ac) | at most -90 dB | -154.5 dB | -153.9 dB | -154.9 dB | every corner |
| channel 0's input-referred noise, 1 to 200 Hz (array_noise) | at most 3 uVrms | 2.75 uVrms | 2.64 uVrms | 3.00 uVrms (2.996) | every corner |
| spread of the four 10 Hz gains, 30 mismatch samples (array_ac) | at most 0.1 dB | 0.001 to 0.020 dB | | | tt samples |
| supply current, IREF included (array_op) | at most 22 uA | 21.4 uA | | | tt |
| largest change of OUT1..3 - VCM while channel 0 settles after a +300 / -300 mV step (array_settle) | at most 1 mV | 0.70 / 0.63 mV | 0.70 / 0.63 mV | 0.69 / 1.72 mV, not met | fast |
| idle OUTs at their sampling instants, one 120 pF across the four OUTs, channel 0 railed (array_mux) | within 1 mV | 0.134 mV | 0.081 mV | 0.104 mV | tt |
| start-up from 0 V with the 100 us settle, every OUT and core bias settled (array_startup) | at most 1000 us | 793 us | 719 us | 827 us | fast |
| each channel's test-mode step error, driven by the sequencer (array_tstep) | within 5 % | -0.075 % | -0.076 % | -0.127 % | tt |

The small-signal rows and the current come from the CI run above. The transient rows come from
`make array-settle`, `make array-mux`, `make array-startup` and `make array-tstep`, each run at
tt, slow and fast on this landing in the same view and recorded under doc/runs, and the CI run at
the corner in the last column read the same figures (1.72 mV, 0.134 mV, 827 us and -0.075 %). The
settle isolation at fast is open in signoff/pending: a pad 300 mV below vss turns on that
channel's input shorting NMOS (VGS 0.30 V at 70 C), which draws 48 nA from VCM and moves it by 2
mV faster than the other OUTs follow, for about 12 us. Three recorded attempts took the row from
14.1 mV to that figure (Design failures, Four-channel array): a vbpc of each core's own, a PMOS
bias of the settle control's own, and a vbp of each core's own with 52.5 pF more on VCM. The next
step is a T-switch for the pad short, whose middle is held at vss while short is low.

The array's bench costs stayed small because every bench simulates the OTA's extracted netlist
with its parallel fingers merged (1077 fingers in 44 devices), which made a transient three to
five times faster, and because an array deck starts its operating point from one channel's,
copied onto each core (jerlo.spicerun). The planted fault tests/faults/array_crossed_input.patch
wires core 1's non-inverting input to channel 0's pad, and array_crosstalk catches it.

## Setting up and running

Jerlo needs ngspice 45 with the kit's OSDI models and its Icarus co-simulation (d_cosim with
ivlng), the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD and Yosys, Python 3 with venv, and the project's sign-off tool
`signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

To set up, draw and extract the OTA and run the whole channel in transient at typical, printing
its gain. Every channel and array bench simulates the OTA's extracted netlist, with the parallel
fingers that Magic returns one by one merged into the schematic's multi-finger devices
(`make extract`, jerlo/merge_devices.py):

```
make demo
```

To run the unit tests and every sign-off check:

```
make test
```

Both set up build/venv with numpy, scipy, matplotlib, pytest and the klayout module from PyPI on
first use. `make test` runs the unit tests, draws the OTA, signs it off on its own with `signoff
run signoff/ota.toml`, and then runs `signoff run signoff/jerlo.toml`, which simulates every
bench at the three corners and the mismatch rows over 30 fixed seeds, runs the sequencer's
benches and its flow, and the model bench at each corner. `bash .ci/run` does the same from a
clean clone and prints the open items. While you design, run one bench at one corner:

```
signoff sim signoff/jerlo.toml loop --corner tt
```

## Operating point

The input nodes ninp and ninn see about 1e-14 S through the pseudo-resistors, beside the gate
resistance of the thick-oxide devices on them, and away from balance the pseudo-resistors carry
less current than that round-off. Every channel and array bench therefore runs through
jerlo/spicerun.py, which solves the operating point by Newton in runs of its own. It first
solves with gshunt (1e-16 S from every node to ground, then 1e-14, 1e-15 and 1e-13 S in turn),
by source stepping alone and then by ngspice's whole sequence, and then with no shunt from that
state as start values, accepted at 3 mV of node change (1 mV, 10 mV and 0.3 mV are tried where
Newton misses). A deck with the extracted OTA starts from the same solve on the schematic, a
mismatch sample from the nominal point of its corner, and an array deck from the point of one
channel at rest (benches/array_start.sp) copied onto each of its cores. A small-signal deck then
runs from the point as start values, and a transient deck from it as initial conditions at the
default tolerances. The startup decks, whose transients start from 0 V (uic), get the point as
start values for their own operating point and an .ic line at 0 V for every node, because under
uic ngspice would start each node from its start value. A run that ngspice stops with "timestep
too small" is repeated with twelve other maximum steps, and last with the trapezoidal method at
six maximum steps; each retry names the time of the stop. The decks that measure neither
ringing nor a supply current (short_drop, recovery, array_settle and array_mux) take the four
tries that passed short_drop (gear at 0.1 and at 0.2 of the maximum step, then the trapezoidal
method at 0.1 and at 0.06) right after the first stop, and the other trapezoidal steps after
those (`--trap-early`). Any fallback to ngspice's transient start fails the bench. Each run's
command.log names the tolerance, the shunt and every retry.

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
| settle | logic input | requests a precharge and hold (host, or the sequencer's pulse ORed in) |

## Blocks

| block | file | content |
|---|---|---|
| OTA | ip/jerlo_ota.spice | three-stage SMC OTA with Cm as cap_cmim, Cm's output plate on its own port, node 1 held on the mirror node while hold_n is low (pre_n in the channel) |
| bias distributor | ip/jerlo_bias.spice | makes VCM and vpre, the precharge reference matched to VCM, from IREF, both from followers at 625 nA |
| bias tap | ip/jerlo_bias_tap.spice | the distributor's current for one core, 65 nA from four stacked IREF copies |
| core bias | ip/jerlo_bias_diodes.spice | the core's own vbp diode, fed by its tap, and from it vbn, vbnc, vbpc and the 10 nA vps line |
| pseudo-resistor | ip/jerlo_pseudores.spice | thick-oxide pair, gate bias referred to its midpoint through a follower and replica, midpoint reset to vpre while pre is high; its far end reached through a link that passes at most about an off current, beside 1 pF |
| precharge switch | ip/jerlo_settle.spice | thick-oxide NMOS to vpre, one cell on ninp and one on ninn, under 0.4 MOhm at the slow crossings |
| test injection | ip/jerlo_inject.spice | input shorting gates, Ctest, the Ctd dummy, non-overlapping plate switches |
| input-node MIM | ip/jerlo_mim.spice | the kit's MIM core model with its area, perimeter and mismatch law, without the wrapper's plate resistor |
| settle control | ip/jerlo_settle_ctl.spice | makes pre from settle and a pulse after every change of short, without a clock, and stretches it into hold; its timer's PMOS bias comes from a 25 nA diode of its own |
| settle follower | ip/jerlo_follower.spice | drives OUT to VCM while pre is high, thick-oxide switch to OUT, inner nodes tied while off |
| hold path | ip/jerlo_hold.spice | thick-oxide T from ninn to OUT of 1.16 to 1.59 GOhm over the corners and crossings, biased from a vps replica on vpre, enabled by hold |
| channel | ip/jerlo_channel.spice | jerlo_channel_core (Cin, Cf and every block above but the distributor), and jerlo_channel, one core on a distributor and tap of its own |
| four-channel array | ip/jerlo_array4.spice | one distributor, four taps and four cores, 52.5 pF more on VCM |
| test-mode sequencer | rtl/jerlo_seq.sv | short, inj and its own settle pulse from the tester's clock; routed by the kit's OpenROAD flow (flow/run.sh) into ip/jerlo_seq.v and ip/jerlo_seq.spice, both generated by `make seq-netlist` |
| channel model | jerlo/model.py | gain error, band edges, noise spectrum and test-mode step, with parameters from block benches at the same corner (jerlo/modelbench.py) |

Every device whose gate or channel touches ninp or ninn is thick-oxide (sg13_hv_pmos or
sg13_hv_nmos): the input pair, the pseudo-resistors, the settle switches. A 900 um2 thin-oxide
PMOS at the input leaks about 92 pA through its gate, which would swamp the femtoampere
pseudo-resistors, lift the lower band edge to tens of Hz and add about 50 uVrms of shot noise.
This departs from the specification's sg13_lv device list for these devices only. The input
shorting gates on the pads are thick-oxide too, because every thin-oxide size leaked above
100 pA into the electrodes at the fast corner.

## Settling

A pseudo-resistor moves its nodes only at femtoamperes, so the channel settles itself in two
phases. vpre is a precharge reference of the distributor's own, matched to VCM within about 2 mV,
so that the charge of a settling channel's input nodes never lands on the VCM that the other
channels of an array share. While pre is high, a matched pair of thick-oxide NMOS switches
(jerlo_settle) ties ninp and ninn to vpre, a switch in each pseudo-resistor ties its midpoint to
vpre, the OTA holds node 1 on its mirror node so its output stage idles, and the follower drives
OUT to VCM. When pre falls, all of these open, and the hold path joins ninn to OUT for 0.55 to
0.86 ms. OUT then steps by about 117 times the OTA's offset plus the switches' uncancelled
charge, and the hold path returns it to VCM with the time constant R_hold Cf, 0.13 to 0.16 ms.

The settle control (jerlo_settle_ctl) raises pre while settle is high and for a pulse of about
200 us after every edge of short, without a clock, and holds hold high while pre is high and
for the hold time after it. Each pulse is set by a MIM ramp that a copy of the vps diode
discharges from vdd, sensed by a CMOS inverter whose weak PMOS carries no current while the
ramp is high. Once the detector has switched, a weak PMOS latches it and a weak NMOS behind the
enable switch empties the ramp, so no current flows after the edge. The hold timer does not
start at vdd: while pre is high its MIM ramp is held at the gate voltage of a thick-oxide NMOS
carrying 250 nA, and after pre a stack of vps copies discharges it at about 2 nA until a second
NMOS of the same type, loaded by about 10 nA from two long copies of the control's own 25 nA
PMOS diode, lets its drain rise. The
swing is the difference of the two gate voltages, a few UT: it follows neither the supply nor
the threshold, and rises with absolute temperature and with the MIM corner as R_hold Cf does. A
new pre recharges the hold ramp, so the hold restarts.

| port | direction | function |
|---|---|---|
| settle, short | logic input | settle request, input short |
| vps | bias | the core's 10 nA line, gates only |
| vbn | bias | the core's 250 nA NMOS diode line, gates only; it feeds the control's own PMOS diode |
| pre, pre_n | logic output | high while settle is high and for a pulse after each edge of short |
| hold, hold_n | logic output | high while pre is high and for 0.55 to 0.86 ms after pre falls |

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
| vbn | bias | the core's 250 nA NMOS diode line |

Block-bench figures, from `signoff sim signoff/jerlo.toml BENCH --corner C`; the settle
control's rows come from `make settle-ctl` (doc/runs/settle_ctl.txt), whose last two runs take
the other end of the supply at slow and at fast. The follower's rows were not run again on this
landing; the follower is unchanged.

| figure | tt | slow | fast | slow, 1.32 V | fast, 1.08 V |
|---|---|---|---|---|---|
| pre pulse after a rising / falling short edge, us | 207.0 / 207.0 | 211.8 / 211.8 | 192.3 / 192.3 | 250.9 / 250.9 | 155.4 / 155.4 |
| hold after pre falls (settle, both pulses, restart), us | 691.0 to 691.0 | 660.5 to 660.6 | 726.8 to 727.3 | 644.8 to 644.9 | 732.5 to 732.6 |
| pre and hold at the operating point, uV | 0.30 and 0.06 | 0.07 and 0.004 | 2.7 and 1.7 | 0.10 and 0.006 | 3.0 and 2.4 |
| idle current of the control with its 25 nA diode, short low / high, nA | 28.5 / 28.5 | 24.7 / 24.7 | 47.6 / 47.5 | 26.2 / 26.2 | 34.4 / 34.3 |
| pre after the 10 us power-up ramp, V | 1.171 | 1.029 | 1.280 | 1.277 | 1.039 |

| figure | tt | slow | fast | fast, 1.08 V |
|---|---|---|---|---|
| follower, time to within 5 mV from 0 V / vdd, 120 pF, us | 12.2 / 9.0 | 12.6 / 8.7 | 12.9 / 11.1 | 13.6 / 9.9 |
| follower, the same with 10 pF, us | 1.28 / 1.12 | 1.38 / 1.18 | 1.28 / 1.14 | 1.37 / 1.17 |
| follower ringing peaks, 120 pF / 10 pF | 0 / 1 | 0 / 1 | 0 / 0 | 0 / 0 |
| OUT - VCM idle, sourcing 0.5 uA, sinking 0.5 uA, mV | 0.01, 2.60, -2.83 | 0.74, 3.68, -2.54 | -0.87, 1.57, -3.49 | -0.85, 1.70, -3.61 |
| follower supply current, enabled, uA | 4.19 | 3.74 | 4.60 | 4.27 |
| follower off: largest OUT leakage over 0.05 V to vdd - 0.1 V, pA | 1.49 | 0.25 | 13.2 | 9.32 |
| follower off: capacitance on OUT, fF | 4.83 | 4.76 | 4.94 | 4.94 |
| follower off: supply current, nA | 0.08 | 0.010 | 1.30 | 1.09 |

The hold path joins ninn to OUT through two thick-oxide NMOS in series, whose gates a replica
of one path finger holds at the voltage that carries a 40th of a reference unit. Its resistance
at zero bias, from `make hold-r` (hold_r bench, solved through spicerun), is 1.37 GOhm at tt,
1.27 GOhm at slow, 1.48 GOhm at fast and 1.59 GOhm at fast with 1.08 V, so R_hold Cf is 0.13 to
0.16 ms.

## Test mode and the model

The sequencer raises short when test_en is asserted, gives a settle pulse of 256 clocks after
every change of short, holds noise_win for a window of 2^15 clocks (1 s at 32.768 kHz) and then
toggles inj every 2^11 clocks. With gain_only high it skips the window. Its settle output is the
host's settle_host ORed with its own pulse without a clock, and rst_n clears short, inj and the
pulse at once, so a product with no tester and no clock is never held in settle. The Test-mode
sequencer guide (doc/sequencer.rst) gives its ports, timing, flow and netlists.

| target or bench | what it runs |
|---|---|
| seq (command bench), `make seq` | the self-checking testbench against a reference model and the reset test, in Icarus |
| flow (command bench), `make seq-flow` | OpenROAD-flow-scripts on ihp-sg13g2, then OpenSTA at the slow and fast Liberty with a 5 % derate |
| `make seq-netlist` | the flow, then ip/jerlo_seq.v and, through Yosys write_spice with the SPEF wire loads, ip/jerlo_seq.spice |
| `make seq-gates` | the testbench and the reset test on the routed netlist with the kit's Verilog cells |
| `make seq-cosim` | the routed netlist in Icarus inside ngspice, driving kit buffers in transistors, at CORNER |
| `make seq-cells` | the netlist in the kit's standard-cell transistors for 22 us at CORNER |

The tstep bench clocks the co-simulated routed netlist at 500 kHz with gain_only high, and its
outputs reach the channel's short, inj and settle through sg13g2_buf_1 in transistors. The
bench finds the first inj edge and the settle release from those outputs.

The model (Channel model guide, doc/model.rst) takes the OTA's noise density, gain and input
capacitance, the pseudo-resistor's R and the MIM law from block decks, and the drawn capacitor
sizes from the netlist, at the corner of the run. The model command bench compares its 1 to
200 Hz noise with the channel's .noise (row model_noise). `make ecg` runs a 60 s synthetic ECG
through it and `make noise-window` the production noise check over the sequencer's window at
each corner; both records are estimates, seeded draws from the model's spectrum, because
ngspice's transient is noiseless. The model's upper band edge, beta gm1/(2 pi Cm), reads 16.5
kHz at tt against the ac bench's 25.5 kHz, because the OTA already has about 35 degrees of excess
phase there, so the bench prints the edge of the closed loop around the OTA's measured gain as
well (25.7 kHz).

## Design notes

- The capacitors on ninp and ninn (Cin, Cf, Ctest, Ctd) are jerlo_mim cells, which call the
  kit's MIM core model `cmim_core` directly. The `cap_cmim` wrapper puts 55 mOhm in series with
  the top plate, which beside these femtoampere nodes leaves the DC matrix singular to double
  precision. The cell keeps the kit's area and perimeter law and corners, and draws the kit's
  mismatch (1 % over the square root of the area in um2) once per instance when the global
  parameter jerlo_mim_draw is 1. Sign-off writes the same parameters into a nominal run and a
  mismatch sample, so the draw is off by default and the cmrr deck, which only runs as samples,
  turns it on. `make mim-draw` shows the draw. The settle control's ramp capacitors use the
  same cell, for the reason given in Design failures (Settle control and follower).
- Cin/Cf is 100 with the MIM perimeter term, since Cf is drawn at 8.12 um square, and Ctest and
  Ctd use the same geometry as Cf, so Ctest/Cf is exactly 1.

- The ADC's sampling capacitor arrives on OUT holding the last channel's level, anywhere from
  0 V to VCM + 0.6 V, and moves OUT by up to 0.57 V for about 20 us. Each pseudo-resistor
  therefore reaches its far end (OUT for Rps_n) through a link of a thin-oxide PMOS and NMOS in
  series with both gates on the chain's end, which a 1 pF MIM holds. Whichever way the far end
  moves, one device of the link sees a VGS of zero, so the link passes only picoamperes (14 pA at
  tt, 1.5 pA at slow and 0.27 nA at fast for a rise of 0.57 V, 1.4, 0.09 and 65 pA for a fall to
  0 V), and the chain's end moves by at most about 5 mV during a kick. Without it the chain's OUT-side devices filled its midpoint, which then
  drained into ninn for seconds (Design failures, Channel). The chain's end is reset to vpre with
  the midpoint while pre is high.
- The OTA's input trunks are drawn last, beside vss and each other. Beside the mirror node,
  which follows VDD, one input picked up 4.2 fF that the other lacked, which cost 10 dB of supply
  rejection.

The failures met during design, with their causes and fixes, are kept in Design failures, and the
review of the plan in Design review.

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

With the layout key of jerlo_ota set in signoff/jerlo.toml, every channel bench simulates the
extracted OTA, and the results above are taken on it.

## Runs outside CI

These runs are make targets whose output is recorded under doc/runs (`make offci`, or one target
with `CORNER=tt`). The array-settle, array-mux, array-startup and array-tstep rows, and the psrr,
sampled-noise, input-range, cm-range, mux-kick and settle-ctl rows, were run on this landing, on the array
and channel as committed, with the OTA's extracted netlist with its fingers merged. The
pseudores-r row was run on the previous landing, with the link in the pseudo-resistor. The
op-report, op-points, hold-r, recovery, tstep-offset and peak rows were run two landings ago,
before the link, and were not run again. The loop-settle, distortion and mim-draw rows were run
at typical four landings ago, ahead of the two-phase settle. The ecg, noise-window, seq-gates,
seq-cosim, seq-cells and plots rows were run two landings ago. None of these was run again after
this landing's changes to the distributor, the precharge reference and the settle control's
bias, unless named above.

| target | what it shows | result |
|---|---|---|
| op-report | gm, gds, gate current and capacitances by device; beta; go2/Cp2 against gm1/Cm and beta gm1/Cm; the inner pair; VCM and the input ceiling; Vos and the release step Vos/beta; R_hold of a hold path of its own | at tt on the schematic: beta 1/116, go2/Cp2 6.8 MHz against gm1/Cm 2.1 MHz and beta gm1/Cm 18 kHz, pair damping 7.0 (120 pF) and 2.2 (10 pF), ceiling margin 288 mV, Vos 0.053 mV and release step 6.2 mV (nominal, no mismatch), R_hold 1.37 GOhm |
| op-points | the channel's Newton operating point at eleven points between the corners, judged by jerlo/points.py | Newton at every point; 7 of 11 pass the checker, the four at 70 C fail it (see the next section) |
| hold-r | the hold path's resistance at zero bias | 1.37, 1.27, 1.48 GOhm at tt, slow, fast; 1.59 GOhm at fast and 1.08 V |
| settle-ctl | the settle control's pulses, holds, levels and idle current | hold 691, 661 and 727 us at tt, slow and fast; 645 us at slow with 1.32 V and 733 us at fast with 1.08 V (table under Settling) |
| pseudores-r | one pseudo-resistor's R at zero bias, from the small-signal current through it | at tt 3.87e13 Ohm, 0.041 Hz with Cf |
| psrr | supply rejection at 50 Hz and 1 kHz, a ripple on VDD that reaches IREF and every block, against the differential gain | 74.5, 74.0 and 74.5 dB at 50 Hz, 64.0, 64.2 and 63.6 dB at 1 kHz (tt, slow, fast) |
| sampled-noise | OUT's noise from 1 Hz to 1 MHz with 120 pF, which the ADC samples, and that figure over the midband gain | 1193, 1066 and 1372 uVrms at OUT, 11.9, 10.7 and 13.7 uVrms at the input, 4.3, 4.0 and 4.6 times the 1 to 200 Hz figure |
| input-range | the differential input, each sign, at which the incremental gain has fallen 1 %, from a staircase transient | +8.86 / -2.24 mV at tt, +7.93 / -2.05 mV at slow, +9.47 / -2.54 mV at fast |
| cm-range | the rise and the fall of both pads' common mode, ramped at 20 V/s 1.5 ms after a settle, at which OUT - VCM has moved 10 mV (`--at cm_v`) | +336.9 / -333.9 mV at tt, +199.6 / -361.7 mV at slow, +361.7 / -307.1 mV at fast |
| mux-kick | the mux_kick bench with the capacitor recharged to VCM + 0.6 V, 0 V, VCM and OUT's own level (kick_mode 1, -1, 2 and 0) | drift a kick -0.03 / -0.06 / +0.03 / -0.005 uV at tt, +0.07 / +0.05 / +0.0001 / -0.05 uV at slow, -0.60 / -0.38 / -0.06 / -0.02 uV at fast |
| array-settle | array_settle at tt, slow and fast, a +300 and a -300 mV step on inp0 | largest change of OUT1..3 - VCM 0.70 / 0.63 mV at tt, 0.70 / 0.63 mV at slow, 0.69 / 1.72 mV at fast |
| array-mux | array_mux at tt, slow and fast, eight rounds of 125 us slots | largest deviation at the sampling instants 0.134, 0.081 and 0.104 mV |
| array-startup | array_startup at tt, slow and fast | 793, 719 and 827 us |
| array-tstep | array_tstep at tt, slow and fast | worst step error -0.075, -0.076 and -0.127 % |
| recovery | a 300 mV electrode step of either sign with a host settle pulse, to 1 s, one run a sign (`--at step_v`) | OUT from VCM 4 ms after release, +300 / -300 mV: -1.19 / +0.86 mV at tt, +0.75 / +0.85 mV at slow, -0.21 / +1.01 mV at fast; at 1 s +8.3 / -1.3, +7.9 / +14.5 and +13.3 / +5.6 mV, where OUT drifts to its resting point (6.4 mV above VCM at fast, from the input nodes' leakage); every run needed 1 to 3 retries after NaN stops |
| tstep-offset | tstep with INP and INN 20 mV apart before short | at slow: -0.09 %, OUT 0.79 mV from VCM before the first inj edge |
| loop-settle | the loop bench with settle asserted | 90.3 deg, 32 dB of loop gain at 10 Hz |
| distortion | 10 Hz at 0.3 Vpp of output | 39.99 dB, THD 0.092 % |
| peak | a 4 mV positive peak, 40 ms wide | 399.2 mV at OUT, 39.98 dB, baseline shift -4.1 mV at slow; 397.7 mV, 39.95 dB, -5.5 mV at fast |
| ecg | the model bench at CORNER, then a 60 s synthetic ECG through the model | doc/runs/ecg_model.txt at tt, an estimate; doc/plots/ecg.png |
| noise-window | the model bench and the production noise check at tt, slow and fast | median of 32 one-second windows 2.76, 2.63 and 3.02 uVrms against .noise 2.75, 2.63 and 2.98 uVrms (doc/runs/noise_window.txt), an estimate |
| seq-gates, seq-cosim, seq-cells | the sequencer's routed netlist in Icarus, co-simulated, and in transistors | no failure and no unknown output on the gates; 512 us pulse and 4.096 ms to the first inj edge at every corner; 22 us in transistors at tt and fast, stopped at slow (Test-mode sequencer guide) |
| plots | the datasheet plots from sign-off run folders (Datasheet plots guide, doc/plots.rst) | doc/plots/*.png |
| mim-draw | two 5009.2 fF jerlo_mim plates with the draw on and one 100.2 fF unit with it off, nominal and over two mismatch seeds | 5008.2 and 5010.0 fF (nominal and seed 1), 5008.6 and 5007.9 fF (seed 2); 100.2 fF in every run |

## Operating points between the corners

The channel must reach its operating point by Newton anywhere inside the specification's ranges,
not only at the three corners. `make op-points` runs the op bench at eleven points, two
simulations at a time, and `python3 -m jerlo.points` reads each run folder and prints one row a
point into doc/runs/op_points.txt. `make op-points-report` judges the same folders again
without simulating.

| process | temperature and supply |
|---|---|
| tt | 0 C and 70 C, each at 1.08 V and 1.32 V; 35 C at 1.2 V and 1.32 V |
| slow | 35 C and 70 C at 1.2 V |
| fast | 0 C and 35 C at 1.2 V; 70 C at 1.08 V |

The node voltages come from op.ic, the Newton solution that the bench's transient starts from.
The op bench also prints the drain currents of the vbp diode and of each pseudo-resistor's
reference device (XNref) into currents.txt, because the extracted OTA has no XMtail to probe.
The tail is eight vbp copies, so its current follows the vbp diode while its VSD stays above
the limit below. A point fails on any "Transient op" in its logs, on a missing or unreadable
file, on an unparsed line, or on any of these limits:

| figure | limit | reason |
|---|---|---|
| ninp - VCM, ninn - OUT | within 10 mV | the pseudo-resistors carry femtoamperes at rest |
| OUT - VCM | within 20 mV | the settle_recovery row holds OUT to 20 mV of VCM |
| ninn - ninp | within 1.2 mV | the OTA's offset at the worst mismatch seed |
| tail VSD | at least 0.10 V | the tail's share of the slow corner's headroom |
| vbp diode | 250 nA within 25 % | as the distributor's bias_current row |
| XNref | 10 nA within 25 % | as the distributor's bias_current row |

Newton accepts each point at 3 mV of node change (1 mV where it misses), so the input
differences are known to about that much.

The last run reached Newton at 3 mV at all eleven points, each deck started from its schematic's
point, and 7 of the 11 pass the checker. Each pseudo-resistor's reference reads 10.2 to 11.1 nA
(it read 13.4 to 15.4 nA before its copy was lengthened against DIBL). The four points at 70 C
fail: ninp sits 10.1 to 13.9 mV below VCM and ninn 16.6 to 21.3 mV below OUT, with OUT 6.6 to
8.3 mV above VCM. That is the true equilibrium with the junction leakage of the precharge
switches and midpoint resets; it is listed in signoff/pending (op_points), and Design failures
has the attempts.

## Block benches at the crossings

Before the corners count as closed, each block's shortest bench is run once at the crossings of
the specification's ranges. `make crossings` runs benches/crossings.toml, a configuration of
its own outside signoff/ so that CI does not run it. The generated record, doc/runs/crossings.txt,
contains signoff's verdict, every figure of every run and each row across its crossings with its
worst case, listed by `python3 -m jerlo.crossings`. The target fails when a row is missed, when a
run printed no figure (a transient stopped with "timestep too small", for example) or when any
operating point came from ngspice's transient start.

| crossing | process | supply | temperature | passives | why |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | typical | least headroom and switch drive |
| fast_hot_low | ff | 1.08 V | 70 C | typical | most leakage with the least gate drive |
| slow_cold_high | ss | 1.32 V | 0 C | typical | the longest hold of the timer that started from VDD |
| ss_passives_bcs | ss | 1.08 V | 0 C | bcs | slow transistors against the smallest MIM |
| ff_passives_wcs | ff | 1.32 V | 70 C | wcs | most leakage, the lowest pseudo-resistance and the largest MIM |

The design has no kit resistor, and its MIM capacitors only set the settle control's timing, so
the passive crossings take the supply and temperature that are hardest for their transistors.
Every bench except settle_ctl therefore reads the same at ss_passives_bcs as at slow_cold.

| bench | deck | block | figures |
|---|---|---|---|
| bias | benches/block_bias.sp | jerlo_bias | vbn, vbp, vps and VCM from an operating point, supply current with IREF from a transient |
| ota | benches/block_ota.sp | jerlo_ota | node 1, node 2, offset and ceiling margin with OUT fed back to the inverting input |
| pseudores_r | benches/pseudores_r.sp | jerlo_pseudores | R at zero bias |
| settle | benches/block_settle.sp | jerlo_settle | the precharge switch's on-resistance with pre high, node at 0.28 V |
| inject | benches/block_inject.sp | jerlo_inject | the shorting switch's on-resistance near VCM, its off current into a pad at 0 V and at VDD |
| settle_ctl | benches/settle_ctl.sp | jerlo_settle_ctl, jerlo_mim | pulse widths, hold after each fall of pre, levels at the operating point, idle current |
| follower | benches/follower.sp | jerlo_follower | approach to VCM from both rails, OUT less VCM against the OTA's 0.5 uA |
| follower_off | benches/follower_off.sp | jerlo_follower | OUT leakage and capacitance while disabled |
| hold_r | benches/hold_r.sp | jerlo_hold | R at zero bias with hold high |

The rows are the project's own, and each gives its reason in its `about`. The last run gave
these figures.

| row | limit | slow_cold | fast_hot_low | slow_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|
| bias_current | 0.94 to 1.56 uA | 1.267 | 1.334 | 1.307 | 1.267 | 1.366 |
| ceiling_margin | at least 75 mV | 102.7 | 255.5 | 335.3 | 102.7 | 488.1 |
| ota_offset | within 1.2 mV | 0.020 | 0.153 | 0.020 | 0.020 | 0.151 |
| pseudores_low, pseudores_high | 1.2e13 to 1e15 Ohm | 3.95e13 | 2.08e13 | 3.81e13 | 3.95e13 | 2.05e13 |
| precharge_ron | at most 0.4 MOhm, slow crossings | 0.396 | | | 0.396 | |
| short_ron | at most 1000 kOhm, slow crossings | 56.4 | | | 56.4 | |
| short_leakage | at most 100 pA, fast crossings | | 7.8 | | | 8.4 |
| hold_time_short, hold_time_long | 600 to 900 us | 604.4 | 799.2 | 582.5 (missed) | 545.2 (missed) | 862.6 |
| follower_error | at most 5 mV | 3.68 | 3.61 | 3.48 | 3.68 | 3.49 |
| follower_leakage | at most 100 pA, fast crossings | | 9.3 | | | 13.2 |
| hold_resistance_low, hold_resistance_high | 1 to 2 GOhm | 1.271 | 1.594 | 1.156 | 1.271 | 1.481 |
| hold over R_hold Cf (jerlo/crossings.py) | at least 3 | 4.75 | 5.00 | 5.03 | 4.28 | 5.81 |

Every operating point of these runs was reached by Newton, and the settle control's transient ran
to its end at every crossing. The hold timer's swing rises with absolute temperature and the MIM
corner adds 10 % either way, so the hold spans 545 to 863 us, a ratio of 1.58 against the
window's 1.5. The upper end was kept under 900 us for the start-up row, so hold_time_short misses
at the two cold crossings; there the hold is still 4.3 and 5.0 times R_hold Cf, which falls with
the same temperature and MIM corner. The miss is listed in signoff/pending
(crossings:spec:hold_time_short).
