Design failures and their fixes
===============================

Each entry is a failure met while the circuit was built, with its cause and
the fix that is now in the netlists or benches.

False operating point of R_f
----------------------------

The first operating point of the whole circuit put 228 V inside R_f and OUT at
-0.95 V. The body of ``res_xhigh_po`` is a behavioural resistor whose voltage
coefficient makes its resistance fall, and then turn negative, at large
voltages, so Newton's method finds a second solution far above the rails.
Every bench now gives ``.nodeset`` values for OUT, the summing node and the
middle of R_f (0.5 V in hold benches, 0 V in benches that start in
power-down), and the hold benches check OUT against VREF before they print.
At ff, 1.98 V, -40 C, one of the crossings, the nodesets are not enough and
the hold operating points of ``tia``, ``memloop`` and ``memhold`` still land
on a false solution, which ``signoff/pending`` lists.

Memory loop sign
----------------

The plan has A falling as the held current rises. With Y on U1's inverting
input and C_SH from Y to A, that sign closes a positive loop. U1 is an
inverting integrator, so the held current must rise with A. U3 is a symmetric
OTA whose pair has A on one gate and VREF on the other. The VREF side is
mirrored up to the PMOS source on iout and the A side straight to the NMOS
sink, both with a ratio B of 2, so Is = 2 (I_VREF - I_A) and Is rises as A
rises. The table gives the ``u3sweep`` figures with P held at VREF, from
``signoff sim signoff/photofront.toml u3sweep`` on the extracted core with
the present pf_bias.

======  =======  ===================  ====================  ==========
Corner  VREF     A at Is = 0          A at Is = 22 uA       Full scale
======  =======  ===================  ====================  ==========
tt      0.476 V  0.475 V              0.690 V               37.0 uA
ss      0.490 V  0.492 V              0.724 V               32.8 uA
ff      0.446 V  0.443 V              0.642 V               40.0 uA
======  =======  ===================  ====================  ==========

Held current at zero
--------------------

The first cut's U3 was a split-tail pair whose cut-off half still passed
0.2 uA at tt with A at 20 mV. In the dark the memory loop drove A onto vss,
and the hold benches then found Y below vss with T1 conducting. A 3.5 uA
floor sink on iout moved the zero to A = 0.16 V. The symmetric OTA needs no
sink. It is balanced within 3 mV of VREF and sinks 30 uA or more below it, so
the loop settles at zero light with A near VREF. The row
``transconductor_zero`` still holds the zero above 0.15 V.

Hold servo found a second solution
----------------------------------

The first servo was an ideal constraint through a large inductor, which at DC
can supply any current into Y. The operating point then held OUT at VREF with
Y at -0.6 V, T1 conducting and U3 at its maximum. The servo is now a 1 nS
transconductance from OUT - VREF into Y. It cannot supply the microamperes
that such a solution needs, and the leakage of Y moves OUT by under 1 mV. Its
loop corner is near 50 Hz, far below 4 kHz.

Hold servo of the wrong sign
----------------------------

The servo first pushed current into Y when OUT sat above VREF. A higher Y
lowers A and the held current, which lifts OUT further, so that servo closed
a positive loop. An operating point does not care, and the tt, ss and ff
runs find the same point either way. The servo now draws current from Y when
OUT is above VREF. The transimpedance moved by 0.03% and the margins not at
all. At ff, 1.98 V, -40 C (one of the crossings) the hold operating point
still lands on a false solution with either sign, with A at a rail or the
R_f node far above the supply, which ``signoff/pending`` lists.

Tail headroom of the PMOS mirrors
---------------------------------

The first PMOS diodes (4/2 um at 5 uA) needed 1.28 V of VGS at tt, which left
the tails in triode at ss. The diodes and tails are now L = 0.5 um and wide
enough for weak to moderate inversion, and the ``headroom`` row keeps every
tail, mirror and OTA output 50 mV above saturation.

False ripple on the sensed current
----------------------------------

The ``settle`` bench first reported 7.8 us at ss for a window that had
settled. Trapezoidal integration rang on the current of the sense source by
20 nA with a 0.2 us period, the width of the 1/1000 band. The transient
benches that judge a current (``settle``, ``inject``) use Gear integration.

Missing noise of R_f
--------------------

``.noise`` reports no noise for the body of ``res_xhigh_po``, again because it
is behavioural. The ``noise`` bench reads the value of that segment from a lone
copy of it, and its script adds the thermal noise as its own share.

Noise above the stretch row
---------------------------

The first ``noise`` run gave 65.8 pA/rtHz at tt against the stretch row's
5 pA/rtHz. The reference mirrors of pf_bias (4/2 um) put 68% of it into U3's
tails, because the tail noise reached the held current in full. Two attempts
were made on that first U3.

1. The reference diode and its NMOS mirrors were made 8 um long, which keeps
   them in strong inversion with lower gm and more area. The figure fell to
   40.6 pA/rtHz at tt, and every binding row still held. This is in the
   netlist.
2. U3's PMOS bias diode was made 40/2 um to cut its flicker noise. Its ratio
   to the 0.5 um tails moved so far that U3 reached 55 uA and its zero moved
   to A = 0.03 V at ss, and the noise rose to 49 pA/rtHz. It was taken back.

The symmetric OTA rejects most of its tail noise, because the resistors and
not the tail current set I_VREF - I_A. Its first sizing (12/1 NMOS loads and
mirrors, 8/1 PMOS mirror) gave 110 pA/rtHz at tt, 73% of it the flicker noise
of the VREF-side NMOS diode and mirror, which carry 15 uA at 20 uA of held
current. The results of the sizes tried are in the table (tt, 20 uA held).

=========================  ==========  ========  ===============  ============
NMOS loads, PMOS mirror    Noise       U3 share  pm_memory at ff  settle_us at
                           (pA/rtHz)             (deg)            ss (us)
=========================  ==========  ========  ===============  ============
12/1, 8/1                  110         87%       63               2.2
12/4, 16/2                 56          46%       61               2.0
24/8, 16/2                 48          26%       61               1.9
=========================  ==========  ========  ===============  ============

