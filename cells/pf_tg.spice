* pf_tg: photodiode-to-summing-node switch T2
.subckt pf_tg vdd vss a b en enb

* NMOS carries the on-resistance at 0.5 V, PMOS half cancels injection
XMN a en b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwa a vss 15f
Cwb b vss 15f
Cwen en vss 5f
Cwenb enb vss 5f
.ends pf_tg
