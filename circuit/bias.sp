* ==============================================================================
* bias.sp    transconductance-locked bias and reference voltages
* ==============================================================================

.subckt bias rbias vbn vbp vcas vcm ibuf vdd vss

* ------------------------------------------------------------------------------
* Start-up leg and offset current
* ------------------------------------------------------------------------------
* A resistor from vdd gives a current that needs no start-up circuit of its
* own and pulls the lock out of zero current. It sets the offset of the
* replica pair and its copy on the pin, which scale together, so its spread
* over supply and temperature cancels in the lock.

XRS   hk    vdd   vss        rhigh        w=0.5u  l=70u          $ about 4 uA at 1.2 V
XMH   hk    hk    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1
XMH2  hp    hk    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1
XPH   hp    hp    vdd   vdd  sg13_lv_pmos w=4u    l=4u    ng=1   $ long, so the copies match at unequal drains

XPH1  ga    hp    vdd   vdd  sg13_lv_pmos w=4u    l=4u    ng=1   $ offset current through XRD1, XRD2
XPH2  vdc   hp    vdd   vdd  sg13_lv_pmos w=4u    l=4u    ng=1   $ same current into XRDC1, XRDC2
XPH3  ot    hp    vdd   vdd  sg13_lv_pmos w=2u    l=4u    ng=1   $ pin amplifier tail, half

* offset voltages, 80 mV floating about vcm and 160 mV to vss
XRD1  ga    vcm   vss        rppd         w=1u    l=39u          $ half of 80 mV each side of vcm
XRD2  vcm   gb    vss        rppd         w=1u    l=39u
XMHB  gb    hk    vss   vss  sg13_lv_nmos w=2u    l=2u    ng=1   $ takes the offset current back out of vcm
XRDC1 vdc   vdm   vss        rppd         w=1u    l=78u          $ 160 mV for the pin
XRDC2 vdm   vss   vss        rppd         w=1u    l=78u

* ------------------------------------------------------------------------------
* Pin amplifier
* ------------------------------------------------------------------------------
* The pin is held at twice the replica offset, so the current in rbias is
* 2 V_g / R. PMOS inputs because the pin sits near 0.16 V. XMF is wide, so its
* gate sits below the amplifier's input sources.

XPA1  oa    vdc   ot    vdd  sg13_lv_pmos w=1u    l=4u    ng=1
XPA2  of    rbias ot    vdd  sg13_lv_pmos w=1u    l=4u    ng=1
XNA1  oa    oa    vss   vss  sg13_lv_nmos w=1u    l=4u    ng=1
XNA2  of    oa    vss   vss  sg13_lv_nmos w=1u    l=4u    ng=1
XCA   of    vss   cap_cmim     w=36u   l=36u                      $ 2 pF, dominant pole with 20 pF on the pin

XMF   x     of    rbias vss  sg13_lv_nmos w=10u   l=1u    ng=2   $ pin follower, its drain current is V(rbias) / R

* ------------------------------------------------------------------------------
* Replica unit and transconductance lock
* ------------------------------------------------------------------------------
* The replica unit sits at the unit's bias with its gates 80 mV apart about
* vcm. Its differential current, mirrored into x, is compared there with the
* pin current, and the lock moves the tail current until gm of M1 is 2 / rbias
* whatever its inversion level, supply and temperature.

XRT   rt    vbn   vss   vss  sg13_lv_nmos w=8u    l=2u    ng=4   $ copy of the unit tail XM5
XRW   rm    vdd   rt    vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ copy of the switch XM6
XRA   ra    ga    rm    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copies of M1
XRB   rb    gb    rm    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XRCA  ya    vcas  ra    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1   $ copies of the cascode XM13
XRCB  x     vcas  rb    vss  sg13_lv_nmos w=4u    l=0.5u  ng=1
XPRA  ya    gp    vdd   vdd  sg13_lv_pmos w=32u   l=2u    ng=4   $ mirror with its gate 0.15 V below its drain
XPRB  x     gp    vdd   vdd  sg13_lv_pmos w=32u   l=2u    ng=4
XRLS  ya    gp    vss        rhigh        w=0.5u  l=55u          $ 0.15 V at 1 uA, so the cascodes saturate at 1.08 V
XMLS  gp    hk    vss   vss  sg13_lv_nmos w=0.5u  l=2u    ng=1   $ 1 uA
XCLS  ya    gp    cap_cmim     w=26u   l=26u                      $ bypass, 1 pF
XCX   x     vdd   cap_cmim     w=26u   l=26u                      $ 1 pF, dominant pole of the lock

