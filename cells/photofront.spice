* photofront: analog top, blocks only
.subckt photofront vdd vss iref pd sample pdiode out vref y bgood bsettled settle_phase
Xbias vdd vss iref pd vref ib_tia ib_int ib_gm bgood pf_bias
Xdrv vdd vss sample pd s1 s1b s2 s2b pf_swdrv
Xmem vdd vss ib_int ib_gm vref s1 s1b pdiode pdiode y pd bgood a a held heldb pf_mem
Xt2 vdd vss pdiode sum s2 s2b pf_tg
Xtia vdd vss ib_tia vref sum sum out pd pf_tia
Xset vdd vss iref pd settle_phase bsettled pf_bset
.ends photofront
