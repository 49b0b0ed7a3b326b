Design failures and their fixes
===============================

Each entry is a failure met while the first cut was built, with its cause and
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

Memory loop sign
----------------

The plan has A falling as the held current rises. With Y on U1's inverting
input and C_SH from Y to A, that sign closes a positive loop. U1 is an
inverting integrator, so the held current must rise with A. U3's output is
taken from the device whose gate is at VREF, and it sources
Is = 22 uA + (A - VREF)/(R_D + 2/gm). A covers 0 to 22 uA between about
0.16 and 0.54 V at ff and 0.23 and 0.63 V at ss, which is inside the range
the plan gave, only rising rather than falling. The ``u3sweep`` bench holds
this range at every corner.

Held current could not reach zero
---------------------------------

In the dark the memory loop drove A onto vss, because the cut-off half of U3
still passed 0.2 uA at tt with A at 20 mV. The servo of the hold benches then
pulled Y below vss until T1 conducted, which is a real solution of the bench
but not an operating point of the product. A 3.5 uA NMOS sink on iout, mirrored
from U3's bias, moves the zero of the held current to A = 0.16 V at ff. The
row ``transconductor_zero`` holds it above 0.15 V.

Hold servo found a second solution
----------------------------------

The first servo was an ideal constraint through a large inductor, which at DC
can supply any current into Y. The operating point then held OUT at VREF with
Y at -0.6 V, T1 conducting and U3 at its maximum. The servo is now a 1 nS
transconductance from OUT - VREF into Y. It cannot supply the microamperes
that such a solution needs, and the leakage of Y moves OUT by under 1 mV. Its
loop corner is near 50 Hz, far below 4 kHz.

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
tails, because the tail noise reaches the held current in full. Two attempts
are recorded here.

1. The reference diode and its NMOS mirrors were made 8 um long, which keeps
   them in strong inversion with lower gm and more area. The figure fell to
   40.6 pA/rtHz at tt, and every binding row still held. This is in the
   netlist.
2. U3's PMOS bias diode was made 40/2 um to cut its flicker noise. Its ratio
   to the 0.5 um tails moved so far that U3 reached 55 uA and its zero moved
   to A = 0.03 V at ss, and the noise rose to 49 pA/rtHz. It was taken back.

The rest is split between U1 (41%, mostly its NMOS mirrors, whose noise
reaches the held current through U3's Gm) and U3 with its bias diode (40%).
Larger mirrors in U1 lower its poles under the 10 MHz crossover of the hold
loop, so a further step needs a slower hold loop or a filtered U3 bias with a
fast start for the wake.

Transimpedance below its centre
-------------------------------

The first cut gave 90.9 kOhm at tt. R_f was 96.3 kOhm and the loop gain of U2
takes about 6% off it at 4 kHz. ngspice also hid the spread of R_f, because it
keeps no tempco for the body of ``res_xhigh_po``: with the kit's equations the
transimpedance would have been near 73 kOhm at ff, 4% above its floor. The
``tia``, ``frontend`` and ``pattern`` benches now scale every figure that
follows R_f by the kit's R_f over the simulated one (``feedback.py`` in
``benches/measure``). R_f is now 104 kOhm at tt (xhigh_po l=16.57 and high_po
l=109.3, 52 kOhm each), which gives 98.3, 121.1 and 79.7 kOhm at tt, ss and
ff. We placed it a little below 100 kOhm at tt because R_f rises by 23% at ss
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
photodiode. The fix is the symmetric-OTA U3 that keeps its Gm at zero current
and the overload clamp of pf_tia, which are not in the netlists yet. For the
same reason the nominal ``inject`` run at ss fails, with 4.14 us for its
falling window.
