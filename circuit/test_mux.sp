* ==============================================================================
* test_mux.sp    transmission-gate selector at the follower gates
* ==============================================================================

.subckt test_mux ap an bp bn mxa mxab mxb mxbb outp outn vdd vss

* ------------------------------------------------------------------------------
* Biquad 1 output
* ------------------------------------------------------------------------------

XMAP1  ap    mxa   outp  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ helps the PMOS at fast corners
XMAP2  ap    mxab  outp  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   $ carries 0.7 V at ss_cold
XMAN1  an    mxa   outn  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMAN2  an    mxab  outn  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Filter output
* ------------------------------------------------------------------------------

XMBP1  bp    mxb   outp  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP2  bp    mxbb  outp  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMBN1  bn    mxb   outn  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBN2  bn    mxbb  outn  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Hold low when neither is selected
* ------------------------------------------------------------------------------
* The series pair conducts only while mxab and mxbb are both high, so the
* follower gates never float with test mode off.

XMHP1  outp  mxab  holdp vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ small drain on the gate net
XMHP2  holdp mxbb  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMHN1  outn  mxab  holdn vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMHN2  holdn mxbb  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends test_mux
