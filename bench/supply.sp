* Aitstep supply current at code 63
.include ../ip/aitstep.sp
.include fixture.inc

* code 63
Vd0 d0_source 0 {vcore}
Vd1 d1_source 0 {vcore}
Vd2 d2_source 0 {vcore}
Vd3 d3_source 0 {vcore}
Vd4 d4_source 0 {vcore}
Vd5 d5_source 0 {vcore}

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

.control
save i(vvdd) i(vvcore) v(vout)
tran 10n 6u 0 20n

* Average both supplies over the last 3 us, after settling. The bias input
* current comes from vdd, so idd counts it.
let idd_avg = 1
let icore_avg = 1
meas tran idd_avg avg i(vvdd) from=3u to=6u
meas tran icore_avg avg i(vvcore) from=3u to=6u
if idd_avg > 0 or icore_avg > 0
  echo "ERROR: supply current not measured"
  quit 1
end
let idd_ua = -1e6 * (idd_avg + icore_avg)
let icore_ua = -1e6 * icore_avg
echo "idd_ua = $&idd_ua"
echo "icore_ua = $&icore_ua"

* branch currents from vdd at the operating point of code 63
op
let diodes_ua = 1e6 * (@n.xdut.xcore.xref.xmd.nsg13_hv_pmos[ide] + @n.xdut.xcore.xout.xmb.nsg13_hv_pmos[ide])
let ref_ua = 1e6 * (@n.xdut.xcore.xref.xmt.nsg13_hv_pmos[ide] + @n.xdut.xcore.xref.xmo.nsg13_hv_pmos[ide])
let out_ua = 1e6 * (@n.xdut.xcore.xout.xmt.nsg13_hv_pmos[ide] + @n.xdut.xcore.xout.xms.nsg13_hv_pmos[ide])
let clamp_ua = 1e6 * (@n.xdut.xcore.xout.xpr.nsg13_hv_pmos[ide] + @n.xdut.xcore.xout.xpe.nsg13_hv_pmos[ide] + @n.xdut.xcore.xout.xpm.nsg13_hv_pmos[ide])
echo "branch_diodes_ua = $&diodes_ua"
echo "branch_ref_amp_ua = $&ref_ua"
echo "branch_out_amp_ua = $&out_ua"
echo "branch_clamp_ua = $&clamp_ua"
.endc

.end
