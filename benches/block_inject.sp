Jerlo input shorting switch, on and off
* supply, levels and controls
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vvcm vcm_src 0 0.28
Rvcm vcm_src vcm 1k
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 {vdd}
Rshort short_src short 1k
Vinj inj_src 0 0
Rinj inj_src inj 1k

* pads, and the OTA inputs resting at VCM
Vinp inp_src 0 0.28
Rinp inp_src inp 1k
Vinn inn_src 0 0.28
Rinn inn_src inn 1k
Rninp ninp vcm 1meg
Rninn ninn vcm 1meg
Xinject vdd 0 inp inn ninn ninp vcm vtest short inj jerlo_inject

* Resolve picoampere leakage: the default gmin alone would pass about 1 pA per junction.
.option gmin=1e-18 abstol=1e-19 reltol=1e-5
.control
* move inp 5 mV either side of VCM with short asserted
dc Vinp 0.275 0.285 0.005
let across = v(inp) - v(vcm)
let through = -i(Vinp)
let short_ron_kohm = (across[2] - across[0])/(through[2] - through[0])/1e3
print short_ron_kohm

* release short and hold one pad at 0 V and the other at VDD
op
let supply = v(vdd)
alter Vshort dc = 0
alter Vinp dc = 0
alter Vinn dc = supply
op
let leak_low_pa = abs(i(Vinp))*1e12
let leak_high_pa = abs(i(Vinn))*1e12
let leak_pa = leak_low_pa
if leak_high_pa > leak_low_pa
  let leak_pa = leak_high_pa
end
print leak_low_pa leak_high_pa leak_pa
.endc
.end
