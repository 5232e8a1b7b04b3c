=================================================================
foygm, programmable fourth-order Gm-C low-pass filter, datasheet
=================================================================

1. Description
==============

foygm is a fourth-order Butterworth Gm-C low-pass filter for the zero-IF
baseband of a wideband receiver on IHP SG13G2. A 3-bit code sets its cutoff
from 14.5 to 40 MHz. Every transconductor is built from eleven identical unit
cells, four always on and groups of 1, 2 and 4 on the code, and a code only
steers each unit's tail current between its main pair and an identical dummy
pair. The capacitance at every integrating node therefore stays the same at
every code, so the cutoff follows the code ratio and the response shape holds.
Each biquad's Q is a capacitor ratio. The unit transconductance is locked to
an external resistor by a replica unit in the bias block. A test mode puts
either biquad's output on a pair of pads through 3.3 V PMOS followers, and a
test sequencer steps the code and the biquad on each tester strobe.

The filter is two Gm-C biquads, the high-Q section first. Each biquad has four
identical composite transconductors (input, damping, feedback and forward),
cap_cmim on its two integrating nodes and a common-mode loop on each node.

::

              +----------------- biquad 1 (Q 1.31) -----------------+   +---- biquad 2 (Q 0.54) ----+
   inp/inn -->| Gin -> node A (Ca) -> Gfwd -> node B (Cb) ----------+-->| same, node A and node B   |--> outp/outn
              | Gdmp and Gfb back into node A                       |   |                           |
              | cmfb_detector and cmfb_servo on node A and node B   |   +-------------+-------------+
              +-------------------------------+---------------------+                 |
                                              +-----> test_mux <----------------------+
                                                          |
                                                   test_buffer --> padp/padn (vddio)

   rbias --> bias (replica-unit gm lock): vbn vbp vcas vcm ibuf
   code0..2, test_en, mux_sel --> code_driver --> selects, mux and buffer enables
   strobe, rst_n, test_en, code_in, mux_in --> test_sequencer --> code0..2, mux_sel

Node A of each biquad obeys s Ca vA = G (vin - vB - vA) and node B
s Cb vB = G vA, so w0 = G / sqrt(Ca Cb) and Q = sqrt(Ca / Cb). With N units
on, G = N gu and the cutoff is 40 MHz x N / 11.

2. Pins
=======

The filter has the pins below. The sequencer's pins are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, common mode on vcm
   * - outp, outn
     - out
     - differential output about vcm
   * - vcm
     - out
     - common-mode reference for the driving stage
   * - code0, code1, code2
     - in
     - cutoff code, 0 (14.5 MHz) to 7 (40 MHz)
   * - test_en
     - in
     - test mode: test buffer on, mux closed
   * - mux_sel
     - in
     - biquad on the pads in test mode, 0 for biquad 1 and 1 for biquad 2
   * - padp, padn
     - out
     - test outputs on the pad supply
   * - rbias
     - analog
     - external resistor to vss
   * - vdd, vddio, vss
     - supply
     - core supply, pad supply, ground

3. Operating conditions
=======================

The figures in this datasheet were measured under the bench conditions
below. Their worst values are taken over the three sign-off corners given
after the table, and the crossings that miss a limit are listed in section 11.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - vddio (V)
     - 2.97
     - 3.3
     - 3.63
   * - temperature (C)
     - -20
     - 27
     - 85
   * - rbias, 0.1 % (kohm)
     -
     - 29.0
     -
   * - capacitance on rbias (pF)
     -
     -
     - 20
   * - source resistance per input side (kohm)
     -
     - 1
     -
   * - load per output side (fF)
     -
     - 100
     -
   * - load per pad (pF)
     -
     - 2
     -
   * - control pin edges (ns)
     -
     - 1
     -

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss devices, 1.08 V,
-20 C, resistors, capacitors and bipolars wcs, vddio 2.97 V) and ff_hot (ff
devices, 1.32 V, 85 C, bcs, vddio 3.63 V). The rows drift, bias_gm,
sat_margin, unit_gain and unit_gain_change are also run at 1.08 and 1.32 V
and at -20 and 85 C at each corner's process, and function_hot_low and
code_ratio_hot_low at 85 C and 1.08 V.

