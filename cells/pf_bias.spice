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

* bias-good reference: 5 uA PMOS diode, mirrored by the detector's pull-up
XMVN pbias iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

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
XMVO vg pvref vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=8 nf=4 ad=12.2 as=18.3 pd=85.2 ps=128
* R_G above the VREF resistor gives the bias-good gate 2.4 VREF at no extra current
XRG vg vref vss sky130_fd_pr__res_high_po w=0.69 l=147
XMVPD pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRVREF vref vss vss sky130_fd_pr__res_high_po w=0.69 l=105
* bypass keeps OTA kickback off VREF, tau 0.25 us for the wake
XCVREF1 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCVREF2 vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* bias-good: R_G sets the detector's gate in proportion to IREF, and near 1 V
* the NMOS current hardly moves with process and temperature, so det falls at a
* fixed fraction of IREF rather than of a PMOS that follows the supply
XMBGD det vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGU det pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* keepers: PD and a weak fixed pull-up hold det high while IREF is absent. The
* pull-up is 15 um long, because the 20 um bin of pfet_01v8 has a negative Pclm at ss
XMBGK det pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBGP det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB1P detb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N detb det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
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
