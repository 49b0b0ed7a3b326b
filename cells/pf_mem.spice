* pf_mem: autozeroed current memory (U1, T1, C_SH with R_S, C_Y, U3)
.subckt pf_mem vdd vss ib_int ib_gm vref s1 s1b sense iout y pd bgood u1out a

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
* R_S 10 kOhm puts the loop zero below U1's crossover
XRS ns a vss sky130_fd_pr__res_high_po w=0.69 l=21
* C_Y 3 pF slows U1's hold loop under its mirror poles
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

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

* U3 bias: 5 uA diode, two 22 uA tails 44/0.5 with Vdsat under 0.1 V for the 0.3 V left at ss
XMB3 ib_gm ib_gm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMB3PD ib_gm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3A sa ib_gm vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=4 ad=8.7 as=10.9 pd=48 ps=55
XMT3B sb ib_gm vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=4 ad=8.7 as=10.9 pd=48 ps=55

* U3 pair degenerated: Is = 22 uA + (A - VREF)/(R_D + 2/gm), less the floor sink.
* 80/1 lvt puts the sources at 1.28 V at ss and gives area against flicker noise.
* R_D 8.5 kOhm with 2/gm of 6.5 kOhm sets Gm near 60 uS, tau C_SH/Gm 0.33 us
XM3A vss a sa vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=12 as=14 pd=100 ps=110
XM3B iout vref sb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=12 as=14 pd=100 ps=110
XRD sa sb vss sky130_fd_pr__res_high_po w=0.69 l=16

* 3.5 uA floor sink, so Is reaches zero with A still 0.15 V above vss
XMFP fd ib_gm vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMFD fd fd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFS iout fd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamps of A and the photodiode node until bias is good; 4/0.15 on P sinks 20 uA under 0.1 V
XMCLA a clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLP iout clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pf_mem
