* ref_amp block testbench
.include ../ip/ref_amp.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias ib vss 5u
Rbias ib vss 10Meg

* enable held on
Ven en 0 {vdd}
Ven_n en_n 0 0

* reference with its source resistance
Vref ref 0 1.2
Rref ref inp 10k

* follower under test
Xamp inp vtop vtop ib en en_n vdd vss ref_amp

* load vtop as the top cell does: decoupling, wires and the 64-unit string
XCdec vtop vss cap_cmim w=57.7u l=57.7u
XCwire vtop vss cparasitic c=200f
XCwire_fb vtop vss cparasitic c=20f
XR1 vtop s1 vss rppd w=2u l=15.2u b=0
XR2 s1 s2 vss rppd w=2u l=15.2u b=0
XR3 s2 s3 vss rppd w=2u l=15.2u b=0
XR4 s3 s4 vss rppd w=2u l=15.2u b=0
XR5 s4 s5 vss rppd w=2u l=15.2u b=0
XR6 s5 s6 vss rppd w=2u l=15.2u b=0
XR7 s6 s7 vss rppd w=2u l=15.2u b=0
XR8 s7 s8 vss rppd w=2u l=15.2u b=0
XR9 s8 s9 vss rppd w=2u l=15.2u b=0
XR10 s9 s10 vss rppd w=2u l=15.2u b=0
XR11 s10 s11 vss rppd w=2u l=15.2u b=0
XR12 s11 s12 vss rppd w=2u l=15.2u b=0
XR13 s12 s13 vss rppd w=2u l=15.2u b=0
XR14 s13 s14 vss rppd w=2u l=15.2u b=0
XR15 s14 s15 vss rppd w=2u l=15.2u b=0
XR16 s15 s16 vss rppd w=2u l=15.2u b=0
XR17 s16 s17 vss rppd w=2u l=15.2u b=0
XR18 s17 s18 vss rppd w=2u l=15.2u b=0
XR19 s18 s19 vss rppd w=2u l=15.2u b=0
XR20 s19 s20 vss rppd w=2u l=15.2u b=0
XR21 s20 s21 vss rppd w=2u l=15.2u b=0
XR22 s21 s22 vss rppd w=2u l=15.2u b=0
XR23 s22 s23 vss rppd w=2u l=15.2u b=0
XR24 s23 s24 vss rppd w=2u l=15.2u b=0
XR25 s24 s25 vss rppd w=2u l=15.2u b=0
XR26 s25 s26 vss rppd w=2u l=15.2u b=0
XR27 s26 s27 vss rppd w=2u l=15.2u b=0
XR28 s27 s28 vss rppd w=2u l=15.2u b=0
XR29 s28 s29 vss rppd w=2u l=15.2u b=0
XR30 s29 s30 vss rppd w=2u l=15.2u b=0
XR31 s30 s31 vss rppd w=2u l=15.2u b=0
XR32 s31 s32 vss rppd w=2u l=15.2u b=0
XR33 s32 s33 vss rppd w=2u l=15.2u b=0
XR34 s33 s34 vss rppd w=2u l=15.2u b=0
XR35 s34 s35 vss rppd w=2u l=15.2u b=0
XR36 s35 s36 vss rppd w=2u l=15.2u b=0
XR37 s36 s37 vss rppd w=2u l=15.2u b=0
XR38 s37 s38 vss rppd w=2u l=15.2u b=0
XR39 s38 s39 vss rppd w=2u l=15.2u b=0
XR40 s39 s40 vss rppd w=2u l=15.2u b=0
XR41 s40 s41 vss rppd w=2u l=15.2u b=0
XR42 s41 s42 vss rppd w=2u l=15.2u b=0
XR43 s42 s43 vss rppd w=2u l=15.2u b=0
XR44 s43 s44 vss rppd w=2u l=15.2u b=0
XR45 s44 s45 vss rppd w=2u l=15.2u b=0
XR46 s45 s46 vss rppd w=2u l=15.2u b=0
XR47 s46 s47 vss rppd w=2u l=15.2u b=0
XR48 s47 s48 vss rppd w=2u l=15.2u b=0
XR49 s48 s49 vss rppd w=2u l=15.2u b=0
XR50 s49 s50 vss rppd w=2u l=15.2u b=0
XR51 s50 s51 vss rppd w=2u l=15.2u b=0
XR52 s51 s52 vss rppd w=2u l=15.2u b=0
XR53 s52 s53 vss rppd w=2u l=15.2u b=0
XR54 s53 s54 vss rppd w=2u l=15.2u b=0
XR55 s54 s55 vss rppd w=2u l=15.2u b=0
XR56 s55 s56 vss rppd w=2u l=15.2u b=0
XR57 s56 s57 vss rppd w=2u l=15.2u b=0
XR58 s57 s58 vss rppd w=2u l=15.2u b=0
XR59 s58 s59 vss rppd w=2u l=15.2u b=0
XR60 s59 s60 vss rppd w=2u l=15.2u b=0
XR61 s60 s61 vss rppd w=2u l=15.2u b=0
XR62 s61 s62 vss rppd w=2u l=15.2u b=0
XR63 s62 s63 vss rppd w=2u l=15.2u b=0
XR64 s63 vss vss rppd w=2u l=15.2u b=0

