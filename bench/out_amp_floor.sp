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
* One DC sweep over every code. Each point starts from the one before, so
* only code 0 needs the full operating-point search; 69 separate operating
* points took about twelve times the CPU time with the switched follower.
* The sweep stops each point at a tenth of a percent of the 40 uA source
* with the benches' reltol, so it runs at 1e-6, which settles every point
* to well inside the residual check below.
save v(out) v(xdut.x)
+ @n.xdut.xms.nsg13_hv_pmos[ide] @n.xdut.xmo.nsg13_hv_nmos[ide] @n.xdut.xnk.nsg13_hv_nmos[ide]
+ @n.xdut.xmp1.nsg13_hv_pmos[ide] @n.xdut.xmn2.nsg13_hv_nmos[ide]
+ @n.xdut.xmp1.nsg13_hv_pmos[vds] @n.xdut.xmp1.nsg13_hv_pmos[vdss]
+ @n.xdut.xmb.nsg13_hv_pmos[vds] @n.xdut.xmb.nsg13_hv_pmos[vdss]
+ @n.xdut.xmt.nsg13_hv_pmos[vds] @n.xdut.xmt.nsg13_hv_pmos[vdss]
+ @n.xdut.xmp2.nsg13_hv_pmos[vds] @n.xdut.xmp2.nsg13_hv_pmos[vdss]
+ @n.xdut.xmn1.nsg13_hv_nmos[vds] @n.xdut.xmn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xmn2.nsg13_hv_nmos[vds] @n.xdut.xmn2.nsg13_hv_nmos[vdss]
+ @n.xdut.xms.nsg13_hv_pmos[vds] @n.xdut.xms.nsg13_hv_pmos[vdss]
option reltol=1e-6
dc vin 0 1.18125 18.75m

* void the run on a missing sweep or an unsettled point
let out_v = v(out)
let points = length(out_v)
if points <> 64
  echo "ERROR: the sweep gave $&points points, expected 64"
  quit 1
end
let first_v = v(xdut.x)
let source_residual = @n.xdut.xms.nsg13_hv_pmos[ide] - @n.xdut.xmo.nsg13_hv_nmos[ide] - out_v/100k
let clamp = @n.xdut.xnk.nsg13_hv_nmos[ide]
let first_residual = @n.xdut.xmp1.nsg13_hv_pmos[ide] - @n.xdut.xmn2.nsg13_hv_nmos[ide] - clamp
if vecmax(abs(source_residual)) > 2n or vecmax(abs(first_residual)) > 1n
  echo "ERROR: operating point not settled at some code"
  quit 1
end

* Vds less Vdsat of the signal path in mV, output NMOS left out; the margin
* of XMP1 comes from its own operating point
let pair1_mv = 1000*(@n.xdut.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xmp1.nsg13_hv_pmos[vdss])
let bias_mv = 1000*(@n.xdut.xmb.nsg13_hv_pmos[vds] - @n.xdut.xmb.nsg13_hv_pmos[vdss])
let tail_mv = 1000*(@n.xdut.xmt.nsg13_hv_pmos[vds] - @n.xdut.xmt.nsg13_hv_pmos[vdss])
let pair_mv = 1000*(@n.xdut.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xmp2.nsg13_hv_pmos[vdss])
let diode_mv = 1000*(@n.xdut.xmn1.nsg13_hv_nmos[vds] - @n.xdut.xmn1.nsg13_hv_nmos[vdss])
let mirror_mv = 1000*(@n.xdut.xmn2.nsg13_hv_nmos[vds] - @n.xdut.xmn2.nsg13_hv_nmos[vdss])
let source_mv = 1000*(@n.xdut.xms.nsg13_hv_pmos[vds] - @n.xdut.xms.nsg13_hv_pmos[vdss])

* mid-scale rest level of the first stage
let rest = first_v[32]
echo "rest_first_stage_v = $&rest"

* codes 0 to 3
let code = 0
while code < 4
  let error_mv = 1000*(out_v[code] - code*18.75m)
  let rise_mv = 1000*(first_v[code] - rest)
  let margin_mv = pair1_mv[code]
  echo "err{$&code}_mv = $&error_mv"
  echo "rise{$&code}_mv = $&rise_mv"
  echo "satmargin{$&code}_mv = $&margin_mv"
  let code = code + 1
end

* clamp current into x at codes 1, 32 and 63
let clamp_leak = 0
compose clamp_codes values 1 32 63
let index = 0
while index < 3
  let code = clamp_codes[index]
  let clamp_na = 1e9*clamp[code]
  echo "clamp{$&code}_na = $&clamp_na"
  if abs(clamp_na) > clamp_leak
    let clamp_leak = abs(clamp_na)
  end
  let index = index + 1
end

* smallest margin over every code
let headroom = 1e3
let headroom_code = -1
let code = 0
while code < 64
  let m_bias = bias_mv[code]
  let m_pair1 = pair1_mv[code]
  let m_tail = tail_mv[code]
  let m_pair = pair_mv[code]
  let m_diode = diode_mv[code]
  let m_mirror = mirror_mv[code]
  let m_source = source_mv[code]
  compose margins values $&m_bias $&m_pair1 $&m_tail $&m_pair $&m_diode $&m_mirror $&m_source
  let smallest = vecmin(margins)
  if smallest < headroom
    let headroom = smallest
    let headroom_code = code
  end
  let code = code + 1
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
