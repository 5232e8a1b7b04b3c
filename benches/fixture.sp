* ==============================================================================
* fixture.sp    supplies, pins and loads around foygm
* ==============================================================================
* Each bench defines the source pair srcp and srcn around vcm. Code and mode
* pins start low and are raised from the control block with alter.

.include ../circuit/foygm.sp

.include rbias.sp

* supplies, flat; the startup bench replaces the pwl with a ramp
Vdd    vdd    0      dc {vdd}   pwl(0 {vdd} 1 {vdd})
Vddio  vddio  0      dc {vddio} pwl(0 {vddio} 1 {vddio})

* external bias resistor, 0.1% off chip; Cpin is the pad, package and board
* capacitance on the pin, at most 20 pF, which the startup bench switches in
Rbias  rbias  0      {rext}
Cpin   rbias  0      1f

* driving stage, 1 kohm per side
Rsp    srcp   inp    1k
Rsn    srcn   inn    1k

* output and pad loads
Cop    outp   0      100f
Con    outn   0      100f
Cpp    padp   0      2p
Cpn    padn   0      2p

* control pins through 1 kohm
Vc0    c0     0      pwl(0 0 1 0)
Vc1    c1     0      pwl(0 0 1 0)
Vc2    c2     0      pwl(0 0 1 0)
Vten   ten    0      pwl(0 0 1 0)
Vmux   mux    0      pwl(0 0 1 0)
Rc0    c0     code0  1k
Rc1    c1     code1  1k
Rc2    c2     code2  1k
Rten   ten    test_en 1k
Rmux   mux    mux_sel 1k

XDUT   inp inn outp outn vcm code0 code1 code2 mux_sel test_en padp padn rbias vdd vddio 0 foygm