The 24/8 loads are in the netlist. Their poles sit near 6 MHz on the A side,
and with R_S at 5.4 kOhm they took the memory loop to 53 deg at ff and the
settling to 2.6 us at ss, which the R_S below won back. Larger loads were not
tried. U1 now
gives 71% of the noise (mostly its NMOS mirrors), more than in the first cut,
because its noise reaches the held current through U3's Gm, which had to rise
from 60 to about 100 uS for the settling row. A further step needs quieter
mirrors in U1 or a filtered U3 bias with a fast start for the wake.

Pair out of saturation at ff
----------------------------

With 3/2 NMOS loads and the pair's bulk on its tail, Gm at Is = 0 was 15 uS
at ff and the zero sat 110 mV below VREF. At ff and 85 C the lvt pair needs
only 0.15 V of VSG, so its sources sat at 0.78 V while the strong-inversion
NMOS diodes held the drains at 0.7 V. The A-side device went into triode as
soon as A fell, and U3 could sink only 1.7 uA. Wider loads in moderate
inversion (12/1) mended it. The long loads that the noise needs have a higher
VGS again, so the pair's bulk now goes to vdd. The body effect lifts the
sources by about 0.2 V at ff but only 60 mV at ss, where the sources already
sit at 1.3 V, and the drains keep 0.3 V at ff. The tail was widened to
80/0.5 at the same time, and it keeps 100 mV above Vdsat at 22 uA at ss.

Zero offset from the PMOS mirror
--------------------------------

An lvt PMOS mirror put the zero 35 mV below VREF at ff. Its diode needed
0.4 V of VSG while the output saw 1.5 V, and the channel-length modulation of
the 1 um devices added 2 uA to the source side. A regular PMOS mirror has its
diode VSG near the output's Vds at every corner (1.2 against 1.5 V at ff, 1.3
against 1.1 V at ss), and the zero is now within 3 mV of VREF. Its NMOS
mirror still keeps 140 mV above Vdsat at ss.

Settling set by R_S
-------------------

With U3's Gm near 100 uS the memory loop settled in 2.9 us at ss, with
R_S at 10 kOhm and 84 deg of margin at ff. The second pole of the loop is
U1's output transconductance against the photodiode and C_Y. A hand estimate
puts it near 13 Mrad/s at ss, and with the zero of R_S and C_SH at 4.4 Mrad/s
the closed loop keeps a pole near 2 Mrad/s (0.45 us) with a large residue.
The tail of each step decayed with that time constant rather than with
C_SH/Gm. R_S is now 7.1 kOhm, which gives 61 deg at ff and at ss settles the
0 to 20 uA window in 1.1 us, the step after a hold in 1.9 us and the 20 to
0 uA window in 2.0 us. The settling time is not monotonic in R_S, because
the last crossing of the band moves between ringing cycles. Between 6.6 and
8.3 kOhm it stayed under 2.5 us.

Transimpedance below its centre
-------------------------------

The first cut gave 90.9 kOhm at tt. R_f was 96.3 kOhm and the loop gain of U2
takes about 6% off it at 4 kHz. ngspice also hid the spread of R_f, because it
keeps no tempco for the body of ``res_xhigh_po``: with the kit's equations the
transimpedance would have been near 73 kOhm at ff, 4% above its floor. The
``tia``, ``frontend`` and ``pattern`` benches now scale every figure that
follows R_f by the kit's R_f over the simulated one (``feedback.py`` in
``benches/measure``). R_f is now 104 kOhm at tt (xhigh_po l=16.57 and high_po
l=109.3, 52 kOhm each), which gives 98.5, 121.4 and 80.0 kOhm at tt, ss and
ff in the final CI run. We placed it a little below 100 kOhm at tt because R_f rises by 23% at ss
and falls by only 18% at ff.

Residual measured over part of the hold
---------------------------------------

``residual_mv`` averaged the three tone periods after READY and left the last
230 us of the hold unmeasured, where droop is largest. The script now tiles
whole periods from both ends of the hold, the last ending where EMIT falls,
takes the worst of them and prints ``droop_mv``.

Slow settling after a falling light step
----------------------------------------

With both directions in the ``settle`` bench, a 20 to 0 uA step inside the
preceding hold takes 6.3 us at tt and 6.5 us at ss to settle within 20 nA, and
a 20 to 0 uA step at the window's start takes 4.1 us at ss. Rising steps
settle in 1.6 to 3.6 us over the corners. U3 loses its Gm as the held current
falls to zero, and in the hold P is pushed 0.77 V above VREF at tt (0.89 V at
ss) once OUT saturates, so the window starts with 15 to 18 pC on the
photodiode. The symmetric-OTA U3, which keeps its Gm at zero current, and the
overload clamps across R_f in pf_tia mended it (see the entries on U3 and on
the photodiode node in overload).

Bias-good that followed the supply
----------------------------------

The first bgood compared a mirror of IREF with a long PMOS pull-up whose gate
sat at vss, so the trip moved with that PMOS over process, supply and
temperature. A rising IREF sweep (``bias`` bench) found it at 39% of IREF at
tt, 22% at ss and 59% at ff. We now drive the gate of a long NMOS (0.42/2.5)
from a resistor R_G of 70 kOhm stacked on the VREF resistor, so its gate sits
at 2.4 VREF, near 1.1 V at full IREF. Near 1 V the NMOS is close to its
zero-tempco point, so its current moves little with process and temperature
while the gate voltage is proportional to IREF. The detector pulls against a
PMOS mirror of IREF and a weak 0.42/15 PMOS, and bgood rises at 76.2%, 75.6%
and 81.7% of IREF at tt, ss and ff. R_G costs no current, but XMVO now sees 0.35 V less of Vds,
so VREF fell by about 5% (0.476 V at tt, 0.490 V at ss, 0.446 V at ff).

