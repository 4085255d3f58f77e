# Jerlo biopotential readout channel

Jerlo is a single-ended readout channel for ECG and EEG sensor chips on the IHP SG13G2 PDK. It
amplifies the difference of two AC-coupled electrode inputs by 40 dB from below 0.1 Hz to above
19 kHz, and its three-stage OTA with single-Miller-capacitor compensation drives the 120 pF
sampling capacitor of a multiplexed ADC directly. The channel draws 7.1 uA from a 1.2 V supply,
its reference current included, and its input-referred noise is 2.6 to 3.0 uVrms from 1 to
200 Hz. A test-injection network and a test-mode sequencer let a tester check gain and noise
with the electrodes disconnected. Four channels on one bias distributor form the array
jerlo_array4, which draws 21.4 uA (Four-channel array).

You supply the channel with 1.08 to 1.32 V, a 250 nA reference current and a test level, and
you read OUT against the VCM port. Every figure in this datasheet names its bench, its view
(schematic, the extracted OTA, or the Python model) and its run.

## Signal path

INP and INN each reach an input node through Cin (2 x 5 pF). Cf (100 fF) and a MOS
pseudo-resistor close the loop from OUT to the inverting node, and the same pair ties the
non-inverting node to VCM, so the midband gain is Cin/Cf = 100. The pseudo-resistors (about
4e13 Ohm) set the lower band edge with Cf, and the OTA's bandwidth sets the upper edge. OUT rests
at VCM, about 0.27 V at typical, and can swing about 0.2 V below it.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog input | electrode pads, AC-coupled through Cin |
| out | analog output | channel output, rests at VCM, drives up to 120 pF |
| vcm | analog output | input bias voltage, 0.25 to 0.31 V over the corners; the reference for the tester's step |
| iref | current input | 250 nA drawn from vdd |
| vtest | analog input | the tester's step level, about VCM + 100 mV |
| short | logic input | ties inp and inn to VCM |
| inj | logic input | moves Ctest's far plate from VCM to vtest |
| settle | logic input | requests a precharge and hold |

The test-mode sequencer is a separate block on sg13g2_stdcell that drives short, inj and settle.

| port | direction | function |
|---|---|---|
| clk | input | tester clock, 32.768 kHz to 500 kHz |
| rst_n | input | asynchronous reset, active low |
| test_en | input | test mode request |
| gain_only | input | skip the noise window |
| settle_host | input | the host's settle request |
| short, inj | output | to the channel's short and inj |
| settle | output | settle_host ORed with the sequencer's own pulse, to the channel's settle |
| noise_win | output | high while the tester should record noise |

## Operating modes

### Normal operation

With short, inj and settle low the channel amplifies INP - INN by 100 in the passband. The input
nodes move only through the pseudo-resistors, at femtoamperes, so after power-up, an overload or
a change of short they must be settled before the output is valid.

### Settle

While settle is high, a matched pair of switches precharges both input nodes to vpre, a
precharge reference matched to VCM within about 2 mV, the pseudo-resistors' midpoints are tied to
vpre, the OTA's output stage idles and a follower of its own holds OUT at VCM. The precharge
charge lands on vpre, so a settling channel leaves the VCM of the others alone. When settle falls, a weak hold path of 1.2 to 1.6 GOhm joins the inverting
node to OUT for 0.55 to 0.86 ms and brings OUT back to VCM after the OTA's offset step. The
channel also settles itself for about 0.2 ms after every edge of short, without a clock.

Hold settle for at least 100 us after the supply and the iref pin have settled. A capacitance on
iref delays the bias by the time IREF needs to charge it. A settle that ends before the bias is
up fails: the hold does not run, and OUT stays well below VCM until the next settle. The startup
bench drives iref from a 250 nA source with no capacitance on the pin beyond its 10 fF wire load,
ramps the supply over 10 us and releases settle 100 us after the ramp starts. OUT is then within
10 mV and the supply current within 2 % of their final values 724 to 824 us after the ramp starts
(start-up row under Electrical characteristics). Settle stays under your control in a product
with no tester: the sequencer's settle output follows settle_host in reset and with its clock
stopped.

### Test mode

Assert test_en with the clock running. The sequencer raises short, which ties both inputs to VCM,
and gives a settle pulse of 256 clocks. It then holds noise_win high for 2^15 clocks (1 s at
32.768 kHz), during which you record OUT for the noise check. After the window inj toggles every
2^11 clocks (62.5 ms at 32.768 kHz), and each edge steps OUT by -(VTEST - VCM) Ctest/Cf, with
Ctest = Cf, so you compute the expected step from the vtest and vcm ports alone. With gain_only
high the window is skipped, and at a 500 kHz clock the first inj edge comes 4.096 ms after the
settle pulse ends. Release test_en to leave test mode; short falls and another settle pulse
follows.

