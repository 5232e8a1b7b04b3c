* foygm headroom: saturation margin of the unit stacks
* ==============================================================================
* headroom.sp    saturation margin of every conducting unit device
* ==============================================================================
* One always-on unit (xu1) and one unit of the group of 4 (xu8) are read in
* each of the eight composites, at code 7 and at code 0. The margin of a device
* is |V_DS| - V_DS,sat, both from the kit's PSP model (vds and vdss of the
* device inside the sg13_lv subcircuit, signed so that both are positive for
* either polarity). The steering switch and the load switch are meant to sit in
* triode, so their V_DS is printed and left out of the worst margin. An idle
* unit conducts through its dummy pair and dummy cascodes, which are counted;
* its loads and load switch carry no current and are skipped.

.include fixture.sp
.option method=gear reltol=1e-4

* the driving stage sits at vcm
Vsp    srcp   vcm    dc 0
Vsn    srcn   vcm    dc 0

.control
save vdd xdut.vbn xdut.vbp xdut.vcas vcm
op
let high = v(vdd)
set highv = "$&high"
setplot const
let high = $highv

* device lists, counted devices first and switches last
set ondevices  = ( xm5  xm1  xm2  xm13 xm14 xm9  xm10 xm11 xm12 xm6  xm8  )
set onkinds    = ( nmos nmos nmos nmos nmos pmos pmos pmos pmos nmos pmos )
set oncounted  = 9
set offdevices = ( xm5  xm3  xm4  xm15 xm16 xm7  )
set offkinds   = ( nmos nmos nmos nmos nmos nmos )
set offcounted = 5

foreach code 7 0
  let level = high * ($code gt 0)
  alter @vc0[pwl] = [ 0 $&level 1 $&level ]
  alter @vc1[pwl] = [ 0 $&level 1 $&level ]
  alter @vc2[pwl] = [ 0 $&level 1 $&level ]
  op
  let vbn = v(xdut.vbn)
  let vbp = v(xdut.vbp)
  let vcas = v(xdut.vcas)
  let vcm = v(vcm)
  echo "code $code bias: vbn $&vbn V, vbp $&vbp V, vcas $&vcas V, vcm $&vcm V"

  let worst = 1e9
  set worstname = none
  let units = 0
  let expected = 0
  let read = 0
  foreach bq xbq1 xbq2
    foreach gm xgin xgdmp xgfb xgfwd
      foreach unit xu1 xu8

        * the group of 4 is off below code 4
        strcmp same $unit "xu8"
        if $same = 0 & $code < 4
          set devices = ( $offdevices )
          set kinds = ( $offkinds )
          set counted = $offcounted
          set state = off
        else
          set devices = ( $ondevices )
          set kinds = ( $onkinds )
          set counted = $oncounted
          set state = on
        end
        let units = units + 1
        let expected = expected + $counted

        let index = 1
        while index <= $#devices
          set at = "$&index"
          set name = {$bq}.{$gm}.{$unit}.$devices[$at]
          set device = @n.xdut.{$name}.nsg13_lv_$kinds[$at]
          let vds = 1000 * abs({$device}[vds])
          let vdsat = 1000 * abs({$device}[vdss])
          let margin = vds - vdsat
          if index <= $counted
            echo "code $code $state $name: vds $&vds mV, vdsat $&vdsat mV, margin $&margin mV"
            let read = read + 1
            if margin < worst
              let worst = margin
              set worstname = $name
            end
          else
            echo "code $code $state $name: vds $&vds mV, switch in triode, not counted"
          end
          let index = index + 1
        end

      end
    end
  end

  * a short device list must void the run, and an Error line does
  if units = 16 & read = expected & read > 0
    echo "code $code worst: $worstname"
    echo "sat_margin_mv = $&worst"
  else
    echo "Error: code $code, $&read of $&expected devices read"
  end
end
.endc
