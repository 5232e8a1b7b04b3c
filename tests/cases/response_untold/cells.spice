* The cells of bench ac
.subckt gm_composite inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss
X0 net_1 net_2 outn vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X1 inp net_3 cap_cmim l=3.1u w=3.1u
Cw0 outn outp 4.9e-16
.ends gm_composite

.subckt cmfb_detector outp outn vdet vbn vdd vss
X0 vdet outn vdd vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 vdet outp vdd vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw0 outn outp 4.9e-16
.ends cmfb_detector

* cmfb_servo
.subckt cmfb_servo vdet vcm vcmfb vbn vdd vss
XM1 vdd vcm vref vss sg13_lv_nmos w=2u l=1u ng=1
.ends cmfb_servo