The gate voltage is a current times a resistance, so the trip still follows
the resistor corner and, through the tempco of res_high_po, the temperature.
With a 0.42/3.5 detector the trip sat at 80 to 88% at the three corners, but
at ff, 1.98 V, -40 C and at tt with res and cap low it rose to 98.7% and
98.9%, and the 10 MOhm source resistance of the bench's IREF already takes
0.7% of it, so bgood hung at its threshold and the clamps of A and P stayed
half on (``make crossings``). The 0.42/2.5 detector trips at 92.7% and
91.7% there, and at 64.6% (ss, 85 C) and 65.6% (tt, res and cap high) at the
other end, which misses the 70% of the ``bias_good_trip`` row at those two
crossings. With the temperature pushed to the other end as well, tt with res
and cap low reaches 98.7% at -40 C and tt with res and cap high 61.2% at
85 C. Without the weak pull-up the three corners sit closer together, but the
spread over temperature grows, because the pull-up gains strength when hot
and so delays the trip where the resistor has lifted the gate. The spread of about 28 points is that of res_high_po over its
corners and temperature, and no resistor-free threshold is available without
a reference of its own.

Photodiode node lifted through T2 in overload
---------------------------------------------

The first overload clamp was a diode-connected 10/0.5 NMOS across R_f. In the
``settle`` bench at ss a light drop inside the hold then left the summing node
at 0.75 V, and P still rose to 1.35 V, because at ss T2's NMOS has only its
body-effected threshold of overdrive from a source at 0.75 V and could pass
just 14 uA. An lvt NMOS of 40/0.5 holds the summing node at 0.66 V, T2 passes
the full held current, and P now stays within 243 mV of VREF at ss. The
other direction, a light rise, is taken by an lvt PMOS diode with its body on
vdd, whose body effect keeps it off in normal use. Each clamp sees only the
few tens of millivolts across R_f outside overload, and the ``clamp`` bench
finds at most 0.12 nA through both at ff with 27 mV across them.

Sequencer outputs unknown with PD high from power-up
----------------------------------------------------

The first ``frontend`` bench at the worst phase held its clock high from time
zero until bgood rose. READY then never rose: d_cosim showed every output of
pf_seq at its undefined level for the whole run. The flops are reset on a
rising edge of PD or of the clock, and PD was high from time zero with no
clock edge, so Icarus never ran their reset branch and they stayed unknown
after the release. A chip can power up the same way. PD now also gates each
output directly (SAMPLE high, EMIT and READY low), and the bench clock runs
freely in power-down and is held only from PD's release to bgood, where no
flop of pf_seq changes state. The reset test in Icarus starts with PD high
from time zero, with the clock running and not running.

Clock of the worst-phase bench at the operating point
-----------------------------------------------------

The bench's clock that restarts on bgood is a NAND gate fed back on itself
with a delay of half a period. Enabled at the operating point, it has no
stable state, and ngspice stopped with ``iteration limit reached`` before the
transient began. The ring is now enabled by bgood alone, which is low at the
operating point, and an XSPICE gate passes the free-running clock while PD is
high. The first edge that can see bgood comes 3.95 us after it at tt, ss and
ff, 45 ns more than a period, because the bridge that senses bgood acts at
the next accepted time step. The wake figure is therefore up to 0.1 us
longer than at the true worst phase.

Model's bias-good trip above full IREF
--------------------------------------

The model bench takes the IREF at which bgood trips from its memory block
run, where IREF ramps to 10 uA in 1 us. The first version read the trip as
IREF at bgood's rise on that ramp, continued past its end. At tt with res and
cap low, one of the crossings (``make crossings``), bgood rises at 98.7% of
IREF and only after the ramp has ended, so the trip came out above 10 uA, the
model's bgood never rose, and its READY never did either. The bench now takes
a rise after the ramp's end as a trip at the full 10 uA with the rest as
bgood's delay (``bias_delay_s``), and the model bench meets both of its rows
there (0.0009% and 83.2 kOhm).

Held current taken off U1 in hold
---------------------------------

In hold, U1 kept driving A, so its noise reached the held current through
U3's Gm and gave 72% of the 48.1 pA/rtHz at tt. U3's A input is now the node
``held``, which T3 (a 1/0.15 um transmission gate switched with T1) connects to A
while sampling and in power-down. C_H holds it in hold, with its bottom plate
on VREF. T1 and T3 open on the same edge. T3 is off within a nanosecond, while
U1 needs some hundreds of nanoseconds to carry T1's charge from Y to A, so
neither charge reaches ``held``.

The first C_H of 4 pF cost the memory loop 9 deg at tt, because it sits on
A through T3 and, with R_S, puts a pole near 6 MHz, close enough to the 0.8 MHz
crossover. C_Y moved from vss to VREF cost another 9 deg, because VREF's own
5 pF bypass then shares Y's swing. Both are now 1 pF, and the memory loop keeps
56.9 deg at ff.

With ``held`` alone, 10 mV of 4 kHz on vdd moved ``held`` by 1.25 mV and the
held current by 130 nA at tt, through the pair's gate-to-well capacitance (the
pair's well is vdd, about 0.14 pF against C_H). T4 and C_HB now hold U3's VREF
input (``heldb``) in the same way, so both gates move alike. The project has
no supply bench yet. In the noise deck with 10 mV of 4 kHz on vdd instead, OUT
moves by the equivalent of 30 nA at the input (through the simulated
transimpedance at 4 kHz) at tt, 36 nA at ss and 104 nA at ff, where the design
before this work gave 41, 66 and 36 nA. VREF moves by 0.19 mV at tt instead of
0.59 mV. With the pair's well fed from a quiet source in a trial deck, the
held current's part at ff fell from 105 to 11 nA, so the body effect of the
pair's well (on vdd) is now the main path, and it grows with the pair's
imbalance at 20 uA. The B-side loads at 0.15 V add to it: with both sides at
0.1 V the ff figure is 74 nA, and the noise at ff rises from 10.0 to 11.0
pA/rtHz. A diode-fed well was tried and dropped: its potential sat anywhere
from vdd to 0.45 V below it over the corners, once below the pair's sources at
ss.

