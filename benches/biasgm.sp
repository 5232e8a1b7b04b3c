* foygm biasgm: unit transconductance and gain from the bias block
* ==============================================================================
* biasgm.sp    unit gm and unit gain over supply and temperature
* ==============================================================================
* The bias block with the external resistor biases one unit at code on, with
* its outputs held at vcm through 0 V sources so that the output current is
* read directly. vcmfb sits on vbp, the balanced state. The run's own supply
* and temperature come first, then 1.2 V at the same temperature, which gives
* the supply term, then 1.2 V and 27 C. The lock carries a designed slope
* over temperature against the fall of the unit gain, so only the supply term
* has a row and the change against 27 C is printed for the record. The unit
* gain A = gm / go and the change of 1/A against 1.2 V and 27 C, which moves
* the top-code cutoff by about 2.5 % for each 0.01, come from the same runs.

.include ../circuit/gm_composite.sp
.include ../circuit/bias.sp

.include rbias.sp

* supply and external resistor, as in the fixture
Vdd    vdd    0      {vdd}
Rbias  rbias  0      {rext}
Cpin   rbias  0      1f

XBIAS  rbias vbn vbp vcas vcm ibuf vdd 0 bias
Vibuf  vdd    ibuf   0

* bias-line loads
* The other 87 units of the filter load the lines with their gates (PSP cgg at
* code 7, tt): 60 fF of tail on vbn, 225 fF of loads on vbp and 13 fF of
* cascodes on vcas for each unit. The wire loads of the top level come on top,
* and vcm carries its wire and the servo gates.
Cvbn   vbn    0      5.5p
Cvbp   vbp    0      20p
Cvcas  vcas   0      1.4p
Cvcm   vcm    0      0.2p

* unit, on
Vip    inp    vcm    dc 0 ac 0.5
Vin    inn    vcm    dc 0 ac 0.5 180
Vop    outp   vcm    dc 0 ac 0
Von    outn   vcm    dc 0 ac 0 180
XUNIT  inp inn outp outn vbn vbp vcas vbp vdd 0 vdd 0 gm_unit

.control
save vdd vbn vbp vcas vcm vop#branch von#branch
let gm = vector(3)
let go = vector(2)

* run condition
op
echo "run condition: vdd $&v(vdd) V, vbn $&v(vbn) V, vbp $&v(vbp) V, vcas $&v(vcas) V, vcm $&v(vcm) V"
ac lin 1 1meg 1meg
let response = i(vop) - i(von)
let gm[0] = real(response)
destroy all
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = 0.5
ac lin 1 1meg 1meg
let response = i(vop) - i(von)
let go[0] = -real(response)
destroy all
alter vip ac = 0.5
alter vin ac = 0.5
alter vop ac = 0
alter von ac = 0

* 1.2 V at the run temperature
alter vdd dc = 1.2
op
ac lin 1 1meg 1meg
let response = i(vop) - i(von)
let gm[2] = real(response)
destroy all

* reference, 1.2 V and 27 C
option temp = 27
op
echo "reference: vdd $&v(vdd) V, vbn $&v(vbn) V, vbp $&v(vbp) V, vcas $&v(vcas) V, vcm $&v(vcm) V"
ac lin 1 1meg 1meg
let response = i(vop) - i(von)
let gm[1] = real(response)
destroy all
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = 0.5
ac lin 1 1meg 1meg
let response = i(vop) - i(von)
let go[1] = -real(response)
destroy all

let here = 1e6 * gm[0]
let reference = 1e6 * gm[1]
let change = 100 * (gm[0] / gm[1] - 1)
let supply = 100 * (gm[0] / gm[2] - 1)
echo "unit_gm_us = $&here"
echo "unit_gm_ref_us = $&reference"
echo "unit_gm_change_pct = $&change"
echo "unit_gm_supply_pct = $&supply"
let gain = gm[0] / go[0]
let gainref = gm[1] / go[1]
let inverse = go[0] / gm[0] - go[1] / gm[1]
echo "unit_gain = $&gain"
echo "unit_gain_ref = $&gainref"
echo "inverse_gain_change = $&inverse"
.endc