| interval | clocks | at 32.768 kHz | at 500 kHz |
|---|---|---|---|
| test_en to short | 2 to 3 | 61 to 92 us | 4 to 6 us |
| settle pulse | 256 | 7.8 ms | 512 us |
| noise window | 32768 | 1 s | 65.5 ms |
| end of pulse or window to the first inj edge, and inj half period | 2048 | 62.5 ms | 4.096 ms |

## Electrical characteristics

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C),
with 120 pF on OUT unless stated. Min and max are taken over the three corners and typ is the
typical corner. Mismatch figures come from 30 fixed seeds at typical, with the kit's MOS
mismatch and the MIM mismatch of the eight input-node capacitors. Every channel figure was
simulated with the OTA drawn and extracted (capacitance only) and every other block as its
schematic with estimated wire loads. The OTA's netlist is Magic's with its parallel fingers
merged into multi-finger devices. The figures come from `signoff run signoff/jerlo.toml` in
the clean-clone CI run of this landing (`bash .ci/run` on c4e19a3, 870 s and 79 CPU minutes on
8 cores).

| parameter | bench | min | typ | max | mismatch, 30 seeds | limit | unit |
|---|---|---|---|---|---|---|---|
| midband gain at 10 Hz | ac | 40.001 | 40.001 | 40.005 | | 39.5 to 40.5 | dB |
| gain of a 10 Hz, 2 mVpp signal under 100 mVpp of 50 Hz common mode, transient | tran | 39.998 | 39.998 | 40.002 | | 39.5 to 40.5 | dB |
| input-referred noise, 1 to 200 Hz | noise | 2.64 | 2.75 | 3.00 | | at most 6 (stretch 3) | uVrms |
| loop-gain phase margin, 120 pF, opened at the OTA's output drains, so the loops through Cm and Cf are both open | loop | 67.0 | 69.0 | 71.6 | | at least 55 (stretch 60) | deg |
| loop-gain phase margin, 10 pF, opened at the OTA's output drains, so the loops through Cm and Cf are both open | loop | 82.4 | 83.1 | 83.5 | | at least 55 (stretch 60) | deg |
| ringing peaks after a step and an ADC kick, 120 pF / 10 pF | pulse | 2 / 1 | 2 / 1 | 2 / 1 | | at most 4 | |
| supply current, IREF included | op | | 7.11 | | | at most 8 (typical only) | uA |
| lower -3 dB edge | ac | 0.021 | 0.039 | 0.079 | | at most 1 | Hz |
| upper -3 dB edge, 120 pF | ac | 24.1 | 25.4 | 25.4 | | at least 250 | kHz |
| upper -3 dB edge, 10 pF | ac | 19.0 | 19.8 | 19.8 | | at least 250 | kHz |
| CMRR at 50 Hz, untrimmed | cmrr | | | | 70.3 to 74.6 | at least 46 | dB |
| supply rejection at 50 Hz | psrr | 74.0 | 74.5 | 74.5 | | at least 60 | dB |
| test-mode step error 2 ms after the inj edge, driven by the sequencer | tstep | -0.13 | -0.07 | -0.07 | | within 5 | % |
| start-up from 0 V, OUT within 10 mV and the supply current within 2 % | startup | 724 | 790 | 824 | | at most 1000 | us |
| OUT against VCM 4 ms after settle on entering test mode | tstep | 0.82 | 0.89 | 1.04 | 0.03 to 18.97 | at most 20 | mV |
| OUT against VCM 4.5 ms after short falls with no settle pulse | short_drop | 0.82 | 0.89 | 1.11 | | at most 20 | mV |
| OUT's drift a kick of the ADC's 120 pF from VCM + 0.6 V and from 0 V | mux_kick | -0.60 | -0.03 / -0.06 | +0.07 | | within 2 | uV |

The mismatch samples draw one length deviation for each multi-finger device of the merged OTA
netlist rather than one a finger, so they are pessimistic: the settle row's worst sample read
8.87 mV with Magic's fingers on the previous landing.

The OTA alone, from `signoff run signoff/ota.toml` on its extracted layout, has an
open-loop gain at 10 Hz of 103.9 to 105.0 dB over the corners (at least 80 dB), no DRC error in
the kit's deck and an LVS match.

### Under the multiplexed ADC

