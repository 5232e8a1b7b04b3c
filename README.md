# foygm

foygm is a fourth-order Butterworth Gm-C low-pass filter for the zero-IF
baseband of a wideband receiver on IHP SG13G2. A 3-bit code sets its cutoff
from 14.5 to 40 MHz. Every transconductor is built from eleven identical unit
cells, and a code only steers each unit's tail current between its main pair
and an identical dummy pair, so the capacitance at every integrating node
stays the same at every code and the response shape holds. It is specified
from 1.08 to 1.32 V between -20 and 85 C, and a test mode puts either biquad's
output on a pad through 3.3 V PMOS followers. The unit transconductance is
locked to an external resistor by a replica unit, and the core
(gm_composite and cmfb_detector) is drawn and simulated from its extraction
in every position. A Verilog-A model, fitted at each corner from block
simulations, follows the transistors' cutoff, and a SystemVerilog test
sequencer steps the code and the biquad on each tester strobe. Every row is
met at every corner except the cutoff drift at 85 C and 1.08 V and the rows
that share its cause there: the specification's code ratio at that point,
and the project's own rows for the function at that point, the stack's
saturation margin and the unit gain. At the crossing of ff, -20 C and
1.32 V, which CI does not run, THD of the top code misses too (-35.98 dBc
against -36 dBc, section 2). The datasheet is doc/datasheet.rst.

## 1. Block diagram

The high-Q biquad comes first. Each biquad has four composite
transconductors (input, damping, feedback and forward) and a common-mode
loop on each of its two integrating nodes.

```
            +-------------------- biquad 1 (Q 1.31) --------------------+   +----- biquad 2 (Q 0.54) -----+
 inp/inn -->| Gin -> node A (Ca) -> Gfwd -> node B (Cb) -+--------------+-->| same, node A and node B     |--> outp/outn
            |   Gdmp, Gfb back into node A               |              |   |                             |
            |   cmfb_detector + cmfb_servo on A and on B |              |   +--------------+--------------+
            +--------------------------------------------+--------------+                  |
                                                         |                                 |
                                                         +------> test_mux <---------------+
                                                                     |
                                                              test_buffer --> padp/padn (vddio)

 rbias --> bias: replica-unit gm lock, vbn vbp vcas vcm ibuf            code0..2, test_en, mux_sel --> code_driver
 strobe, rst_n, test_en, code_in, mux_in --> test_sequencer (rtl/test_sequencer.sv) --> code0..2, mux_sel
```

## 2. Results

The table gives each row with its figure at tt and its worst over tt, ss_cold
and ff_hot (for drift, bias_gm and sat_margin over 1.08 and 1.32 V and -20 and
85 C at each). All figures come from the whole sign-off run in CI, in a clean
clone, on 2026-12-23 (`.ci/run`), with gm_composite and cmfb_detector
simulated from their extracted layout in every position and the other blocks
as schematics, at rbias = 29.0 kohm. Rows not met are listed with their
figures and reasons in signoff/pending.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| code_ratio | -2 to 2 % | 0.23 | 0.60 at ss_cold | met |
| code_ratio_mismatch (30 samples, tt) | -3 to 3 % | 0.92 | 0.92 | met |
| peaking | at most 0.3 dB | 0.011 | 0.028 at ff_hot | met |
| function_typical | 38.8 to 41.2 MHz | 39.77 | tt only | met |
| f3db_absolute (stretch) | 36 to 44 MHz | 39.77 | 44.8 at ff_hot | missed, stretch |
| drift | -5 to 5 % | -9.5 to 4.7 | -12.2 at ss_cold, 85 C, 1.08 V | missed, pending |
| thd | at most -36 dBc | -41.2 | -38.2 at ss_cold | met |
| thd_stretch (stretch) | at most -40 dBc | -41.2 | -38.2 at ss_cold | missed at ss_cold |
| function | -1.0 to 0.5 dB | -0.34 | -0.69 at ff_hot | met |
| noise | at most 300 uV | 224 | 253 at ff_hot | met |
| power | at most 2.5 mW | 2.12 | tt only | met |
| pad_gain | -1.5 to 0 dB | -0.078 | -0.083 at ff_hot | met |
| pad_flatness | at most 0.5 dB | 0.260 | 0.260 at tt | met |
| testmode_filter | at most 0.1 dB | 0.060 | 0.060 at tt | met |
| cmfb_stability | at least 60 deg | 82.6 | 81.5 at ss_cold | met |
| startup | at most 5 us | 2.07 | 3.77 at ss_cold | met |
| core_ratio (signoff/foygm_core.toml) | -2 to 2 % | met | met | SIGNOFF PASS |
| model_agreement (model against transistors) | -3 to 3 % | 0.022 | -0.89 at ff_hot | met |
| sequencer_bench (failures) | 0 | 0 | tt only | met |
| sequencer_reset (unknown outputs) | 0 | 0 | tt only | met |
| flow_setup | at least 0 ns | 11.05 | slow and fast | met |
| flow_hold | at least 0 ns | 0.126 | slow and fast | met |
| flow_routing | 0 | 0 | | met |