* same shift on x, so every copy below sees the mirror's own gate-drain drop
* and x sits at ya in the lock
XRLX  x     gx    vss        rhigh        w=0.5u  l=55u
XMLX  gx    hk    vss   vss  sg13_lv_nmos w=0.5u  l=2u    ng=1
XCLX  x     gx    cap_cmim     w=26u   l=26u

* ------------------------------------------------------------------------------
* Tail bias vbn
* ------------------------------------------------------------------------------
* The tail copy XMN sits below copies of M1 and the steering switch with their
* gates on vcm and vdd, so its drain is at the unit's tail voltage.

XPD   vbn   gx    vdd   vdd  sg13_lv_pmos w=48u   l=2u    ng=6   $ 19 uA, 1.5 times the density of XPRA
XMNC1 vbn   vcm   nm    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copies of M1
XMNC2 vbn   vcm   nm    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XMNS  nm    vdd   nt    vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ copy of the switch XM6
XMN   nt    vbn   vss   vss  sg13_lv_nmos w=8u    l=2u    ng=4   $ copy of the unit tail XM5

* ------------------------------------------------------------------------------
* Load bias vbp
* ------------------------------------------------------------------------------

XMKC  vbp   vcm   km    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copy of M1
XMKS  km    vdd   kt    vss  sg13_lv_nmos w=1u    l=0.13u ng=1   $ half of the switch XM6
XMK   kt    vbn   vss   vss  sg13_lv_nmos w=4u    l=2u    ng=2   $ one side of the unit tail, same fingers
XMP   vbp   vbp   sp    vdd  sg13_lv_pmos w=16u   l=2u    ng=2   $ XM9 and XM10 together, so XM9 takes 7/8 of a side
XMW   sp    vss   vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1   $ half of the load switch XM8

* ------------------------------------------------------------------------------
* Common mode vcm
* ------------------------------------------------------------------------------
* vcm is the V_GS of a diode of M1's width and four times its length at a
* current from the start-up leg. Its overdrive over M1 sets the tail node and
* grows with the overdrives of the stack over temperature and process. Fed
* from the lock current it rose with that current at 85 C and pinched M1 in
* the replica (design failures, note 14).

XPV   vcm   hp    vdd   vdd  sg13_lv_pmos w=10u   l=4u    ng=1   $ 10 uA
XMV   vcm   vcm   vss   vss  sg13_lv_nmos w=1u    l=6u    ng=1
XCV   vcm   vss   cap_cmim     w=26u   l=26u                      $ 1 pF against coupling from the servo gates

* ------------------------------------------------------------------------------
* Cascode bias vcas
* ------------------------------------------------------------------------------
* vcas rides a fixed step above vcm, so M1's source and drain both follow vcm.

XPH4  vcas  hp    vdd   vdd  sg13_lv_pmos w=4u    l=4u    ng=1   $ offset current
XRC   vcas  vcm   vss        rppd         w=1u    l=312u         $ vcas 0.3 V above vcm, so dn follows vcm
XCC   vcas  vss   cap_cmim     w=37u   l=37u                      $ 2 pF, holds vcas while a new group's cascode gates charge

* ------------------------------------------------------------------------------
* Test-buffer sink
* ------------------------------------------------------------------------------

XMI   ibuf  vbn   vss   vss  sg13_lv_nmos w=8u    l=2u    ng=4   $ copy of XM5, 19 uA

.ends bias
