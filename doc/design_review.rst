=================================
foygm design review, results
=================================

1. Review of the plan
=====================

The plan was reviewed against the specification before design work began.
Seven findings came out of it, R1 to R7. The table gives each failing case,
its severity, the fix that went into the first circuit and the run that covers
it. Figures are from the schematic with estimated wire loads, and the run that
made each one is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A high-impedance servo output on the gates of 66 loads puts a pole
       near 1 MHz, and the common-mode loops cross unity with 5 to 36
       degrees of margin at code 7.
     - Blocks the design
     - The servo feeds a PMOS diode at vdd (cmfb_servo, 22 fingers, 31 uA),
       and 12.5 % of every load mirrors it. vcmfb is 4.1 kohm at tt, 4.5
       kohm at ss_cold and 3.9 kohm at ff_hot (operating points of the
       whole filter), against a budget of about 4 kohm.
     - Bench cmfb_loop, all four loops at codes 0 and 7 at every corner,
       printing the phase margin (88 to 116 degrees in the whole sign-off
       run) and the settled common-mode error from the operating point
       (-32 to 6 mV, so the 30 mV budget is missed by 2 mV at ss_cold). The
       project's own row cm_error holds that error to 30 mV in bench cmerror
       (-32.0 to 6.3 mV at the three corners, pending). The common-mode step run
       (`make cmstep`) steps the input common mode by 100 mV. At tt every
       node stays within 33 mV of vcm and settles within 17 mV.
   * - R2
     - At gm/ID of 11 the third harmonic of eight composites adds up to
       about -32 dBc at tt and -28 dBc at ss_cold.
     - Misses thd
     - M1 is 1 um by 1 um at 9.5 uA. gm/ID is 7.6 at tt. At ss_cold
       (-20 C) it is 9.9, above the 8.5 aimed at, because the constant-gm
       core lowers the current more than planned (operating points of the
       whole filter).
     - Bench thd at codes 0 and 7 at every corner (worst -37.6 dBc at
       ss_cold in the whole sign-off run), and the single-pair HD3 of the
       composite bench (-44.3 dBc at tt). The ff, -20 C, 1.32 V crossing gave -38.0 dBc
       (`signoff sim signoff/foygm.toml thd --corner ff_hot --at temp=-20`,
       schematic).
   * - R3
     - A load switch on the output side adds its channel to the node only
       while the unit is on, so code 0 lies 1 to 2.3 % above its ratio.
     - Misses code_ratio
     - The switch sits between vdd and the load sources (XM8). An idle unit
       also turns its load gates to vdd, because its floating load sources
       conducted between the outputs at ff_hot.
     - Composite bench (input and output capacitance at codes 0 and 7) and
       bench ac at every corner.
   * - R4
     - A tail switched at its gate leaks at ff_hot and pulls vbn down by
       charge sharing at a code step.
     - Misses code_ratio
     - One tail per unit, its gate always on vbn, steered by XM6 and XM7.
     - Composite bench (residual gm of an idle unit at ff_hot, below 1e-20 %
       at code 0) and the code step from 3 to 4 at ss_cold (`make codestep`
       on 2026-12-24, extracted core): vbn dips 17 mV, so every tail stays
       on. vcas dips 195 mV and vbp rises 51 mV while the new group's cascode
       and load gates charge, and the node common modes settle within 5 mV
       in 2.4 to 2.6 us (design failures, note 42). The
       specification sets no limit on this. A decoupling capacitor on vcas
       is left to the corner work.
   * - R5
     - The noise estimate was 1.6 to 1.9 times too low, which leaves 234 to
       251 uV against 300 uV.
     - Margin at risk
     - The high-Q section goes first. The loads are 2 um long.
     - Bench noise at codes 0 and 7 at every corner, and the excess noise
       factor of the composite bench.
   * - R6
     - Finite unit gain lowers Q and w0. At A = 30 the top code falls to
       35.6 MHz.
     - Margin at risk
     - NMOS cascodes, and capacitors sized from the lossy node equations
       with A = 62 measured at tt. A is 60 to 65 at tt and 79 to 88 at
       ss_cold but 29 to 31 at ff_hot, where the loads' gds doubles. This
       part is still open and is on the pending list.
     - Composite bench (G / go at each code) and benches ac and thd.
   * - R7
     - Test-mode capacitance on the filter node moves the response by
       0.07 to 0.14 dB.
     - Margin at risk
     - Transmission gates at the follower gates, so the route belongs to
       the filter node in both modes.
     - Bench testmode at every corner (filter change 0.051 dB at tt, whole sign-off run).

