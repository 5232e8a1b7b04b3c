* ==============================================================================
* gm_composite.sp    eleven-unit constant-capacitance transconductor
* ==============================================================================

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------
* sel high steers the tail into the main pair and closes the load switch. The
* dummy pair keeps the same gates, so the input sees one conducting pair in
* either state. Positive inp - inn drives current into outp.

.subckt gm_unit inp inn outp outn vbn vbp vcas vcmfb sel selb vdd vss

* main pair
XM1   dn    inp   tailm vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ gm/ID 7.7 at 9.5 uA, 7 fF gate
XM2   dp    inn   tailm vss  sg13_lv_nmos w=1u    l=1u    ng=1

* cascodes
XM13  outn  vcas  dn    vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ gm/gds of M1 is only 30, A goes from 22 to 65
XM14  outp  vcas  dp    vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* dummy pair
XM3   vdd   inp   taild vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copy of M1, drain on vdd
XM4   vdd   inn   taild vss  sg13_lv_nmos w=1u    l=1u    ng=1

* steered tail
XM5   tail  vbn   vss   vss  sg13_lv_nmos w=4u    l=2u    ng=2   $ 19 uA, gate never leaves vbn
XM6   tailm sel   tail  vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ 20 mV at 19 uA
XM7   taild selb  tail  vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* load switch at vdd
XM8   src   selb  vdd   vdd  sg13_lv_pmos w=6u    l=0.13u ng=2   $ 10 mV at 19 uA

* loads, seven fixed fingers and one on vcmfb per side
XM9   outp  vbp   src   vdd  sg13_lv_pmos w=3.5u  l=3u    ng=1   $ 88% of 9.5 uA, long for gain and noise
XM10  outp  vcmfb src   vdd  sg13_lv_pmos w=0.5u  l=3u    ng=1   $ 12%, mirrors the servo diode
XM11  outn  vbp   src   vdd  sg13_lv_pmos w=3.5u  l=3u    ng=1
XM12  outn  vcmfb src   vdd  sg13_lv_pmos w=0.5u  l=3u    ng=1

.ends gm_unit

* ------------------------------------------------------------------------------
* Composite
* ------------------------------------------------------------------------------
* Units 1 to 4 are always on. Their selects are tied, so every unit has the same
* devices and the same current in either state.

.subckt gm_composite inp inn outp outn vbn vbp vcas vcmfb sel1 sel1b sel2 sel2b sel4 sel4b vdd vss

* fixed units
XU1   inp inn outp outn vbn vbp vcas vcmfb vdd   vss   vdd vss gm_unit
XU2   inp inn outp outn vbn vbp vcas vcmfb vdd   vss   vdd vss gm_unit
XU3   inp inn outp outn vbn vbp vcas vcmfb vdd   vss   vdd vss gm_unit
XU4   inp inn outp outn vbn vbp vcas vcmfb vdd   vss   vdd vss gm_unit

* group of 1
XU5   inp inn outp outn vbn vbp vcas vcmfb sel1  sel1b vdd vss gm_unit

* group of 2
XU6   inp inn outp outn vbn vbp vcas vcmfb sel2  sel2b vdd vss gm_unit
XU7   inp inn outp outn vbn vbp vcas vcmfb sel2  sel2b vdd vss gm_unit

* group of 4
XU8   inp inn outp outn vbn vbp vcas vcmfb sel4  sel4b vdd vss gm_unit
XU9   inp inn outp outn vbn vbp vcas vcmfb sel4  sel4b vdd vss gm_unit
XU10  inp inn outp outn vbn vbp vcas vcmfb sel4  sel4b vdd vss gm_unit
XU11  inp inn outp outn vbn vbp vcas vcmfb sel4  sel4b vdd vss gm_unit

.ends gm_composite
