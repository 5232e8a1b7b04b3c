* ==============================================================================
* cmfb_detector.sp    common-mode detector of one integrating node
* ==============================================================================
* The pair is a source follower on both sides, so vdet sits one V_GS below
* the node common mode. The servo's replica must stay an exact copy.

.subckt cmfb_detector outp outn vdet vbn vdd vss

* sensing pair
XM1   vdd   outp  vdet  vss  sg13_lv_nmos w=2u    l=1u    ng=1   $ weak inversion, vdet near 0.35 V leaves the tail saturated
XM2   vdd   outn  vdet  vss  sg13_lv_nmos w=2u    l=1u    ng=1

* tail
XM3   vdet  vbn   vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1   $ quarter of the unit tail, about 5 uA

.ends cmfb_detector
