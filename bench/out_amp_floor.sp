* Output follower code-0 floor
.include ../ip/out_amp.sp

* supply and bias sink
vdd vdd 0 {vdd}
ibias ib 0 5u
rbias ib 0 10meg

* tap source, follower and pin load
vin source 0 0.6
rsource source inp 32k
xdut inp out out ib vdd 0 out_amp
cpin out 0 10p
rpin out 0 100k

.control
set previous = none
let levels = vector(5)
let levels[0] = 0.6
let levels[1] = 0
let levels[2] = 18.75m
let levels[3] = 37.5m
let levels[4] = 56.25m
let rest = 0
let index = 0

* step the input through the rest level and the first three codes
while index < 5
  let level = levels[index]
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
  let first_residual = @n.xdut.xmp1.nsg13_hv_pmos[ide] - @n.xdut.xmn2.nsg13_hv_nmos[ide]
  if abs(source_residual) > 2n or abs(first_residual) > 1n
    echo "ERROR: operating point not settled at vin = $&level V"
    quit 1
  end

  * Margin of XMP1 comes from its own op point, Vsd less Vsd,sat.
  let error_mv = 1000*(v(out) - level)
  let first_v = v(xdut.x)
  let margin_mv = 1000*(@n.xdut.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xmp1.nsg13_hv_pmos[vdss])
  if index = 0
    let rest = first_v
    let code = 0
    echo "rest_first_stage_v = $&first_v"
  else
    let code = index - 1
    let rise_mv = 1000*(first_v - rest)
    echo "err{$&code}_mv = $&error_mv"
    echo "rise{$&code}_mv = $&rise_mv"
    echo "satmargin{$&code}_mv = $&margin_mv"
  end
  let index = index + 1
end
quit 0
.endc
.end
