* foygm codestep: code 3 to 4 with the filter idle
* ==============================================================================
* codestep.sp    bias dips and node settling after a code step
* ==============================================================================
* Code 3 to 4 moves every switched group at once: group 1 and 2 turn off and
* group 4 turns on. The step comes at 300 ns with 1 ns edges. A node has
* settled once its common mode stays within 5 mV of its final value.

.include fixture.sp
.option method=gear reltol=1e-4

Vsp    srcp   vcm    dc 0
Vsn    srcn   vcm    dc 0

.control
save vdd xdut.vbn xdut.vcas xdut.vbp xdut.xbq1.ap xdut.xbq1.an xdut.midp xdut.midn
+ xdut.xbq2.ap xdut.xbq2.an outp outn
op
let high = v(vdd)
set highv = "$&high"
alter @vc0[pwl] = [ 0 $highv 300n $highv 301n 0 ]
alter @vc1[pwl] = [ 0 $highv 300n $highv 301n 0 ]
alter @vc2[pwl] = [ 0 0 300n 0 301n $highv ]
tran 0.2n 1.5u

* vbn dip
meas tran vbnbefore avg xdut.vbn from = 200n to = 300n
meas tran vbnlow min xdut.vbn from = 300n to = 1.5u
let dip = 1000 * (vbnbefore - vbnlow)
echo "vbn_dip_mv = $&dip"

* vcas dip, from the cascode gates that the new group charges
meas tran vcasbefore avg xdut.vcas from = 200n to = 300n
meas tran vcaslow min xdut.vcas from = 300n to = 1.5u
let casdip = 1000 * (vcasbefore - vcaslow)
echo "vcas_dip_mv = $&casdip"

* vbp step, from the load gates that the new group takes off vdd
meas tran vbpbefore avg xdut.vbp from = 200n to = 300n
meas tran vbphigh max xdut.vbp from = 300n to = 1.5u
let vbpstep = 1000 * (vbphigh - vbpbefore)
echo "vbp_step_mv = $&vbpstep"

* node settling
let tolerance = 5m
let nodea1 = (v(xdut.xbq1.ap) + v(xdut.xbq1.an)) / 2
let nodeb1 = (v(xdut.midp) + v(xdut.midn)) / 2
let nodea2 = (v(xdut.xbq2.ap) + v(xdut.xbq2.an)) / 2
let nodeb2 = (v(outp) + v(outn)) / 2
let late = time > 1.4u
foreach node nodea1 nodeb1 nodea2 nodeb2
  let final = vecmax({$node} * late) 
  let away = abs({$node} - final) > tolerance
  let settle = 1e9 * (vecmax(away * time) - 300n)
  echo "settle_ns_$node = $&settle"
end
.endc
