* foygm core: one composite closed on its own outputs, code ratio
* ==============================================================================
* core.sp    f-3dB of the damping connection at every code
* ==============================================================================
* The composite is connected as the damping composite of a biquad, so each
* side sees G + s C and the f-3dB is G / (2 pi C). Excess phase raises it, by
* about 1.4 % per degree at the top code (10 fF on every cascode source, 1.2
* degrees at 40 MHz, raised it 1.6 % at tt), which a unity-gain frequency would
* not show.
*
* Each input here is also the output that its opposite drain feeds, so a
* capacitor from an input onto that drain returns its current to the same node
* in a unit that is on. It shows only as capacitance of the idle units (5 fF
* on every unit moved code 0 by -1.2 % at tt and the top code by 0.1 %).

.include ../circuit/gm_composite.sp
.include ../circuit/cmfb_detector.sp
.include ../circuit/cmfb_servo.sp
.include ../circuit/bias.sp

.include rbias.sp

.option method=gear reltol=1e-4

* supply and bias
Vdd    vdd    0      {vdd}
Rbias  rbias  0      {rext}
XBIAS  rbias vbn vbp vcas vcm ibuf vdd 0 bias
Vibuf  vdd    ibuf   0

* code pins, static
Vs1    s1     0      0
Vs1b   s1b    0      {vdd}
Vs2    s2     0      0
Vs2b   s2b    0      {vdd}
Vs4    s4     0      0
Vs4b   s4b    0      {vdd}

* composite in the damping connection
XDUT   an ap ap an vbn vbp vcas vcmfb s1 s1b s2 s2b s4 s4b vdd 0 gm_composite

* common-mode loop of the node
XDET   ap an vdet vbn vdd 0 cmfb_detector
XSRV   vdet vcm vcmfb vbn vdd 0 cmfb_servo

* integrating capacitors, sized for about 40 MHz at code 7 at tt
XCP    ap     0      cap_cmim w=41.7u l=41.7u
XCN    an     0      cap_cmim w=41.7u l=41.7u

* Drive through 100 Mohm per side, which adds 0.01 uS against the 280 uS of
* code 0, so the source moves the code ratio by less than 0.01 %.
Vsp    srcp   vcm    dc 0 ac 0.5
Vsn    srcn   vcm    dc 0 ac 0.5 180
Rsp    srcp   ap     100meg
Rsn    srcn   an     100meg

.control
set num_threads=1
save ap an vdd

* A failed operating point must stop the run, not fall back to a transient.
optran 1 1 1 0 10u 0

op
let high = v(vdd)
set highv = "$&high"
setplot const
let high = $highv
let f3 = vector(8)

* f-3dB at every code
let code = 0
while code < 8
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * floor(code / 4)
  alter vs1 dc = $&b0
  alter vs1b dc = high - b0
  alter vs2 dc = $&b1
  alter vs2b dc = high - b1
  alter vs4 dc = $&b2
  alter vs4b dc = high - b2
  ac dec 40 100k 200meg
  let h = db(v(ap) - v(an))
  let corner = h[0] - 3
  let fc = 0
  meas ac fc when h = $&corner fall = 1
  if fc <= 0
    echo "core.sp: no f-3dB found at code $&code"
    quit 1
  end
  let f3[code] = fc
  destroy
  let code = code + 1
end

* figures
let top = f3[7] / 1e6
echo "f3db_top_mhz = $&top"
let code = 0
while code < 7
  let ratio = 100 * (f3[code] / f3[7] * 11 / (4 + code) - 1)
  echo "ratio_error_pct = $&ratio"
  let code = code + 1
end
.endc
