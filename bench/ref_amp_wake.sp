* Reference follower and bias power-down and wake
.include ../ip/bias.sp
.include ../ip/ref_amp.sp
.include ../ip/string64.sp

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* host bias on its own supply, so that vdd carries the blocks alone
Vhost host 0 {vdd}
Ibias host ibias 10u
Rbias host ibias 10meg

* reference with its source resistance
Vref ref 0 1.2
Rref ref inp 10k

* controls at vdd level, 3 ns edges through 500 Ohm
* en falls at 12 us and rises at 40 us, oe is low from 4 us to 30 us
Ven en_source 0 pwl(0 {vdd} 12u {vdd} 12.003u 0 40u 0 40.003u {vdd})
Ven_n en_n_source 0 pwl(0 0 12u 0 12.003u {vdd} 40u {vdd} 40.003u 0)
Voe oe_source 0 pwl(0 {vdd} 4u {vdd} 4.003u 0 30u 0 30.003u {vdd})
Ren en_source en 500
Ren_n en_n_source en_n 500
Roe oe_source oe 500
XCen en vss cparasitic c=50f
XCen_n en_n vss cparasitic c=50f
XCoe oe vss cparasitic c=50f

* blocks under test, each bias output through an ammeter
Xbias ibias ib_ref ib_out en oe vss bias
Xamp inp vtop vtop ib en en_n vdd vss ref_amp
Vref_meter ib ib_ref 0
Vout_meter ib_stand ib_out 0
XCib_ref ib_ref vss cparasitic c=50f
XCib_out ib_out vss cparasitic c=50f

* stand-in for the output follower's bias diode and its two pull-ups
XMB ib_stand ib_stand vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPE ib_stand en vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO ib_stand oe vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vtop load as in the top cell: decoupling, wires and the string
XCdec vtop vss cap_cmim w=57.7u l=57.7u
XCwire vtop vss cparasitic c=200f
XCwire_fb vtop vss cparasitic c=20f
Xstring vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss
+ string64

.control
save v(vtop) v(ib) v(ib_stand) i(vvdd) i(vhost) i(vref_meter) i(vout_meter)

* solve the operating point with both blocks on and void the run if it failed
set previous = $curplot
op
strcmp same $curplot $previous
if $same = 1
  echo "ERROR: operating point failed"
  quit 1
end
let offset_mv = (v(vtop) - 1.2)*1000
if abs(offset_mv) > 20
  echo "ERROR: operating point off, vtop at $&offset_mv mV from the reference"
  quit 1
end

* run on, comparator-only, off and wake in one transient
echo "running the mode sequence"
tran 5n 50u 0 20n

* preset every measure to a sentinel
let vtop_on = -1
let ib_ref_on = -1
let ib_out_on = -1
let ib_out_cmp = -1
let idd_cmp_vdd = 1
let idd_cmp_host = 1
let vtop_off = -1
let idd_off = 1
let ib_ref_off = -1
let ib_out_off = -1
let vtop_final = -1
let vtop_peak = -1
let twake = -1

* both on
meas tran vtop_on avg v(vtop) from=3u to=4u
meas tran ib_ref_on avg i(vref_meter) from=3u to=4u
meas tran ib_out_on avg i(vout_meter) from=3u to=4u

* en high, oe low
meas tran ib_out_cmp avg i(vout_meter) from=10u to=12u
meas tran idd_cmp_vdd avg i(vvdd) from=10u to=12u
meas tran idd_cmp_host avg i(vhost) from=10u to=12u

* powered down, oe high again from 30 us
meas tran vtop_off avg v(vtop) from=35u to=40u
meas tran idd_off avg i(vvdd) from=35u to=40u
meas tran ib_ref_off avg i(vref_meter) from=35u to=40u
meas tran ib_out_off avg i(vout_meter) from=35u to=40u

* wake from en rising at 40 us
meas tran vtop_final avg v(vtop) from=48u to=50u
meas tran vtop_peak max v(vtop) from=40u to=50u
let err = abs(v(vtop) - vtop_final)
meas tran twake when err=2m fall=last from=40u to=50u
let errend = err[length(err)-1]

* void the run on any failed measure or a wrong level
if vtop_on < 0 or ib_ref_on < 0 or ib_out_on < 0 or ib_out_cmp = -1
  echo "ERROR: on-state measure failed"
  quit 1
end
if idd_cmp_vdd > 0 or idd_cmp_host > 0 or idd_off > 0
  echo "ERROR: supply current not measured"
  quit 1
end
if vtop_off = -1 or ib_ref_off = -1 or ib_out_off = -1
  echo "ERROR: off-state measure failed"
  quit 1
end
if vtop_final < 0 or vtop_peak < 0 or twake < 40u or errend > 2m
  echo "ERROR: wake measure failed"
  quit 1
end
if abs(vtop_final - vtop_on) > 2m
  echo "ERROR: vtop did not return to its level before power-down"
  quit 1
end

* figures
let vtop_on_v = vtop_on
let ib_ref_ua = 1e6*ib_ref_on
let ib_out_ua = 1e6*ib_out_on
let ib_out_cmp_na = 1e9*ib_out_cmp
let idd_cmp_ua = -1e6*(idd_cmp_vdd + idd_cmp_host)
let idd_cmp_vdd_ua = -1e6*idd_cmp_vdd
let vtop_off_mv = 1000*vtop_off
let idd_off_na = -1e9*idd_off
let ib_ref_off_na = 1e9*ib_ref_off
let ib_out_off_na = 1e9*ib_out_off
let wake_us = (twake - 40.0015u)*1e6
let wake_overshoot_mv = 1000*(vtop_peak - vtop_final)
echo "vtop_on_v = $&vtop_on_v"
echo "ib_ref_ua = $&ib_ref_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "ib_out_cmp_na = $&ib_out_cmp_na"
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_cmp_vdd_ua = $&idd_cmp_vdd_ua"
echo "vtop_off_mv = $&vtop_off_mv"
echo "idd_off_na = $&idd_off_na"
echo "ib_ref_off_na = $&ib_ref_off_na"
echo "ib_out_off_na = $&ib_out_off_na"
echo "wake_us = $&wake_us"
echo "wake_overshoot_mv = $&wake_overshoot_mv"
.endc

.end
