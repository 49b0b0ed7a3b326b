* pf_tia: U2 symmetric OTA with R_f and C_f
.subckt pf_tia vdd vss ib vref inn sum out pd

* power-down inverter
XMPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* 5 uA bias diode, tail doubles it to 10 uA, wide at L 0.5 for headroom at ss
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMBPD ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=5.8 pd=23 ps=30

* lvt pair near weak inversion (gm/ID about 19), 1/(Gm R_f) about 4%
XM1 d1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.7 as=20.3 pd=148 ps=160
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.7 as=20.3 pd=148 ps=160

* NMOS diodes 8/2 and x3 mirrors: 15 uA outputs drive 8 uA into R_f at full swing.
* Their flicker noise sets U2's share of the input noise, so the area is four times
* that of a 4/1 at the same VGS, which keeps the pair's drain low at ff. Longer
* still pulls the mirror poles under the 16 MHz crossover while sampling
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMN2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMN3 out d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
XMN4 d4 d2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3

* PMOS mirror to the output, 30/0.5 near weak inversion for swing to 1.4 V
XMP3 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=35 ps=35
XMP4 out d4 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=35 ps=35

* R_f 104 kOhm at tt puts zt near 98 kOhm after the 6% loop-gain loss, which
* leaves 7% to the 130 kOhm limit at ss, where R_f spreads furthest
* 52 kOhm of xhigh_po at tt, body tc1 near -2.5e-3/K
XRF1 out rfm vss sky130_fd_pr__res_xhigh_po w=0.69 l=16.57
* 52 kOhm of high_po at tt, body tc1 +0.51e-3/K against XRF1's, so R_f spans 0.82 to 1.23 of nominal
XRF2 rfm sum vss sky130_fd_pr__res_high_po w=0.69 l=109.3
* C_f 2 pF, zero near 0.8 MHz for the 20 pF photodiode
XCF sum out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* overload clamps across R_f: once OUT is at a rail the excess light current
* flows through them, so the summing node and P stay near VREF. Each sees only
* the 25 mV across R_f in normal use, so it leaks picoamperes
XMCLH sum sum out vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.53 pd=46 ps=52
XMCLL sum sum out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23

* power-down clamp of OUT, minimum device
XMCL out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwout out vss 30f
Cwsum sum vss 20f
Cwinn inn vss 10f
Cwib ib vss 10f
.ends pf_tia