2. Second review of the plan
============================

A second reading of the plan gave four more cases. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Capacitance on the external rbias pin raises the core's
       positive-feedback gain and can make the bias oscillate. No bench had
       any capacitance on the pin.
     - The four-fold side of the core has its own lift resistor (XRB) in
       series with the pin, and the mirror gate has a 137 um rppd and 1 pF
       of cap_cmim. The pin may carry at most 20 pF.
     - Bench startup, with 1 fF and 20 pF on the pin at both supply ramps,
       and the project's row rbias_pin_ripple on the rbias ripple after
       settling.
   * - 2
     - A core stuck at zero current settles at once on its own final value,
       so the startup row passes on a dead chip. A fast supply edge can
       hide a weak start-up leg.
     - Settling is measured against the conducting value from an operating
       point at full supply, which must carry more than 30 mV on rbias, and
       a core that never reaches it prints the whole 20 us. Each case runs
       with a 1 us and a slow ramp (1 ms at first, 100 us since the
       start-up leg was shown to be needed after it at ss_cold).
     - Bench startup, the worst of its four cases.
   * - 3
     - The sequencer clears its state only on a strobe, so leaving and
       re-entering test mode without a strobe starts at the old code.
     - test_en low clears the state asynchronously, with no strobe
       (rst_n and test_en together drive the clear of the four state
       registers in rtl/test_sequencer.sv).
     - Bench sequencer leaves test mode at state 3, gives no strobe, enters
       again and expects code 0 with mux 0 from the model's pad gains. The
       planted fault sequencer_sync_clear, a clear taken only on a strobe,
       fails that check (failures 3 in a scratch copy by `signoff sim`).
   * - 4
     - The sg13_lv sink that references the pad followers can see about
       2.6 V in test mode.
     - ibuf is a sink that stays below vdd. An sg13_hv NMOS cascode with its
       gate on vdd (XMCAS in test_buffer) takes the vddio side.
     - Bench testmode prints vdd less the ibuf voltage, and the project's
       row ibuf_below_vdd holds it above zero (750 mV at tt).

3. Review of revision 2 and crossings
=====================================

The five findings of the review of revision 2 were handled as follows. The
figures are from the whole sign-off run in CI, in a clean clone, on
2026-12-23, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Fix
     - Run and status
   * - C1
     - The resistor lifts are gone. The bias locks the unit gm to rbias with
       a replica unit, vcm is the gate voltage of a long diode and vcas rides
       0.3 V above vcm.
     - Headroom bench and row sat_margin: -79 mV at ss_cold, 85 C, 1.08 V,
       missed and pending. Drift row missed at 85 C and 1.08 V.
   * - C2
     - rbias keeps one end on vss. The pin is held by a PMOS-input amplifier
       and a follower, with a 2 pF dominant pole.
     - Bench startup with 1 fF and 20 pF and both ramps: ripple below
       3e-5 %, settling 3.77 us at ss_cold, met, after the
       load-gate pass switches were widened (design failures, note 22).
   * - C3
     - Row core_ratio on the damping connection in signoff/foygm_core.toml.
       Extracted input-to-opposite-drain coupling is 0.1 to 0.23 fF.
     - core_ratio met at every corner (SIGNOFF PASS), code_ratio 0.60 %
       worst on the extracted filter.
   * - C4
     - Loads kept 2 um long, widened to 14 um for headroom.
     - Bench noise: 253 uV at ff_hot.
   * - C5
     - Bench ac sweeps 40 points a decade from 1 to 100 MHz and reads vdd
       from its source instead of an operating point of its own, as drift,
       headroom, noise, power, testmode and thd now do too. Every bench but
       noise uses KLU: the whole sign-off runs in CI before and after that
       change gave the same figures to five digits, but for the ripple on
       rbias, below 3e-5 % in both. Gmin stepping runs with itl2 = 20 and
       gminfactor = 30, which found the same operating points as the
       defaults with a fifth fewer iterations (bench ac at the three corners
       by ngspice in a scratch folder, identical figures).
     - CI wall time 25 min 19 s in a clean clone on 8 cores with the
       model, sequencer and flow benches and four planted faults (27 min
       11 s before, with none of these and one fault); the slowest run is
       startup (8 to 9 minutes a corner).

