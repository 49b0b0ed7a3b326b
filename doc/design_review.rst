Design review of the plan
=========================

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. Each finding below was folded into the plan, and each has a run or
test in this project. Runs are named by their bench in
``signoff/photofront.toml`` and are judged by ``signoff run`` at tt, ss and
ff unless the row names fewer corners.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - R_f of res_xhigh_po alone is 136 kOhm at ss and -40 C and 74 kOhm at ff,
       so zt leaves 70 to 130 kOhm.
     - blocks transimpedance, tone
     - R_f is res_xhigh_po w=0.69 l=15.5 in series with res_high_po w=0.69
       l=100, whose body tempcos oppose.
     - ``tests/test_feedback_resistor.py`` computes R_f from the kit's
       equations (96.3, 118.2 and 78.8 kOhm at tt, ss and ff); ``tia`` and
       ``frontend`` rows.
   * - R2
     - pfet_01v8 pairs at VREF 0.5 V need 1.16 V of VGS at ss, so the tail
       would sit above the supply.
     - blocks rows 1 to 5 at ss
     - every input pair is pfet_01v8_lvt; tails and mirrors are sized for
       weak to moderate inversion.
     - row ``headroom`` (least Vds - Vdsat over tails, mirrors and OTA outputs,
       at least 50 mV) from ``tia``.
   * - R3
     - a separate reference for U3 puts its noise into the held current at
       the full Gm.
     - degrades noise
     - U3 is referenced to VREF, the node U1 uses.
     - ``u3sweep`` sweeps the held current against A (rows
       ``transconductor_zero``, ``transconductor_tails``, ``transconductor_gm``
       and ``transconductor_range``); ``noise`` prints each block's share.
   * - R4
     - in hold U1 follows through C_SH and crosses over near its mirror
       poles; the TIA with T2 open was not measured.
     - degrades margin
     - C_Y of 3 pF on Y; R_S of 10 kOhm.
     - ``memhold`` (Tian's method at A) and ``tia`` in hold and sampling.
   * - R5
     - in hold Y has no DC path, so an operating point puts A and OUT on a
       rail.
     - blocks every small-signal row
     - a bench pin y with a 1 nS servo from OUT - VREF; hold benches withhold
       their figures unless OUT is within 5 mV of VREF and the held current
       within 0.2 uA of its target.
     - ``tia``, ``memhold``, ``noise``;
       ``tests/test_bench_checks.py`` runs ``tia`` without the servo and
       expects it to withhold its figures.
   * - R6
     - with IREF on in power-down the mirror switch passes 10 uA, or iref
       rises to compliance.
     - blocks power-down current
     - IREF follows PD at the bench and pf_bias holds iref at vss.
     - ``powerdown`` with IREF off and with IREF left on (``ipd_ua`` is the
       larger).
   * - R7
     - the P clamp lets go before U3 has bias, so 20 uA pulls P below vss.
     - damages, undefined wake
     - the clamps of P and A release on bgood from pf_bias.
     - rows ``photodiode_node_low`` and ``photodiode_node_high`` from
       ``frontend``.
   * - R8
     - a power-down clamp on Y leaks 0.1 to 1 nA at ff and 85 C.
     - blocks residual at ff
     - nothing but T1, U1's gate and the plates of C_SH and C_Y touches Y.
     - ``frontend`` residual at ff; ``inject``.
   * - R9
     - minimum switches have 3.6 kOhm at ss with the 20 pF node.
     - degrades margin
     - T1 and T2 are 4/0.5 NMOS with a 2/0.5 PMOS half.
     - ``memloop`` at ss; ``inject``.
   * - R10
     - rows 1 and 7 need the extracted core.
     - blocks release
     - pf_mem gets its layout key once drawn.
     - not built yet: comes with the drawn core (``pf_mem-layout`` in
       ``signoff/pending``).
   * - R11
     - tau 0.4 us with 0.64 us of slew gives 3.4 us.
     - degrades margin
     - Gm of U3 near 60 uS, tau about 0.33 us, in the first cut; the
       symmetric-OTA U3 (R13) has about 100 uS and R_S of 7.1 kOhm.
     - ``settle`` at ss.
   * - R12
     - U3 sized for flicker noise alone costs the memory loop 25 to 45
       degrees.
     - degrades noise or blocks pm_memory
     - binding rows first; U3's pair is now 100/1 lvt with 9.9 kOhm from
       each source to the tail, and 24/8 NMOS loads against flicker noise.
     - ``memloop`` at every corner with final sizes; ``noise``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - light steps from 0 to 20 uA during a hold, the TIA saturates and P
       falls to a junction; with U3 limited to 22 uA the next window lacks
       the charge to bring P back and holds a wrong current for 1 ms.
     - blocks settling
     - U3 sources up to 33 uA at ss and 41 uA at ff once A rises above its
       range, so P recovers in about 1 us. The overload clamps of R15 now keep
       P within 0.25 V of VREF in such a hold.
     - ``settle`` now holds the TIA and T2 and steps the light inside the
       preceding hold; row ``settling_after_hold_step`` (3.5 us at ss).

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms and run again at some
of the crossings, and the revised plan was read once more by a reader who had
no part in it. The findings and the runs that now cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - U3 was a split-tail degenerated pair with a 3.5 uA floor sink, not a
       symmetric-OTA linear transconductor; a strong-inversion pair does not
       fit the 0.876 V of |VGS| left at ss, 1.62 V, -40 C.
     - blocks rows 1, 4, 5 and 7 at ss
     - U3 is a symmetric OTA with an lvt pair in weak to moderate inversion,
       res_high_po from each source to one tail, NMOS diode loads and ratio-B
       mirrors to a PMOS source and an NMOS sink on iout. The floor sink is
       gone.
     - ``u3sweep`` at every corner (rows ``transconductor_gm``,
       ``transconductor_range``, ``transconductor_tails``,
       ``transconductor_zero``).
   * - R14
     - a 20 to 0 uA step took 6.5 us at ss, and the settling figure counted
       rising steps only.
     - blocks row 4
     - U3 keeps its Gm at zero current; ``settle_us`` is the worst of four
       windows (rising and falling, at the window's start and after a step
       inside the preceding hold).
     - ``settle`` at ss (rows ``settling`` and
       ``settling_after_hold_step``); ``inject`` judges a rising and a
       falling window per sample.
   * - R15
     - a light drop inside a hold saturated OUT and lifted P to 1.35 V at
       ss.
     - degrades row 4
     - two clamp devices across R_f in pf_tia (an lvt NMOS and an lvt PMOS,
       each diode-connected) carry the excess once OUT is at a rail, so U2
       keeps the summing node near VREF. A clamp from the summing node to a
       rail cannot do this, because going from under 2 nA to 20 uA within
       0.3 V needs a steeper slope than a passive MOSFET clamp has at 85 C.
     - row ``photodiode_overload`` from ``settle``; row ``clamp_leakage``
       from ``clamp`` (current through the clamps with at least 25 mV across
       R_f).
   * - R16
     - ngspice keeps no tempco for the res_xhigh_po body, so the simulated
       R_f was 108.1 kOhm at ss and 84.2 kOhm at ff against 118.2 and
       78.8 kOhm from the kit's equations.
     - degrades rows 2 and tone
     - ``tia`` and ``frontend`` scale the figures that follow R_f by the true
       over the simulated R_f, from lone copies of the segments and the
       corner's own tc1 and tc2; R_f is 104 kOhm at tt.
     - ``tia``, ``frontend`` and ``pattern`` at every corner;
       ``tests/test_feedback_resistor.py`` and ``tests/test_tia_measure.py``.
   * - R17
     - the residual covered only the first three tone periods of the hold.
     - hides row 1 failures
     - whole periods are tiled from both ends of the hold, the last one
       ending where EMIT falls; ``droop_mv`` is printed.
     - ``tests/test_frontend_measure.py`` (records in which only the first or
       only the last period is off); row ``droop``.
   * - R18
     - Gm of 50 uS at ss with C_SH of 22.6 pF gave tau near 0.5 us.
     - blocks row 4 at ss
     - U3's Gm at 20 uA is held at 75 uS or more at every corner.
     - row ``transconductor_gm`` from ``u3sweep``; ``memloop`` at ff.
   * - R19
     - once pf_mem is extracted its devices are renumbered, and the
       ``@m`` reads of ``tia`` and ``u3sweep`` would void every run.
     - blocks rows 2 and 3
     - headroom inside pf_mem is read from replica devices in the bench whose
       terminals copy the real devices' net voltages.
     - every bench of ``signoff/photofront.toml`` runs on the extracted
       pf_mem.
   * - R20
     - 20 pA of leakage on Y would move the held current by 124 nA over the
       hold at ff.
     - degrades row 1
     - nothing but T1, U1's gate and the capacitor plates touches Y.
     - row ``droop`` (at most 5 mV) from ``frontend`` on the extracted core.
   * - R21
     - the sequencer never sees the bias.
     - blocks row 5
     - bgood leaves the analog top and enters pf_seq's release synchroniser
       as ``bias_ok``. The sequencer holds its reset state until the bias is
       good and returns to it, READY included, two to three edges after
       bgood falls.
     - ``sequencer`` bench (bias_ok early, late and lost); ``latebias``
       (IREF 40 us late, rows ``late_bias_window`` and
       ``late_bias_residual``); ``biasloss`` (IREF lost for 40 us inside a
       hold, rows ``bias_loss_*``).
   * - R22
     - bgood rose at 23% of IREF at ss and 61% at ff.
     - degrades wake
     - the detector's NMOS gate is driven by IREF through a resistor stacked
       on VREF's, to near 1 V, where its current moves little with process
       and temperature, against a pull-up mirrored from IREF. bgood now rises
       at 76.2%, 75.6% and 81.7% of IREF at tt, ss and ff.
     - row ``bias_good_trip`` from ``bias`` (a rising IREF sweep with every
       mirror loaded by its own stage).
   * - R23
     - the worst wake is bgood rising just after a clock edge.
     - hides row 5 margin
     - the ``frontend`` bench's clock runs in power-down, holds high from
       PD's release until bgood rises and falls half a period later, so the
       first edge that can see bgood comes a whole period after it. The
       measurement fails unless that edge is at least 0.98 of a period after
       bgood.
     - row ``wake`` from ``frontend`` at every corner.

Smaller points of that review are covered as follows. At ss the PMOS halves
of T1 and T2 are off and the NMOS halves carry each switch alone, so their
injection is not cancelled there. The ``frontend`` residual at ss (2.1 mV on
the extracted core) includes it. If bgood falls inside a hold, the P clamp
and the TIA overload clamps meet through T2 until the sequencer opens it,
two to three edges later. The ``biasloss`` bench runs this case at every
corner: P stays between -14 and 537 mV, and READY falls 9.8 us after bgood. VREF's noise cancels in the
held current only in part, because A follows VREF by 1 + C_Y/C_SH, and the
``noise`` bench counts it in the bias share.

Review of the built specification
---------------------------------

The signed-off design was run again on a clean clone, its drawn core was read
from the GDS and its extraction, and cases that its benches did not hold were
run on the extracted core. The rows below are those that the held current,
the supply and the drawn core answer. R30 and R32 to R36 belong to the modes
and the model, which are not built yet (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - noise at 4 kHz in hold was 48.4 pA/rtHz at tt, 72% of it U1 through
       U3's Gm.
     - stretch row unmet
     - T3 and C_H take U1 off the held current in hold, U3's VREF input is
       held the same way (T4, C_HB), U3's loads, mirrors and outputs are
       degenerated by res_high_po, VREF's source is long. The row is still
       unmet (11.2 pA/rtHz at tt, U1 0%).
     - ``noise`` at every corner with each block's share; attempts in
       ``doc/design_notes.rst``; pending row ``noise-stretch``.
   * - R25
     - 10 mV of 4 kHz on vdd put 31 to 74 nA on the input.
     - degrades the signal
     - C_Y, C_H and C_HB on VREF, the pair's well on its tail, U3's tail at
       L 1 and its PMOS mirror at L 4, VREF's source at L 8. 11.6 to 15.7 nA
       remain against 10 nA.
     - ``supply`` bench, row ``supply_ripple`` (pending), ``supply_ac`` curve
       in the datasheet.
   * - R26
     - with 30 pF and 10 MOhm the memory loop kept 52.7 deg at ff.
     - degrades margin
     - R_S of 12 kOhm; the datasheet states 30 pF as the largest photodiode.
     - rows ``pm_memory_30pf`` and ``pm_tia_30pf`` at every corner.
   * - R27
     - no metal covered the core's devices.
     - risk on an optical chip
     - a met5 plate on vss over the NMOS and PMOS groups and on VREF over
       the pair, none over a MIM plate.
     - ``signoff/pf_mem.toml`` DRC and LVS.
   * - R28
     - U1's mirror nodes ran on long met3 buses, 131 fF on d1, d2, d4.
     - degrades margin
     - U1's mirrors placed beside its pair.
     - ``memhold`` at ff on the extracted core.
   * - R29
     - six dummies sat on d1, da3 and gp3; U1's 1:3 mirrors were not
       common-centroid; the shield between T1's gate lines and Y lay on one
       side only.
     - degrades margin and matching
     - every dummy on a rail (the pair's on its own well at tail3), U1's
       mirrors 3:2:3 common-centroid, a vss track on both sides of s1 and s1b
       over their whole length.
     - ``signoff/pf_mem.toml`` LVS (52 devices, none dropped).
   * - R31
     - at ff, 1.98 V, -40 C the hold operating points found a false solution;
       bgood's trip spread from 61 to 99% of IREF over the crossings.
     - rows unmeasured at a crossing
     - the hold benches take their point from a ramped transient (see the
       design notes); the bgood trip is left, since the sheet spread of
       res_high_po alone uses the row's window, after three recorded
       attempts.
     - ``make crossings`` (``doc/crossings.rst``); pending rows
       ``crossing-bias-good`` and ``crossing-ff-cold-op``.
   * - R37
     - a lower Gm for noise would fail ``transconductor_gm``.
     - would ease a gate
     - Gm stays at least 75 uS; the 6 kOhm degeneration was chosen for it
       (10 kOhm gave 69 uS at ff with the well on the tail).
     - ``u3sweep``, row ``transconductor_gm``.

Review of the held-current work
-------------------------------

The landed held-current work was run on a clean clone, its crossings were
widened by hand to the combinations that the crossings run left out, and the
plan's section on bias-good over the ranges was read by one more reviewer who
had no part in it. R44 belongs to the later noise work on U3's tail.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R38
     - with IREF at 10 uA behind 10 MOhm, 6 of the 36 combinations of
       process, passives, temperature and supply never woke or woke late
       (8 with 9.5 uA); bgood tripped at 98.7 to 107.3% of IREF with low
       passives.
     - blocks the wake at legal combinations
     - bgood compares IREF times res_generic_nd (sheet spread 1.222 against
       1.336 for res_high_po) with the threshold step between a regular and
       an lvt NMOS, on a branch of its own; it trips at 63.9 to 89.9% of IREF
       at every combination.
     - ``make crossings``: the ``wake`` bench at all 36 combinations with
       IREF at 10 and 9.5 uA; rows ``wake_low_iref`` and
       ``wake_low_iref_residual`` at tt, ss and ff.
   * - R39
     - the crossings paired only tt with the passive corners, and the settle
       bench at tt with low passives measured the light through the P clamp
       with bgood low.
     - hides a dead macro
     - crossings widened to ss with low and ff with high passives and to
       every combination for the wake; every bench that measures a window or
       a hold fails unless bgood is high over it.
     - ``tests/test_bench_checks.py`` (settle with no IREF),
       ``tests/test_bias_measure.py``; ``doc/crossings.rst``.
   * - R40
     - re-centring the old detector for every combination would take ss
       below the 70% of ``bias_good_trip``.
     - would fail CI, or ease a gate
     - the detector's spread was cut first (R^-1.05 with no supply term);
       the locked corners trip at 72.7 (ss), 75.0 (tt) and 79.1% (ff).
     - ``bias`` at tt, ss, ff and at every combination (``make crossings``).
   * - R41
     - with IREF rising over 200 us the first window ended with U3's tail
       still short and the first hold sat 226 mV (tt) off VREF with READY
       high.
     - blocks row 1 in use
     - pf_bset compares IREF with its own value one clock period earlier and
       holds the forced window while it rose by more than 1% (0.26%/us).
     - ``wake`` with the 200 us ramp, rows ``slow_reference_residual`` and
       ``slow_reference_ready``; ``bset`` rows with 20 seeds at ss and ff.
   * - R42
     - the datasheet left out the noise that each window freezes on C_H and
       C_HB.
     - documents mislead for a tone off a multiple of the rate
     - the ``sampled`` bench gives 39 to 48 nA rms of held current per
       window, five times the plan's estimate, most of it U1's noise near the
       memory loop's crossover; the datasheet states it and its density.
     - ``sampled`` at tt, ss and ff.
   * - R43
     - the noise bench's 1 uS pin on ``held`` stayed on in ``.noise``.
     - figure off by 5%, comment false
     - each pin reaches its node through 100 MH, a short at DC and 2.5 TOhm
       at 4 kHz.
     - ``noise`` (11.6 pA/rtHz at tt, against 11.2 with the pin).
   * - R45
     - bgood had no hysteresis and chattered as the clamps let go, and at one
       combination it oscillated for 2 ms.
     - blocks the wake at a legal combination
     - 3.3 to 4.8 points of hysteresis, and the detector no longer sits on
       VREF.
     - ``bias`` (rising and falling trips), row ``bias_good_steady`` on the
       ``wake`` bench with both ramps.
   * - R46
     - the datasheet named no IREF edge for the wake, no least load on OUT,
       no PD level at power-up.
     - documents mislead
     - the datasheet and README state them.
     - the conditions of ``frontend``, ``wake``, ``tia`` and the reset test.

Smaller points: the datasheet's wake timing, trips and wake plot were remade
from the present design; ``bsim4v5.out`` left the tree and is ignored; the
hold servo's comment gives C_H as 1 pF; the falling window is slowest at ff
because U3's Gm near zero current is 30 uS there (see the design notes), and
the 40-seed run at ff stays in ``make crossings``.
