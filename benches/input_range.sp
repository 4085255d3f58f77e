Jerlo input range from a differential staircase
* supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Iref vdd iref 250n

* 80 stairs of stair_v every 100 us from 100 us, each edge 1 us long, split evenly between INP
* and INN; stair_v comes from the run (make input-range sets 0.15 mV and -0.05 mV)
Vinp inp_src 0 dc 0 pwl(0 0
+ 100u 0 101u {0.5*stair_v*1}
+ 200u {0.5*stair_v*1} 201u {0.5*stair_v*2}
+ 300u {0.5*stair_v*2} 301u {0.5*stair_v*3}
+ 400u {0.5*stair_v*3} 401u {0.5*stair_v*4}
+ 500u {0.5*stair_v*4} 501u {0.5*stair_v*5}
+ 600u {0.5*stair_v*5} 601u {0.5*stair_v*6}
+ 700u {0.5*stair_v*6} 701u {0.5*stair_v*7}
+ 800u {0.5*stair_v*7} 801u {0.5*stair_v*8}
+ 900u {0.5*stair_v*8} 901u {0.5*stair_v*9}
+ 1000u {0.5*stair_v*9} 1001u {0.5*stair_v*10}
+ 1100u {0.5*stair_v*10} 1101u {0.5*stair_v*11}
+ 1200u {0.5*stair_v*11} 1201u {0.5*stair_v*12}
+ 1300u {0.5*stair_v*12} 1301u {0.5*stair_v*13}
+ 1400u {0.5*stair_v*13} 1401u {0.5*stair_v*14}
+ 1500u {0.5*stair_v*14} 1501u {0.5*stair_v*15}
+ 1600u {0.5*stair_v*15} 1601u {0.5*stair_v*16}
+ 1700u {0.5*stair_v*16} 1701u {0.5*stair_v*17}
+ 1800u {0.5*stair_v*17} 1801u {0.5*stair_v*18}
+ 1900u {0.5*stair_v*18} 1901u {0.5*stair_v*19}
+ 2000u {0.5*stair_v*19} 2001u {0.5*stair_v*20}
+ 2100u {0.5*stair_v*20} 2101u {0.5*stair_v*21}
+ 2200u {0.5*stair_v*21} 2201u {0.5*stair_v*22}
+ 2300u {0.5*stair_v*22} 2301u {0.5*stair_v*23}
+ 2400u {0.5*stair_v*23} 2401u {0.5*stair_v*24}
+ 2500u {0.5*stair_v*24} 2501u {0.5*stair_v*25}
+ 2600u {0.5*stair_v*25} 2601u {0.5*stair_v*26}
+ 2700u {0.5*stair_v*26} 2701u {0.5*stair_v*27}
+ 2800u {0.5*stair_v*27} 2801u {0.5*stair_v*28}
+ 2900u {0.5*stair_v*28} 2901u {0.5*stair_v*29}
+ 3000u {0.5*stair_v*29} 3001u {0.5*stair_v*30}
+ 3100u {0.5*stair_v*30} 3101u {0.5*stair_v*31}
+ 3200u {0.5*stair_v*31} 3201u {0.5*stair_v*32}
+ 3300u {0.5*stair_v*32} 3301u {0.5*stair_v*33}
+ 3400u {0.5*stair_v*33} 3401u {0.5*stair_v*34}
+ 3500u {0.5*stair_v*34} 3501u {0.5*stair_v*35}
+ 3600u {0.5*stair_v*35} 3601u {0.5*stair_v*36}
+ 3700u {0.5*stair_v*36} 3701u {0.5*stair_v*37}
+ 3800u {0.5*stair_v*37} 3801u {0.5*stair_v*38}
+ 3900u {0.5*stair_v*38} 3901u {0.5*stair_v*39}
+ 4000u {0.5*stair_v*39} 4001u {0.5*stair_v*40}
+ 4100u {0.5*stair_v*40} 4101u {0.5*stair_v*41}
+ 4200u {0.5*stair_v*41} 4201u {0.5*stair_v*42}
+ 4300u {0.5*stair_v*42} 4301u {0.5*stair_v*43}
+ 4400u {0.5*stair_v*43} 4401u {0.5*stair_v*44}
+ 4500u {0.5*stair_v*44} 4501u {0.5*stair_v*45}
+ 4600u {0.5*stair_v*45} 4601u {0.5*stair_v*46}
+ 4700u {0.5*stair_v*46} 4701u {0.5*stair_v*47}
+ 4800u {0.5*stair_v*47} 4801u {0.5*stair_v*48}
+ 4900u {0.5*stair_v*48} 4901u {0.5*stair_v*49}
+ 5000u {0.5*stair_v*49} 5001u {0.5*stair_v*50}
+ 5100u {0.5*stair_v*50} 5101u {0.5*stair_v*51}
+ 5200u {0.5*stair_v*51} 5201u {0.5*stair_v*52}
+ 5300u {0.5*stair_v*52} 5301u {0.5*stair_v*53}
+ 5400u {0.5*stair_v*53} 5401u {0.5*stair_v*54}
+ 5500u {0.5*stair_v*54} 5501u {0.5*stair_v*55}
+ 5600u {0.5*stair_v*55} 5601u {0.5*stair_v*56}
+ 5700u {0.5*stair_v*56} 5701u {0.5*stair_v*57}
+ 5800u {0.5*stair_v*57} 5801u {0.5*stair_v*58}
+ 5900u {0.5*stair_v*58} 5901u {0.5*stair_v*59}
+ 6000u {0.5*stair_v*59} 6001u {0.5*stair_v*60}
+ 6100u {0.5*stair_v*60} 6101u {0.5*stair_v*61}
+ 6200u {0.5*stair_v*61} 6201u {0.5*stair_v*62}
+ 6300u {0.5*stair_v*62} 6301u {0.5*stair_v*63}
+ 6400u {0.5*stair_v*63} 6401u {0.5*stair_v*64}
+ 6500u {0.5*stair_v*64} 6501u {0.5*stair_v*65}
+ 6600u {0.5*stair_v*65} 6601u {0.5*stair_v*66}
+ 6700u {0.5*stair_v*66} 6701u {0.5*stair_v*67}
+ 6800u {0.5*stair_v*67} 6801u {0.5*stair_v*68}
+ 6900u {0.5*stair_v*68} 6901u {0.5*stair_v*69}
+ 7000u {0.5*stair_v*69} 7001u {0.5*stair_v*70}
+ 7100u {0.5*stair_v*70} 7101u {0.5*stair_v*71}
+ 7200u {0.5*stair_v*71} 7201u {0.5*stair_v*72}
+ 7300u {0.5*stair_v*72} 7301u {0.5*stair_v*73}
+ 7400u {0.5*stair_v*73} 7401u {0.5*stair_v*74}
+ 7500u {0.5*stair_v*74} 7501u {0.5*stair_v*75}
+ 7600u {0.5*stair_v*75} 7601u {0.5*stair_v*76}
+ 7700u {0.5*stair_v*76} 7701u {0.5*stair_v*77}
+ 7800u {0.5*stair_v*77} 7801u {0.5*stair_v*78}
+ 7900u {0.5*stair_v*78} 7901u {0.5*stair_v*79}
+ 8000u {0.5*stair_v*79} 8001u {0.5*stair_v*80})
Vinn inn_src 0 dc 0 pwl(0 0
+ 100u 0 101u {-0.5*stair_v*1}
+ 200u {-0.5*stair_v*1} 201u {-0.5*stair_v*2}
+ 300u {-0.5*stair_v*2} 301u {-0.5*stair_v*3}
+ 400u {-0.5*stair_v*3} 401u {-0.5*stair_v*4}
+ 500u {-0.5*stair_v*4} 501u {-0.5*stair_v*5}
+ 600u {-0.5*stair_v*5} 601u {-0.5*stair_v*6}
+ 700u {-0.5*stair_v*6} 701u {-0.5*stair_v*7}
+ 800u {-0.5*stair_v*7} 801u {-0.5*stair_v*8}
+ 900u {-0.5*stair_v*8} 901u {-0.5*stair_v*9}
+ 1000u {-0.5*stair_v*9} 1001u {-0.5*stair_v*10}
+ 1100u {-0.5*stair_v*10} 1101u {-0.5*stair_v*11}
+ 1200u {-0.5*stair_v*11} 1201u {-0.5*stair_v*12}
+ 1300u {-0.5*stair_v*12} 1301u {-0.5*stair_v*13}
+ 1400u {-0.5*stair_v*13} 1401u {-0.5*stair_v*14}
+ 1500u {-0.5*stair_v*14} 1501u {-0.5*stair_v*15}
+ 1600u {-0.5*stair_v*15} 1601u {-0.5*stair_v*16}
+ 1700u {-0.5*stair_v*16} 1701u {-0.5*stair_v*17}
+ 1800u {-0.5*stair_v*17} 1801u {-0.5*stair_v*18}
+ 1900u {-0.5*stair_v*18} 1901u {-0.5*stair_v*19}
+ 2000u {-0.5*stair_v*19} 2001u {-0.5*stair_v*20}
+ 2100u {-0.5*stair_v*20} 2101u {-0.5*stair_v*21}
+ 2200u {-0.5*stair_v*21} 2201u {-0.5*stair_v*22}
+ 2300u {-0.5*stair_v*22} 2301u {-0.5*stair_v*23}
+ 2400u {-0.5*stair_v*23} 2401u {-0.5*stair_v*24}
+ 2500u {-0.5*stair_v*24} 2501u {-0.5*stair_v*25}
+ 2600u {-0.5*stair_v*25} 2601u {-0.5*stair_v*26}
+ 2700u {-0.5*stair_v*26} 2701u {-0.5*stair_v*27}
+ 2800u {-0.5*stair_v*27} 2801u {-0.5*stair_v*28}
+ 2900u {-0.5*stair_v*28} 2901u {-0.5*stair_v*29}
+ 3000u {-0.5*stair_v*29} 3001u {-0.5*stair_v*30}
+ 3100u {-0.5*stair_v*30} 3101u {-0.5*stair_v*31}
+ 3200u {-0.5*stair_v*31} 3201u {-0.5*stair_v*32}
+ 3300u {-0.5*stair_v*32} 3301u {-0.5*stair_v*33}
+ 3400u {-0.5*stair_v*33} 3401u {-0.5*stair_v*34}
+ 3500u {-0.5*stair_v*34} 3501u {-0.5*stair_v*35}
+ 3600u {-0.5*stair_v*35} 3601u {-0.5*stair_v*36}
+ 3700u {-0.5*stair_v*36} 3701u {-0.5*stair_v*37}
+ 3800u {-0.5*stair_v*37} 3801u {-0.5*stair_v*38}
+ 3900u {-0.5*stair_v*38} 3901u {-0.5*stair_v*39}
+ 4000u {-0.5*stair_v*39} 4001u {-0.5*stair_v*40}
+ 4100u {-0.5*stair_v*40} 4101u {-0.5*stair_v*41}
+ 4200u {-0.5*stair_v*41} 4201u {-0.5*stair_v*42}
+ 4300u {-0.5*stair_v*42} 4301u {-0.5*stair_v*43}
+ 4400u {-0.5*stair_v*43} 4401u {-0.5*stair_v*44}
+ 4500u {-0.5*stair_v*44} 4501u {-0.5*stair_v*45}
+ 4600u {-0.5*stair_v*45} 4601u {-0.5*stair_v*46}
+ 4700u {-0.5*stair_v*46} 4701u {-0.5*stair_v*47}
+ 4800u {-0.5*stair_v*47} 4801u {-0.5*stair_v*48}
+ 4900u {-0.5*stair_v*48} 4901u {-0.5*stair_v*49}
+ 5000u {-0.5*stair_v*49} 5001u {-0.5*stair_v*50}
+ 5100u {-0.5*stair_v*50} 5101u {-0.5*stair_v*51}
+ 5200u {-0.5*stair_v*51} 5201u {-0.5*stair_v*52}
+ 5300u {-0.5*stair_v*52} 5301u {-0.5*stair_v*53}
+ 5400u {-0.5*stair_v*53} 5401u {-0.5*stair_v*54}
+ 5500u {-0.5*stair_v*54} 5501u {-0.5*stair_v*55}
+ 5600u {-0.5*stair_v*55} 5601u {-0.5*stair_v*56}
+ 5700u {-0.5*stair_v*56} 5701u {-0.5*stair_v*57}
+ 5800u {-0.5*stair_v*57} 5801u {-0.5*stair_v*58}
+ 5900u {-0.5*stair_v*58} 5901u {-0.5*stair_v*59}
+ 6000u {-0.5*stair_v*59} 6001u {-0.5*stair_v*60}
+ 6100u {-0.5*stair_v*60} 6101u {-0.5*stair_v*61}
+ 6200u {-0.5*stair_v*61} 6201u {-0.5*stair_v*62}
+ 6300u {-0.5*stair_v*62} 6301u {-0.5*stair_v*63}
+ 6400u {-0.5*stair_v*63} 6401u {-0.5*stair_v*64}
+ 6500u {-0.5*stair_v*64} 6501u {-0.5*stair_v*65}
+ 6600u {-0.5*stair_v*65} 6601u {-0.5*stair_v*66}
+ 6700u {-0.5*stair_v*66} 6701u {-0.5*stair_v*67}
+ 6800u {-0.5*stair_v*67} 6801u {-0.5*stair_v*68}
+ 6900u {-0.5*stair_v*68} 6901u {-0.5*stair_v*69}
+ 7000u {-0.5*stair_v*69} 7001u {-0.5*stair_v*70}
+ 7100u {-0.5*stair_v*70} 7101u {-0.5*stair_v*71}
+ 7200u {-0.5*stair_v*71} 7201u {-0.5*stair_v*72}
+ 7300u {-0.5*stair_v*72} 7301u {-0.5*stair_v*73}
+ 7400u {-0.5*stair_v*73} 7401u {-0.5*stair_v*74}
+ 7500u {-0.5*stair_v*74} 7501u {-0.5*stair_v*75}
+ 7600u {-0.5*stair_v*75} 7601u {-0.5*stair_v*76}
+ 7700u {-0.5*stair_v*76} 7701u {-0.5*stair_v*77}
+ 7800u {-0.5*stair_v*77} 7801u {-0.5*stair_v*78}
+ 7900u {-0.5*stair_v*78} 7901u {-0.5*stair_v*79}
+ 8000u {-0.5*stair_v*79} 8001u {-0.5*stair_v*80})
Rinp inp_src inp 10k noisy=0
Rinn inn_src inn 10k noisy=0

* test port and controls, idle
Vvtest vtest_src 0 0.38
Rvtest vtest_src vtest 1k
Vshort short_src 0 0
Vinj inj_src 0 0
Vsettle settle_src 0 0
Rshort short_src short 1k
Rinj inj_src inj 1k
Rsettle settle_src settle 1k

Xdut vdd 0 inp inn out vcm iref vtest short inj settle jerlo_channel
Cload out 0 120p

.include ip/jerlo_channel.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcm) v(inp) v(inn) v(xdut.xcore.ninp) v(xdut.xcore.ninn)
tran 1u 8.1m 0 5u
wrdata input_range.dat v(out) v(vcm) v(inp) v(inn) v(xdut.xcore.ninp) v(xdut.xcore.ninn)
.endc
.end
