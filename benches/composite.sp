* foygm composite: one gm_composite characterised
* ==============================================================================
* composite.sp    G, go, capacitance, residual gm, HD3, noise factor, gm/ID
* ==============================================================================
* The composite and a lone unit are biased by the bias block with the external
* resistor, with every output held at vcm through a 0 V source so that the
* output current is read directly. vcmfb sits on vbp, the balanced state.

.include ../circuit/gm_composite.sp
.include ../circuit/bias.sp

.include rbias.sp

Vdd    vdd    0      {vdd}
Rbias  rbias  0      {rext}
XBIAS  rbias vbn vbp vcas vcm ibuf vdd 0 bias
Vibuf  vdd    ibuf   0

* composite
Vip    inp    vcm    dc 0 ac 0.5
Vin    inn    vcm    dc 0 ac 0.5 180
Vop    outp   vcm    dc 0 ac 0
Von    outn   vcm    dc 0 ac 0 180
Vs1    s1     0      0
Vs1b   s1b    0      {vdd}
Vs2    s2     0      0
Vs2b   s2b    0      {vdd}
Vs4    s4     0      0
Vs4b   s4b    0      {vdd}
XDUT   inp inn outp outn vbn vbp vcas vbp s1 s1b s2 s2b s4 s4b vdd 0 gm_composite

* lone unit for residual gm, HD3 and noise
Vuip   uip    vcm    dc 0 ac 0.5 sin(0 0.05 1meg 0 0 0)
Vuin   uin    vcm    dc 0 ac 0.5 180 sin(0 0.05 1meg 0 0 180)
Ruop   uop    uopx   100 noisy=0
Ruon   uon    uonx   100 noisy=0
Vuop   uopx   vcm    0
Vuon   uonx   vcm    0
Vusel  usel   0      {vdd}
Vuselb uselb  0      0
XUNIT  uip uin uop uon vbn vbp vcas vbp usel uselb vdd 0 gm_unit

* 4kT reference, a resistor's own noise
Rref   ref    0      10k

.control

op
let high = v(vdd)
set highv = "$&high"
echo "vcm_v = $&v(vcm)"

* operating point of the lone unit's M1 and tail, from the PSP model
let m1gm = @n.xunit.xm1.nsg13_lv_nmos[gm]
let m1id = @n.xunit.xm1.nsg13_lv_nmos[ids]
let m1gmid = m1gm / m1id
let tailua = 1e6 * @n.xunit.xm5.nsg13_lv_nmos[ids]
echo "m1_gm_over_id = $&m1gmid"
echo "tail_ua = $&tailua"
setplot const
let high = $highv
let g = vector(2)
let go = vector(2)
let cin = vector(2)
let cout = vector(2)
let on = vector(2)
let off = vector(2)

* G and G/go at every code, capacitance at codes 0 and 7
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
  alter vip ac = 0.5
  alter vin ac = 0.5
  alter vop ac = 0
  alter von ac = 0
  ac lin 3 1meg 3meg
  let response = i(vop) - i(von)
  let g[0] = real(response[0])
  let input = i(vip) - i(vin)
  let cin[0] = -imag(input[0]) / (2 * pi * 1e6)
  destroy
  alter vip ac = 0
  alter vin ac = 0
  alter vop ac = 0.5
  alter von ac = 0.5
  ac lin 3 1meg 3meg
  let response = i(vop) - i(von)
  let go[0] = -real(response[0])
  let cout[0] = -imag(response[0]) / (2 * pi * 1e6)
  destroy
  let gus = 1e6 * g[0]
  let gain = g[0] / go[0]
  echo "g_us = $&gus"
  echo "g_over_go = $&gain"
  if code = 0 | code = 7
    let cinf = 1e15 * cin[0]
    let coutf = 1e15 * cout[0]
    echo "cin_ff = $&cinf"
    echo "cout_ff = $&coutf"
  end
  let code = code + 1
end

* residual gm of an off unit
ac lin 3 1meg 3meg
let response = i(vuop) - i(vuon)
let on[0] = real(response[0])
destroy
alter vusel dc = 0
alter vuselb dc = $&high
ac lin 3 1meg 3meg
let response = i(vuop) - i(vuon)
let off[0] = real(response[0])
destroy
let residual = 100 * abs(off[0] / on[0])
echo "residual_gm_pct = $&residual"
alter vusel dc = $&high
alter vuselb dc = 0

* excess noise factor at 10 MHz
noise v(ref) vuip lin 3 10meg 12meg
setplot const
let fourkt = noise1.onoise_spectrum[0] ^ 2 / 10e3
noise v(uop, uon) vuip lin 3 10meg 12meg
setplot const
let si = noise3.onoise_spectrum[0] ^ 2 / 1e4
let eta = si / (fourkt * on[0])
echo "noise_factor = $&eta"

* single-pair HD3 at 100 mV peak differential
tran 2n 3u
let idiff = i(vuop) - i(vuon)
let wt = 2 * pi * 1e6 * time
let s1 = idiff * sin(wt)
let c1 = idiff * cos(wt)
let s3 = idiff * sin(3 * wt)
let c3 = idiff * cos(3 * wt)
meas tran as1 integ s1 from = 2u to = 3u
meas tran ac1 integ c1 from = 2u to = 3u
meas tran as3 integ s3 from = 2u to = 3u
meas tran ac3 integ c3 from = 2u to = 3u
let hd3 = 20 * log10(sqrt(as3 ^ 2 + ac3 ^ 2) / sqrt(as1 ^ 2 + ac1 ^ 2))
echo "hd3_dbc = $&hd3"
.endc