Over the 30 mismatch samples of code_ratio_mismatch the top-code f-3dB at tt
spans 32.8 to 45.8 MHz (sigma 2.8 MHz), and no row holds it (`signoff sim` of
bench ac at tt with the sign-off's fixed seeds, extracted core, 2026-12-24).

The project's own rows:

| row | limit | tt | worst | status |
|---|---|---|---|---|
| ibuf_below_vdd | at least 0 mV | 745 | 699 at ff_hot | met |
| rbias_pin_ripple | at most 1 % | 1.5e-7 | 2.1e-5 at ss_cold | met |
| cm_error | -30 to 30 mV | -0.45 | -25.4 at ff_hot | met |
| bias_gm (supply term of unit gm) | -2 to 2 % | -1.49 to 1.49 | 1.83 at ff_hot, -20 C, 1.32 V | met |
| sat_margin | at least 50 mV | -29.8 at 85 C, 1.08 V | -79.5 at ss_cold, 85 C, 1.08 V | missed, pending |
| model_code_ratio (model's own cutoffs) | -2 to 2 % | 0.21 | 0.57 at ss_cold | met |

Four more rows hold the case of 85 C and 1.08 V at every process, and A of
one unit on the bias block at every drift point. Row code_ratio_hot_low holds
the specification's code ratio there, and the other three are the project's
own. Their figures come from `signoff sim` of benches ac and biasgm at tt,
ss_cold and ff_hot on 2026-12-23, ac with the extracted core and biasgm on the
schematic.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| function_hot_low (gain at the thd tone, 85 C, 1.08 V) | -1.0 to 0.5 dB | -1.49 | -2.09 at ss | missed, pending |
| code_ratio_hot_low (85 C, 1.08 V) | -2 to 2 % | 0.94 | 2.99 at ss | missed, pending |
| unit_gain (A = gm / go of one unit) | at least 21 | 12.6 at 85 C, 1.08 V | 9.3 at ff, 85 C, 1.08 V | missed, pending |
| unit_gain_change (1/A against 1.2 V, 27 C) | -0.01 to 0.01 | 0.065 at 85 C, 1.08 V | 0.091 at ff, 85 C, 1.08 V | missed, pending |

gm/ID of M1 at -20 C (10.0 against the 8.5 that the design review aims at)
is not met either and stands in signoff/pending with three recorded attempts
(design failures, note 24). The drift row, the four rows above and the
saturation margin share one cause (note 21): at 85 C and 1.08 V the tail,
M1, cascode and loads do not fit in the supply with margin. Two other unit
stacks were tried against it, the cascoded unit with a series-resistor lead
and the uncascoded unit with a cross-coupled pair (doc/design_review.rst,
sections 4 and 6, and design failures, notes 29 to 34 and 37 to 41). The
uncascoded unit, drawn and carried through the filter, met the drift row,
sat_margin, function_hot_low, code_ratio_hot_low and unit_gain in a whole
sign-off run on its extracted core (2026-12-24), but missed the function row
at ss_cold (-1.06 dB), which the landed unit meets, so the landed unit stays.

The crossings outside CI (doc/design_review.rst, section 5; `signoff sim` of
benches ac and thd on the extracted core, 2026-12-23) add one miss to the
rows above: THD of the top code at ff, -20 C, 1.32 V is -35.98 dBc against
-36 dBc, with the cascodes at their saturation edge because the vcas step
rises with the supply (design failures, note 36). It stands in
signoff/pending as crossing_thd_ff_cold.

The datasheet (doc/datasheet.rst) gives the code table, the model's fitted
parameters and linearity record, the sequencer and its flow, and the curves:
the response at every code at tt (doc/response_tt.png, from the same run,
and `make filter` draws it again), the
top-code drift at each process (doc/drift.png, `make drift-plot` from the
whole sign-off run) and THD and noise at every code (doc/thd_noise_code.png,
`make sweep`).

## 3. Use

Two commands do all the set-up on a fresh machine that has the kit under
$PDK_ROOT (ihp-sg13g2), ngspice 45, OpenVAF, Icarus Verilog, Magic, OpenROAD
with its flow scripts in $FLOW_HOME, Python 3.11 and `signoff`:

```
make filter    # whole filter at tt: response table, plot and the figures of ac, thd, noise and power
make test      # tests of the measurement scripts
```

`python3 scripts/cap_sizing.py` gives the cap_cmim sides of the four nodes
from the lossy node equations, given G and A of a composite and its input
and output capacitance per side (composite bench) and the other loads of
each node. `scripts/side_fit.py` fits the sides on the model that bench
model fitted at one corner, with node A of the second section held, and
gives the rbias that centres the top code on the typical corner's fit.
`make model` compiles the Verilog-A model with OpenVAF into build/models,
where benches model and sequencer read it (bench model fails when it is
older than models/foygm.va), `make linearity` fits it at tt and runs it over input level and code,
`make sequencer` runs the sequencer's reset test and its bench around the
model, and `make flow` takes the sequencer through the kit's stock
OpenROAD flow in build/flow (its `make lvs` fails as installed and is not
called). `make sweep` runs noise and THD at every code at tt, and
`make drift-plot RUN=name` draws doc/drift.png from the last `make signoff`.
`make composite` characterises one composite at tt and ff_hot,
`make codestep` steps the code from 3 to 4, 0 to 7 and 7 to 0 and enters
test mode at each corner (datasheet, sections 5 and 6), and `make cmstep`
steps the input common mode by 100 mV at each corner. These benches carry
no row, so the sign-off does not run them. `make signoff` runs the whole
sign-off of the filter, as CI does.

`make layout` draws the core (gm_composite and cmfb_detector) with Magic
from layout/core.tcl into build/layout, `make core` checks its DRC, LVS and
extraction against signoff/foygm_core.toml and writes the C-only netlists to
build/extracted, and `make layout-png` draws doc/core_layout.png from the GDS.
`signoff run signoff/foygm_core.toml` adds bench core, which closes one
composite on its own outputs (the damping connection) into a fixed
capacitor and holds its f-3dB at each code to the code ratio.
The device sizes of the core are one table at the top of layout/core.tcl,
which must follow every change of size in circuit/gm_composite.sp and
circuit/cmfb_detector.sp.

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of this repository. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## 4. Pins and bench conditions

The table lists the pins of foygm.

| pin | function |
|---|---|
| inp, inn | differential input, common mode on vcm |
| outp, outn | differential output, 100 fF per side on the bench |
| vcm | common-mode reference for the driving stage |
| code0, code1, code2 | cutoff code, 0 (14.5 MHz) to 7 (40 MHz) |
| test_en, mux_sel | test mode, and the biquad put on the pads (0 for biquad 1) |
| padp, padn | test outputs, 2 pF per side on the bench |
| rbias | external resistor to vss, 29.0 kohm, 0.1 %, at most 20 pF on the pin |
| vdd, vddio, vss | 1.2 V core supply, 3.3 V pad supply, ground |

The benches drive the input through 1 kohm per side and the control pins
through 1 kohm with 1 ns edges.

## 5. Blocks

Each leaf block is one SPICE file in circuit/. The table gives their ports.

| cell | ports |
|---|---|
| gm_composite | inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss |
| cmfb_detector | outp outn vdet vbn vdd vss |
| cmfb_servo | vdet vcm vcmfb vbn vdd vss |
| bias | rbias vbn vbp vcas vcm ibuf vdd vss |
| code_driver | code0 code1 code2 test_en mux_sel sel1 sel1b sel2 sel2b sel4 sel4b mxa mxab mxb mxbb ten tenb vdd vss |
| test_mux | ap an bp bn mxa mxab mxb mxbb outp outn vdd vss |
| test_buffer | inp inn padp padn ten tenb ibuf vddio vdd vss |

The unit cell needs a cascode for its gain (G / go 64 at tt, composite bench
on the extracted composite, `signoff sim` on 2026-12-23), so gm_composite and
bias carry one more net than the plan gave them, vcas, the cascode gate bias
from bias. biquad passes it on. Besides its main pair, dummy pair, steered
tail and switched loads, each unit holds cascodes on both pairs, a 15 fF
cap_cmim from each input to the opposite cascode source (the phase advance
that cancels the lag of M1 and its cascode), pull-ups that hold the idle
pair's drains at vdd, and switches that put the idle unit's cascode gate on
vss and its load gates on vdd. doc/failures.rst tells why each was added.
ibuf is a current sink from test_buffer into bias, and always stays below vdd.

The bias holds gm of M1 at 2 / rbias. A replica unit (tail, switch, M1 pair
and cascodes) has its gates 80 mV apart about vcm, and its differential
current is compared with the current of the rbias pin, which a PMOS-input
amplifier and a follower hold at twice that offset. Both offsets come from
one current through matched rppd, so the lock follows rbias over supply,
temperature and process. Mismatch of the replica pair and of the pin
amplifier moves it from part to part (section 2). A resistor from vdd
starts the lock without a start-up circuit of its own.
vcm is the gate voltage of a long diode, and vcas rides 0.3 V above vcm, so
the tail node and the M1 drain follow the stack's own overdrives.

## 6. Documents

doc/design_review.rst holds the review tables of the plan and the crossing
runs, and doc/failures.rst each design failure met on the way, with its cause
and fix. doc/core_layout.png shows the drawn composite row and one unit; it
is generated by scripts/core_layout.py from build/layout/gm_composite.gds.
doc/datasheet.rst is the datasheet.
