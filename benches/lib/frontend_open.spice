* bench copy of the analog top with every loop-break port brought out
.subckt frontend_open vdd vss iref pd sample p iout inn sum out vref y u1out a held heldb
Xbias vdd vss iref pd vref ib_tia ib_int ib_gm bgood pf_bias
Xdrv vdd vss sample pd s1 s1b s2 s2b pf_swdrv
Xmem vdd vss ib_int ib_gm vref s1 s1b p iout y pd bgood u1out a held heldb pf_mem
Xt2 vdd vss p sum s2 s2b pf_tg
Xtia vdd vss ib_tia vref inn sum out pd pf_tia
.ends frontend_open
