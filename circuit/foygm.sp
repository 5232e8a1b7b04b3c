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
* 781 uS at code 7, the unit gain A = 62 measured at tt, and the node
* parasitics (node A 1107 fF, node B 947 fF in the first section and 677 fF
* in the second). The target in those equations is 40.95 MHz: sides sized for
* 40.8 and 41.6 MHz gave 39.8 and 40.7 MHz in the ac bench at tt (schematic),
* so the transistors sit about 2.4 % below the equations.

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
