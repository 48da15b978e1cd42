* Output follower mode switching
.include ../ip/out_amp.sp

* supply
Vvdd vdd 0 {vdd}

* bias sink, cut with oe as the bias cell does
Iib ib 0 pwl(0 5u 2u 5u 2.01u 0 10u 0 10.01u 5u)

* controls at vdd level through the shifter's output resistance
Venable enable 0 1
Eenable en_source 0 enable 0 {vdd}
Ren en_source en 1k
Eenable_n en_n_source 0 vdd en_source 1
Ren_n en_n_source en_n 1k
Voutput output 0 pwl(0 1 2u 1 2.003u 0 10u 0 10.003u 1)
Eoutput oe_source 0 output 0 {vdd}
Roe oe_source oe 1k
Eoutput_n oe_n_source 0 vdd oe_source 1
Roe_n oe_n_source oe_n 1k

* mid-scale tap through the tree, comparator input
Vtap tap 0 0.6
Rtap tap inp 50k
Ccmp inp 0 0.5p

* follower, pin ammeter, pin load and the forcing source
Xdut inp amp amp ib en en_n oe oe_n vdd 0 out_amp
Vpin out amp 0
Cpin out 0 10p
Rpin out 0 100k
Vforce force 0 1.2
Rforce force out 1e12

.control
save v(inp) v(out) v(vdd) v(ib) v(xdut.x) i(vpin) i(vvdd)
let worst_fall = 0
let worst_rise = 0
let worst_wake = 0
let worst_overshoot = -1

* oe off for 8 us and back at codes 1, 32 and 63, with the comparator and without
let codes = vector(3)
let codes[0] = 1
let codes[1] = 32
let codes[2] = 63
let loads = vector(2)
let loads[0] = 0.5p
let loads[1] = 1e-18
let index = 0
while index < 3
  let code = codes[index]
  let level = code*18.75m
  alter vtap dc = $&level
  let load_index = 0
  while load_index < 2
    let load = loads[load_index]
    alter ccmp = $&load
    tran 2n 16u 0 5n
    let deviation = v(inp) - level
    let fall_high = -1
    let fall_low = 1
    let rise_high = -1
    let rise_low = 1
    let before = -1
    let x_off = 1
    let ib_off = -1
    let peak = -1
    let wake = -1
    meas tran fall_high max deviation from=2u to=10u
    meas tran fall_low min deviation from=2u to=10u
    meas tran rise_high max deviation from=10u to=16u
    meas tran rise_low min deviation from=10u to=16u
    meas tran before find v(out) at=1.99u
    meas tran x_off find v(xdut.x) at=9.9u
    meas tran ib_off find v(ib) at=9.9u
    meas tran peak max v(out) from=10u to=16u
    let miss = abs(v(out) - before) - 9.375m
    meas tran wake when miss=0 cross=last from=10u
    let miss_end = miss[length(miss)-1]
    let supply = v(vdd)[0]

    * void the run on a wrong on or off state or a failed measure
    if abs(before - level) > 10m or x_off > 20m or ib_off < supply - 50m
      echo "ERROR: follower not on before or off after oe fell at code $&code"
      quit 1
    end
    if fall_high = -1 or fall_low = 1 or rise_high = -1 or rise_low = 1 or peak = -1 or wake < 10u or miss_end > 0
      echo "ERROR: a measure failed at code $&code"
      quit 1
    end
    let kick_fall = 1000*max(abs(fall_high), abs(fall_low))
    let kick_rise = 1000*max(abs(rise_high), abs(rise_low))
    let wake_us = (wake - 10u)*1e6
    let overshoot = 1000*(peak - before)
    if load_index = 0
      echo "kick_fall{$&code}_mv = $&kick_fall"
      echo "kick_rise{$&code}_mv = $&kick_rise"
      echo "wake_oe{$&code}_us = $&wake_us"
      echo "overshoot_oe{$&code}_mv = $&overshoot"
    else
      echo "kick_fall{$&code}_bare_mv = $&kick_fall"
      echo "kick_rise{$&code}_bare_mv = $&kick_rise"
    end
    if kick_fall > worst_fall
      let worst_fall = kick_fall
    end
    if kick_rise > worst_rise
      let worst_rise = kick_rise
    end
    if code <> 32 and wake_us > worst_wake
      let worst_wake = wake_us
    end
    if code <> 32 and overshoot > worst_overshoot
      let worst_overshoot = overshoot
    end
    destroy all
    let load_index = load_index + 1
  end
  let index = index + 1
end
echo "kick_fall_mv = $&worst_fall"
echo "kick_rise_mv = $&worst_rise"
echo "wake_oe_us = $&worst_wake"
echo "overshoot_oe_mv = $&worst_overshoot"

* pin current with the output off and vout forced to 1.2 V
alter @voutput[pwl] = [ 0 0 1 0 ]
alter @iib[pwl] = [ 0 0 1 0 ]
alter rforce = 10
tran 10n 10u 0 20n
let leak = -1
let forced = -1
let x_off = 1
meas tran leak avg i(vpin) from=8u to=10u
meas tran forced find v(out) at=10u
meas tran x_off find v(xdut.x) at=10u
if forced < 1.19 or x_off > 20m or leak = -1
  echo "ERROR: pin leak run not off or not forced"
  quit 1
end
let leak_na = 1e9*abs(leak)
echo "vout_leak_na = $&leak_na"
destroy all

* supply current after power-down, from on at code 63 to en and oe low
alter rforce = 1e12
alter vtap dc = 1.18125
alter @venable[pwl] = [ 0 1 2u 1 2.003u 0 ]
alter @voutput[pwl] = [ 0 1 2u 1 2.003u 0 ]
alter @iib[pwl] = [ 0 5u 2u 5u 2.01u 0 ]
tran 20n 40u 0 50n
let idd = 1
let idd_on = 0
let x_off = 1
meas tran idd_on avg i(vvdd) from=1u to=2u
meas tran idd avg i(vvdd) from=30u to=40u
meas tran x_off find v(xdut.x) at=40u
if idd_on > -30u or x_off > 20m or idd = 1
  echo "ERROR: power-down run not on before or not off after"
  quit 1
end
let idd_off_na = -1e9*idd
echo "idd_off_na = $&idd_off_na"
quit 0
.endc
.end
