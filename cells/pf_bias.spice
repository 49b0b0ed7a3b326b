* pf_bias: reference mirrors, VREF and bias-good
.subckt pf_bias vdd vss iref pd vref ib_tia ib_int ib_gm bgood

* power-down inverter
XMPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* IREF diode, 10 uA in strong inversion: long and low in gm, so its flicker
* noise stays out of U3's tails
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.74 as=2.32 pd=10.3 ps=13.2
* iref held at vss in power-down, so a live reference cannot lift the mirrors
XMREFPD iref pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA into each OTA's own PMOS diode, same 4/8 as half the reference
XMTIA ib_tia iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMINT ib_int iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGM ib_gm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF: its own 5 uA diode, doubled into 50 kOhm of high_po. The 5 uA sink is
* sixteen of the reference's 4/8 units, four in series four times, for a quarter
* of one unit's flicker current. The PMOS pair is 8 um long at W/L 5, strong
* enough in inversion for low gm/ID, and still 0.2 V clear of triode at ss
XMVN1 pvref iref vn1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN2 pvref iref vn1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN3 pvref iref vn1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN4 pvref iref vn1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN5 vn1 iref vn2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN6 vn1 iref vn2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN7 vn1 iref vn2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN8 vn1 iref vn2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN9 vn2 iref vn3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN10 vn2 iref vn3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN11 vn2 iref vn3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN12 vn2 iref vn3 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN13 vn3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN14 vn3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN15 vn3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN16 vn3 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVL pvref pvref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
XMVLPD pvref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVO vref pvref vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=8 nf=4 ad=12.2 as=18.3 pd=85.2 ps=128
XRVREF vref vss vss sky130_fd_pr__res_high_po w=0.69 l=105
* bypass keeps OTA kickback off VREF, tau 0.25 us for the wake
XCVREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCVREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* bias-good mirror: 5 uA PMOS diode, 4 um long against channel-length
* modulation, with legs for the detector's resistor, pull-up and hysteresis.
* The mirror's mismatch sets most of the trip's spread, hence the wide devices
XMVN pbias iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162 ps=203
XMVPD pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias-good gate: 2.5 uA through n-diffusion on an lvt diode. The detector below
* trips where IREF times the resistor equals the threshold step from lvt to
* regular nfet, which moves little with process and temperature, so the trip
* follows res_generic_nd alone (120 Ohm/sq +/-10%, against 277 to 370 for
* high_po). 2 um wide, because the active CD of ss and ff moves a narrow one
XMBGR vdet pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.2 ps=122
XRBG vdet vlvt vss sky130_fd_pr__res_generic_nd w=2 l=1570
* a quarter of the detector's current density, so the step has a small
* positive tempco and the locked ss corner stays the lowest trip
XMBGL vlvt vlvt vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2

* detector against a 1 uA mirror leg
XMBGD det vdet vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBGU det pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2

* hysteresis: once bgood is high, about 3.5% more current into the resistor holds
* it through the clamps' release. The switch sits at vdd, where it is fully on
XMBGS hyst bgood_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGH vdet pbias hyst vdd sky130_fd_pr__pfet_01v8 w=4.4 l=8 ad=1.28 as=1.28 pd=9.38 ps=9.38

* reference present: noref stays high until IREF passes 12 to 30% of its
* value. Without it det floats while IREF is absent and PD is low, and the
* detector's own leakage can win. Four 15 um devices give 0.1 to 0.3 uA
XMBGN noref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBGP1 norefp1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGP2 norefp2 vss norefp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGP3 norefp3 vss norefp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGP4 noref vss norefp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate capacitance on det. When PD lets go, pbias falls by about 1 V within 1 us
* and the pull-up's gate-drain charge drags det down with it. Without this gate
* det dipped to 0.76 V at ff, -40 C, 1.62 V, and bgood pulsed high once; with
* it det stays above 1.5 V
XMBGC vss det vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PD keeper and output: detb = NOR(det, noref)
XMBGK det pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1Q detbp noref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P detb det detbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N detb det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB1M detb noref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB2P bgood_n detb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N bgood_n detb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB3P bgood bgood_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3N bgood bgood_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire estimates
Cwvref vref vss 40f
Cwtia ib_tia vss 20f
Cwint ib_int vss 20f
Cwgm ib_gm vss 20f
Cwbgood bgood vss 10f
Cwiref iref vss 20f
.ends pf_bias
