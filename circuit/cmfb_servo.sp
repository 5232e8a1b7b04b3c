* ==============================================================================
* cmfb_servo.sp    common-mode servo driving the vcmfb mirror line
* ==============================================================================
* A rise of vdet above vref cuts the current of XM8, and with it the diode
* current, so vcmfb rises and the controlled loads deliver less.

.subckt cmfb_servo vdet vcm vcmfb vbn vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* replica detector
XM1   vdd   vcm   vref  vss  sg13_lv_nmos w=2u    l=1u    ng=1   $ copy of the detector pair
XM2   vdd   vcm   vref  vss  sg13_lv_nmos w=2u    l=1u    ng=1
XM3   vref  vbn   vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1   $ copy of the detector tail

* tail bias
XM4   pb    vbn   vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1   $ about 5 uA
XM5   pb    pb    vdd   vdd  sg13_lv_pmos w=8u    l=1u    ng=4

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

XM6   ps    pb    vdd   vdd  sg13_lv_pmos w=8u    l=1u    ng=4   $ copy of XM5, wide for the 0.13 V left at ss_cold
XM7   n1    vref  ps    vdd  sg13_lv_pmos w=4u    l=1u    ng=2   $ PMOS because vdet is only about 0.35 V
XM8   n2    vdet  ps    vdd  sg13_lv_pmos w=4u    l=1u    ng=2

* mirror load
XM9   n1    n1    vss   vss  sg13_lv_nmos w=1u    l=2u    ng=1
XM10  n2    n2    vss   vss  sg13_lv_nmos w=1u    l=2u    ng=1

* ------------------------------------------------------------------------------
* Output into the vcmfb diode
* ------------------------------------------------------------------------------

XM11  vcmfb n2    vss   vss  sg13_lv_nmos w=8u    l=2u    ng=8   $ eight times XM10, sets the loop gain
XM12  vcmfb vbn   vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1   $ fixed share, so the servo balances at the loads' own current

* diode, 22 fingers of the controlled load, 31 uA for about 4 kohm on vcmfb,
* ratio 3 to 66 loads at code 7
XM13  vcmfb vcmfb dsrc  vdd  sg13_lv_pmos w=44u   l=2u    ng=22
XM14  dsrc  vss   vdd   vdd  sg13_lv_pmos w=10u   l=0.13u ng=4   $ copies the drop of the units' load switch

.ends cmfb_servo
