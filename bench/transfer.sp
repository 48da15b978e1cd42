* Aitstep transfer, codes 0 to 63
.include ../ip/aitstep.sp
.include fixture.inc

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

* Warm start. A cold operating point of the whole DAC needs dynamic gmin
* stepping (450 to 1,400 Newton iterations a code), and Newton cannot flip
* a level shifter from the previous code's solution. One DC sweep therefore
* walks the codes in Gray order, so that each move flips one shifter, and
* takes nine points for each move (seven were too coarse at ss_cold). On
* points 1 to 8 of a move the code bit ramps and hint sources pull every
* node of the flipping shifter along the same ramp. Point 0 of each move is the code
* itself with every hint at exactly zero current, so the level read there
* is the plain DAC's operating point.
*
* The PMOS gate lines pb and pbn are pulled along lead and lag instead, so both
* PMOS halves of the flipping level are on in the middle of a move. In that
* range both NMOS halves at the upper taps are in weak inversion, and with
* nothing else on, their nodes are set by subthreshold current and Newton
* failed at ss_hot and sf_hot.
.param points=9
.func slot(s) {floor((s + 0.25) / points)}
.func phase(s) {floor(s + 0.25) - points * slot(s)}
.func hold(s) {min(phase(s), 1)}
.func gray(n, half) {floor((n + half) / (2 * half)) - 2 * floor((n + half) / (4 * half))}
.func share(s, half) {gray(slot(s), half) + (gray(slot(s) + 1, half) - gray(slot(s), half)) * phase(s) / points}
.func lead(s, half) {min(1, 2 * share(s, half))}
.func lag(s, half) {max(0, 2 * share(s, half) - 1)}
Vsweep sweep 0 0

* carries the points of a move into the control block
Vpoints points 0 {points}

* code bits
Bd0 d0_source 0 v = {vcore} * share(v(sweep), 1)
Bd1 d1_source 0 v = {vcore} * share(v(sweep), 2)
Bd2 d2_source 0 v = {vcore} * share(v(sweep), 4)
Bd3 d3_source 0 v = {vcore} * share(v(sweep), 8)
Bd4 d4_source 0 v = {vcore} * share(v(sweep), 16)
Bd5 d5_source 0 v = {vcore} * share(v(sweep), 32)

