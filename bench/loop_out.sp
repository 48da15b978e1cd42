* Aitstep output follower loop gain
.include ../ip/aitstep.sp
.include fixture.inc

* code bits, set by the control loop
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 0
Vd4 d4_source 0 0
Vd5 d5_source 0 0

* Tian probe in the feedback wire from vout to the inverting input
Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp vtop vtop vout_fb aitstep_core

Vprobe vout_fb vout dc 0 ac 0
Iprobe 0 vout_fb dc 0 ac 0

.control
option klu
set wr_singlescale
set wr_vecnames
let vcore_level = 0
let codes = vector(5)
let codes[0] = 63
let codes[1] = 48
let codes[2] = 32
let codes[3] = 16
let codes[4] = 1
* Code 1 runs with its output device in triode, so its low-frequency loop
* gain is only judged against 20 dB.
let floors = vector(5)
let floors[0] = 40
let floors[1] = 40
let floors[2] = 40
let floors[3] = 40
let floors[4] = 20
let index = 0
op
let vcore_level = op1.v(vcore)
destroy all

* Drive the follower's input through the real string and tree at each code,
* because the string's resistance into the pair's gate capacitance moves
* a pole towards the crossover at mid scale.
while index < 5
  let code_index = codes[index]
  let floor_db = floors[index]
  let bit_value = code_index
  let bit = 0
  while bit < 6
    let level = vcore_level * (bit_value - 2 * floor(bit_value / 2))
    alter vd$&bit dc = $&level
    let bit_value = floor(bit_value / 2)
    let bit = bit + 1
  end
  op

  * inject voltage, then current
  alter Vprobe acmag=1
  alter Iprobe acmag=0
  ac dec 40 1k 1G
  alter Vprobe acmag=0
  alter Iprobe acmag=1
  ac dec 40 1k 1G

  * combine the two runs into the loop gain, positive at low frequency
  let voltage_first = ac1.v(vout_fb)
  let current_first = ac1.i(vprobe)
  let voltage_second = ac2.v(vout_fb)
  let current_second = ac2.i(vprobe)
  let loop = -1/(1-1/(2*(current_first*voltage_second-voltage_first*current_second)+voltage_first+current_second))
  wrdata loop_$&code_index loop
  echo "loop code$&code_index loop_$&code_index $&floor_db"
  destroy all
  alter Vprobe acmag=0
  alter Iprobe acmag=0
  let index = index + 1
end
.endc

.end