The hold benches need a DC path for the floating nodes. The hold servo now
feeds ``held`` from OUT - VREF at 0.5 nS (a weaker servo lost to the junctions'
gmin and left OUT several mV off VREF). A follow servo of 1 nS into Y holds A
at ``held``, and a reset servo of 1 nS holds ``heldb`` at VREF. Without
``v(held)`` and ``v(heldb)`` in the nodesets, the memory loop's sampling
operating point at ss fell on a false solution with the held current at
-214 uA. That bench needs ``v(heldb)`` at 0.5 V, while the hold benches find
their point at ff only with 0.45 V, so the two kinds of bench differ there.

Noise of the held current
-------------------------

The figures below are from ``signoff sim signoff/photofront.toml noise
--schematic``. Each attempt keeps the ones before it.

==  ===========================================================  =====  =====  =====  ==============
#   Change                                                       tt     ss     ff     U1/U3/bias (%)
==  ===========================================================  =====  =====  =====  ==============
0   design before this work                                      48.1                 71 / 26 / 2
1   T3 and C_H, C_Y on VREF                                      30.7                 0 / 64 / 35
2   U3's loads, mirrors and outputs on 0.1 V of high_po          19.8                 0 / 33 / 63
3   VREF's PMOS at L 4 on its own diode, VREF sink of four       13.5   13.5   11.8   0 / 52 / 40
    units, U3's tail on high_po, lvt PMOS mirror
4   VREF's PMOS at W/L 5 and L 8, sink of sixteen units, U3's    12.4   11.8   10.8   0 / 57 / 34
    PMOS mirror at 0.2 V
5   U3's B-side loads at 0.15 V, PMOS mirror at 0.15 V           11.8   11.7   9.6    0 / 56 / 33
6   T4 and C_HB on U3's VREF input                               11.2   10.9   10.0   0 / 62 / 27
==  ===========================================================  =====  =====  =====  ==============

Figures are in pA/rtHz, shares at tt. U2 and R_f take the rest (11% at tt in
the last row).

None reaches the stretch row. The largest single part at tt is U3's bias
mirror in pf_bias (XMGM, 6 pA/rtHz): its fractional noise times the held
current reaches the output whatever the tail's ratio or degeneration. Made of
sixteen of its 4/8 units in a trial deck, it took the tt figure from 12.4 to
10.9 pA/rtHz. The next parts are U3's B-side NMOS diode and mirror (about
4 pA/rtHz each) and U2's NMOS mirrors in pf_tia (2.2 pA/rtHz each). Longer U3
loads (36/12) took the tt figure to 11.1 pA/rtHz but the memory loop to 46 deg
at ff. A larger drop on the A-side loads (0.15 V) took Gm at 20 uA to 72 uS at
ff, under the 75 uS of ``transconductor_gm``.

Headroom at ss after degeneration
---------------------------------

A regular PMOS diode for U3's B side on 0.1 V of high_po left the NMOS mirror
below it in triode at ss, so U3 could source only 19.8 uA. That diode and the
PMOS output are lvt now. A tail degenerated by 0.1 V also went into triode at
ss with the pair at full scale, and the tail's 50 mV of high_po needed a tail
twice as wide (160/0.5) to keep 70 mV above saturation.

VREF and the bias-good detector
-------------------------------

VREF's PMOS mirror first moved to L = 4 um on the same diode that the
bias-good detector's pull-up (XMBGU, L = 0.5 um) mirrors. The pull-up's ratio
moved so far that bgood never rose at ff, and the hold benches there found A
clamped at vss. VREF now has its own diode (XMVL), and the detector keeps the
old one. The long VREF source no longer rises with vdd at ff, so VREF spans
0.41 to 0.51 V over the corners instead of 0.45 to 0.49 V. XMVO's width sets
where bias-good trips: at ff and -40 C it trips at 94.7% of IREF, against
95% allowed.

Hold operating point at ff, 1.98 V, -40 C
-----------------------------------------

With the hold servo on Y, the hold benches have two DC solutions. In the
false one, P and the summing node sit near 1.8 V, out of the range of U2's
input pair, OUT reads 0.63 V above VREF, and the servo then pulls Y down to
-0.29 V, which holds A at the rail and U3 at 30 uA. At ff, 1.98 V, -40 C the
direct Newton iteration of tia, memhold, noise and the model's hold_ac fails,
and gmin stepping, spice3 gmin stepping and source stepping all end in the
false solution. The bench checks caught it (OUT 632 mV off VREF, held current
29.8 uA off). Nodesets on the six nets of the old line did not help, and a
nodeset that converged needed the exact values of 17 nets at that corner.
Transient operating points (``optran``) left capacitor currents in the
branch currents, so the held-current check read 2.5 uA.

A transient with vdd rising from 0 V over 1 ms settles into the true point
within 50 ms at that corner. Each of these benches, memloop and supply_ac now
runs 100 ms of it before every op, writes the last value of each net of the
bench's own assembly into a ``.param`` with ``alterparam``, and resets, so the
op starts from nodesets at the settled values. The rows at tt, ss and ff are
unchanged (pm_memory moved by at most 0.06 deg), and at the crossing we get
90.0 kOhm, 82.1 deg of pm_tia, 333 mV of headroom, 77.6 deg of pm_hold, 66.5
deg of pm_memory and 0.007% of model agreement on the schematic. A ramp cut
to 1.2 ms leaves the seeds unsettled, and the tia bench then reports its
operating point as wrong and prints no figures. A plain transient from all
nodes at 0 V without the ramp (``uic``) lands res_xhigh_po's middle node at
-235 V, so the ramp is needed.

Supply ripple referred through R_f
----------------------------------

The first supply measurement divided OUT's 4 kHz amplitude by the true R_f.
The supply_ac curve divides by the ``.ac`` transimpedance instead and read
5% higher (46.4 against 44.0 nA at tt), because the transimpedance in hold is
5% under R_f (98.8 against 104.3 kOhm at tt). The supply bench now drives a
0.2 uA calibration current at 8 kHz into P for the whole run and refers the
ripple through its transimpedance, which fits the same whole periods as
4 kHz. The two benches then agree within 0.7% at every corner (46.5 and 46.4
nA at tt, 73.1 and 72.8 at ss, 41.4 and 41.5 at ff).

Bias-good trip over the resistor corners
----------------------------------------