* hints, 10 Ohm from each node of a flipping shifter to its ramp
* These are ideal elements between blocks. They carry no current at the
* measured points, and the control block voids the run if their currents
* there add up to more than 1 pA.
Bh0dn xdut.xcore.xshift0.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.dn) - {vcore} * (1 - share(v(sweep), 1)))
Bh0da xdut.xcore.xshift0.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.da) - {vcore} * (1 - share(v(sweep), 1)))
Bh0dd xdut.xcore.xshift0.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.dd) - {vcore} * share(v(sweep), 1))
Bh0x xdut.xcore.xshift0.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.x) - {vdd} * (1 - share(v(sweep), 1)))
Bh0y xdut.xcore.xshift0.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.y) - {vdd} * share(v(sweep), 1))
Bh0xb xdut.xcore.xshift0.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.xb) - {vdd} * share(v(sweep), 1))
Bh0yb xdut.xcore.xshift0.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.yb) - {vdd} * (1 - share(v(sweep), 1)))
Bh0xc xdut.xcore.xshift0.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.xc) - {vdd} * (1 - share(v(sweep), 1)))
Bh0yc xdut.xcore.xshift0.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift0.yc) - {vdd} * share(v(sweep), 1))
Bh0b xdut.xcore.b0 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b0) - {vdd} * share(v(sweep), 1))
Bh0bn xdut.xcore.bn0 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn0) - {vdd} * (1 - share(v(sweep), 1)))
Bh0pb xdut.xcore.pb0 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb0) - {vdd} * (1 - lead(v(sweep), 1)))
Bh0pbn xdut.xcore.pbn0 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn0) - {vdd} * lag(v(sweep), 1))
Bh1dn xdut.xcore.xshift1.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.dn) - {vcore} * (1 - share(v(sweep), 2)))
Bh1da xdut.xcore.xshift1.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.da) - {vcore} * (1 - share(v(sweep), 2)))
Bh1dd xdut.xcore.xshift1.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.dd) - {vcore} * share(v(sweep), 2))
Bh1x xdut.xcore.xshift1.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.x) - {vdd} * (1 - share(v(sweep), 2)))
Bh1y xdut.xcore.xshift1.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.y) - {vdd} * share(v(sweep), 2))
Bh1xb xdut.xcore.xshift1.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.xb) - {vdd} * share(v(sweep), 2))
Bh1yb xdut.xcore.xshift1.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.yb) - {vdd} * (1 - share(v(sweep), 2)))
Bh1xc xdut.xcore.xshift1.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.xc) - {vdd} * (1 - share(v(sweep), 2)))
Bh1yc xdut.xcore.xshift1.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift1.yc) - {vdd} * share(v(sweep), 2))
Bh1b xdut.xcore.b1 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b1) - {vdd} * share(v(sweep), 2))
Bh1bn xdut.xcore.bn1 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn1) - {vdd} * (1 - share(v(sweep), 2)))
Bh1pb xdut.xcore.pb1 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb1) - {vdd} * (1 - lead(v(sweep), 2)))
Bh1pbn xdut.xcore.pbn1 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn1) - {vdd} * lag(v(sweep), 2))
Bh2dn xdut.xcore.xshift2.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.dn) - {vcore} * (1 - share(v(sweep), 4)))
Bh2da xdut.xcore.xshift2.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.da) - {vcore} * (1 - share(v(sweep), 4)))
Bh2dd xdut.xcore.xshift2.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.dd) - {vcore} * share(v(sweep), 4))
Bh2x xdut.xcore.xshift2.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.x) - {vdd} * (1 - share(v(sweep), 4)))
Bh2y xdut.xcore.xshift2.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.y) - {vdd} * share(v(sweep), 4))
Bh2xb xdut.xcore.xshift2.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.xb) - {vdd} * share(v(sweep), 4))
Bh2yb xdut.xcore.xshift2.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.yb) - {vdd} * (1 - share(v(sweep), 4)))
Bh2xc xdut.xcore.xshift2.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.xc) - {vdd} * (1 - share(v(sweep), 4)))
Bh2yc xdut.xcore.xshift2.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift2.yc) - {vdd} * share(v(sweep), 4))
Bh2b xdut.xcore.b2 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b2) - {vdd} * share(v(sweep), 4))
Bh2bn xdut.xcore.bn2 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn2) - {vdd} * (1 - share(v(sweep), 4)))
Bh2pb xdut.xcore.pb2 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb2) - {vdd} * (1 - lead(v(sweep), 4)))
Bh2pbn xdut.xcore.pbn2 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn2) - {vdd} * lag(v(sweep), 4))
Bh3dn xdut.xcore.xshift3.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.dn) - {vcore} * (1 - share(v(sweep), 8)))
Bh3da xdut.xcore.xshift3.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.da) - {vcore} * (1 - share(v(sweep), 8)))
Bh3dd xdut.xcore.xshift3.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.dd) - {vcore} * share(v(sweep), 8))
Bh3x xdut.xcore.xshift3.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.x) - {vdd} * (1 - share(v(sweep), 8)))
Bh3y xdut.xcore.xshift3.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.y) - {vdd} * share(v(sweep), 8))
Bh3xb xdut.xcore.xshift3.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.xb) - {vdd} * share(v(sweep), 8))
Bh3yb xdut.xcore.xshift3.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.yb) - {vdd} * (1 - share(v(sweep), 8)))
Bh3xc xdut.xcore.xshift3.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.xc) - {vdd} * (1 - share(v(sweep), 8)))
Bh3yc xdut.xcore.xshift3.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift3.yc) - {vdd} * share(v(sweep), 8))
Bh3b xdut.xcore.b3 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b3) - {vdd} * share(v(sweep), 8))
Bh3bn xdut.xcore.bn3 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn3) - {vdd} * (1 - share(v(sweep), 8)))
Bh3pb xdut.xcore.pb3 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb3) - {vdd} * (1 - lead(v(sweep), 8)))
Bh3pbn xdut.xcore.pbn3 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn3) - {vdd} * lag(v(sweep), 8))
Bh4dn xdut.xcore.xshift4.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.dn) - {vcore} * (1 - share(v(sweep), 16)))
Bh4da xdut.xcore.xshift4.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.da) - {vcore} * (1 - share(v(sweep), 16)))
Bh4dd xdut.xcore.xshift4.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.dd) - {vcore} * share(v(sweep), 16))
Bh4x xdut.xcore.xshift4.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.x) - {vdd} * (1 - share(v(sweep), 16)))
Bh4y xdut.xcore.xshift4.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.y) - {vdd} * share(v(sweep), 16))
Bh4xb xdut.xcore.xshift4.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.xb) - {vdd} * share(v(sweep), 16))
Bh4yb xdut.xcore.xshift4.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.yb) - {vdd} * (1 - share(v(sweep), 16)))
Bh4xc xdut.xcore.xshift4.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.xc) - {vdd} * (1 - share(v(sweep), 16)))
Bh4yc xdut.xcore.xshift4.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift4.yc) - {vdd} * share(v(sweep), 16))
Bh4b xdut.xcore.b4 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b4) - {vdd} * share(v(sweep), 16))
Bh4bn xdut.xcore.bn4 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn4) - {vdd} * (1 - share(v(sweep), 16)))
Bh4pb xdut.xcore.pb4 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb4) - {vdd} * (1 - lead(v(sweep), 16)))
Bh4pbn xdut.xcore.pbn4 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn4) - {vdd} * lag(v(sweep), 16))
Bh5dn xdut.xcore.xshift5.dn 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.dn) - {vcore} * (1 - share(v(sweep), 32)))
Bh5da xdut.xcore.xshift5.da 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.da) - {vcore} * (1 - share(v(sweep), 32)))
Bh5dd xdut.xcore.xshift5.dd 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.dd) - {vcore} * share(v(sweep), 32))
Bh5x xdut.xcore.xshift5.x 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.x) - {vdd} * (1 - share(v(sweep), 32)))
Bh5y xdut.xcore.xshift5.y 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.y) - {vdd} * share(v(sweep), 32))
Bh5xb xdut.xcore.xshift5.xb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.xb) - {vdd} * share(v(sweep), 32))
Bh5yb xdut.xcore.xshift5.yb 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.yb) - {vdd} * (1 - share(v(sweep), 32)))
Bh5xc xdut.xcore.xshift5.xc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.xc) - {vdd} * (1 - share(v(sweep), 32)))
Bh5yc xdut.xcore.xshift5.yc 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.xshift5.yc) - {vdd} * share(v(sweep), 32))
Bh5b xdut.xcore.b5 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.b5) - {vdd} * share(v(sweep), 32))
Bh5bn xdut.xcore.bn5 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.bn5) - {vdd} * (1 - share(v(sweep), 32)))
Bh5pb xdut.xcore.pb5 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pb5) - {vdd} * (1 - lead(v(sweep), 32)))
Bh5pbn xdut.xcore.pbn5 0 i = 0.1 * hold(v(sweep)) * (v(xdut.xcore.pbn5) - {vdd} * lag(v(sweep), 32))
.control
set numdgt=10
option klu itl2=100
save v(vout) v(vdd)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
+ v(xdut.xcore.bn0) v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3) v(xdut.xcore.bn4) v(xdut.xcore.bn5)
+ v(xdut.xcore.pb0) v(xdut.xcore.pb1) v(xdut.xcore.pb2) v(xdut.xcore.pb3) v(xdut.xcore.pb4) v(xdut.xcore.pb5)
+ v(xdut.xcore.pbn0) v(xdut.xcore.pbn1) v(xdut.xcore.pbn2) v(xdut.xcore.pbn3) v(xdut.xcore.pbn4) v(xdut.xcore.pbn5)
+ v(vcmp) v(xdut.xcore.en_q) v(xdut.xcore.oe_q)
+ @bh0dn[i] @bh0da[i] @bh0dd[i] @bh0x[i] @bh0y[i] @bh0xb[i] @bh0yb[i] @bh0xc[i] @bh0yc[i] @bh0b[i]
+ @bh0bn[i] @bh0pb[i] @bh0pbn[i] @bh1dn[i] @bh1da[i] @bh1dd[i] @bh1x[i] @bh1y[i] @bh1xb[i] @bh1yb[i]
+ @bh1xc[i] @bh1yc[i] @bh1b[i] @bh1bn[i] @bh1pb[i] @bh1pbn[i] @bh2dn[i] @bh2da[i] @bh2dd[i] @bh2x[i]
+ @bh2y[i] @bh2xb[i] @bh2yb[i] @bh2xc[i] @bh2yc[i] @bh2b[i] @bh2bn[i] @bh2pb[i] @bh2pbn[i] @bh3dn[i]
+ @bh3da[i] @bh3dd[i] @bh3x[i] @bh3y[i] @bh3xb[i] @bh3yb[i] @bh3xc[i] @bh3yc[i] @bh3b[i] @bh3bn[i]
+ @bh3pb[i] @bh3pbn[i] @bh4dn[i] @bh4da[i] @bh4dd[i] @bh4x[i] @bh4y[i] @bh4xb[i] @bh4yb[i] @bh4xc[i]
+ @bh4yc[i] @bh4b[i] @bh4bn[i] @bh4pb[i] @bh4pbn[i] @bh5dn[i] @bh5da[i] @bh5dd[i] @bh5x[i] @bh5y[i]
+ @bh5xb[i] @bh5yb[i] @bh5xc[i] @bh5yc[i] @bh5b[i] @bh5bn[i] @bh5pb[i] @bh5pbn[i]
let points = @vpoints[dc]
let last = 63 * points
dc vsweep 0 $&last 1

