Jerlo OTA with the bias distributor, closed at DC
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* Feed OUT back to the inverting input, so that both inputs rest at VCM as in the channel. The
* loop is closed for the operating point only, and no transient is run.
Xbias vdd 0 iref vbp vbpc vbn vbnc vps vcm vpre jerlo_bias1
Rvcm vcm inp 10k
Rfeedback out inn 10k
Xota vdd 0 inp inn out out vbp vbpc vbn vbnc vdd jerlo_ota
Cload out 0 120p

.include benches/bias_one_core.spice
.option method=gear reltol=1e-4
.control
op
let n1_v = v(xota.n1)
let n2_v = v(xota.n2)
let out_v = v(out)
let vcm_v = v(vcm)
let offset_mv = (v(out) - v(vcm))*1e3
print n1_v n2_v out_v vcm_v offset_mv

* VDD less the input pair's VSG and the tail's saturation voltage is the highest input common mode
let vsg_in = abs(@n.xota.xmin_p.nsg13_hv_pmos[vgs])
let vdsat_tail = abs(@n.xota.xmtail.nsg13_lv_pmos[vdss])
let ceiling_v = v(vdd) - vsg_in - vdsat_tail
let ceiling_margin_mv = (ceiling_v - v(vcm))*1e3
print vsg_in vdsat_tail ceiling_v ceiling_margin_mv
.endc
.end
