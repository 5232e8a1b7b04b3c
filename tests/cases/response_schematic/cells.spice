* The cells of bench ac
* gm_composite
.subckt gm_unit inp inn outp outn vbn vbp vcas vcmfb sel selb vdd vss
XM1 dn inp tailm vss sg13_lv_nmos w=1u l=1u ng=1
XM2 dp inn tailm vss sg13_lv_nmos w=1u l=1u ng=1
.ends gm_unit

.subckt gm_composite inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss
XU1 inp inn outp outn vbn vbp vcas vcmfb vdd vss vdd vss gm_unit
XU2 inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b vdd vss gm_unit
.ends gm_composite

* cmfb_detector
.subckt cmfb_detector outp outn vdet vbn vdd vss
XM1 vdd outp vdet vss sg13_lv_nmos w=2u l=1u ng=1
XM2 vdd outn vdet vss sg13_lv_nmos w=2u l=1u ng=1
.ends cmfb_detector
