* ==============================================================================
* codestep_fixture.sp    RC stand-in for the filter under bench codestep
* ==============================================================================
* Each node common mode follows 0.1 V per code unit, and the pads 0.5 V with
* test_en, through its own RC. A step of D volts therefore leaves a 5 mV band
* tau ln(D / 5 mV) after the edge. The bias lines move with the difference
* between the code level and its 100 ns lag: vbn dips 0.2 D, vcas dips D and
* vbp rises 0.5 D on a rising code. The test scales every tau with tauscale.

.param tauscale=1

.subckt stage in out tau=100n
R1     in     out    1k
C1     out    0      {tau * tauscale / 1k}
.ends stage

.subckt foygm outp outn code0 code1 code2 test_en padp padn
Bcode  target 0      v = 0.1 * (v(code0) + 2 * v(code1) + 4 * v(code2)) / 1.2
Bpad   padset 0      v = 0.5 * v(test_en) / 1.2
XA1P   target xbq1.ap stage tau=100n
XA1N   target xbq1.an stage tau=100n
XB1P   target midp   stage tau=200n
XB1N   target midn   stage tau=200n
XA2P   target xbq2.ap stage tau=50n
XA2N   target xbq2.an stage tau=50n
XB2P   target outp   stage tau=150n
XB2N   target outn   stage tau=150n
XPP    padset padp   stage tau=80n
XPN    padset padn   stage tau=80n
XLAG   target lag    stage tau=100n
Bvbn   vbn    0      v = 0.4 - 0.2 * (v(target) - v(lag))
Bvcas  vcas   0      v = 1.0 - (v(target) - v(lag))
Bvbp   vbp    0      v = 0.7 + 0.5 * (v(target) - v(lag))
.ends foygm

Vdd    vdd    0      dc 1.2
Vcm    vcm    0      dc 0.6
Vc0    code0  0      pwl(0 0 1 0)
Vc1    code1  0      pwl(0 0 1 0)
Vc2    code2  0      pwl(0 0 1 0)
Vten   test_en 0     pwl(0 0 1 0)
Rsp    srcp   0      1k
Rsn    srcn   0      1k

XDUT   outp outn code0 code1 code2 test_en padp padn foygm
