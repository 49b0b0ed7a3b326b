* pf_mem: autozeroed current memory (U1, T1, C_SH with R_S, C_Y, T3, C_H, U3)
.subckt pf_mem vdd vss ib_int ib_gm vref s1 s1b sense iout y pd bgood u1out a held heldb

* power-down and clamp control inverters
XMPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMCKP clamp bgood vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCKN clamp bgood vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* T1 from the photodiode node to Y: 4/0.5 NMOS gives 1 kOhm at VREF 0.58 V,
* the PMOS half takes back part of the injected charge
XMT1N sense s1 y vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1P sense s1b y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_SH 20 pF in four plates, top plates on Y to keep its substrate load low
XCSH1 y ns sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCSH2 y ns sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCSH3 y ns sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCSH4 y ns sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* R_S 12 kOhm: with C_H on A and a 30 pF photodiode, 7.1 kOhm left the memory
* loop 46 deg; 12 kOhm keeps 67 deg there and settles in 2.4 us at ss
XRS ns a vss sky130_fd_pr__res_high_po w=0.69 l=24
* C_Y 1 pF slows U1's hold loop under its mirror poles. Its bottom plate is on VREF,
* because to vss it put C_Y/C_SH of VREF's ripple onto A
XCY y vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* T3 from A to U3's input, switched with T1. It is off within a nanosecond of the
* edge, long before U1 carries T1's charge from Y to A, so neither charge reaches held.
* Minimum size, since its charge on C_H moves the held current uncorrected
XMT3N a s1 held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3P a s1b held vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_H 1 pF, top plate on held, bottom plate on VREF so that VREF stays common-mode to U3.
* With R_S it puts a pole at A near 13 MHz; 4 pF cost the memory loop 9 deg
XCH held vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* T4 and C_HB copy T3 and C_H on U3's VREF input, so that the switch charge and
* the pair's gate couplings move both gates alike. With held alone (and the pair's
* well still on vdd), 10 mV on vdd moved the held current by 130 nA
XMT4N vref s1 heldb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4P vref s1b heldb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHB heldb vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* U1 bias: 5 uA diode, 10 uA tail, wide at L 0.5 so the tail keeps its headroom at ss
XMB1 ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMB1PD ib_int pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 tail1 ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=5.8 pd=23 ps=30

* U1 pair, Y on the inverting side: 60/0.5 lvt near weak inversion at 5 uA each
XM1A d1 vref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=77 ps=77
XM1B d2 y tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=77 ps=77
* NMOS diodes 4/1 in moderate inversion keep the mirror poles above 50 MHz,
* x3 outputs give 15 uA to slew A at 0.75 V/us into C_SH
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 u1out d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMN4 d4 d2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
* PMOS mirror 30/0.5 near weak inversion, so A swings to 1.4 V at 1.62 V
XMP3 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=35 ps=35
XMP4 u1out d4 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=35 ps=35

* U3 bias: 5 uA diode, one tail of about 18 uA at L 1, whose output conductance sets most
* of the held current's supply ripple: the pair splits a tail ripple 3:1 at 20 uA.
* 50 mV of high_po under each halves the tail's flicker; 0.1 V left the tail in
* triode at ss with the pair at full scale
XMB3 ib_gm ib_gm sb3 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82 ps=103
XRB3 vdd sb3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XMB3PD ib_gm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail3 ib_gm st3 vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=330 ps=350
XRT3 vdd st3 vss sky130_fd_pr__res_high_po w=0.69 l=5

* U3 pair, Is = 2 (I_B - I_A): 6 kOhm per side against 1/gm near 6 kOhm gives
* Gm 75 to 110 uS over corners and the full 20 uA within 0.25 V of VREF.
* 100/1 lvt sits at gm/ID 15 to 20. The well is on the tail, not vdd: on vdd its
* gate-to-well capacitance put vdd's ripple on the 1 pF hold capacitors, 100 nA at ff
XR3A tail3 sa vss sky130_fd_pr__res_high_po w=0.69 l=12
XR3B tail3 sb vss sky130_fd_pr__res_high_po w=0.69 l=12
XM3A da3 held sa tail3 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123
XM3B db3 heldb sb tail3 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* U3 loads: 24/8 NMOS diodes on high_po, which cuts their flicker current about
* threefold and keeps the diode poles above 3 MHz. The A side takes 0.1 V, since
* more puts that side of the pair in triode at ff and Gm at 20 uA under 75 uS.
* The B side takes 0.15 V at 20 uA: its gate stays on VREF, and its mirror reaches
* iout doubled
XMLA da3 da3 sla vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XRLA sla vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XMLB db3 db3 slb vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XRLB slb vss vss sky130_fd_pr__res_high_po w=0.69 l=25
* B side up to the PMOS source, the NMOS mirror degenerated like its diode and the
* PMOS diode by 0.15 V. The PMOS is lvt, because a regular one on high_po left the
* NMOS mirror in triode at ss
XMMB gp3 db3 smb vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XRMB smb vss vss sky130_fd_pr__res_high_po w=0.69 l=25
XMPM gp3 gp3 spm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
XRPM vdd spm vss sky130_fd_pr__res_high_po w=0.69 l=30

* U3 outputs, B = 2: source from the VREF side, sink from the A side, each on half
* its diode's resistor so the ratio holds. The PMOS pair is at L 4, because at L 2
* XMOP's own output conductance carried 4 nA of a 10 mV vdd ripple into P
XMOP iout gp3 sop vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9
XROP vdd sop vss sky130_fd_pr__res_high_po w=0.69 l=15
XMON iout da3 son vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=4 ad=6.96 as=10.4 pd=49.2 ps=73.7
XRON son vss vss sky130_fd_pr__res_high_po w=0.69 l=10

* clamps of A and the photodiode node until bias is good; 4/0.15 on P sinks 20 uA under 0.1 V
XMCLA a clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLP iout clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pf_mem
