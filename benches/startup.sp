* foygm startup: bias settling after a supply ramp
* ==============================================================================
* startup.sp    bias current settling after a supply ramp
* ==============================================================================
* The whole filter of the fixture loads the bias, at code 0 with test mode
* off. Each case ramps vdd and vddio from 0 V and prints the time from the end
* of the ramp until the supply current last leaves a 2% band around its
* conducting value. The 88 unit tails draw most of that current, so it shows
* the lock itself, while the pin voltage only shows the start-up leg. The
* conducting value comes from an operating point at full supply and must
* exceed 1 mA, so a lock stuck at zero current cannot pass. A lock that never
* settles prints the whole 20 us after the ramp. The 1 us ramp can start the
* bias by coupling alone, so the 100 us ramp shows the start-up leg: with the
* start-up resistor XRS opened, the lock stays at 15 nA after it at ss_cold
* (at tt and ff_hot it starts without XRS too). A 1 ms ramp gave the same
* figures at the three corners (settled before the ramp ends) in about 2.5
* times the run time of this deck. Each ramp runs with 1 fF and with 20 pF,
* the largest capacitance allowed on the rbias pin.

.include fixture.sp
.option method=gear reltol=1e-4 klu

* the driving stage sits at vcm
Vsp    srcp   vcm    dc 0
Vsn    srcn   vcm    dc 0

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

.control
save rbias vdd vddio vdd#branch
op
let final = -i(vdd)
let pin = v(rbias)
let high = v(vdd)
let highio = v(vddio)
set finalv = "$&final"
set pinv = "$&pin"
set highv = "$&high"
set highiov = "$&highio"
setplot const
let final = $finalv
let pin = $pinv
let floor = 1m
let ramps = vector(4)
let ramps[0] = 1u
let ramps[1] = 1u
let ramps[2] = 100u
let ramps[3] = 100u
let caps = vector(4)
let caps[0] = 1f
let caps[1] = 20p
let caps[2] = 1f
let caps[3] = 20p
let after = 20u
let window = 10u

let case = 0
while case lt 4
  let ramp = ramps[case]
  let stop = ramp + after
  let step = 50n
  * 100 ns on the slow ramps: with 200 ns the 20 pF case at ff_hot stopped
  * mid-ramp on a time step too small (design failures, notes 19 and 35)
  if ramp gt 10u
    let step = 100n
  end
  let capacitance = caps[case]
  alter @vdd[pwl] = [ 0 0 $&ramp $highv ]
  alter @vddio[pwl] = [ 0 0 $&ramp $highiov ]
  alter @cpin[capacitance] = $&capacitance
  tran 2n $&stop 0 $&step

  * last time outside the band
  let away = abs(-i(vdd) - final) gt 0.02 * final
  let settle = 1e6 * (vecmax(away * time) - ramp)
  if settle lt 0
    let settle = 0
  end
  if final lt floor
    let settle = 1e6 * after
  end
  echo "settle_us = $&settle"

  * peak-to-peak ripple over the last window
  let late = time gt stop - window
  let top = vecmax(v(rbias) * late)
  let bottom = vecmin(v(rbias) * late + top * (1 - late))
  let ripple = 100 * (top - bottom) / pin
  echo "ripple_pct = $&ripple"

  destroy
  let case = case + 1
end
.endc
