Datasheet plots
===============

The datasheet plots are drawn by jerlo/plots.py from the data files that the channel's benches
leave in their sign-off run folders, from the model's ECG record and from the OTA layout picture.
Each plot is a PNG of 600 x 400 pixels in 256 colours, under 100 kB, written to doc/plots. A
caption under each plot names the view that was simulated and the folder that the data was read
from, and the script prints every run folder as it reads it. The same source and the name of the
generator are stored in each PNG's text chunks (Source, Software).

Drawing the plots
-----------------

After a whole sign-off run (`signoff run signoff/jerlo.toml`), `make plots` reads
build/signoff/jerlo/spec. It depends on `make ecg`, which writes build/model/ecg.npz, and on
`make layout-png`, which renders doc/ota_layout.png. To draw from runs of `signoff sim`, list their
roots in PLOT_RUNS:

.. code-block:: sh

   signoff sim signoff/jerlo.toml ac noise loop tstep startup --corner tt,slow,fast --samples 0 -j 2 --out build/sim_plots
   signoff sim signoff/jerlo.toml cmrr --corner tt --samples 30 -j 1 --out build/sim_cmrr
   make plots PLOT_RUNS="build/sim_plots build/sim_cmrr"

The first command needs --samples 0, or else it also runs the 30 mismatch samples of the tstep
row settle_recovery_mismatch, which the plots do not use.

A root is either a folder that holds spec/ (the --out folder of `signoff sim`, or
build/signoff/jerlo for `signoff run`) or a spec folder itself. The variable is not called RUNS
because that name already holds doc/runs. You can also run the script on its own, with `--runs` once
for each root and `--only` to draw some of the plots:

.. code-block:: sh

   python3 -m jerlo.plots --runs build/sim_plots --only gain,noise,loop

The target fails, naming the folder or file, when a run is missing, when one point was run in two
roots, when a run's command.log shows no figures after its data was read, or when a data file is
missing, lacks a column or has a line that does not parse. A run whose transient failed on every
retry keeps the data file of its last try, cut short, so a folder without figures is never drawn.

Run folders
-----------

`signoff run` and `signoff sim` lay out their run folders alike below spec/, one folder a bench
and one a point. The point's name is the corner, then each swept parameter and the mismatch
sample, with every character other than a letter, a digit, ".", "+" or "-" replaced by "_".

.. list-table::
   :header-rows: 1

   * - run
     - folder below the root
   * - ac at tt with 120 pF
     - spec/ac/tt_cload_120p
   * - noise at slow
     - spec/noise/slow
   * - cmrr at tt, mismatch sample 7
     - spec/cmrr/tt_sample_7

The view is read from the head of each run's cells.spice. A plot whose runs mix views fails.

Plots
-----

.. list-table::
   :header-rows: 1

   * - file
     - bench and data
     - content
   * - gain.png
     - ac, ac.dat
     - OUT over INP - INN from 1 uHz to 10 MHz at tt, slow and fast, with 120 pF and 10 pF
   * - noise.png
     - noise, noise.dat
     - input-referred noise density from 1 to 200 Hz at each corner, with its integral
   * - loop.png
     - loop, loop_voltage.dat and loop_current.dat
     - loop gain and phase at each corner and load, each unity crossing marked with its phase margin
       and the row's limit drawn
   * - tstep.png
     - tstep, tstep.dat
     - OUT - VCM from 0.5 ms before the inj edge, with the expected level -(VTEST - VCM) Ctest/Cf
       dotted and the 2 ms check marked
   * - startup.png
     - startup, startup.dat
     - the supply, VCM and OUT on a log time axis at each corner
   * - cmrr.png
     - cmrr, cmrr_differential.dat and cmrr_common.dat of each mismatch sample
     - CMRR at 50 Hz for each sample at tt against the row's limit
   * - ecg.png
     - build/model/ecg.npz (t, vin, vout, f, psd_out)
     - the 60 s record at OUT, the input over its first 2 s, and the square root of psd_out
   * - ota_layout.png
     - doc/ota_layout.png
     - the drawn OTA, scaled to the plot size

The limits drawn on loop.png and cmrr.png are read from signoff/jerlo.limits.toml. The startup
bench writes v(vdd) beside OUT and VCM so that the supply is plotted from the simulation. Note that
OUT and VCM start near their resting values on startup.png, because the bench's start values reach
its transient (see the design failures, Datasheet plots).

Plots in this folder
--------------------

The plots committed in doc/plots were drawn by `python3 -m jerlo.plots --runs build/sim_plots
--runs build/sim_cmrr --only gain,noise,loop,tstep,startup,cmrr,layout` on the schematic with the
extracted OTA. The first folder came from the first `signoff sim` command above without
--samples 0, stopped during the tstep mismatch samples once every nominal run had printed its
figures. The second came from the cmrr command above, which gave 70.1 to 73.2 dB. ota_layout.png
was drawn from doc/ota_layout.png, which `make layout-png` renders unchanged. ecg.png is not
committed, because the model's record was not available when they were drawn.
