# foygm

foygm is a fourth-order Butterworth Gm-C low-pass filter for the zero-IF
baseband of a wideband receiver on IHP SG13G2. A 3-bit code sets its cutoff
from 14.5 to 40 MHz. Every transconductor is built from eleven identical unit
cells, and a code only steers each unit's tail current between its main pair
and an identical dummy pair, so the capacitance at every integrating node
stays the same at every code and the response shape holds. The circuit runs
from 1.08 to 1.32 V between -20 and 85 C, and a test mode puts either biquad's
output on a pad through 3.3 V PMOS followers.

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

 rbias --> bias: constant-gm core, start-up, vbn vbp vcas vcm ibuf      code0..2, test_en, mux_sel --> code_driver
```

## 2. Results

The table gives each row of the specification with its figure at the typical
corner. Every value comes from the schematic with estimated wire loads,
from `signoff run signoff/foygm.toml` (or the `signoff sim` command in the
last column, which runs the same bench). Rows not met at every corner are
listed, with their figures, in signoff/pending.

RESULTS_TABLE

The response at tt, from `make filter`, is drawn in doc/response_tt.png,
which scripts/response.py generates from the ac bench.

## 3. Use

Two commands do all the set-up on a fresh machine that has the kit under
$PDK_ROOT (ihp-sg13g2), ngspice 45, Python 3.11 and `signoff`:

```
make filter    # whole filter at tt: response table, plot and the figures of ac, thd, noise and power
make test      # tests of the measurement scripts
```

`make composite` characterises one composite at tt and ff_hot, and
`make codestep` steps the code from 3 to 4 at ss_cold. `make signoff` runs
the whole sign-off, as CI does.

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
| rbias | external resistor to vss, RBIAS_VALUE, 0.1 %, at most 20 pF on the pin |
| vdd, vddio, vss | 1.2 V core supply, 3.3 V pad supply, ground |

The benches drive the input through 1 kohm per side and the control pins
through 1 kohm with 1 ns edges.

## 5. Documents

doc/design_review.rst holds the review table of the plan, and
doc/failures.rst each design failure met on the way, with its cause and fix.
The datasheet is not written yet.