The crossings were run once outside CI with `signoff sim` (passives against
transistors in a scratch copy with two more corners), on the extracted core
with the 2 um load-gate pass switches, ac and thd with no mismatch samples:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Crossing
     - Result
   * - ss, 85 C, 1.08 V
     - code_ratio 2.99 % (three codes outside 2 %), top code 31.9 MHz,
       passband gain -2.00 dB at the thd tone (function row missed), THD
       -43.2 dBc. Same stack limit as the drift row (design failures,
       note 17). The case is now held by the project's own rows
       function_hot_low and code_ratio_hot_low (bench ac at 85 C and 1.08 V
       at every process), pending.
   * - ff, 85 C, 1.08 V
     - code_ratio -1.04 %, peaking 0 dB, top code 41.5 MHz: met.
   * - ff, -20 C, 1.32 V
     - code_ratio -0.31 %, peaking 0.21 dB, top code 46.1 MHz: met.
   * - ss devices, bcs passives, -20 C, 1.08 V
     - code_ratio -0.24 %, peaking 0.09 dB, top code 42.3 MHz: met.
   * - ff devices, wcs passives, 85 C, 1.32 V
     - code_ratio 1.26 %, peaking 0.001 dB, top code 37.1 MHz: met.
   * - ss, -20 C, 1.08 V
     - this is corner ss_cold of the sign-off run: every built row met.

4. Review of revision 3 and the trial of two stacks
===================================================

Revision 3 of the plan asked for two unit stacks to be tried side by side on
one composite with its bias, stack S (the uncascoded unit of the seed paper
with a steered cross-coupled pair and a lock slope) and stack C (the cascoded
unit with a series-resistor lead in place of its advance capacitors), and for
the one that meets drift, function and sat_margin at the trial points to be
carried through. The table gives the worst figure of each stack over the six
trial points (tt at 27 C and 1.2 V; ss and ff at 85 C and 1.08 V; ss at -20 C
and 1.08 V; ff at -20 C at 1.08 and 1.32 V), from the trial composite bench
with its bias, bench core and a start-up bench of one composite, all on the
schematic by `signoff sim --schematic --samples 0`.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Stack S, first cut
     - Stack C
   * - Unit gm, tt (uS)
     - 69.5
     - 67.7
   * - G / go, worst point
     - 21.4 (ss, 85 C, 1.08 V, code 0)
     - 20.0 (ff, 85 C, 1.08 V)
   * - Change of 1/A from 27 C, 1.2 V
     - 0.035 (ff, 85 C, 1.08 V)
     - 0.033 (ff, 85 C, 1.08 V)
   * - Worst saturation margin
     - 26.7 mV, tail (ss, 85 C, 1.08 V)
     - -47.1 mV, tail (ss, 85 C, 1.08 V)
   * - Input, output per side, tt (fF)
     - 117, 232 to 260
     - 121, 233 to 254
   * - Damping-connection code error
     - 0.76 %
     - 0.90 % (47 ohm lead)
   * - Start-up, tt and ss_cold (us)
     - 2.54, 4.33
     - 2.05, 3.60
   * - HD3 of a lone unit, worst (dBc)
     - -39.3 (ss, -20 C)
     - -39.3 (ff, -20 C)

Neither stack met the three rows at the trial points. Stack S kept M1 with
about a threshold voltage of margin and so had the larger budget for the tail
and loads, and it was taken further on the whole filter (schematic, bench
drift at all twelve points): wider loads (28u+4u) and tail (36u/2u), a
weak-inversion cross pair with its own tail, and M1 widths from 1 to 1.5 um.
At M1 of 1.1u every drift point but two lay within 5 % (-7.5 % at ss, 85 C,
1.08 V and -5.3 % at ss, -20 C, 1.08 V) with THD at ss_cold of -37.3 dBc, and
with the capacitors fitted again it met code ratio, peaking, THD, function,
start-up and the two rows at 85 C and 1.08 V on the schematic. Its common-mode
loops were positive feedback at tt and ss_cold, and its drawn composite puts
1.87 pF of parasitics on node A of biquad 2 against 1.71 pF, so the cascoded
unit stays (design failures, notes 29 to 34).

