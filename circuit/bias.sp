* ==============================================================================
* bias.sp    constant-gm bias, start-up and reference voltages
* ==============================================================================

.subckt bias rbias vbn vbp vcas vcm ibuf vdd vss

* ------------------------------------------------------------------------------
* Constant-gm core, K = 4
* ------------------------------------------------------------------------------
* XMA is a copy of the unit's M1 at its current, with its source lifted by
* XRA to the unit's tail-node voltage. XRB gives the four-fold side the same
* lift, so V_GS(A) - V_GS(B) is still I x rbias. The lifts are sized for
* 9.3 uA, where the unit tail sits 70 mV above its saturation voltage at tt.
* With lifts this large the core's positive-feedback gain is near 0.86, and
* near 1.2 where a pin capacitance shorts rbias. XRF and XCP put a 94 ns pole
* on the mirror gate, which keeps the core stable up to about 40 pF on the pin
* by hand analysis; the startup bench runs it with 20 pF, the most allowed.

XMA   ng    ng    sa    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copy of M1
XRA   sa    vss   vss        rppd         w=1u    l=138u          $ tail-node lift, 0.33 V at 9.3 uA at tt

XMB1  pg    ng    sb    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ four copies of M1
XMB2  pg    ng    sb    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XMB3  pg    ng    sb    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XMB4  pg    ng    sb    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XRB   sb    rbias vss        rppd         w=1u    l=138u          $ same lift as XRA

XPA   ng    pf    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4   $ wide, so its copies saturate at 0.1 V
XPB   pg    pg    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4

XRF   pg    pf    vss        rppd         w=1u    l=137u          $ mirror-gate pole near 1.7 MHz
XCP   pf    vdd   cap_cmim     w=26u   l=26u                      $ 1 pF plus 1.6 pF of gates

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While ng stays below the sense threshold, kick is pulled up and XMS3 drives
* current into the core. Once the core conducts, XMS1 holds kick at vss and
* only the pull-up current of about 0.1 uA remains.

XMS1  kick  ng    vss   vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ sense
XMS2  kick  vss   vdd   vdd  sg13_lv_pmos w=0.15u l=20u   ng=1   $ weak pull-up
XMS3  vdd   kick  ng    vss  sg13_lv_nmos w=1u    l=0.5u  ng=1   $ injector

* ------------------------------------------------------------------------------
* Tail bias vbn
* ------------------------------------------------------------------------------
* The tail copy XMN sits below copies of M1 and the steering switch with their
* gates on vcm and vdd, so its drain is at the unit's tail voltage. The tail
* device gains about 3.5% per 100 mV of drain voltage, so a plain diode would
* set the tails 9% low. The sink of the load bias is stacked the same way.

XPN1  vbn   pf    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4   $ twice the core current
XPN2  vbn   pf    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4
XMNC1 vbn   vcm   nm    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copies of M1
XMNC2 vbn   vcm   nm    vss  sg13_lv_nmos w=1u    l=1u    ng=1
XMNS  nm    vdd   nt    vss  sg13_lv_nmos w=2u    l=0.13u ng=1   $ copy of the switch XM6
XMN   nt    vbn   vss   vss  sg13_lv_nmos w=4u    l=2u    ng=2   $ copy of the unit tail XM5

* ------------------------------------------------------------------------------
* Load bias vbp
* ------------------------------------------------------------------------------

XMKC  vbp   vcm   km    vss  sg13_lv_nmos w=0.875u l=1u   ng=1   $ M1 at 0.875 of its width
XMKS  km    vdd   kt    vss  sg13_lv_nmos w=1.75u l=0.13u ng=1
XMK   kt    vbn   vss   vss  sg13_lv_nmos w=1.75u l=2u    ng=1   $ 0.875 of one tail side
XMP   vbp   vbp   sp    vdd  sg13_lv_pmos w=7u    l=2u    ng=1   $ copy of the load XM9
XMW   sp    vss   vdd   vdd  sg13_lv_pmos w=2.6u  l=0.13u ng=1   $ load switch scaled to 8.3 uA

* ------------------------------------------------------------------------------
* Common mode vcm
* ------------------------------------------------------------------------------

XPV   vcm   pf    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4
XMV   vcm   vcm   sv    vss  sg13_lv_nmos w=1u    l=1u    ng=1   $ copy of M1 on the tail-node lift
XRV   sv    vss   vss        rppd         w=1u    l=138u          $ same lift as XRA, so vcm follows the unit
XCV   vcm   vss   cap_cmim     w=26u   l=26u                      $ 1 pF against coupling from the servo gates

* ------------------------------------------------------------------------------
* Cascode bias vcas
* ------------------------------------------------------------------------------

XPC   vcas  pf    vdd   vdd  sg13_lv_pmos w=16u   l=2u    ng=4
XMC   vcas  vcas  sc    vss  sg13_lv_nmos w=2u    l=0.5u  ng=1   $ copy of the cascode XM13
XRC   sc    vss   vss        rppd         w=1u    l=280u          $ vcas 1.07 V at tt, M1 drain 0.6 V

* ------------------------------------------------------------------------------
* Test-buffer sink
* ------------------------------------------------------------------------------

XMI   ibuf  vbn   vss   vss  sg13_lv_nmos w=4u    l=2u    ng=2   $ copy of XM5, 19 uA

.ends bias