4. Electrical characteristics
=============================

The rows of the specification are held by the sign-off command on the
whole filter at tt, ss_cold and ff_hot. The table gives each figure at tt and
its worst over the corners (for drift, bias_gm and sat_margin also over 1.08
and 1.32 V and -20 and 85 C at each corner's process). All figures come from
the whole sign-off run of `.ci/run` in a clean clone on 2026-12-23, with
gm_composite and cmfb_detector simulated from their extracted layout in every
position and the other blocks as schematics ("extracted core"), at
rbias = 29.0 kohm.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 12 16 10

   * - Row
     - Figure
     - Limit
     - tt
     - Worst
     - Source
   * - code_ratio
     - f-3dB against the code ratio
     - -2 to 2 %
     - 0.23
     - 0.60 (ss_cold)
     - extracted core
   * - code_ratio_mismatch
     - the same over 30 mismatch samples, tt
     - -3 to 3 %
     - 0.92
     - 0.92 (sample 17)
     - extracted core
   * - peaking
     - passband peaking, every code
     - at most 0.3 dB
     - 0.011
     - 0.028 (ff_hot)
     - extracted core
   * - function_typical
     - top-code f-3dB, tt
     - 38.8 to 41.2 MHz
     - 39.77
     - tt only
     - extracted core
   * - f3db_absolute (stretch)
     - top-code f-3dB over process
     - 36 to 44 MHz
     - 39.77
     - 36.21 to 44.78 (ff_hot, missed)
     - extracted core
   * - drift
     - top-code f-3dB over supply and temperature
     - -5 to 5 %
     - -9.56 to 4.75
     - -12.18 (ss, 85 C, 1.08 V, missed)
     - extracted core
   * - thd
     - 200 mVppd at f-3dB/3, codes 0 and 7
     - at most -36 dBc
     - -41.19
     - -38.21 (ss_cold)
     - extracted core
   * - thd_stretch (stretch)
     - the same
     - at most -40 dBc
     - -41.19
     - -38.21 (ss_cold, missed)
     - extracted core
   * - function
     - passband gain at f-3dB/3, codes 0 and 7
     - -1.0 to 0.5 dB
     - -0.34
     - -0.69 (ff_hot)
     - extracted core
   * - noise
     - output noise, 1 kHz to 3 f-3dB, codes 0 and 7
     - at most 300 uV rms
     - 224
     - 253 (ff_hot)
     - extracted core
   * - power
     - from the 1.2 V supply, every code, tt
     - at most 2.5 mW
     - 2.12
     - tt only
     - extracted core
   * - pad_gain
     - test path at 1 MHz into 2 pF
     - -1.5 to 0 dB
     - -0.077
     - -0.083 to -0.076
     - extracted core
   * - pad_flatness
     - test path up to 40 MHz
     - at most 0.5 dB
     - 0.260
     - 0.260 (tt)
     - extracted core
   * - testmode_filter
     - filter change with test mode on
     - at most 0.1 dB
     - 0.060
     - 0.060 (tt)
     - extracted core
   * - cmfb_stability
     - phase margin of each common-mode loop
     - at least 60 deg
     - 82.6
     - 81.5 (ss_cold)
     - extracted core
   * - startup
     - bias settled within 2 % after the ramp
     - at most 5 us
     - 2.07
     - 3.77 (ss_cold)
     - extracted core
   * - model_agreement
     - model f-3dB against the transistors, every code
     - -3 to 3 %
     - 0.022
     - -0.89 (ff_hot)
     - model against extracted core
   * - sequencer_bench
     - failures of the bench around the model
     - 0
     - 0
     - tt only
     - RTL in Icarus and the model
   * - sequencer_reset
     - unknown outputs after reset
     - 0
     - 0
     - tt only
     - RTL in Icarus
   * - flow_setup
     - setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 11.05
     - 11.05
     - routed sequencer
   * - flow_hold
     - hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.126
     - 0.126
     - routed sequencer
   * - flow_routing
     - detailed-router violations
     - 0
     - 0
     - 0
     - routed sequencer
   * - core_ratio
     - one composite closed on itself, every code
     - -2 to 2 %
     - met
     - met at every corner
     - extracted layout, signoff/foygm_core.toml

Over the 30 mismatch samples of code_ratio_mismatch the top-code f-3dB at tt
spans 32.8 to 45.8 MHz (mean 39.3 MHz, sigma 2.8 MHz), and no row holds it.
The code ratio holds over the same samples, while the absolute cutoff follows
the lock of section 7, which mismatch of its replica pair and pin amplifier
moves. These figures come from `signoff sim` of bench ac at tt with the
sign-off's fixed seeds on 2026-12-24, extracted core.

The project adds rows of its own from the design reviews and the model. They
come from the same run as the table above.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 12 16 10

   * - Row
     - Figure
     - Limit
     - tt
     - Worst
     - Source
   * - model_code_ratio
     - model's own f-3dB against the code ratio
     - -2 to 2 %
     - 0.21
     - 0.57 (ss_cold)
     - model
   * - ibuf_below_vdd
     - vdd less the ibuf voltage in test mode
     - at least 0 mV
     - 745
     - 699 (ff_hot)
     - extracted core
   * - rbias_pin_ripple
     - ripple on rbias after start-up
     - at most 1 %
     - 1.5e-7
     - 2.1e-5 (ss_cold)
     - extracted core
   * - cm_error
     - node common mode less vcm, codes 0 and 7
     - -30 to 30 mV
     - -0.45
     - -25.4 (ff_hot)
     - extracted core
   * - bias_gm
     - unit gm against 1.2 V, over supply and temperature
     - -2 to 2 %
     - -1.49 to 1.49
     - 1.83 (ff, -20 C, 1.32 V)
     - schematic
   * - sat_margin
     - worst V_DS - V_DS,sat of the unit stack, over supply and temperature
     - at least 50 mV
     - -29.8 (85 C, 1.08 V)
     - -79.5 (ss, 85 C, 1.08 V, missed)
     - extracted core

Four more rows hold the function and code ratio at 85 C and 1.08 V at every
process and the gain of one unit at every drift point. Row code_ratio_hot_low
holds the specification's code ratio there, and the other three are the
project's own. Their figures come from `signoff sim` of benches ac and biasgm
at the three corners on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 12 16 10

   * - Row
     - Figure
     - Limit
     - tt
     - Worst
     - Source
   * - function_hot_low
     - small-signal gain at f-3dB/3, codes 0 and 7, 85 C, 1.08 V
     - -1.0 to 0.5 dB
     - -1.49
     - -2.09 (ss, missed)
     - extracted core
   * - code_ratio_hot_low
     - f-3dB against the code ratio, 85 C, 1.08 V
     - -2 to 2 %
     - 0.94
     - 2.99 (ss, missed)
     - extracted core
   * - unit_gain
     - gm / go of one conducting unit on the bias block
     - at least 21
     - 12.6 (85 C, 1.08 V)
     - 9.3 (ff, 85 C, 1.08 V, missed)
     - schematic
   * - unit_gain_change
     - 1/A against 1.2 V and 27 C, same process
     - -0.01 to 0.01
     - 0.065 (85 C, 1.08 V)
     - 0.091 (ff, 85 C, 1.08 V, missed)
     - schematic

The missed rows, drift, sat_margin and the four above, are open items
(section 11).

5. Cutoff codes
===============

The table gives the units on and the cutoff at each code: the nominal value
40 MHz x N / 11, and the f-3dB of bench ac at each corner with its error
against the code ratio to the top code at that corner. The figures come from
the whole sign-off run of section 4, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 14 14 14 14 14

   * - Code
     - N
     - Nominal (MHz)
     - tt (MHz)
     - ss_cold (MHz)
     - ff_hot (MHz)
     - Ratio error, tt (%)
     - Worst ratio error (%)
   * - 0
     - 4
     - 14.55
     - 14.49
     - 13.25
     - 16.24
     - 0.23
     - 0.60
   * - 1
     - 5
     - 18.18
     - 18.11
     - 16.54
     - 20.32
     - 0.21
     - 0.51
   * - 2
     - 6
     - 21.82
     - 21.73
     - 19.84
     - 24.40
     - 0.19
     - 0.45
   * - 3
     - 7
     - 25.45
     - 25.35
     - 23.12
     - 28.48
     - 0.16
     - 0.34
   * - 4
     - 8
     - 29.09
     - 28.96
     - 26.41
     - 32.56
     - 0.12
     - 0.28
   * - 5
     - 9
     - 32.73
     - 32.56
     - 29.68
     - 36.63
     - 0.08
     - 0.20
   * - 6
     - 10
     - 36.36
     - 36.17
     - 32.95
     - 40.71
     - 0.04
     - 0.10
   * - 7
     - 11
     - 40.00
     - 39.77
     - 36.21
     - 44.78
     - 0.00
     - 0.00

After a code change the bias lines and node common modes move before the
filter holds its new response. Bench codestep (`make codestep`) steps the
code of the idle filter with 1 ns edges, starting from the operating point
of the old code, and gives the time after the step from which the common
mode of each integrating node stays within 5 mV of its operating point at
the new code. The table gives that time for the output (outp, outn) and, in
the last row, for the pads, from `make codestep` at the three corners on
2026-12-24 with the extracted core. No other node settles more than 0.02 us
after the output. The differential response was not measured in this run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - code 3 to 4 (every switched group moves)
     - 2.51
     - 2.55
     - 2.15
   * - code 0 to 7
     - 3.26
     - 3.38
     - 3.06
   * - code 7 to 0
     - 0.77
     - 0.39
     - 0.90
   * - code 7 to 0 with test_en rising
     - 0.78
     - 0.42
     - 0.90
   * - the same, pads (padp, padn)
     - 0.64
     - 0.28
     - 0.71

In normal mode the output has settled 3.4 us after any of these code
changes. While the groups move, vcas dips by up to 477 mV and vbp rises by up
to 123 mV (code 0 to 7 at ff_hot), and vbn dips by at most 40 mV.

6. Test mode and test sequencer
===============================

With test_en high the test buffer turns on and the transmission gates
selected by mux_sel close, so the pads carry biquad 1's output (mux_sel low)
or the filter output (mux_sel high) through two sg13_hv PMOS source followers
on vddio, with their bodies on their sources. The route to the gates belongs
to the filter node in both modes, so the filter response changes by at most
0.060 dB when test mode is on (row testmode_filter, whole sign-off run of
section 4, extracted core). Pad gain and flatness
are in section 4.

The test sequencer (rtl/test_sequencer.sv) sits between the chip's control
and the filter's code and mux pins. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - strobe
     - in
     - tester strobe, the clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test_en
     - in
     - test mode; while low the state is held cleared, with no strobe needed
   * - code_in[2:0], mux_in
     - in
     - code and mux from the chip in normal mode
   * - code[2:0], mux_sel
     - out
     - to the filter: the state in test mode, code_in and mux_in otherwise

In test mode each rising strobe edge advances a 4-bit state. States 0 to 7
are codes 0 to 7 with mux 0, states 8 to 15 the same codes with mux 1, and
the state wraps from 15 to 0. Entering test mode always starts at code 0 with
mux 0, because test_en low clears the state asynchronously, also when test
mode is left in the middle of a sequence.

A measurement after a strobe or after entering test mode must wait for the
filter to settle (section 5, bench codestep on the extracted core). On
entering test mode from code 7 the pads have settled within 0.71 us of
test_en rising and the filter output within 0.90 us, at every corner. After
the strobe from code 3 to 4, which moves every switched group at once, the
output has settled within 2.6 us at every corner. The other one-code steps
were not run, nor the steps into states 8 and 0, which change mux_sel as the
code goes from 7 to 0.

Bench sequencer checks the logic in two ways. An Icarus reset test drives
the RTL through reset, both modes, 17 strobes and a mid-sequence exit, and
counts every output bit that is X or Z after rst_n (row sequencer_reset). A
self-checking bench runs the RTL in ngspice through d_cosim (Icarus) around
the behavioural model of section 9: it drives the model's code and mux pins
through bridges with set edges, probes the model with four tones, and at each
of the 16 states, after a mid-sequence exit with no strobe, after the wrap and
in normal mode it decides from the pad and output gains which code and biquad
the filter carries (row sequencer_bench).

The sequencer goes through the kit's stock OpenROAD flow (benches/flow.py,
design files in flow/) with a 20 ns strobe, tester input delays of 1 to 4 ns,
outputs compared 4 ns before the next strobe, the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners and a 5 % derate. The asynchronous clear
is timed by recovery and removal. The flow's `make lvs` fails as installed and
is not called. The routed block holds 28 cells on a 141 x 146 um die, and in
the whole sign-off run of section 4 its worst setup slack is 11.05 ns (slow
corner), its worst hold slack 0.126 ns (fast corner) and the router leaves
no violation.

