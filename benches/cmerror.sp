* foygm cmerror: common-mode error of the integrating nodes
* ==============================================================================
* cmerror.sp    node common mode against vcm at codes 0 and 7
* ==============================================================================
* The figures are the first point of a short transient, which is the operating
* point. When gmin and source stepping both fail, ngspice falls back to a
* transient of its own that need not have settled, so every node must then stay
* within 0.5 mV for 1 us, or the run stops.

.include fixture.sp
.option method=gear reltol=1e-4 klu

Vsp    srcp   vcm    dc 0
Vsn    srcn   vcm    dc 0

.control
set num_threads=1
save vdd vcm xdut.xbq1.ap xdut.xbq1.an xdut.midp xdut.midn xdut.xbq2.ap xdut.xbq2.an outp outn

foreach code 0 7
  if $code = 7
    alter @vc0[pwl] = [ 0 $highv 1 $highv ]
    alter @vc1[pwl] = [ 0 $highv 1 $highv ]
    alter @vc2[pwl] = [ 0 $highv 1 $highv ]
  end
  tran 10n 1u
  let high = v(vdd)[0]
  set highv = "$&high"
  let last = length(time) - 1

  * biquad 1 node A, node B, biquad 2 node A, node B
  let nodea1 = 1000 * ((v(xdut.xbq1.ap) + v(xdut.xbq1.an)) / 2 - v(vcm))
  let nodeb1 = 1000 * ((v(xdut.midp) + v(xdut.midn)) / 2 - v(vcm))
  let nodea2 = 1000 * ((v(xdut.xbq2.ap) + v(xdut.xbq2.an)) / 2 - v(vcm))
  let nodeb2 = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  foreach node nodea1 nodeb1 nodea2 nodeb2
    let trace = $node
    let error = trace[0]
    let drift = abs(trace[last] - error)
    if drift > 0.5
      echo "cmerror.sp: $node moves $&drift mV after the operating point at code $code"
      quit 1
    end
    echo "cm_error_mv = $&error"
  end

  * A later failed point must not print these values again.
  destroy
end
.endc
