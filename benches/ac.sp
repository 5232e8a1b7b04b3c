* foygm ac: response at every code
* ==============================================================================
* ac.sp    filter response and code ratio at every code
* ==============================================================================

.include fixture.sp
.option method=gear reltol=1e-4 klu

Vsp    srcp   vcm    dc 0 ac 0.5
Vsn    srcn   vcm    dc 0 ac 0.5 180

.control
save inp inn outp outn vdd
* the supply level from its source; an operating point here would only
* cost time, since each ac analysis finds its own
let high = @vdd[dc]

* codes 7 down to 0
let f3 = vector(8)
let peak = vector(8)
set wr_singlescale
let code = 7
while code >= 0
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * floor(code / 4)
  alter @vc0[pwl] = [ 0 $&b0 1 $&b0 ]
  alter @vc1[pwl] = [ 0 $&b1 1 $&b1 ]
  alter @vc2[pwl] = [ 0 $&b2 1 $&b2 ]
  ac dec 40 1meg 100meg
  let h = db(v(outp) - v(outn))
  let passband = h[0]

  * The dB response is too curved near f-3dB for meas to interpolate it
  * linearly at 40 points a decade (up to 0.2 % of error). The eighth root of
  * |H0 / H|^2 - 1 is f / f-3dB for a Butterworth response, so it is found
  * on that instead, at the level that is 3 dB down.
  let shape = abs(10 ^ ((passband - h) / 10) - 1) ^ 0.125
  let corner = (10 ^ 0.3 - 1) ^ 0.125
  let fc = 0
  meas ac fc when shape = $&corner rise = 1
  if fc <= 0
    echo "ac.sp: no f-3dB found at code $&code"
    quit 1
  end
  * passband gain at the thd tone, f-3dB/3 of the code's nominal cutoff, for
  * the function rows away from the corners' own supply and temperature
  if code = 0 | code = 7
    let pin = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let tone = 40e6 * (4 + code) / 33
    meas ac gaintone find pin at = $&tone
    echo "gain_tone_db = $&gaintone"
  end
  let hmax = vecmax(h)
  let f3[code] = fc
  let peak[code] = hmax - passband
  let mhz = fc / 1e6
  echo "f3db_mhz_code$&code = $&mhz"
  set file = response_code{$&code}.txt
  wrdata $file h
  destroy
  let code = code - 1
end

* figures
let top = f3[7] / 1e6
echo "f3db_top_mhz = $&top"
let code = 0
while code < 8
  let ratio = 100 * (f3[code] / f3[7] * 11 / (4 + code) - 1)
  let pk = peak[code]
  echo "peaking_db = $&pk"
  if code < 7
    echo "ratio_error_pct = $&ratio"
  end
  let code = code + 1
end
.endc