The ``bias_good_trip`` row allows 70 to 95% of IREF, a ratio of 1.357 from
the lowest to the highest trip over every corner and crossing. The detector
compares I R_G with a gate voltage, so its trip is a voltage over a
resistance. The sheet resistance of res_high_po alone spans 277 to 370 Ohm
over its corners, a ratio of 1.336, and tt with res low and tt with res high
are both crossings. Only 1.6% is then left for temperature, supply and
transistor corners together. We made three attempts, each run over tt, ss,
ff and the crossings at -40, 27 and 85 C with the bias bench. The table gives
the trip in % of IREF.

========================================== ======= ========= ========== ===========
Detector                                   tt 27 C tt res low tt res high Range
                                                   -40 C      85 C
========================================== ======= ========= ========== ===========
0.42/2.5 NMOS on R_G (present)             76.2    98.7      61.2       61.2 to 98.7
1. 0.42/4 NMOS on R_G                      87.2    111.8     70.7       70.7 to 111.8
2. 0.84/8 NMOS on R_G                      86.7    109.8     70.7       70.7 to 109.8
3. 1.68/2.5 NMOS on the IREF diode's gate  25.5    31.4      23.0       20.7 to 45.7
========================================== ======= ========= ========== ===========

The first attempt aims at the tempco. A longer detector runs at a higher
current density, where its gate voltage rises with temperature as
res_high_po does. At tt the spread over -40 to 85 C falls from 1.154 with
0.42/2.5 to 1.12, 1.06 and 1.013 with 0.42/4, 0.42/6 and 0.42/8. The spread
from res low to res high at 27 C stays at 1.40 to 1.42, however. Centring the
0.42/8 detector would also need 1.6 V on R_G's top at full IREF, more than
XMVO can give at 1.62 V.

The second attempt keeps the ratio W/L of 0.42/4 with a longer device. It
trips like 0.42/4, so the tempco follows the current density, and the
resistor corner stays.

The third attempt takes the resistor out. The detector's gate sits on the
IREF diode, so it carries a fixed share of IREF against the PMOS mirror, and
the weak 0.42/15 pull-up sets the threshold. The trip no longer moves with
the resistor corner (tt with res high reads as tt), but the pull-up's current
follows temperature, supply and the PMOS corner. The trip spans 20.7 to 45.7%,
and at 1.62 V and 85 C (ss and ff) bgood never rises below 120% of IREF. A
0.84/2.5 detector on the same gate does not trip at all at -40 C.

Every absolute quantity inside the macro spreads more than the row allows,
so the trip cannot meet both rows at every crossing without a reference of
its own, such as a bandgap-referenced current. The detector is left as it
was, and the wake and power-down rows are unchanged.

Supply ripple of the held current
---------------------------------

With T3, T4 and the degenerated U3 of the held-current work, the pair's well
was still on vdd. Its gate-to-well capacitance (about 0.14 pF for the 100/1
lvt device) against the 1 pF hold capacitors put vdd's ripple on ``held`` and
``heldb`` alike, but the two sides carry unequal currents at 20 uA, so their
capacitances differ and about 100 nA reached the input at ff. The figures
below are the input-referred ripple for 10 mV of 4 kHz on vdd, from the noise
bench with an AC source on vdd (OUT's ripple over the simulated
transimpedance), schematic, except the first and last rows, which come from
the ``supply`` bench.

==  ===========================================================  =====  =====  =====
#   Change                                                       tt     ss     ff
==  ===========================================================  =====  =====  =====
0   design before this work (``supply`` bench)                   46.5   73.1   41.4
1   T3, T4, C_H, C_HB, degenerated U3, long VREF source          30     36     104
2   the pair's well on its tail, 6 kOhm degeneration, tail       12     15     11
    320/1 (Gm at 20 uA at ff fell to 69 uS with 10 kOhm)
3   U3's PMOS mirror and source at L 4 (``supply`` bench)        11.6   15.7   12.6
==  ===========================================================  =====  =====  =====

