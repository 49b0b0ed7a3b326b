* pf_bset: bias-settled flag, a mirrored IREF against its own value one clock period earlier
.subckt pf_bset vdd vss iref pd settle_phase bsettled

* sense current, half of IREF
* Half rather than a quarter, so the string is 120 kOhm and a hold capacitor
* that starts tracking from vdd after power-down settles well within a period.
XMS1 sense iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 sense iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string from vdd, 0.6 V at full IREF, with its tap 1% above the bottom
* The two bottom segments are identical bars, so the threshold is a ratio that
* holds at every resistor corner.
XRM1 vdd rm1 vss sky130_fd_pr__res_high_po w=1.41 l=245
XRM2 rm1 rm2 vss sky130_fd_pr__res_high_po w=1.41 l=245
XRD1 rm2 tap vss sky130_fd_pr__res_high_po w=1.41 l=3.91
XRD2 tap sense vss sky130_fd_pr__res_high_po w=1.41 l=3.91

* local phase and power-down
XMPN1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQN1 phn settle_phase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 phn settle_phase vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQP1 ph phn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 ph phn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* delayed phases
* At each toggle the plate that was tracking holds at once. The comparator's
* input is first tied to sense for about 0.3 us (phd, an RC into a slow
* inverter), because it still carries the old held value and would pull the
* fresh sample by a seventh of the difference. Then it moves onto the held
* plate, and only after two more slow inverters (phe, about 20 ns) does the
* other plate start tracking, so its stale value cannot kick sense while
* anything is still connected to it.
XRPD1 ph phr1 vss sky130_fd_pr__res_high_po w=0.35 l=240
XRPD2 phr1 phr2 vss sky130_fd_pr__res_high_po w=0.35 l=240
XRPD3 phr2 phr vss sky130_fd_pr__res_high_po w=0.35 l=240
XCPD phr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMRD1 phrn phr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRD2 phrn phr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRD3 phd phrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD4 phd phrn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMDL1 phen phd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDL2 phen phd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDL3 phe phen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDL4 phe phen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* track gates, A while ph and phe are low, B while both are high or in power-down
* B also tracks in power-down, so both plates and the comparator's input sit
* at vdd there and the first held value after the release reads as rising.
XMTA1 ta1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA2 tracka phe ta1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA3 tracka ph vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTA4 tracka phe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTA5 trackan tracka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA6 trackan tracka vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTB1 tb1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB2 tb1 phe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB3 trackbn pd tb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB4 trackbn ph tb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTB5 tb2 phe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTB6 trackbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTB7 trackb trackbn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB8 trackb trackbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* select gates, A while ph and phd are high, B while both are low
XMSA1 selan ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA2 selan phd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA3 selan ph sa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSA4 sa2 phd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSA6 sela selan vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA7 sela selan vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSB1 sb1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 selb phd sb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 selb ph vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSB4 selb phd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSB5 selbn selb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB6 selbn selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* precharge gate, between a toggle and phd
XMPR1 pr1 sela vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 pre selb pr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR3 pre sela vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR4 pre selb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPR5 pren pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR6 pren pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold capacitors, referenced to vdd like the string
* 1.8 pF each keeps kT/C near 50 uV and the switches' injection near 10 uV,
* and the string still recharges a plate from vdd within a tenth of a period.
XCA hold_a vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB hold_b vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* track switches
* sense sits 0.6 V under vdd, where the NMOS half is nearly off, so the lvt
* PMOS carries the signal and the NMOS half cancels most of its feedthrough.
* Both plates see the same switch, so what is left is the same on each.
XSAP sense trackan hold_a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAN sense tracka hold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP sense trackbn hold_b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN sense trackb hold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* selector, the holding plate or sense onto the comparator
XKAP hold_a selan held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKAN hold_a sela held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBP hold_b selbn held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBN hold_b selb held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPP sense pren held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPN sense pre held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, settled while tap is above held
* The pair is long and wide for well under 1 mV of offset against the 6 mV
* step of one tap. held drives the diode side, where the pair's Miller
* capacitance stays off the plate. The loads are lvt and long for matching,
* so the pair keeps its Vds at 1.62 V with its inputs 0.6 V under vdd. The
* tail is twice the second stage's current, because near the threshold out1
* integrates the pair's small imbalance and must cross within part of a period.
XMT tail iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 d1 held tail vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out1 tap tail vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 out1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage at the loads' current density, small so out1 stays fast
XM5 out2 out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unsettled in power-down, with no current drawn
* The PMOS here and in the logic are 0.5 um or longer, because at ff and 85 C
* a 0.15 um device leaks tens of nA when off. On out1 that leak would be an
* offset of millivolts.
XMUP out1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP out2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
XMO1 out2b out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 out2b out2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMO3 bsettled out2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 bsettled out2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire estimates
Cwbset bsettled vss 10f
Cwiref iref vss 10f
Cwphase settle_phase vss 10f
.ends pf_bset
