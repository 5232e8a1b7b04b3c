* ==============================================================================
* code_driver.sp    select and test-mode control buffers
* ==============================================================================
* Each select has a two-stage path to sel and a three-stage path to selb. The
* extra stage is a small inverter, so the skew stays far below the edges.

.subckt code_driver code0 code1 code2 test_en mux_sel sel1 sel1b sel2 sel2b sel4 sel4b
+ mxa mxab mxb mxbb ten tenb vdd vss

* ------------------------------------------------------------------------------
* Group of 1
* ------------------------------------------------------------------------------

XN1A   c1b   code0 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ input stage
XP1A   c1b   code0 vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN1B   c1    c1b   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP1B   c1    c1b   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN1C   sel1  c1b   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ 8 units, about 1 ns edges
XP1C   sel1  c1b   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN1D   sel1b c1    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP1D   sel1b c1    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Group of 2
* ------------------------------------------------------------------------------

XN2A   c2b   code1 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP2A   c2b   code1 vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN2B   c2    c2b   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP2B   c2    c2b   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN2C   sel2  c2b   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ 16 units
XP2C   sel2  c2b   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XN2D   sel2b c2    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XP2D   sel2b c2    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Group of 4
* ------------------------------------------------------------------------------

XN4A   c4b   code2 vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP4A   c4b   code2 vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN4B   c4    c4b   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP4B   c4    c4b   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XN4C   sel4  c4b   vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ 32 units, 0.8 pF on sel4b
XP4C   sel4  c4b   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XN4D   sel4b c4    vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XP4D   sel4b c4    vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Test enable
* ------------------------------------------------------------------------------

XNTA   enb   test_en vss vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPTA   enb   test_en vdd vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XNTB   ten   enb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ level-shifter gates only
XPTB   ten   enb   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XNTC   tenb  ten   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPTC   tenb  ten   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Mux select
* ------------------------------------------------------------------------------

XNMA   msb   mux_sel vss vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPMA   msb   mux_sel vdd vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XNMB   ms    msb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPMB   ms    msb   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* mxab = NAND(ten, msb)
XNAA   mxab  ten   nanda vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ series pair
XNAB   nanda msb   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XPAA   mxab  ten   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XPAB   mxab  msb   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XNAC   mxa   mxab  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   $ four gate fingers of 1 um
XPAC   mxa   mxab  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* mxbb = NAND(ten, ms)
XNBA   mxbb  ten   nandb vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XNBB   nandb ms    vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XPBA   mxbb  ten   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XPBB   mxbb  ms    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XNBC   mxb   mxbb  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPBC   mxb   mxbb  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

.ends code_driver
