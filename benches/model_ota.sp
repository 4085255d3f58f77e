Jerlo OTA open-loop gain, differential input capacitance and input-referred noise
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1

* Feed inp from vcm through a 2 mHz low-pass, so that the noise of the VCM generator, which the
* channel sees only through Cf, stays out of the OTA's input-referred figure.
Rfilter vcm filtered 10g noisy=0
Cfilter filtered 0 10n
Vsig inp filtered dc 0 ac 0

* Close the loop at DC only, through the same low-pass, and drive inn with a test current. The
* gain and the input capacitance come from the node voltages and pin currents, whatever the loop
* does. Both inputs sit on 10 nF, so that the tail's noise, which the pair couples into both
* gates, cancels as it does between the channel's matched input nodes.
Rfeedback out feedback 10g noisy=0
Cfeedback feedback 0 10n
Iinject 0 feedback dc 0 ac 1n
Vprobe feedback inn dc 0
Xota vdd 0 inp inn out out vbp vbpc vbn vbnc vdd jerlo_ota
Cload out 0 120p

.include benches/bias_one_core.spice
.control
set wr_singlescale
set wr_vecnames
op
let vcm_v = v(vcm)
print vcm_v
ac dec 10 1m 100meg
let i_inp = -i(Vsig)
let i_inn = i(Vprobe)
wrdata ota_ac.dat real(v(out)) imag(v(out)) real(v(inp)) imag(v(inp)) real(v(inn)) imag(v(inn)) real(i_inp) imag(i_inp) real(i_inn) imag(i_inn)
noise v(out) Vsig dec 20 10m 20k
setplot noise1
wrdata ota_noise.dat inoise_spectrum
.endc
.end