These figures come from make targets that run one bench at tt, slow and fast and record its
output under doc/runs, with the OTA drawn and extracted and every other block as its
schematic. Each was run on this landing.

| parameter | bench, target | tt | slow | fast | unit |
|---|---|---|---|---|---|
| supply rejection at 50 Hz, ripple on VDD and IREF against the differential gain | psrr, `make psrr` | 74.5 | 74.0 | 74.5 | dB |
| supply rejection at 1 kHz | psrr, `make psrr` | 64.0 | 64.2 | 63.6 | dB |
| OUT's noise from 1 Hz to 1 MHz, 120 pF, what the ADC samples | sampled_noise, `make sampled-noise` | 1193 | 1066 | 1372 | uVrms |
| the same over the midband gain | sampled_noise | 11.9 | 10.7 | 13.7 | uVrms |
| input-referred noise from 1 to 200 Hz, for comparison | sampled_noise | 2.75 | 2.64 | 3.00 | uVrms |
| positive input range, incremental gain 1 % down | input_range, `make input-range` | +8.86 | +7.93 | +9.47 | mV |
| negative input range, incremental gain 1 % down | input_range | -2.24 | -2.05 | -2.54 | mV |
| OUT at those two points | input_range | 1.161 / 0.052 | 1.046 / 0.049 | 1.259 / 0.061 | V |
| rise of the electrodes' common mode after a settle that moves OUT - VCM by 10 mV | cm_range, `make cm-range` | +336.9 | +199.6 | +361.7 | mV |
| fall of the electrodes' common mode after a settle that moves OUT - VCM by 10 mV | cm_range | -333.9 | -361.7 | -307.1 | mV |
| OUT's drift a kick, capacitor from VCM + 0.6 V / 0 V | mux_kick, `make mux-kick` | -0.03 / -0.06 | +0.07 / +0.05 | -0.60 / -0.38 | uV |
| the same, capacitor reset to VCM / at OUT's own level | mux_kick | +0.03 / -0.005 | +0.0001 / -0.05 | -0.06 / -0.02 | uV |

The ADC samples every frequency up to the channel's upper band edge near 25 kHz, so the noise it
sees is about 4 times the 1 to 200 Hz figure (4.0 to 4.6 over the corners). The input-referred
density is flat at about 60 to 70 nV/sqrt(Hz) from 1 kHz to that edge, and most of OUT's noise
lies above 2 kHz. Average or filter the samples digitally to the signal band, or expect about
11 to 14 uVrms at the input per sample.

OUT rests at VCM, so the input range is short on the negative side. The ranges come from a
staircase of 0.15 mV (rising) and 0.05 mV (falling) steps, 100 us each, read at the end of each
step, and OUT is then 34 to 62 mV from either rail.

The common-mode range comes from both pads ramped together at 20 V/s, 1.5 ms after a 100 us
settle, with OUT - VCM read against its level just before the ramp. OUT - VCM first follows the
common mode by about 25 mV/V. At slow the shift then grows steeply above a rise of about 150 mV,
and at fast VCM itself starts to fall once the pads are below about -0.25 V.

The supply rejection at 50 Hz is set by VCM's own ripple, which reaches OUT with a gain of one
through Cf_p and the pseudo-resistor on the non-inverting side. At 1 kHz node 1, which follows
VDD, reaches OUT through Cm.

### Model and logic

| parameter | bench | tt | slow | fast | limit | view |
|---|---|---|---|---|---|---|
| model's 1 to 200 Hz noise against .noise | model | 1.14 | 0.89 | 1.68 | within 15 % | model against schematic with the extracted OTA |
| model's midband gain | model | 39.996 | 40.005 | 39.984 | | model |
| model's lower band edge, 1/(2 pi R Cf) | model | 0.040 | 0.029 | 0.083 | | model, Hz |
| model's upper band edge, beta gm1/(2 pi Cm) | model | 16.5 | 16.0 | 16.0 | | model, kHz |
| sequencer, failed checks of its testbench | seq | 0 | | | 0 | RTL in Icarus |
| sequencer, unknown outputs after reset | seq | 0 | | | 0 | RTL in Icarus |
| sequencer, worst setup / hold slack, 5 % derate | flow | 10.91 / 0.075 | | | at least 0 | routed, slow and fast Liberty |
| sequencer, routing violations | flow | 0 | | | 0 | routed |

The model's upper band edge follows the single-pole formula and reads about 35 % below the
channel's, because the OTA carries about 35 degrees of excess phase at that frequency. The
model bench also prints the edge of the closed loop around the OTA's measured gain (25.7 kHz at
tt). The model's other figures come from `signoff sim signoff/jerlo.toml model` at each corner on
this landing, and its noise agreement and the sequencer's figures from the CI run above.