* draw 0.6 pC from vtop at 200 ns, the charge of the code step 0 to 63
Ikick vtop vss pulse(0 60u 200n 1n 1n 9n 10u)

.control
save v(vtop)

* solve the operating point and void the run if it failed
set previous = $curplot
op
strcmp same $curplot $previous
if $same = 1
  echo "ERROR: operating point failed"
  quit 1
end
let vdc = v(vtop)
let offset_mv = (vdc - 1.2)*1000
if abs(offset_mv) > 20
  echo "ERROR: operating point off, vtop at $&offset_mv mV from the reference"
  quit 1
end
set vdc = "$&vdc"
echo "offset_mv = $&offset_mv"

* read Vds less Vdsat of every signal-path device from the operating point
let headroom = 1e9
foreach device xmt xmp1 xmp2 xmo
  let drain = -999
  let drain = @n.xamp.{$device}.nsg13_hv_pmos[vds] - @n.xamp.{$device}.nsg13_hv_pmos[vdss]
  if drain = -999
    echo "ERROR: no operating point for $device"
    quit 1
  end
  let margin_mv = 1000*drain
  echo "headroom_{$device}_mv = $&margin_mv"
  if margin_mv < headroom
    let headroom = margin_mv
  end
end
foreach device xmm1 xmm2 xmn
  let drain = -999
  let drain = @n.xamp.{$device}.nsg13_hv_nmos[vds] - @n.xamp.{$device}.nsg13_hv_nmos[vdss]
  if drain = -999
    echo "ERROR: no operating point for $device"
    quit 1
  end
  let margin_mv = 1000*drain
  echo "headroom_{$device}_mv = $&margin_mv"
  if margin_mv < headroom
    let headroom = margin_mv
  end
end
echo "ref_amp_headroom_mv = $&headroom"

* kick vtop and time its return within 2 mV
tran 0.5n 1.5u 0 1n
let err = abs(v(vtop) - $vdc)
let vstart = -1
let vmin = -1
let tback = -1
meas tran vstart avg v(vtop) from=100n to=200n
meas tran vmin min v(vtop) from=200n to=1.5u
meas tran tback when err=2m fall=last
let errend = err[length(err)-1]
if abs(vstart - $vdc) > 0.5m
  echo "ERROR: transient did not start from the operating point"
  quit 1
end
if vmin < 0 or tback < 200n or errend > 2m
  echo "ERROR: kick measure failed"
  quit 1
end
let dip_mv = ($vdc - vmin)*1000
let recover_us = (tback - 200n)*1e6
echo "dip_mv = $&dip_mv"
echo "recover_us = $&recover_us"
.endc
.end