The five findings of the review of revision 3 stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Fix
     - Run and status
   * - D1
     - In both trial stacks an idle unit with its load gates on vdd kept a
       residual gm of 0.00012 % or less at ff, 85 C, 1.08 V without the load
       source switch, and the switch went with its copies in the bias and
       the servo.
     - Trial composite benches (schematic); cmerror -17.5 to 4.6 mV with
       stack C. The landed unit keeps the switch and its copies.
   * - D2
     - Stack S with the cross pair and the lock slope held G / go at 21 or
       more, but 1/A still moved 0.034 at 85 C and 1.08 V. The project's own
       rows unit_gain and unit_gain_change now print A and its change on the
       bias block at every drift point.
     - Bench biasgm: A of 9.3 to 16.3 at 85 C and 1.08 V on the landed unit,
       pending with the drift row.
   * - D3
     - A series resistor on the integrating capacitor: 47 ohm of rppd on
       bench core's capacitor gave a worst code error of 0.03 % at tt with
       stack C. Stack S met code ratio on the whole filter with an rsil of 1 um
       by 1 um in series with every capacitor.
     - Bench core and bench ac (schematic). The landed unit keeps its advance
       capacitors.
   * - D4
     - Fine tuning is not built yet.
     - None.
   * - D5
     - The load-gate pass switches were scaled with the load gate area in
       both stacks (3u and 4u).
     - Bench startup at ss_cold: 4.27 us with stack S and the doubled loads
       (schematic).

5. Crossings of revision 3 and CI time
======================================

The landed unit stays, so the crossings were run again on it once, outside
CI, with `signoff sim` of benches ac and thd on the extracted core (the other
blocks as schematics), no mismatch samples, on 2026-12-23: the fast and cold
points with `--corner ff_hot --at temp=-20 --at vdd=...`, and passives
against transistors in a scratch copy with two more corners (ss devices with
bcs passives at -20 C and 1.08 V, ff devices with wcs passives at 85 C and
1.32 V). The rows at 85 C and 1.08 V ran at those two corners too. The
points at 85 C and 1.08 V and at ss, -20 C, 1.08 V are held in CI.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Result
   * - ss, -20 C, 1.08 V
     - corner ss_cold of the sign-off run: every built row met (THD
       -38.2 dBc, start-up 3.77 us).
   * - ss, 85 C, 1.08 V
     - rows function_hot_low and code_ratio_hot_low in CI: -2.09 dB at the
       thd tone and 2.99 % code ratio, missed and pending; drift -12.2 %.
   * - ff, 85 C, 1.08 V
     - the same rows: -1.55 dB and -1.04 %, gain missed and pending; drift
       -6.0 %.
   * - ff, -20 C, 1.32 V
     - THD -35.98 dBc at code 7 against -36 dBc, missed, with the cascodes
       at their saturation edge (listed item crossing_thd_ff_cold; design
       failures, note 36, with four bias changes tried); -36.50 dBc at code
       0; function -0.15 dB. The ac figures of section 3 stand for this unit:
       code ratio -0.31 %, peaking 0.21 dB, top code 46.1 MHz.
   * - ff, -20 C, 1.08 V
     - THD -36.25 dBc, met by 0.25 dB; code ratio -0.49 %, peaking 0.12 dB,
       top code 44.1 MHz, gain at the thd tone -0.20 dB: met.
   * - ss devices, bcs passives, -20 C, 1.08 V
     - code ratio -0.24 %, peaking 0.09 dB, top code 42.3 MHz, THD
       -37.15 dBc: met. At 85 C and 1.08 V the same silicon gives
       -4.47 dB at the thd tone and 4.29 % code ratio (four codes outside
       2 %), top code 33.5 MHz: the worst case of the rows at 85 C and
       1.08 V, pending with them.
   * - ff devices, wcs passives, 85 C, 1.32 V
     - code ratio 1.26 %, peaking 0.001 dB, top code 37.1 MHz, THD
       -45.49 dBc, function -0.58 dB: met. At 85 C and 1.08 V: -0.90 dB at
       the thd tone and 0.21 % code ratio, met.

CI was 31.0 min for the landing before this section (1858 s, spec phase
1525 s). The spec phase is bound by total CPU time, 11,517 s over 8 cores,
of which bench ac took 4,634 s (38 runs, each eight operating points by gmin
stepping, about 700 Newton iterations each) and bench startup 1,767 s.
Two bench changes shorten it without changing a figure:

* bench startup ramps the supply slowly in 100 us instead of 1 ms. With the
  start-up resistor opened the lock stays at 15 nA after the 100 us ramp at
  ss_cold, so the case still needs the start-up leg, and the three corners
  gave the figures of the 1 ms ramp (design failures, note 35). Each slow
  case at ss_cold now takes about 1,300 time points at 100 ns, where a 1 ms
  ramp took at least 5,100 at 200 ns;
* bench thd runs seven tone periods instead of ten: the start transient is
  down by about 190 dB after three, and ten periods gave the same THD
  within 0.002 dB at tt and at ff, -20 C, 1.32 V.

