* ==============================================================================
* foygm.sp    programmable fourth-order Butterworth Gm-C low-pass filter
* ==============================================================================

.include biquad.sp
.include bias.sp
.include code_driver.sp
.include test_mux.sp
.include test_buffer.sp

.subckt foygm inp inn outp outn vcm code0 code1 code2 mux_sel test_en padp padn rbias vdd vddio vss

* ------------------------------------------------------------------------------
* Bias and control
* ------------------------------------------------------------------------------

XBIAS  rbias vbn vbp vcas vcm ibuf vdd vss bias

XCODE  code0 code1 code2 test_en mux_sel sel1 sel1b sel2 sel2b sel4 sel4b
+      mxa mxab mxb mxbb ten tenb vdd vss code_driver

* ------------------------------------------------------------------------------
* Filter, high-Q section first
* ------------------------------------------------------------------------------

* The MIM sides come from the lossy node equations of biquad.sp with G of
* 765 uS at code 7, the unit gain A = 60 and the node capacitance of the
* extracted core at tt (composite input 452 fF, output 268 fF per side, plus
* detector, routes and the output load). Node A of the second section
* already carries 1.78 pF against the 1.70 pF its Q wants, so its MIM is the
* smallest the model allows (7 um) and the other three sides were fitted,
* with that node fixed, for a flat response at 41 MHz in the equations.
* rbias then sets the top code at 40 MHz.

XBQ1   inp  inn  midp midn vbn vbp vcas vcm sel1 sel1b sel2 sel2b sel4 sel4b vdd vss biquad
+      wa=37.7u wb=22.2u
XBQ2   midp midn outp outn vbn vbp vcas vcm sel1 sel1b sel2 sel2b sel4 sel4b vdd vss biquad
+      wa=7.0u wb=55.0u

* ------------------------------------------------------------------------------
* Test path
* ------------------------------------------------------------------------------

XMUX   midp midn outp outn mxa mxab mxb mxbb gatep gaten vdd vss test_mux
XBUF   gatep gaten padp padn ten tenb ibuf vddio vdd vss test_buffer

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWMP   midp  vss cparasitic c=40f    $ route to the test gates
XWMN   midn  vss cparasitic c=40f
XWOP   outp  vss cparasitic c=40f
XWON   outn  vss cparasitic c=40f
XWGP   gatep vss cparasitic c=5f
XWGN   gaten vss cparasitic c=5f
XWVBN  vbn   vss cparasitic c=300f   $ bias lines across both biquads
XWVBP  vbp   vss cparasitic c=300f
XWVCAS vcas  vss cparasitic c=300f
XWVCM  vcm   vss cparasitic c=150f
XWS1   sel1  vss cparasitic c=60f
XWS1B  sel1b vss cparasitic c=60f
XWS2   sel2  vss cparasitic c=80f
XWS2B  sel2b vss cparasitic c=80f
XWS4   sel4  vss cparasitic c=100f
XWS4B  sel4b vss cparasitic c=100f

.ends foygm
