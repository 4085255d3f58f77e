Channel model
=============

The model in jerlo/model.py predicts the channel's gain, band edges, input-referred noise and
test-mode step from a small parameter set, and runs records that are too long for a transistor
transient. Every parameter comes from block decks simulated at the same corner, and the model
bench compares the model's noise with the channel's .noise.

Equations
---------

The input node carries Cin, Cf, Ctest and a parasitic Cp, so the feedback factor is
beta = Cf/(Cin + Cf + Ctest + Cp).

========================  ==================================================================
figure                    model
========================  ==================================================================
gain                      (Cin/Cf)/(1 + 1/(A0 beta))
lower edge                1/(2 pi R Cf)
upper edge                beta gm1/(2 pi Cm)
input noise density       OTA density times (Cin + Cf + Ctest + Cp)/Cin, plus two 4kT/R
                          currents, each carried to the input as 1/(2 pi f Cin)
noise                     the density integrated from 1 to 200 Hz
test-mode step            -(VTEST - VCM) Ctest/Cf
droop at 2 ms             1 - exp(-2 ms x 2 pi f_low)
========================  ==================================================================

The bench also prints f_high_loop_hz, the -3 dB edge of Cin/Cf closed through beta around the
OTA's measured A(f). The OTA's phase is near -125 degrees at beta gm1/(2 pi Cm), so the channel's
edge lies about 55 % above that simple figure. f_high_loop_hz reads 25.7 kHz at tt, against
the ac bench's 25.0 kHz with 120 pF (doc/runs/ac_tt.txt).

Parameters
----------

The model bench writes the parameter set to model.json in its run folder. Every name ends in
its unit, and a missing, non-numeric, non-finite or negative value is refused.

=======================  ============  ===========================================================
parameter                unit          source
=======================  ============  ===========================================================
cin_f, cf_f, ctest_f     F             drawn geometry on ninn in the netlists, valued by the MIM
                                       law that benches/model_mim.sp measures at the corner
cp_f                     F             OTA differential input capacitance (benches/model_ota.sp)
                                       plus the wire loads on ninn
a0_v_per_v               V/V           open-loop gain of the OTA at 1 mHz
gm1_s                    S             2 pi times the OTA's gain-bandwidth times Cm
cm_f                     F             Cm's geometry in jerlo_ota, valued by the MIM law
r_pseudo_ohm             Ohm           benches/model_pseudores.sp, biased from jerlo_bias
temp_k                   K             the corner's temperature
vcm_v                    V             VCM of jerlo_bias in benches/model_ota.sp
ota_noise_hz,            Hz,           .noise of the OTA from 10 mHz to 20 kHz, both inputs on
ota_noise_v_per_rthz     V/sqrt(Hz)    10 nF so that the tail's noise cancels as in the channel
=======================  ============  ===========================================================

The OTA's input capacitance and gain-bandwidth are read where its gain's phase lies between -85
and -95 degrees. Lower down, the Miller current of the stage-1 drains grows with the gain and is
no load on the channel's input node. Junction capacitance of the other devices on ninn (a few fF)
is left out.

Running it
----------

The model bench runs the three block decks and benches/noise.sp through jerlo/spicerun.py in
subfolders of its run folder, and fails when any run or reading fails::

   signoff sim signoff/jerlo.toml model --corner tt --out build/sim_model_tt

The model_noise row holds noise_err_pct, the magnitude of the model's noise against .noise, to
at most 15 %. One corner takes 35 to 50 s on one core.

Long records run from a model.json:

==================  ======================================================================
command             does
==================  ======================================================================
make ecg            model bench at CORNER (default tt), then 60 s of synthetic ECG through
                    the model, saved to build/model/ecg.npz and recorded in
                    doc/runs/ecg_model.txt
make noise-window   model bench at tt, slow and fast, then the production noise check,
                    recorded in doc/runs/noise_window.txt
==================  ======================================================================

The ECG file holds t (s), vin (V, differential input), vout (V, OUT less VCM), f (Hz) and
psd_out (V^2/Hz). The synthetic ECG is a sum of Gaussian P, Q, R, S and T waves with R near 1 mV
at 72 beats a minute, and the electrode offset is 20 mV settling by 2 mV with a 15 s time
constant, with 0.1 mV of breathing at 0.25 Hz and a 0.2 mV random walk. Every random part
follows --seed.

The production noise check draws 32 windows of 2^15 clocks at 32.768 kHz (1 s), removes each
window's straight line, takes the rms of the FFT bins from 1 to 200 Hz and divides it by the
model's gain. Because ngspice's transient is noiseless, every noise record is a seeded draw from
the model's spectrum, and its figures are estimates.

Results
-------

From `make noise-window` (doc/runs/noise_window.txt), with the extracted OTA and every other
block schematic:

======  ===========  ===========  ==============  ===========  ===========  ===========
corner  .noise       model        window median   error        f_high       f_high_loop
        (uVrms)      (uVrms)      (est., uVrms)   (%)          (kHz)        (kHz)
======  ===========  ===========  ==============  ===========  ===========  ===========
tt      2.75         2.78         2.76            1.1          16.5         25.7
slow    2.63         2.66         2.63            0.9          16.1         24.9
fast    2.98         3.04         3.02            1.8          16.1         25.0
======  ===========  ===========  ==============  ===========  ===========  ===========

The window readings spread from 2.27 to 3.80 uVrms over the 32 windows at tt, so a tester's
limit on one window must allow for that spread.