## Four-channel array

jerlo_array4 places four channels on one bias distributor for a chip that reads four leads
through one multiplexed ADC. Each channel works as the single channel does, and its OUT rests at
the shared VCM.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | current input | 250 nA drawn from vdd, for all four channels |
| vcm | analog output | the shared input bias, and the reference against which the ADC reads every OUT |
| vtest | analog input | the tester's step level, for all four channels |
| inp0..3, inn0..3 | analog input | the electrode pads of channels 0 to 3 |
| out0..3 | analog output | the channel outputs, each resting at VCM |
| short, inj | logic input | shared, so a tester checks the four channels at once |
| settle0..3 | logic input | one a channel: settle the channel that was overloaded or lost a lead while the others record |

The channels share IREF, VCM, vpre (the precharge reference), vtest, short and inj. The
distributor hands each channel one current, from which the channel makes its own bias lines, so
an overloaded or settling channel moves no bias line of another. To run test mode on the array,
OR the sequencer's settle output into each settle input with one sg13g2_or2_1 a channel, beside
the host's request for that channel; the sequencer's own settle_host input is then tied low.

| parameter | bench | min | typ | max | mismatch, 30 seeds | limit | unit |
|---|---|---|---|---|---|---|---|
| each channel's gain at 10 Hz, the farthest from 40 dB | array_ac | 40.001 | 40.001 | 40.005 | | 39.5 to 40.5 | dB |
| crosstalk, quiet OUTs against the driven OUT at 10 and 50 Hz | array_ac | -154.9 | -154.5 | -153.9 | | at most -90 | dB |
| channel 0's input-referred noise, 1 to 200 Hz | array_noise | 2.64 | 2.75 | 3.00 | | at most 3 | uVrms |
| spread of the four 10 Hz gains | array_ac | | | | 0.001 to 0.020 | at most 0.1 | dB |
| supply current, IREF included | array_op | | 21.4 | | | at most 22 (typical only) | uA |
| change of the other OUTs - VCM while one channel settles after a 300 mV step | array_settle | 0.63 | 0.70 | 1.72 | | at most 1 (not met at fast) | mV |
| idle OUTs at their sampling instants under a shared, never reset 120 pF, one channel railed | array_mux | 0.081 | 0.134 | 0.134 | | within 1 | mV |
| start-up from 0 V with the 100 us settle, every OUT and core bias settled | array_startup | 719 | 793 | 827 | | at most 1000 | us |
| each channel's test-mode step error, driven by the sequencer through OR gates | array_tstep | -0.127 | -0.075 | -0.075 | | within 5 | % |

The small-signal figures and the current come from the CI run named under Electrical
characteristics. The transient figures come from `make array-settle`, `make array-mux`, `make
array-startup` and `make array-tstep` at tt, slow and fast on this landing (doc/runs), in the same
view; CI runs each at its worst corner (tt for the test step) and read the same figures.

### Reading the four OUTs with one ADC

The ADC may visit the four OUTs in turn with one sampling capacitor that it never resets, in
slots of 125 us (2000 samples a second a channel). With channel 0 overloaded to its upper rail,
the capacitor arrives on channel 1 about 0.9 V above it, and each idle channel still read within
0.134 mV of its level before the first kick at the end of its slots, over eight rounds
(array_mux, `make array-mux`). Keep each slot's capacitor on its OUT for at least 90 us before
you sample, as for the single channel.

When one channel settles after a 300 mV electrode step, the other channels' OUT - VCM moves by
0.70 mV at tt and slow. At fast a pad 300 mV below vss turns on that channel's input shorting
NMOS, which draws about 48 nA from VCM, and the other channels read up to 1.72 mV against VCM,
above 1 mV for about 12 us after the step; that figure is over the array_settle_isolation row's
1 mV and is open in signoff/pending. A sample taken in those microseconds after an electrode
step of that size at high temperature carries up to 1.7 mV (17 uV at the input) of error.

## Typical curves

The plots are drawn by `make plots` from sign-off run folders (Datasheet plots guide). The
gain, noise, loop and CMRR plots come from `signoff sim` runs at tt, slow and fast on the
previous landing, the test-step plot from the sequencer-driven tstep bench, and the start-up plot
from the startup bench started from 0 V. They were not drawn again after the link was added to
the pseudo-resistors and the OTA's input trunks were moved; the rows they show moved by at most
0.005 dB of gain, 0.01 uVrms of noise, 0.01 Hz of lower edge and 2.4 dB of CMRR in the CI run
above. The OTA layout picture was rendered again by `make layout-png` and jerlo.plots' layout
plot.

