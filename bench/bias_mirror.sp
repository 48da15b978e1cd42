* Bias mirror outputs over their compliance range
.include ../ip/bias.sp

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* host bias on its own supply
Vhost host 0 {vdd}
Ibias host ibias 10u
Rbias host ibias 10meg

* both outputs switched on
Ren vdd en 500
Roe vdd oe 500

* force both outputs to one level, each through an ammeter
Xbias ibias ib_ref ib_out en oe vss bias
Vforce force 0 2
Vref_meter force ib_ref 0
Vout_meter force ib_out 0

.control
save v(vdd) v(ibias) i(vref_meter) i(vout_meter)

* void the run if the operating point failed
set previous = $curplot
op
strcmp same $curplot $previous
if $same = 1
  echo "ERROR: operating point failed"
  quit 1
end
let vdiode = v(ibias)
if vdiode < 0.5 or vdiode > 1.5
  echo "ERROR: bias diode at $&vdiode V"
  quit 1
end

* Sweep from 1.5 V to 0.6 V under vdd. Every amplifier's bias diode keeps its
* output inside this range at every corner.
let top = v(vdd) - 0.6
echo "sweeping the outputs from 1.5 V to $&top V"
dc Vforce 1.5 $&top 0.02
let points = length(i(vref_meter))
if points < 40
  echo "ERROR: sweep stopped after $&points points"
  quit 1
end

* currents over the range and their spread against their mean
let ref_ua = 1e6*i(vref_meter)
let out_ua = 1e6*i(vout_meter)
let level_ref = mean(ref_ua)
let level_out = mean(out_ua)
let ib_ref_min_ua = vecmin(ref_ua)
let ib_ref_max_ua = vecmax(ref_ua)
let ib_out_min_ua = vecmin(out_ua)
let ib_out_max_ua = vecmax(out_ua)
let ib_ref_spread_pct = 100*(ib_ref_max_ua - ib_ref_min_ua)/level_ref
let ib_out_spread_pct = 100*(ib_out_max_ua - ib_out_min_ua)/level_out
if ib_ref_min_ua < 4 or ib_out_min_ua < 4 or ib_ref_max_ua > 6 or ib_out_max_ua > 6
  echo "ERROR: an output left 4 to 6 uA"
  quit 1
end
echo "ib_ref_min_ua = $&ib_ref_min_ua"
echo "ib_ref_max_ua = $&ib_ref_max_ua"
echo "ib_out_min_ua = $&ib_out_min_ua"
echo "ib_out_max_ua = $&ib_out_max_ua"
echo "ib_ref_spread_pct = $&ib_ref_spread_pct"
echo "ib_out_spread_pct = $&ib_out_spread_pct"
.endc

.end
