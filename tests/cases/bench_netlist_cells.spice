* leaf cells of the filter, bodies cut short
.subckt gm_composite inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss
XU1 inp inn outp outn vbn vbp vcas vcmfb vdd vss vdd vss gm_unit
.ends gm_composite
.subckt cmfb_detector outp outn vdet vbn vdd vss
XM1 vdd outp vdet vss sg13_lv_nmos w=2u l=1u ng=1
.ends cmfb_detector
.SUBCKT cmfb_servo vdet vcm vcmfb vbn vdd vss
XM1 vdd vcm vref vss sg13_lv_nmos w=2u l=1u ng=1
.ENDS cmfb_servo
.subckt bias rbias vbn vbp vcas vcm ibuf vdd vss
XM1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
.ends bias
.subckt code_driver code0 code1 code2 test_en mux_sel sel1 sel1b sel2 sel2b sel4 sel4b mxa mxab mxb mxbb ten tenb vdd vss
XM1 sel1b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends code_driver
.subckt test_mux ap an bp bn mxa mxab mxb mxbb outp outn vdd vss
XM1 ap mxa outp vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends test_mux
.subckt test_buffer inp inn padp padn ten tenb ibuf vddio vdd vss
XM1 vss inp padp vddio sg13_hv_pmos w=10u l=0.45u ng=1
.ends test_buffer