![Gain against frequency at each corner and load](plots/gain.png)

![Input-referred noise density](plots/noise.png)

![Loop gain and phase margin](plots/loop.png)

![Test-mode step at each corner](plots/tstep.png)

![Start-up from 0 V](plots/startup.png)

![CMRR over 30 mismatch seeds](plots/cmrr.png)

![A 60 s synthetic ECG through the model, an estimate with noise drawn from the model's spectrum](plots/ecg.png)

![The OTA layout with Cm](plots/ota_layout.png)

## Production noise check

ngspice's transient is noiseless, so the noise that a tester reads in the 1 s window is an
estimate from the model, with noise drawn from the model's spectrum at the same corner, whose
integral agrees with .noise within 2 %.
Over 32 windows the median reads 2.76, 2.63 and 3.02 uVrms at tt, slow and fast, against .noise
2.75, 2.63 and 2.98 uVrms, and single windows spread from 2.2 to 4.2 uVrms (`make
noise-window`, doc/runs/noise_window.txt). Set a production limit with that spread in mind.

## Integration notes

- Drive iref with 250 nA from vdd. VCM follows the reference and the corner from 0.25 to 0.31 V,
  so take the test step's reference from the vcm port.
- The inputs are AC-coupled, so a move of the electrodes' common mode after a settle reaches the
  OTA's inputs almost whole. Keep it, peaks of any 50 Hz common mode included, within +199 /
  -307 mV of its level at the last settle (cm_range bench, `make cm-range`, the worst of tt, slow
  and fast). Beyond that OUT leaves VCM until the next settle.
- OUT can swing about 0.23 V below VCM, so an input more negative than about -2 mV (-2.05 mV at
  slow) compresses and then clips until the pseudo-resistors recover; settle after an overload.
- The ADC may switch its sampling capacitor onto OUT holding any level from 0 V to VCM + 0.6 V.
  Each such kick leaves OUT within the mux_kick_drift row's 2 uV of where it was, so you need no
  reset of the capacitor between channels. OUT takes time to pull the capacitor back, though.
  From VCM + 0.6 V it is within 10 mV after 63 to 66 us over the corners, and still 0.79 to
  0.99 mV away after 89 us. From 0 V it is within 1 mV after 55 to 63 us (mux_kick bench, `make
  mux-kick` on this landing, the worst of ten kicks). Keep the capacitor on OUT for at least
  90 us before you sample, and expect up to about 1 mV (10 uV at the input) of settling error
  after a neighbour's R wave at that time.
- While short is high with the electrodes still attached, the shorting gates carry the
  electrodes' current into VCM, which moved VCM from 0.307 V to 0.122 V at fast with the
  electrodes 20 mV apart through 10 kOhm. Disconnect the electrodes, or expect VCM to move during
  test mode.
- At 70 C the junction leakage of the precharge switches holds the input nodes up to 21 mV from
  their pseudo-resistors' far ends, and OUT rests up to 8.3 mV above VCM.
- The sequencer's outputs are standard-cell outputs on the channel's supply; the tstep bench
  drives the channel through sg13g2_buf_1.

## Verification status

Every binding row of the specification is met at every corner, and every mismatch row over its
30 seeds. So are the rows of the project's own for the ADC's kick (mux_kick_drift), the supply
rejection (psrr_50hz) and the four-channel array, except the array's settle isolation at fast. These items are open and are listed in signoff/pending:

| item | status |
|---|---|
| channel operating point at 70 C (op_points) | Newton at every point between the corners; at 70 C the input nodes sit up to 21.3 mV from their far ends against the checker's 10 mV, from junction leakage |
| hold time at the cold crossings (hold_time_short) | 545 us at slow with bcs MIM and 583 us at slow with 1.32 V against 600 us, still 4.3 and 5.0 times R_hold Cf |
| the test-mode bench with the sequencer in transistors (seq_transistors) | the tstep bench runs the routed netlist co-simulated on the kit's Verilog cells; the netlist in transistors costs about 15 h a corner and stops at clock edges |
| the four-channel array's settle isolation at fast (array_settle_isolation) | 1.72 mV against 1 mV: a pad 300 mV below vss turns on its shorting NMOS, which draws 48 nA from VCM at 70 C; met at tt and slow (0.70 mV) |
| the drawn input capacitor array (jerlo_caps) | not drawn yet |
