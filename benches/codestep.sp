* foygm codestep: code and mode steps with the filter idle
* ==============================================================================
* codestep.sp    bias dips and node settling after code and mode steps
* ==============================================================================
* Each step starts from its own operating point and comes at 300 ns with 1 ns
* edges. Code 3 to 4 moves every switched group at once (groups 1 and 2 off,
* group 4 on), codes 0 to 7 and 7 to 0 are the widest steps, and the last case
* raises test_en while the code goes from 7 to 0, as the sequencer does on
* entering test mode. A node has settled once its common mode stays within
* 5 mV of its value in the operating point at the new code and mode.

.include fixture.sp
.option method=gear reltol=1e-4

Vsp    srcp   vcm    dc 0
Vsn    srcn   vcm    dc 0

.control
save vdd xdut.vbn xdut.vcas xdut.vbp xdut.xbq1.ap xdut.xbq1.an xdut.midp xdut.midn
+ xdut.xbq2.ap xdut.xbq2.an outp outn padp padn
let high = @vdd[dc]
let tolerance = 5m

* steps: code before, code after, test_en after
compose before values 3 0 7 7
compose after  values 4 7 0 0
compose testen values 0 0 0 1
let finals = vector(5)
let step = 0
while step < 4
  let oldcode = before[step]
  let newcode = after[step]
  if testen[step] = 1
    set label = test{$&oldcode}to{$&newcode}
  else
    set label = code{$&oldcode}to{$&newcode}
  end
  let a0 = high * (oldcode % 2)
  let a1 = high * (floor(oldcode / 2) % 2)
  let a2 = high * floor(oldcode / 4)
  let b0 = high * (newcode % 2)
  let b1 = high * (floor(newcode / 2) % 2)
  let b2 = high * floor(newcode / 4)
  let bt = high * testen[step]

  * operating point at the new code and mode
  alter @vc0[pwl] = [ 0 $&b0 1 $&b0 ]
  alter @vc1[pwl] = [ 0 $&b1 1 $&b1 ]
  alter @vc2[pwl] = [ 0 $&b2 1 $&b2 ]
  alter @vten[pwl] = [ 0 $&bt 1 $&bt ]
  op
  let finals[0] = (v(xdut.xbq1.ap) + v(xdut.xbq1.an)) / 2
  let finals[1] = (v(xdut.midp) + v(xdut.midn)) / 2
  let finals[2] = (v(xdut.xbq2.ap) + v(xdut.xbq2.an)) / 2
  let finals[3] = (v(outp) + v(outn)) / 2
  let finals[4] = (v(padp) + v(padn)) / 2
  destroy

  * the step
  alter @vc0[pwl] = [ 0 $&a0 300n $&a0 301n $&b0 ]
  alter @vc1[pwl] = [ 0 $&a1 300n $&a1 301n $&b1 ]
  alter @vc2[pwl] = [ 0 $&a2 300n $&a2 301n $&b2 ]
  alter @vten[pwl] = [ 0 0 300n 0 301n $&bt ]
  tran 0.2n 5.3u 0 2n

  * bias dips and steps
  meas tran vbnbefore avg xdut.vbn from = 200n to = 300n
  meas tran vbnlow min xdut.vbn from = 300n to = 5.3u
  meas tran vcasbefore avg xdut.vcas from = 200n to = 300n
  meas tran vcaslow min xdut.vcas from = 300n to = 5.3u
  meas tran vbpbefore avg xdut.vbp from = 200n to = 300n
  meas tran vbphigh max xdut.vbp from = 300n to = 5.3u
  let dip = 1000 * (vbnbefore - vbnlow)
  let casdip = 1000 * (vcasbefore - vcaslow)
  let vbpstep = 1000 * (vbphigh - vbpbefore)
  echo "vbn_dip_mv_$label = $&dip"
  echo "vcas_dip_mv_$label = $&casdip"
  echo "vbp_step_mv_$label = $&vbpstep"

  * node settling; the pads only carry a signal in test mode
  let nodea1 = (v(xdut.xbq1.ap) + v(xdut.xbq1.an)) / 2
  let nodeb1 = (v(xdut.midp) + v(xdut.midn)) / 2
  let nodea2 = (v(xdut.xbq2.ap) + v(xdut.xbq2.an)) / 2
  let nodeb2 = (v(outp) + v(outn)) / 2
  let pads = (v(padp) + v(padn)) / 2
  if testen[step] = 1
    set nodes = ( nodea1 nodeb1 nodea2 nodeb2 pads )
  else
    set nodes = ( nodea1 nodeb1 nodea2 nodeb2 )
  end
  let index = 0
  foreach node $nodes
    let away = abs({$node} - finals[index]) gt tolerance
    let last = length(away) - 1
    if away[last] = 1
      echo "codestep.sp: $node still outside 5 mV at the end of step $label"
      quit 1
    end
    let settle = 1e9 * (vecmax(away * time) - 300n)
    echo "settle_ns_{$node}_$label = $&settle"
    let index = index + 1
  end
  destroy
  let step = step + 1
end
.endc
