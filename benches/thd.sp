* foygm thd: 200 mVppd tone at f-3dB/3, codes 0 and 7
* ==============================================================================
* thd.sp    transient tone at codes 0 and 7 for the FFT post-script
* ==============================================================================
* The tone is at a third of the code's nominal cutoff, 40 MHz x N / 11. Seven
* periods are run and the post-script takes the last four. The slowest pole
* pair (Q 1.31) decays with a time constant of 2 Q / w-3dB, 0.14 of a tone
* period at every code, so the start transient is down by about 190 dB
* after the first three; ten periods gave the same THD and gain to 0.001 dB
* at tt (bench thd, extracted core, by ngspice in a scratch folder).

.include fixture.sp
.option method=gear reltol=1e-4 klu

.param ftone=4.8485meg
Vsp    srcp   vcm    dc 0 sin(0 0.05 {ftone} 0 0 0)
Vsn    srcn   vcm    dc 0 sin(0 0.05 {ftone} 0 0 180)

.control
save inp inn outp outn vdd
let high = @vdd[dc]
set highv = "$&high"

* code 0
let period = 1 / 4.8485e6
let step = period / 256
let stop = 7 * period
tran $&step $&stop 0 $&step
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata thd_code0.txt vin vout
destroy

* code 7
alter @vc0[pwl] = [ 0 $highv 1 $highv ]
alter @vc1[pwl] = [ 0 $highv 1 $highv ]
alter @vc2[pwl] = [ 0 $highv 1 $highv ]
alter @vsp[sin] = [ 0 0.05 13.3333e6 0 0 0 ]
alter @vsn[sin] = [ 0 0.05 13.3333e6 0 0 180 ]
let period = 1 / 13.3333e6
let step = period / 256
let stop = 7 * period
tran $&step $&stop 0 $&step
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata thd_code7.txt vin vout
.endc