* sum the hint currents at every point
let hint_total = abs(@bh0dn[i]) + abs(@bh0da[i]) + abs(@bh0dd[i]) + abs(@bh0x[i])
let hint_total = hint_total + abs(@bh0y[i]) + abs(@bh0xb[i]) + abs(@bh0yb[i]) + abs(@bh0xc[i])
let hint_total = hint_total + abs(@bh0yc[i]) + abs(@bh0b[i]) + abs(@bh0bn[i]) + abs(@bh0pb[i])
let hint_total = hint_total + abs(@bh0pbn[i]) + abs(@bh1dn[i]) + abs(@bh1da[i]) + abs(@bh1dd[i])
let hint_total = hint_total + abs(@bh1x[i]) + abs(@bh1y[i]) + abs(@bh1xb[i]) + abs(@bh1yb[i])
let hint_total = hint_total + abs(@bh1xc[i]) + abs(@bh1yc[i]) + abs(@bh1b[i]) + abs(@bh1bn[i])
let hint_total = hint_total + abs(@bh1pb[i]) + abs(@bh1pbn[i]) + abs(@bh2dn[i]) + abs(@bh2da[i])
let hint_total = hint_total + abs(@bh2dd[i]) + abs(@bh2x[i]) + abs(@bh2y[i]) + abs(@bh2xb[i])
let hint_total = hint_total + abs(@bh2yb[i]) + abs(@bh2xc[i]) + abs(@bh2yc[i]) + abs(@bh2b[i])
let hint_total = hint_total + abs(@bh2bn[i]) + abs(@bh2pb[i]) + abs(@bh2pbn[i]) + abs(@bh3dn[i])
let hint_total = hint_total + abs(@bh3da[i]) + abs(@bh3dd[i]) + abs(@bh3x[i]) + abs(@bh3y[i])
let hint_total = hint_total + abs(@bh3xb[i]) + abs(@bh3yb[i]) + abs(@bh3xc[i]) + abs(@bh3yc[i])
let hint_total = hint_total + abs(@bh3b[i]) + abs(@bh3bn[i]) + abs(@bh3pb[i]) + abs(@bh3pbn[i])
let hint_total = hint_total + abs(@bh4dn[i]) + abs(@bh4da[i]) + abs(@bh4dd[i]) + abs(@bh4x[i])
let hint_total = hint_total + abs(@bh4y[i]) + abs(@bh4xb[i]) + abs(@bh4yb[i]) + abs(@bh4xc[i])
let hint_total = hint_total + abs(@bh4yc[i]) + abs(@bh4b[i]) + abs(@bh4bn[i]) + abs(@bh4pb[i])
let hint_total = hint_total + abs(@bh4pbn[i]) + abs(@bh5dn[i]) + abs(@bh5da[i]) + abs(@bh5dd[i])
let hint_total = hint_total + abs(@bh5x[i]) + abs(@bh5y[i]) + abs(@bh5xb[i]) + abs(@bh5yb[i])
let hint_total = hint_total + abs(@bh5xc[i]) + abs(@bh5yc[i]) + abs(@bh5b[i]) + abs(@bh5bn[i])
let hint_total = hint_total + abs(@bh5pb[i]) + abs(@bh5pbn[i])

