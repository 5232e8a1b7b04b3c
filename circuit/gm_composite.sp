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
XM13  outn  cg    dn    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1   $ gm/gds of M1 is only 30, so A needs a cascode; L for low VTH
XM14  outp  cg    dp    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1

* cascode gate switch
* An idle cascode with its gate on vcas leaks from the clamped drains into the
* output and lowers A at the low codes, so its gate goes to vss.
XM21  cg    selb  vcas  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   $ passes vcas near vdd
XM22  cg    selb  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* dummy pair, cascoded to vdd like the main pair
XM3   dd3   inp   taild vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copy of M1
XM4   dd4   inn   taild vss  sg13_lv_nmos w=1u    l=1u    ng=1
XM15  vdd   vcas  dd3   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1   $ copy of M13
XM16  vdd   vcas  dd4   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1

* idle-side clamps
* The pair that carries no current has its drains pulled to vdd. Left floating,
* they settle near the output through the cascode channel and couple the advance
* capacitors onto the output, which moves the node capacitance with the code.
XM17  dn    sel   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ main side, on while the unit is off
XM18  dp    sel   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM19  dd3   selb  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ dummy side, on while the unit is on
XM20  dd4   selb  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* phase advance
* Each input couples into the cascode source on its own output side, which
* cancels the lag of M1 and its cascode (1.5 deg at 40 MHz) and so holds Q at
* every code. The dummy side carries the same capacitors, so the input sees the
* same load in either state.
XC1   inp   dp    cap_cmim w=3.1u  l=3.1u                        $ 15 fF
XC2   inn   dn    cap_cmim w=3.1u  l=3.1u
XC3   inp   dd4   cap_cmim w=3.1u  l=3.1u
XC4   inn   dd3   cap_cmim w=3.1u  l=3.1u

* steered tail
XM5   tail  vbn   vss   vss  sg13_lv_nmos w=8u    l=2u    ng=4   $ 19 uA, W/L 4 between V_DS,sat and gds, gate never leaves vbn
XM6   tailm sel   tail  vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ 20 mV at 19 uA
XM7   taild selb  tail  vss  sg13_lv_nmos w=2u    l=0.13u ng=1

* load switch at vdd
XM8   src   selb  vdd   vdd  sg13_lv_pmos w=6u    l=0.13u ng=2   $ 10 mV at 19 uA

* load gate switches
* The source node of an idle unit's loads floats, and at ff_hot its loads
* still conduct from outp to outn through it, so their gates go to vdd.
* The NMOS passes a level near mid-rail and is barely on at ss_cold and
* 1.08 V, so it is wide: at 0.5 um the load gates still sat 0.22 V above
* vbp 2 us after the start-up ramp. The pull-ups stay small, because in a
* conducting unit they leak from vdd into vbp and vcmfb at ff_hot (design
* failures, note 22).
XM24  lgf   sel   vbp   vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ passes vbp to the load gates
XM25  lgf   sel   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ off in a conducting unit
XM26  lgc   sel   vcmfb vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ passes vcmfb, same size
XM27  lgc   sel   vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* loads, seven fixed fingers and one on vcmfb per side
XM9   outp  lgf   src   vdd  sg13_lv_pmos w=14u   l=2u    ng=2   $ 87.5% of a side, wide for V_SD,sat at 85 C and 1.08 V
XM10  outp  lgc   src   vdd  sg13_lv_pmos w=2u    l=2u    ng=1   $ 12.5%, mirrors the servo diode
XM11  outn  lgf   src   vdd  sg13_lv_pmos w=14u   l=2u    ng=2
XM12  outn  lgc   src   vdd  sg13_lv_pmos w=2u    l=2u    ng=1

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
