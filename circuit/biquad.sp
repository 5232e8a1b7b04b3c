* ==============================================================================
* biquad.sp    Gm-C biquad with four composites and two CMFB loops
* ==============================================================================
* Node A: s Ca vA = G (vin - vB - vA). Node B: s Cb vB = G vA. Ca and Cb are
* sized from the lossy node equations with the unit gain A = G / go, so the MIM
* side of each node is the total less the composites, detector and wire.
* wa and wb are the sides of the square cap_cmim on node A and node B.

.include gm_composite.sp
.include cmfb_detector.sp
.include cmfb_servo.sp

.subckt biquad inp inn outp outn vbn vbp vcas vcm sel1 sel1b sel2 sel2b sel4 sel4b vdd vss
+ wa=30u wb=30u

* ------------------------------------------------------------------------------
* Transconductors
* ------------------------------------------------------------------------------

* input, +G vin into node A
XGIN   inp  inn  ap   an   vbn vbp vcas vcmfba sel1 sel1b sel2 sel2b sel4 sel4b vdd vss gm_composite

* damping, -G vA into node A
XGDMP  an   ap   ap   an   vbn vbp vcas vcmfba sel1 sel1b sel2 sel2b sel4 sel4b vdd vss gm_composite

* feedback, -G vB into node A
XGFB   outn outp ap   an   vbn vbp vcas vcmfba sel1 sel1b sel2 sel2b sel4 sel4b vdd vss gm_composite

* forward, +G vA into node B
XGFWD  ap   an   outp outn vbn vbp vcas vcmfbb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss gm_composite

* ------------------------------------------------------------------------------
* Common-mode loops
* ------------------------------------------------------------------------------

XDETA  ap   an   vdeta  vbn vdd vss cmfb_detector
XSRVA  vdeta vcm vcmfba vbn vdd vss cmfb_servo

XDETB  outp outn vdetb  vbn vdd vss cmfb_detector
XSRVB  vdetb vcm vcmfbb vbn vdd vss cmfb_servo

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------

XCAP   ap   vss cap_cmim w={wa} l={wa}
XCAN   an   vss cap_cmim w={wa} l={wa}
XCBP   outp vss cap_cmim w={wb} l={wb}
XCBN   outn vss cap_cmim w={wb} l={wb}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWAP   ap     vss cparasitic c=50f     $ node A across four composites
XWAN   an     vss cparasitic c=50f
XWBP   outp   vss cparasitic c=50f
XWBN   outn   vss cparasitic c=50f
XWFA   vcmfba vss cparasitic c=40f     $ gate line to 33 units
XWFB   vcmfbb vss cparasitic c=20f

.ends biquad