* Read each code at point 0 of its move. The move index of a code is its
* inverse Gray code: bit k is the parity of the code's bits k to 5.
let vcore_level = @vvcore[dc]
let code_index = 0
while code_index < 64
  let move = 0
  let parity = 0
  let weight = 32
  while weight >= 1
    let code_bit = floor(code_index / weight) - 2 * floor(code_index / (2 * weight))
    let parity = parity + code_bit - 2 * parity * code_bit
    let move = move + parity * weight
    let weight = weight / 2
  end
  let point = points * move
  let level_vout = v(vout)[point]
  let level_vdd = v(vdd)[point]
  let level_b0 = v(xdut.xcore.b0)[point]
  let level_b1 = v(xdut.xcore.b1)[point]
  let level_b2 = v(xdut.xcore.b2)[point]
  let level_b3 = v(xdut.xcore.b3)[point]
  let level_b4 = v(xdut.xcore.b4)[point]
  let level_b5 = v(xdut.xcore.b5)[point]
  let level_bn0 = v(xdut.xcore.bn0)[point]
  let level_bn1 = v(xdut.xcore.bn1)[point]
  let level_bn2 = v(xdut.xcore.bn2)[point]
  let level_bn3 = v(xdut.xcore.bn3)[point]
  let level_bn4 = v(xdut.xcore.bn4)[point]
  let level_bn5 = v(xdut.xcore.bn5)[point]
  let level_pb0 = v(xdut.xcore.pb0)[point]
  let level_pb1 = v(xdut.xcore.pb1)[point]
  let level_pb2 = v(xdut.xcore.pb2)[point]
  let level_pb3 = v(xdut.xcore.pb3)[point]
  let level_pb4 = v(xdut.xcore.pb4)[point]
  let level_pb5 = v(xdut.xcore.pb5)[point]
  let level_pbn0 = v(xdut.xcore.pbn0)[point]
  let level_pbn1 = v(xdut.xcore.pbn1)[point]
  let level_pbn2 = v(xdut.xcore.pbn2)[point]
  let level_pbn3 = v(xdut.xcore.pbn3)[point]
  let level_pbn4 = v(xdut.xcore.pbn4)[point]
  let level_pbn5 = v(xdut.xcore.pbn5)[point]
  let level_vcmp = v(vcmp)[point]
  let level_en = v(xdut.xcore.en_q)[point]
  let level_oe = v(xdut.xcore.oe_q)[point]
  let level_hint = hint_total[point]
  echo "level $&code_index $&level_vout"
  echo "cmp $&code_index $&level_vcmp"
  echo "modes $&code_index $&level_vdd $&level_en $&level_oe"
  echo "hint $&code_index $&level_hint"
  echo "bits $&code_index $&level_vdd $&level_b0 $&level_b1 $&level_b2 $&level_b3 $&level_b4 $&level_b5 $&level_bn0 $&level_bn1 $&level_bn2 $&level_bn3 $&level_bn4 $&level_bn5 $&level_pb0 $&level_pb1 $&level_pb2 $&level_pb3 $&level_pb4 $&level_pb5 $&level_pbn0 $&level_pbn1 $&level_pbn2 $&level_pbn3 $&level_pbn4 $&level_pbn5"
  let code_index = code_index + 1
end
rusage totiter
.endc

.end
