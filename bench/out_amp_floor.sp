* Output follower code-0 floor, clamp and headroom
.include ../ip/out_amp.sp

* supply and bias sink
vdd vdd 0 {vdd}
ibias ib 0 5u
rbias ib 0 10meg

* follower on
Ven en 0 {vdd}
Ven_n en_n 0 0
Voe oe 0 {vdd}
Voe_n oe_n 0 0

* tap source, follower and pin load
vin source 0 0.6
rsource source inp 32k
xdut inp out out ib en en_n oe oe_n vdd 0 out_amp
cpin out 0 10p
rpin out 0 100k

.control
set previous = none

* mid-scale rest level, codes 0 to 3, then every code for the headroom
let codes = vector(69)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 1
let codes[3] = 2
let codes[4] = 3
let step = 0
while step < 64
  let codes[step + 5] = step
  let step = step + 1
end
let rest = 0
let clamp_leak = 0
let headroom = 1e3
let headroom_code = -1
let index = 0

while index < 69
  let code = codes[index]
  let level = code*18.75m
  alter vin dc = $&level
  op

  * void the run on a missing or unsettled operating point
  strcmp same $curplot $previous
  if $same = 0
    echo "ERROR: operating point failed at vin = $&level V"
    quit 1
  end
  set previous = $curplot
  let source_residual = @n.xdut.xms.nsg13_hv_pmos[ide] - @n.xdut.xmo.nsg13_hv_nmos[ide] - v(out)/100k
  let clamp = @n.xdut.xnk.nsg13_hv_nmos[ide]
  let first_residual = @n.xdut.xmp1.nsg13_hv_pmos[ide] - @n.xdut.xmn2.nsg13_hv_nmos[ide] - clamp
  if abs(source_residual) > 2n or abs(first_residual) > 1n
    echo "ERROR: operating point not settled at vin = $&level V"
    quit 1
  end

  * Margin of XMP1 comes from its own op point, Vsd less Vsd,sat.
  let error_mv = 1000*(v(out) - level)
  let first_v = v(xdut.x)
  let margin_mv = 1000*(@n.xdut.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xmp1.nsg13_hv_pmos[vdss])
  let clamp_na = 1e9*clamp
  if index = 0
    let rest = first_v
    echo "rest_first_stage_v = $&first_v"
  end
  if index > 0 and index < 5
    let rise_mv = 1000*(first_v - rest)
    echo "err{$&code}_mv = $&error_mv"
    echo "rise{$&code}_mv = $&rise_mv"
    echo "satmargin{$&code}_mv = $&margin_mv"
  end

  * clamp current into x at codes 1, 32 and 63
  if index > 4 and (code = 1 or code = 32 or code = 63)
    echo "clamp{$&code}_na = $&clamp_na"
    if abs(clamp_na) > clamp_leak
      let clamp_leak = abs(clamp_na)
    end
  end

  * Vds less Vdsat of the signal path, output NMOS left out
  if index > 4
    let bias_mv = 1000*(@n.xdut.xmb.nsg13_hv_pmos[vds] - @n.xdut.xmb.nsg13_hv_pmos[vdss])
    let tail_mv = 1000*(@n.xdut.xmt.nsg13_hv_pmos[vds] - @n.xdut.xmt.nsg13_hv_pmos[vdss])
    let pair_mv = 1000*(@n.xdut.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xmp2.nsg13_hv_pmos[vdss])
    let diode_mv = 1000*(@n.xdut.xmn1.nsg13_hv_nmos[vds] - @n.xdut.xmn1.nsg13_hv_nmos[vdss])
    let mirror_mv = 1000*(@n.xdut.xmn2.nsg13_hv_nmos[vds] - @n.xdut.xmn2.nsg13_hv_nmos[vdss])
    let source_mv = 1000*(@n.xdut.xms.nsg13_hv_pmos[vds] - @n.xdut.xms.nsg13_hv_pmos[vdss])
    compose margins values $&bias_mv $&margin_mv $&tail_mv $&pair_mv $&diode_mv $&mirror_mv $&source_mv
    let smallest = vecmin(margins)
    if smallest < headroom
      let headroom = smallest
      let headroom_code = code
    end
  end
  let index = index + 1
end

if headroom_code < 0
  echo "ERROR: no headroom figure"
  quit 1
end
echo "clamp_leak_na = $&clamp_leak"
echo "out_amp_headroom_code = $&headroom_code"
echo "out_amp_headroom_mv = $&headroom"
quit 0
.endc
.end