7. Bias and start-up
====================

The bias block holds gm of M1 at 2 / rbias. A replica unit (tail, switch,
M1 pair and cascodes) has its gates 80 mV apart about vcm, and its
differential current is compared with the current of the rbias pin, which a
PMOS-input amplifier and a follower hold at twice that offset. Both offsets
come from one current through matched rppd, so the lock follows rbias over
supply, temperature and process. Mismatch of the replica pair and of the pin
amplifier moves it from part to part (section 4). vcm is the gate voltage of
a long diode, and vcas rides 0.3 V above vcm, so the tail node and the M1
drain follow the stack's own overdrives.
ibuf is a current sink for the test buffer and always stays below vdd (row
ibuf_below_vdd).

A resistor from vdd starts the lock, so the block has no start-up circuit of
its own. Bench startup ramps vdd and vddio from zero in 1 us and in 100 us,
with 1 fF and with 20 pF on rbias, and measures the time from the end of the
ramp until the supply current of the whole filter last leaves a 2 % band
around its conducting value. The 88 unit tails draw most of that current, so
it shows the lock itself. The ripple on rbias over the last 10 us of each
case is held by the project's own row rbias_pin_ripple.

8. Layout of the core
=====================

The core is one gm_composite and one cmfb_detector, drawn by layout/core.tcl
in Magic from the kit's device generators (`make layout`). One gm_unit is
drawn once, with its main and dummy pairs interleaved and end dummies, and
eleven copies abut in a row whose order puts the fixed units and each
switched group about the row's centre. Buses for the inputs, outputs, bias
lines and supplies cross every unit at the same height, so abutment connects
them. The composite is 260.6 x 53.2 um and the detector 16.5 x 11.0 um (GDS of
`make layout`).
Both pass the kit's DRC and LVS in signoff/foygm_core.toml, and their
capacitance-only extraction is simulated in all eight composite and all four
detector positions of every bench in section 4.

