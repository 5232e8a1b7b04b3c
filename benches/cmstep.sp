* foygm cmstep: common-mode step at the input, codes 0 and 7
* ==============================================================================
* cmstep.sp    node common modes after an input common-mode step
* ==============================================================================
* The driving stage's common mode steps 100 mV above vcm at 200 ns with a 1 ns
* edge. Each node prints its largest excursion from vcm after the step and its
* settled error, the mean over the last 200 ns.

.include fixture.sp
.option method=gear reltol=1e-4

Vsp    srcp   vcm    dc 0 pwl(0 0 200n 0 201n 0.1)
Vsn    srcn   vcm    dc 0 pwl(0 0 200n 0 201n 0.1)

.control
save vdd vcm xdut.xbq1.ap xdut.xbq1.an xdut.midp xdut.midn xdut.xbq2.ap xdut.xbq2.an outp outn
op
let high = v(vdd)
set highv = "$&high"

foreach code 0 7
  if $code = 7
    alter @vc0[pwl] = [ 0 $highv 1 $highv ]
    alter @vc1[pwl] = [ 0 $highv 1 $highv ]
    alter @vc2[pwl] = [ 0 $highv 1 $highv ]
  end
  tran 0.2n 2u

  let nodea1 = (v(xdut.xbq1.ap) + v(xdut.xbq1.an)) / 2 - v(vcm)
  let nodeb1 = (v(xdut.midp) + v(xdut.midn)) / 2 - v(vcm)
  let nodea2 = (v(xdut.xbq2.ap) + v(xdut.xbq2.an)) / 2 - v(vcm)
  let nodeb2 = (v(outp) + v(outn)) / 2 - v(vcm)
  foreach node nodea1 nodeb1 nodea2 nodeb2
    meas tran top max {$node} from = 200n to = 2u
    meas tran bottom min {$node} from = 200n to = 2u
    meas tran settled avg {$node} from = 1.8u to = 2u
    let peak = abs(top)
    if abs(bottom) gt peak
      let peak = abs(bottom)
    end
    let peak = 1000 * peak
    let error = 1000 * settled
    echo "cm_peak_mv = $&peak"
    echo "cm_settled_mv = $&error"
  end
  destroy
end
.endc