With both, the whole CI took 25.3 min (1515 s, spec phase 1229 s, 9,401 s of
CPU time in the spec runs; `.ci/run` in a clean clone on 8 cores,
2026-12-24), with every figure as before.

Warm starts of the operating point were tried on bench ac at tt and not
taken: .nodeset on every node (with the Sparse solver, as KLU refused some
nodes) cut the Newton iterations from 712 to 11, but ngspice's nodeset
handling costs about 0.5 s a load at this size, so the analysis took about
as long; on the 71 nodes of the two upper levels gmin stepping still ran its
800 iterations; an operating point by transient (optran) took 756 to 1,000
iterations; and other gmin-stepping factors and step limits moved the total
over five runs by -9 to +15 %, the best of them worse at tt.


6. The uncascoded unit on the extracted core
============================================

Stack S was carried through the filter once more, with the common-mode
loops of note 33 and three further changes: the unit drawn at the
schematic's sizes (41.5 um pitch, DRC and LVS clean, core_ratio met at every
corner in signoff/foygm_core.toml), a bias that places vcm for both ends of
the temperature range and shares one supply term between offset and pin
(design failures, note 37), and cap_cmim sides refitted on the model fitted
to the extracted core (notes 38 and 39). The table compares its whole
sign-off run (`signoff run signoff/foygm.toml`, extracted core, 2026-12-24)
with the landed unit's CI run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - Limit
     - Landed unit
     - Uncascoded unit
   * - drift
     - -5 to 5 %
     - -12.2 % (missed)
     - -2.74 % at ss, 85 C, 1.08 V
   * - sat_margin
     - at least 50 mV
     - -79.5 mV (missed)
     - 52.8 mV
   * - function
     - -1.0 to 0.5 dB
     - -0.69 dB at ff_hot
     - -1.06 dB at ss_cold (missed)
   * - function_hot_low
     - -1.0 to 0.5 dB
     - -2.09 dB (missed)
     - -0.91 dB
   * - code_ratio_hot_low
     - -2 to 2 %
     - 2.99 % (missed)
     - -0.75 %
   * - unit_gain
     - at least 21
     - 9.3 (missed)
     - 30.4
   * - unit_gain_change
     - -0.01 to 0.01
     - 0.091 (missed)
     - 0.0131 (missed)
   * - bias_gm
     - -2 to 2 %
     - 1.83 %
     - 0.93 %
   * - peaking
     - at most 0.3 dB
     - 0.028 dB
     - 0.088 dB at ff_hot
   * - thd
     - at most -36 dBc
     - -38.2 dBc
     - -38.3 dBc at ss_cold
   * - noise
     - at most 300 uV
     - 253 uV
     - 274 uV at ff_hot
   * - startup
     - at most 5 us
     - 3.77 us
     - 4.85 us at ss_cold
   * - power at tt
     - at most 2.5 mW
     - 2.12 mW
     - 2.10 mW
   * - Run time, 8 cores
     - 30 min for CI
     - 25 to 32 min (CI)
     - 33.4 min (spec 1167 s, faults 837 s, the faults sharing the machine
       with other runs)

Every other row was met in both runs, and the four planted faults were caught
(the servo-sign and group-slip patches regenerated for the new files). The
uncascoded unit meets the drift row and four rows of the project's own that
the landed unit misses (sat_margin, function_hot_low, code_ratio_hot_low and
unit_gain), but it misses the function row at ss_cold, which the landed unit
meets. The composite's G / go in the fitted model runs from 43 at ss_cold to
about 1400 at ff, -20 C, 1.32 V, so a fit that keeps ff_hot below 0.3 dB of
peaking rounds ss_cold off below the thd tone, and a fit that keeps ss_cold
flat peaks 0.46 dB at ff_hot (design failures, note 41, with three attempts).
THD at ff, -20 C, 1.32 V is -34.8 dBc on its schematic, against -35.98 dBc of
the landed unit on the extracted core (listed item crossing_thd_ff_cold).
Besides the model fit at that point, no crossing of the uncascoded unit was
run on the extracted core. The landed unit stays, and scripts/side_fit.py,
which fits the sides on a corner's fitted model and centres the top code by
rbias, is kept for the next fit. The spread of G / go comes from the cross
pair's narrow tail, whose share of the tail current moves with process; a 0.6
by 5 um tail holds A at 1.2 V and 27 C within 77 to 88 over the three
processes on the schematic (note 41), and is the next step.