.. image:: core_layout.png

The plot of the drawn composite row and one unit is generated by
scripts/core_layout.py from build/layout/gm_composite.gds (`make layout-png`).

9. Behavioural model
====================

models/foygm.va is a Verilog-A model of the whole filter with the
filter's own pins, compiled by OpenVAF (`make model`). It is written as the
node equations of section 1. Each of the eight identical composites has
G = N gu, with N = 4 + n1 code0 + n2 code1 + n4 code2, the output
conductance, input, output and reverse capacitance of its units on and off,
an excess delay tau, and a mild odd nonlinearity G vlin tanh(v / vlin). Each
node adds the capacitance of its MIM, detector, routes and, on the biquad
outputs, the test mux and the output load. The losses of the node
capacitances grow as f^2, as the transistors' do, through one series
resistance on half of each node's capacitance. The code, mux and test pins
are analog inputs with a threshold at vdd / 2, 20 mV wide. In test mode the
pads carry the selected biquad's output at unit gain about ground, because
no bench reads the model's pad common mode or gain (bench sequencer matches
the pad signal only against the model's own references). The model is
continuous in time and holds no event or delay operator.

Bench model fits the model at each corner and compares it with the
transistors. In each run it simulates the extracted composite on the bias
block at codes 0, 1, 2, 4 and 7 (two-port terms at 1, 20.5 and 40 MHz and a
DC transfer), and the node loads read from the netlist (MIM sizes from the
filter's own instances), fits the parameters from those runs, and then runs
the fitted model and the transistor filter at every code with the f-3dB
method of bench ac. The parameters are never read from a file. The table
lists the main fitted values of the whole sign-off run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 14 14

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ff_hot
   * - gu
     - unit transconductance (uS)
     - 67.64
     - 66.11
     - 73.79
   * - n1, n2, n4
     - group weights
     - 1.000, 2.000, 4.000
     - 1.000, 2.000, 4.000
     - 1.000, 2.001, 4.001
   * - gon
     - output conductance of a unit on (nS)
     - 1009
     - 818
     - 2284
   * - cin_on
     - input capacitance of a unit on (fF)
     - 42.3
     - 44.2
     - 41.0
   * - cout_on
     - output capacitance of a unit on (fF)
     - 27.1
     - 26.9
     - 29.8
   * - tau
     - excess delay of G (ps)
     - 12.5
     - 0.9
     - 20.3
   * - vlin
     - nonlinearity, differential (mV)
     - 328
     - 253
     - 467
   * - ca1, cb1
     - load capacitance, biquad 1 (fF)
     - 2202, 849
     - 2419, 931
     - 1986, 768
   * - ca2, cb2
     - load capacitance, biquad 2 (fF)
     - 138, 4752
     - 150, 5214
     - 128, 4292
   * - vcm0
     - output common mode (V)
     - 0.852
     - 0.724
     - 1.026
   * - f3db_error_pct
     - model against transistors, codes 0 to 7 (%)
     - -0.003 to 0.022
     - 0.000 to 0.028
     - -0.893 to -0.411

In the whole sign-off run of section 4 the model's f-3dB agrees with the
extracted-core filter within 0.03 % at tt and ss_cold and within 0.9 % at
ff_hot (row model_agreement, 3 %), where the
fitted composite sits alone on the bias block while the filter loads vbp
with eight. Its own cutoffs follow the code ratio within 0.6 % (the
project's row model_code_ratio, 2 %), so a slip in a block that moves the
group weights shows in the model as well. The planted fault
composite_group_slip, one unit of the group of 2 on the group-of-1 select in
both the layout and the schematic, moves the fitted n1 and n2 to 2 and 1 and
puts code 1 20.2 % off its ratio in the model and in bench ac (`signoff sim`
at tt in a scratch copy with the patch, extracted core). Both of its fault
entries are caught in the whole sign-off run.

`make linearity` fits the model at tt and runs it alone with a tone at
f-3dB/3 over input level and code. The table gives THD from that run on
2026-12-23. It is the same at every code within 0.1 dB, and the gain is
-0.26 to -0.35 dB at 200 mVppd. At 200 mVppd the model reads 1.7 dB more
distortion than the transistors (-41.2 dBc in bench thd at tt), so it is
pessimistic there.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Input (mVppd)
     - 50
     - 100
     - 200
     - 400
     - 800
   * - THD, model at tt (dBc)
     - -63.2
     - -51.2
     - -39.5
     - -28.8
     - -22.0
   * - gain at code 0 (dB)
     - -0.30
     - -0.31
     - -0.35
     - -0.54
     - -1.36

10. Curves
==========

The curves below are drawn by committed scripts. Each names its run on
the plot.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - File
     - Content
     - Run and script
   * - response_tt.png
     - gain against frequency at every code, tt, extracted core
     - whole sign-off run of section 4, scripts/response.py (`make filter`
       draws it again from a run of bench ac at tt)
   * - drift.png
     - top-code f-3dB change over supply and temperature at each process,
       extracted core
     - whole sign-off run of section 4, `make drift-plot`,
       scripts/drift_plot.py
   * - thd_noise_code.png
     - THD at 200 mVppd and output noise at every code, tt, extracted core
     - `make sweep` on 2026-12-23 (benches noisesweep and thdsweep at tt,
       extracted core), scripts/code_plot.py
   * - core_layout.png
     - the drawn composite row and one unit
     - `make layout-png`, scripts/core_layout.py

.. image:: response_tt.png

.. image:: drift.png

.. image:: thd_noise_code.png

THD is -41.2 dBc at every code at tt and the output noise falls from 224 uV
rms at code 0 to 210 uV rms at code 7 (`make sweep`), because the unit cells
and the node capacitance are the same at every code.

11. Open items
==============

Two rows of the specification (the drift, and the code ratio at 85 C and
1.08 V), four rows of the project's own, one figure of the design review and
the THD at one crossing are not met. Each stays on the pending list
(signoff/pending) with its best figure (drift and sat_margin from the whole
sign-off run of section 4, the rows at 85 C and 1.08 V and the unit gain
from `signoff sim` of benches ac and biasgm at the three corners, the THD
crossing from `signoff sim` of bench thd at ff_hot with -20 C on 2026-12-24,
extracted core). Analysis with three recorded attempts is in the design
failures (doc/failures.rst, notes 17, 21, 23 and 24), and note 36 gives the
four bias changes tried at the THD crossing. All but the last two share one
cause: at 85 C and 1.08 V the tail, M1, cascode and loads of a unit do not
fit in the supply with margin, so the unit's gain and transconductance fall
there. Two other unit stacks were tried against it (notes 29 to 34). The
uncascoded one met the drift row on its extracted core but missed the
function row at ss_cold, which the landed unit meets (notes 37 to 41), so the
landed unit stays.

.. list-table::
   :header-rows: 1
   :widths: 24 20 26 30

   * - Item
     - Limit
     - Best figure
     - Where
   * - drift (row)
     - -5 to 5 %
     - -12.2 %
     - ss_cold process, 85 C, 1.08 V; met at 1.32 V and at -20 C
   * - sat_margin (project's row)
     - at least 50 mV
     - -79.5 mV
     - ss_cold process, 85 C, 1.08 V
   * - function_hot_low (project's row)
     - -1.0 to 0.5 dB
     - -2.09 dB
     - ss, 85 C, 1.08 V, bench ac, extracted core
   * - code ratio at 85 C, 1.08 V (row code_ratio_hot_low)
     - -2 to 2 %
     - 2.99 %
     - ss, 85 C, 1.08 V, bench ac, extracted core
   * - unit_gain (project's row)
     - at least 21
     - 9.3
     - ff, 85 C, 1.08 V, bench biasgm, schematic
   * - unit_gain_change (project's row)
     - -0.01 to 0.01
     - 0.091
     - ff, 85 C, 1.08 V, bench biasgm, schematic
   * - gm/ID of M1 at -20 C
     - at most 8.5
     - 10.0
     - ss_cold, composite bench by `signoff sim`, extracted composite; THD
       is met there
   * - THD at ff, -20 C, 1.32 V (crossing_thd_ff_cold)
     - at most -36 dBc
     - -35.98 dBc
     - code 7, bench thd, extracted core, outside CI; the cascodes sit at
       their saturation edge because the vcas step rises with the supply

The stretch rows are printed and gate nothing: the top-code f-3dB spans 36.2
to 44.8 MHz over process against 36 to 44 MHz, and THD reaches -38.2 dBc at
ss_cold against -40 dBc (whole sign-off run of section 4, extracted core).