Figures are in nA, against the row's 10 nA. None meets the row at every
corner. Splitting the held current's ripple by the currents in U3's resistors
at tt after the third attempt, the tail's output conductance carries 8 nA of
tail ripple, which the pair splits about 3:1 at 20 uA, so 8 nA of it reaches
iout. VREF itself moves about 0.2 mV, which OUT follows one to one (2 nA).
Three more trials were dropped: an lvt tail (its output conductance is
higher, 16 nA at tt), a tail of 640/2 (the tail's part fell to 6 nA, but the
held current's ripple only to 14 nA), and more degeneration or a larger tail
current, which put the tail or the NMOS mirror in triode at ss. What is left
needs a tail whose current does not follow vdd, a cascode that the headroom at
1.62 V and -40 C does not allow with the present pair, or a tail referenced to
a quiet node of its own.

The same imbalance makes U3's tail carry its reference's noise into the held
current. With the well on the tail the noise at ff rose from 10.0 to 16.3
pA/rtHz (bias share 79%, mostly XMGM and XMREF in pf_bias). A sink for XMGM
of sixteen 4/8 units in series and parallel was tried: the stacked units
carry less current than one unit at the same gate voltage, so U3's tail fell
and Gm at 20 uA at ff reached only 72 uS. It was taken back.

Noise of U2
-----------

U2's 4/1 NMOS mirrors gave 3.8 pA/rtHz of the input noise at tt, almost all
flicker noise. Degenerating them by 0.1 V cost the pair its saturation at ff,
because at ff the lvt pair's gate-source voltage falls to about 0.2 V, which
leaves only 100 mV between the pair's drain and its source (the headroom row
now also checks U2's pair). Mirrors of 8/2 and 24/2, four times the area at the
same W/L, bring U2's share to 2.0 pA/rtHz at tt. pm_tia falls from 83.8 to 68.3
deg, because their poles sit closer to the 16 MHz crossover while sampling.

Memory loop with the 30 pF photodiode
-------------------------------------

With C_H on A and U3's PMOS mirror at L 4, the memory loop kept 56.5 deg at
tt with 20 pF but only 46.4 deg with 30 pF and 10 MOhm. R_S sets the zero
that lifts the phase at crossover, and 12 kOhm (R_S of 14 um was 7.1 kOhm)
gives 69.0 to 75.3 deg with 20 pF and 63.7 to 65.7 deg with 30 pF over the
corners, with settling at ss of 2.3 us on the schematic.

Operating points of the hold benches
------------------------------------

The ramped start (a transient that powers up over 1 ms and seeds the
nodesets) met new failures with the hold node ``held``. Each was a false point
with R_f's middle node some 240 V out, OUT above the supply and ``held`` at
vdd. Four causes were found and mended in turn.

1. With 20 uA into P from the start, even the transient's first point at
   0 V of supply has the false solution. The light now ramps in from 2 to
   20 ms.
2. The second ramp of a bench that runs two light levels started from the
   first run's nodesets, which do not fit 0 V of supply. The seeds are now
   cleared before every ramp.
3. From exact seeds Newton's method still left for the false point, because
   the servos make DC loops of very high gain through the floating nodes
   ``held`` and Y. For the op only, both are now drawn to their transient
   values by 1 uS (``held`` against VREF, as C_H holds it; a pin to ground
   let VREF's noise reach U3 and gave 36 pA/rtHz at ss).
4. The transient itself could run into the false point of res_xhigh_po's
   body. A guard on R_f's middle node conducts only outside -0.4 to 2.2 V, so
   it leaves the true point and the ac alone.

With the pins on, the hold servo still fed ``held`` from OUT at 0.5 nS in the
ac runs, which the 1 uS pin turned into a loop that read the transimpedance
0.4% low and the model's agreement at 0.34 to 0.55%. The servo is now off for
the op, ac and noise runs (the pin holds ``held`` where the servo left it in
the transient), and the agreement is 0.0008 to 0.015% again. The test that a
bench without its servo withholds its figures still passes, because the
servo's strength and its switch are two parameters. The model bench's block
run in hold also seeds U3's inner nets, without which it fell on a false point
at ss; the other hold benches do not, because under the planted layout fault
only the top cell's labelled nets can be named.

A ramped start that sampled for 50 ms before the hold was tried and dropped:
with T2 open R_f's node ran away during the ramp. memloop ramps for 5 ms
only, because under the planted R_S fault its loop oscillates and a 100 ms
transient did not end.

Layout of the new core
----------------------

The first drawing of the new pf_mem took 46,211 um2, with C_SH as a 2 x 2
array and C_Y, C_H and C_HB above it. C_SH as one column of four plates beside
the device stack saves about 5,200 um2, and the core is now 41,101 um2, 3%
over its 0.04 mm2 budget. ``held`` and ``heldb`` first coupled 8.2 fF to each
other through adjacent gate tracks and buses; a VREF track and line between
them bring it to 1.6 fF. U1's NMOS mirrors drawn with 1 um fingers sent
memhold and memloop to a false operating point at ss under signoff's
simulator settings, and 2 um fingers with the diode in the middle converge at
every corner.

Settle bench measuring the clamp at tt with low passives
---------------------------------------------------------

At tt with res and cap low the settle bench's fourth case ended its window
with the held current at -1.76 uA, and the pending list read it as a settling
miss. With bgood written out, the old detector's bgood oscillated with a
period of 1.09 us in the forced window and again from 120 us to the end, in
the fourth window, because its trip sat next to the applied IREF (R45). The
bench had measured the light flowing through the P clamp. Every bench that
measures a window or a hold now fails unless bgood is high over what it
measures (``require_bias`` in ``benches/measure/frontend.py`` for the
scripts, the same check in the decks of settle and inject, and at the
operating point of every hold bench), and
``tests/test_bench_checks.py`` runs the settle bench at tt with no IREF and
expects no figure. With the reworked detector that crossing wakes and all
four cases settle (1.88 us).

Falling window slowest at ff
----------------------------

With 40 mismatch seeds at ff the falling window settles in 3.27 to 3.82 us,
against 2.35 us at ss, where row 4 is set (``signoff sim
signoff/photofront.toml inject --corner ff --samples 40``). The waveforms of
the slowest and the fastest seed and of a run without mismatch show A slewing
for about 0.45 us, which takes the held current from 20 to under 2 uA, and
then an exponential tail with a time constant of 0.60 to 0.73 us. That tail is
U3's Gm near zero current. At ff (85 C, res low) U3 balances 31 mV above
VREF, sinks at most 3.0 uA (14.0 uA at tt, 29.0 uA at ss) and has 30 uS of Gm
at zero current, against 116 uS at tt and 129 uS at ss (``u3sweep``), so the
loop's own time constant, about 21 pF over Gm, sets the falling window. The
seeds fall in the order of Gm at the zero. VREF also dips 22 mV as the window
opens, because A's swing reaches it through C_H, and a bench copy with VREF
held stiff settles 0.7 us sooner. U1's slew and T1's on-resistance are not
the cause. The remedy belongs to U3's sink path at ff and has not been made,
so the run stays in ``make crossings``.

Pins of the noise bench in .noise
---------------------------------

The noise bench pins ``held`` and Y by 1 uS for its operating point, and the
pins stayed on in ``.noise``. 1 uS is 40 times the admittance of C_H at
4 kHz, so the pin was a shunt on the hold node, and the reset servo (1 nS on
``heldb``) added 4% of C_HB's admittance. The pins now reach their nodes
through 100 MH, a short at DC and 2.5 TOhm at 4 kHz, and the reset servo
hands over to a pin of the same kind at the operating point. The figure at tt
rose from 11.2 to 11.8 pA/rtHz (``signoff sim signoff/photofront.toml noise
--corner tt``), as the review found with a 1 nS pin. With the reworked
bias-good detector, whose VREF is 2% higher, it is 11.6 pA/rtHz. The inductors resonate
with C_H near 16 Hz, below the 100 Hz where the density plot begins.

Noise frozen on the hold capacitors
-----------------------------------

Each window ends with whatever noise sits on ``held`` and ``heldb`` when T3
and T4 open, and U3 then holds it as a step of held current for the whole
period. The ``sampled`` bench integrates the noise of ``held`` minus
``heldb`` while sampling from 1 kHz to 10 GHz and multiplies it by U3's Gm,
which it takes from the loop's own answer to the light at 100 Hz. The plan
estimated 6 to 9 nA rms from kT/C and U1's loop noise. The bench gives 0.51
mV rms at tt, hence 48 nA rms (39 nA at ss, 42 nA at ff), because most of it
is U1's noise between 1 and 10 MHz, around the memory loop's crossover, where
the loop no longer suppresses it and T3's pole is still far above. U1's
NMOS mirror diodes give about half. kT/C of the two 1 pF plates alone is under
0.1 mV. The held sequence has the density 2 sigma^2 Ts sinc^2(f Ts), which
vanishes at multiples of 1 kHz, so over 10 Hz at 4 kHz it averages 1.3 to
1.6 pA/rtHz, but 500 Hz away from a multiple it is 124 to 151 pA/rtHz. The
datasheet states both. A narrower loop bandwidth at the end of the window, or
quieter mirrors in U1, would cut it, and neither has been tried.

Bias-good detector with its own resistor
----------------------------------------

The earlier detector compared IREF times R_G (res_high_po, stacked on the VREF
resistor) with the gate voltage of a small NMOS. Its trip went as R^-1.16,
XMBGP's fixed pull-up added 3.4% from 1.62 to 1.98 V, and with IREF at 10 uA
behind 10 MOhm six of the 36 combinations of process, passives, temperature
and supply never woke or woke late. Between ss with high passives (a locked
corner, at least 70%) and ss with low passives only the resistor differs, and
res_high_po's sheet spans 370/277 = 1.336, so even an exact 1/R trip left no
room. res_generic_nd spans 132/108 = 1.222.

bgood now compares IREF times 94 kOhm of res_generic_nd with the threshold
step between a regular and an lvt NMOS, about 0.16 V. A 5 uA PMOS diode (XMVD,
4 um long) feeds three legs: 2.5 uA into the resistor on top of an lvt diode
(XMBGL), 1 uA as the pull-up of the regular detector XMBGD, and a switched
hysteresis leg (XMBGH) that adds 3.0 to 3.7% to the resistor's current once
bgood is high. Both NMOS sit in weak to moderate inversion and scale together,
so the step hardly moves with IREF, process or temperature, and the trip goes
as R^-1.05 of the n-diffusion. The lvt diode runs at a quarter of the
detector's current density, which gives the step a small positive tempco, so
the cold, high-resistance locked corner (ss) stays the lowest trip. R_G is
gone, XMVO drives VREF directly (VREF rose 1 to 2.5%), and the clamps' kick on
VREF no longer reaches the detector's gate. XMBGP, which carried 0.4 to
1.3 uA and was no weak keeper, is gone. A reference-present flag (noref, an
NMOS on the IREF diode against four 0.42/15 PMOS in series) holds bgood low
while IREF is absent, where det would float.

The figure of merit is the highest rising trip of the 36 combinations over
the lowest trip of the locked corners, against 93/72 = 1.29 that both rows
leave. Attempts, numbered after the three above:

4. An NMOS diode at an IREF-proportional current against IREF times
   res_generic_nd, with an ideal comparator, gave at best 1.30. The diode's
   Vgs rises with the current at which the resistor trips, which amplifies the
   resistor's spread, and in weak inversion its negative tempco puts ff at
   85 C far below ff at -40 C.
5. A self-biased current with Vgs = I R_nd compared with IREF gave 1.296, for
   the same reason.
6. The threshold step between nfet_01v8 and nfet_01v8_lvt with an ideal
   comparator gave 1.23 to 1.25, best with the lvt device at the lower current
   density. Kept.
7. As a transistor circuit with 8 um PMOS legs it gave 1.234 to 1.256, but the
   trip fell 3.1% from 1.62 to 1.98 V through the legs' channel-length
   modulation. 4 um legs gave 1.5%. A self-cascode of every leg gave no better
   figure and took headroom from XMVN. A 1 um wide resistor spread the trips
   5% more than a 2 um one, because the active CD of ss and ff moves it.
8. In the flow with 5 uA in the resistor the trips were ss 72.6%, tt 74.8%,
   ff 78.9%, highest 89.7% (ss, low passives, -40 C, 1.62 V).
9. 2.5 uA in a resistor of twice the length, to save supply current, moved the
   trips by under 0.1 point.
10. Mismatch at the worst combination with 12 seeds: 1.49 points sigma. Twice
    the PMOS mirror's width (same ratios) gave 1.25, and larger NMOS 1.10 but
    moved the trip by 8 points, so only the PMOS mirror was widened.
11. The hysteresis leg was sized by simulation (2.6/8 to 4.4/8), because
    narrow PMOS legs carry more than their width ratio.
12. XMBGC, a 2/8 NMOS gate on det, was added after the power-up glitch
    below. This is the final design.

With it the 36 combinations trip at 63.9 to 89.9% rising, with 3.3 to 4.8
points of hysteresis, and the locked corners at 72.7 (ss), 75.0 (tt) and
79.1% (ff), with bias_good_margin at most 87.6% (ff, -40 C). With 12 mismatch
seeds the worst combination trips at 88.6 to 93.4% (sigma 1.2 points). Every
combination wakes with IREF at 10 and at 9.5 uA, with a single rise of bgood,
in at most 23.0 us (``signoff sim benches/crossings/combinations.toml bias``
and ``frontend --at iref_amp=9.5u`` at each combination). The detector now
rises 1.3 to 2 us after the end of IREF's 1 us edge, so the wake at tt grew
from 21.4 to 22.2 us. It draws 2.1 to 3.4 uA more than before. On the 200 us
ramp bgood still rose twice and fell once at four of the combinations with
low passives at -40 C (tt and ff, both supplies): a glitch of about 0.1 us
right at the first rise (at tt, 1.8 V: rise at 188.41 us, fall at 188.50 us,
rise again at 188.57 us, IREF at 9.03 uA and still rising). Its cause, the
clamps' kick or the detector's own slow crossing, has not been analysed. It
never fell once IREF was steady (row ``bias_good_steady``), and the forced
window, held by the bias-settled flag until the ramp's end, hides the extra
edge from the first hold.

Failures met on the way:

- With ``ngbehavior=hsa``, which signoff sets, a DC sweep solves each point
  afresh, so the rising and the falling sweep found the same crossing, the
  lower edge of the hysteresis (66.6% at tt and no hysteresis, where a
  transient finds 70.7% and 4.4 points). The bias bench now ramps IREF from 2
  to 12 uA over 1 ms and back in a transient. The ramp reads the rising trip
  about 0.25 points high.
- Exploration decks run without the flow's start-up lines gave resistors 5%
  low and trips 4 to 6 points high. They were used to rank variants only.
- The first hysteresis switch sat between its leg and vdet, with its source
  near 0.8 V, and was barely on. It now sits at vdd.
- One 0.42/15 PMOS with its gate at vss as noref's pull-up kept noref high at
  full IREF. Four in series (0.1 to 0.3 uA) fixed it.
- When PD lets go, pbias falls by about 1 V and the pull-up's gate-drain
  charge dragged det to 0.76 V at ff, -40 C, 1.62 V, so bgood pulsed high once
  for 30 ns. XMBGC holds det above 1.5 V.

Bias-settled flag
-----------------

A reference that ramps in slowly costs the first hold, because C_H freezes
U3's input voltage and not its current. With IREF rising over 200 us the old
design tripped bgood at 76 to 91% of IREF, ended the first window with U3's
tail still short, and held 226 mV (tt) off VREF with READY high. pf_bset now
tells pf_seq whether IREF has stopped rising, and the counter waits at the
last sample count of the forced window until it has.

The first design was a continuous-time lag: IREF mirrored into a high_po
string from vdd, an RC-lagged copy of the sense node (2.4 MOhm onto a MIM
plate, tau 2.6 us at tt), and a comparator against a tap 1% above the sense
node, with the lag preset 3% short while bgood was low. It met its own rows at
tt, ss and ff without mismatch, but its rate threshold delta/tau (0.4 to
0.5%/us) sat at the 0.5%/us of the ramp it had to catch, and tau spreads from
0.73 to 1.31 of nominal over the passives. With low passives it cleared 10 to
22 us before the ramp's end, with high passives up to 4 us late, and with 20
mismatch seeds at ff 11 cleared early, up to 47 us, because 1 mV of
comparator offset is a sixth of the 6 mV threshold. The whole circuit at ff
then held 302 mV off VREF in its first hold. On the way it met these
failures: 39 uA in power-down, because a pull-down on the comparator's first
output made the pair conduct backwards (the output stage now takes PD); the
preset loading the string, which slowed the clear to 26 us after bgood; a
replica at four times the current in one device dropping 12% more than the
string, from the narrow-width shift of the threshold (copies of the same unit
fixed it); the lag on the output side of the pair, whose Miller capacitance
slowed it 2.5-fold; bgood chattering on a ramp before the detector had its
hysteresis, which pulled the lag towards settled; and 57 nA of leakage of
0.15 um PMOS at ff, 85 C (every PMOS in the block is now 0.5 um or longer).

The landed design is timed by the clock instead. Half of IREF runs through a
120 kOhm high_po string from vdd (0.58 V at tt), whose bottom two bars are
equal, so the tap sits 1.02% of the drop above the sense node at every corner.
Two 1.8 pF MIM plates take turns, switched by settle_phase, a registered
output of pf_seq that toggles at every edge until READY. At each toggle the
plate that was tracking holds, the comparator's input is tied to the sense
node for about 0.3 us, then moves onto the holding plate, and about 20 ns
later the other plate starts tracking. Just before each edge the comparator
therefore says whether the sense node has risen by more than 1.02% over the
last clock period, a rate threshold of 0.26%/us with no RC in it. The 0.5%/us
ramp reads twice the threshold at every corner, the flag is seen high at
most two periods after the ramp's end, and READY comes two periods later.
The first comparison after power-down reads rising, because both plates sit
at vdd there.

Two failures of this design were mended. The plate that starts tracking first
connected before the other had opened, and the comparator's gate (about
0.27 pF) still carried the old held value, which pulled the fresh sample by a
seventh of the difference, so the flag cleared a period late. The switches now
break before they make, and the precharge from the sense node takes the
comparator's gate first. Near its threshold the comparator's first stage
integrated the pair's small imbalance too slowly and tripped 2.3 mV late; its
tail current was doubled.

With the bench's 1 us edge the flag is seen high by the third edge after
bgood at every corner and combination run, so the wake is unchanged (READY is
bgood plus 3.95 us plus four periods). With the 200 us ramp READY comes at
210.92 us, 20.92 us after IREF reaches 95%, at tt, ss, ff and at three
combinations with low and high passives, with first holds of 1.4 to 10.1 mV
(``wake`` bench). With 20 mismatch seeds at ss and ff no seed clears before
the ramp's end and none later than 6.22 us after it, and the margin at a
steady IREF is at least 5.1 mV against an offset sigma of 0.6 mV (``bset``
bench, ``--samples 20``). Each sample is a transient of 3 to 4 minutes, so the
row ``bias_settled_margin`` runs the first 10 seeds in CI. The block draws 8.2 to 8.8 uA and at most 1.8 nA in power-down. A
ramp slower than 0.26%/us of full IREF per microsecond is not seen, so a
reference that takes longer than about 380 us to reach full scale still
shortens the first hold; the datasheet states the rate.

Hold operating point at ss, 85 C
--------------------------------

After the detector's rework the tia and memhold benches at ss, 1.62 V, 85 C
with high passives, a crossing, withheld their figures at 0 uA of light: the
ramped transient ended at the true point (OUT 0.6 mV off VREF, bgood high),
but the op from its seeds landed with R_f's middle node at 139 V and OUT at
-1.0 V, although the guard on that node was in the circuit. The guard of
0.1 mS was too weak against the behavioural body of res_xhigh_po. At 10 mS the
op stays at the true point there (tia: 114.6 kOhm raw, 67.1 deg), and since
the guard conducts only outside -0.4 to 2.2 V it changes nothing at the true
point. Every hold bench carries the stronger guard.
