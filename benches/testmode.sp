foygm testmode bench: pad path and filter loading in test mode
* ==============================================================================
* testmode.sp    test-mode pad response and filter loading
* ==============================================================================

.include ../circuit/foygm.sp

.param code0=1 code1=1 code2=1 test_en=0 mux_sel=0

* ------------------------------------------------------------------------------
* Supplies and bias resistor
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vddio   vddio   0     {vddio}
Rbias   rbias   0     14.3k

* ------------------------------------------------------------------------------
* Filter and loads
* ------------------------------------------------------------------------------

XDUT    inp inn outp outn vcm code0 code1 code2 mux_sel test_en padp padn rbias vdd vddio 0 foygm

Vsigp   sigp    vcm   dc 0 ac 0.5
Vsign   sign    vcm   dc 0 ac 0.5 180
Rsigp   sigp    inp   1k
Rsign   sign    inn   1k

Coutp   outp    0     100f
Coutn   outn    0     100f
Cpadp   padp    0     2p
Cpadn   padn    0     2p

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------

Vcode0  drv0    0     {vdd*code0}
Vcode1  drv1    0     {vdd*code1}
Vcode2  drv2    0     {vdd*code2}
Vtest   drvt    0     {vdd*test_en}
Vmux    drvm    0     {vdd*mux_sel}
Rcode0  drv0    code0 1k
Rcode1  drv1    code1 1k
Rcode2  drv2    code2 1k
Rtest   drvt    test_en 1k
Rmux    drvm    mux_sel 1k

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Every case runs its own analysis, so a measure that fails leaves no vector in
* the new plot and its figure is not printed. The reference of each code is kept
* in its own plot and read back by name.

.control

* code 7, test mode off
ac dec 40 100k 100Meg
set ref7 = $curplot
let href = v(outp) - v(outn)
let hdb = db(href)
meas ac low_7 find hdb at=100k
let corner_7 = low_7 - 3
meas ac f3_7 when hdb=$&corner_7

* code 7, test mode on, biquad 1 on the pads
alterparam test_en=1
alterparam mux_sel=0
reset
op
let ibuf_headroom_mv = 1000 * (v(vdd) - v(xdut.ibuf))
print ibuf_headroom_mv
ac dec 40 100k 100Meg
let padratio = db((v(padp) - v(padn)) / (v(xdut.midp) - v(xdut.midn)))
meas ac pad_gain_7a find padratio at=1Meg
let paddev = abs(padratio - pad_gain_7a)
meas ac pad_flat_7a max paddev from=100k to=40Meg
let f3ref = {$ref7}.f3_7
let filterdev = abs(db(v(outp) - v(outn)) - db({$ref7}.href))
meas ac change_7a max filterdev from=100k to=$&f3ref
let pad_gain_db = pad_gain_7a
let pad_flatness_db = pad_flat_7a
let filter_change_db = change_7a
print pad_gain_db
print pad_flatness_db
print filter_change_db

* code 7, test mode on, filter output on the pads
alterparam test_en=1
alterparam mux_sel=1
reset
op
let ibuf_headroom_mv = 1000 * (v(vdd) - v(xdut.ibuf))
print ibuf_headroom_mv
ac dec 40 100k 100Meg
let padratio = db((v(padp) - v(padn)) / (v(outp) - v(outn)))
meas ac pad_gain_7b find padratio at=1Meg
let paddev = abs(padratio - pad_gain_7b)
meas ac pad_flat_7b max paddev from=100k to=40Meg
let f3ref = {$ref7}.f3_7
let filterdev = abs(db(v(outp) - v(outn)) - db({$ref7}.href))
meas ac change_7b max filterdev from=100k to=$&f3ref
let pad_gain_db = pad_gain_7b
let pad_flatness_db = pad_flat_7b
let filter_change_db = change_7b
print pad_gain_db
print pad_flatness_db
print filter_change_db

* code 0, test mode off
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam test_en=0
reset
ac dec 40 100k 100Meg
set ref0 = $curplot
let href = v(outp) - v(outn)
let hdb = db(href)
meas ac low_0 find hdb at=100k
let corner_0 = low_0 - 3
meas ac f3_0 when hdb=$&corner_0

* code 0, test mode on, biquad 1 on the pads
alterparam test_en=1
alterparam mux_sel=0
reset
op
let ibuf_headroom_mv = 1000 * (v(vdd) - v(xdut.ibuf))
print ibuf_headroom_mv
ac dec 40 100k 100Meg
let padratio = db((v(padp) - v(padn)) / (v(xdut.midp) - v(xdut.midn)))
meas ac pad_gain_0a find padratio at=1Meg
let paddev = abs(padratio - pad_gain_0a)
meas ac pad_flat_0a max paddev from=100k to=40Meg
let f3ref = {$ref0}.f3_0
let filterdev = abs(db(v(outp) - v(outn)) - db({$ref0}.href))
meas ac change_0a max filterdev from=100k to=$&f3ref
let pad_gain_db = pad_gain_0a
let pad_flatness_db = pad_flat_0a
let filter_change_db = change_0a
print pad_gain_db
print pad_flatness_db
print filter_change_db

* code 0, test mode on, filter output on the pads
alterparam test_en=1
alterparam mux_sel=1
reset
op
let ibuf_headroom_mv = 1000 * (v(vdd) - v(xdut.ibuf))
print ibuf_headroom_mv
ac dec 40 100k 100Meg
let padratio = db((v(padp) - v(padn)) / (v(outp) - v(outn)))
meas ac pad_gain_0b find padratio at=1Meg
let paddev = abs(padratio - pad_gain_0b)
meas ac pad_flat_0b max paddev from=100k to=40Meg
let f3ref = {$ref0}.f3_0
let filterdev = abs(db(v(outp) - v(outn)) - db({$ref0}.href))
meas ac change_0b max filterdev from=100k to=$&f3ref
let pad_gain_db = pad_gain_0b
let pad_flatness_db = pad_flat_0b
let filter_change_db = change_0b
print pad_gain_db
print pad_flatness_db
print filter_change_db

.endc

.end
