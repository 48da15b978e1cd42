* Output follower
.subckt out_amp inp inn out ib en en_n oe oe_n vdd vss
* The follower reads only the complements en_n and oe_n (see the enable gate). en and
* oe stay ports, so the top level and the benches wire all four.

* bias mirror
XMB ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell for the 5 uA from ib, L 4 for mirror accuracy
XCIB vdd ib cap_cmim w=14u l=14u ; 0.3 pF, keeps the mirror gates on vdd through the release edge; without it ngspice returned NaN at ib in some block wakes and stopped
XMT tail tg vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 5 uA tail keeps the first-stage slew below the output node's
XMS src ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight units for the 40 uA output source

* tail gate filter
* The tail follows ib through about 0.13 us, so the pair's channel charge
* leaves and returns slowly when the follower is switched.
XRT ib tg vss rppd w=0.5u l=475u b=0 ; 250 kOhm, rppd for a time constant that holds over temperature
XCT vdd tg cap_cmim w=18u l=18u ; 0.5 pF, with the gate of XMT

* input pair
* Bulks are tied to vdd, not to tail. The reverse body bias lifts the pair threshold
* above the mirror under it, so the pair stays saturated with its gates near vss.
XMP1 x inp tail vdd sg13_hv_pmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; 200 um2 for 0.45 mV offset sigma, W/L 200 for gm/Id near 20
XMP2 mirror inn_gate tail vdd sg13_hv_pmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; same as XMP1

* input hold
* At turn-off the feedback input keeps its last level, so the pair stays balanced
* and x stays still while the pin decays.
XSI inn on inn_gate vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1 kOhm into the 0.6 pF gate, a pole beyond 200 MHz

* mirror load
XMN1 mirror mirror vss vss sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 100 um2 at half the pair's gm, 185 mV above Vdsat at ff_hot
XMN2 x mirror vss vss sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; same as XMN1

* first-stage hold capacitor
* Once the output gate and the Miller capacitor are switched away at turn-off,
* this keeps x slow, so the mirror lag of the dying tail does not kick the input.
XCX x vss cap_cmim w=25.8u l=25.8u ; 1 pF

* output stage
XMO out gate vss vss sg13_hv_nmos w=900u l=0.45u ng=90 as=174p ad=171p ps=954.8u pd=934.2u ; W/L 2000 at about the old gate area, weak inversion from code 1 up
XSP out rel_nb src vdd sg13_hv_pmos w=10u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; output source switch, a cascode while on, src rests about 1.5 V at code 0

* output gate switch
* The output gate leaves x at turn-off and is pulled down on the same edge that
* opens XSP, so the source and the sink stop together and x does not move.
* Every stack node is held at a rail in each state: a node left between two off
* devices has no DC path, and the whole DAC's operating point then failed even
* when started from its own settled solution.
XSW x on gate vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1 kOhm into the 1.9 pF gate, small so that its channel charge barely moves x
XGD2 gate on_n gate_down vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate below 50 mV in about 3 ns, off during the wake
XGD1 gate_down rel_nb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XGD2, off once released
XGDK gate_down rel vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node at vss once released

* turn-off charge balance
* When XSP opens, src rises to vdd and this capacitor puts back on the pin about
* the charge that the falling output gate takes through its overlap.
XSU src on vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds src at vdd while off, where XSP would leave it floating; at 0.5 um XSP's gate edge lifted src to vdd plus 140 mV
XCS src out cap_cmim w=6.4u l=6.4u ; 60 fF, shorted by XSP while on

* compensation
XRZ x zero vss rppd w=1u l=60u b=0 ; 15.6 kOhm puts the zero near the output pole
XCC zero comp cap_cmim w=40u l=40u ; 2.4 pF, so the 5 uA tail slews at about 2 V/us

* compensation capacitor discharge
* While off, XCC is shorted through about 40 kOhm, so comp follows zero down
* as x falls and stays above vss. Before, at code 0, comp floated at the pin's
* level on XCC while x fell 0.7 V, and went to 0.45 V below vss. The 95 ns
* time constant with XCC leaves XCC nearly charged after a 50 ns off, and a
* direct switch there made the wake after such a pulse overshoot by 46 mV.
XCZ comp on_n cz_mid vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, its channel charge at wake moves comp by under 40 mV
XRCZ cz_mid zero vss rppd w=0.5u l=76u b=0 ; about 40 kOhm, with XCC about 95 ns

* compensation switch
* A T-switch, so that comp can go below vss after turn-off without reaching the pin.
XSC1 comp rel comp_mid vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 0.5 kOhm each, small beside XRZ
XSC2 comp_mid rel out vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as XSC1
XSCM comp_mid rel_nb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* upper clamp
* XMC, a narrow copy of XMO, is compared with the 1.75 uA from XPR. Below the
* trip level cmp sits near vdd and no current flows at x. Above it the excess
* is mirrored through XPE to XNK and sunk from x, so at code 0 x rests where
* the floor is 2 to 2.5 mV instead of running the pair out of drain room.
XMC cmp x vss vss sg13_hv_nmos w=1.2u l=0.9u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; XMO finger's W/L at four times the area, halves the threshold sigma
XPR cmp ib vdd vdd sg13_hv_pmos w=2.8u l=8u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; 0.35 of a unit at four times the area, 1.75 uA sets the trip level
XPE cmp cmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small diode, only the excess over XPR flows here
XPM nd cmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1, the clamp needs gain only against the pair's 0.2 uA
XND nd nd vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XNK
XNK x nd vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 sink, L 2 keeps its off leak at x in the pA range
XPC cmp on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds cmp at vdd while off
XCM vdd cmp cap_cmim w=6.4u l=6.4u ; 60 fF, so the edges at wake lift cmp by 45 mV above vdd rather than 95 mV

* enable gate
* on is the NOR of the complements en_n and oe_n. The level shifters hold those
* low through their strong pull-downs, while the true outputs follow latch nodes
* that only the narrow latch PMOS lifts. In gmin stepping those nodes sit mid-rail
* over a range of gmin, and a follower half enabled there turned the whole DAC's
* continuation back. on_n is made first and on from it, so the release latch's
* set node is freed by XSRD before XRE joins it to rel_n on waking.
XNO1 both en_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; both is high when en and oe are
XNO2 both oe_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO1 nor_mid en_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice XNO1 for the series pair
XPO2 both oe_n nor_mid vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNOK nor_mid en_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds nor_mid at vss while XPO1 is off. Left floating it was lifted 170 mV above vdd as vcore fell at ss_cold, and a PMOS keeper to vdd gated by both fed XNO1 through XPO2 with en low and oe high
XCB both vss cap_cmim w=5.2u l=5.2u ; 40 fF, so the en_n edge through XNO1's overlap takes both less than 30 mV below vss while the PMOS stack node is still rising from vss
XNN on_n both vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN on_n both vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI on on_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI on on_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror gate pull-up
XUP ib on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow pull-downs
* The gate resistor spreads each edge over about 1 us, so x, comp and the held
* input reach vss well after the pin has been let go. The resistors here are
* rppd: with rhigh, which sits at almost no voltage here once an edge is over,
* ngspice stopped with too small a timestep in two whole-DAC runs while the
* follower was off, and an ideal resistor in its place let both through.
XRD on_n down vss rppd w=0.5u l=475u b=0 ; 250 kOhm
XCDN down vss cap_cmim w=24.3u l=24.3u ; 0.9 pF, with the gates about 260 ns on down, as the 1.6 MOhm rhigh gave
XDN x down vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; also keeps x from going below vss while comp falls
XCDS comp down comp_down vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch, its resistor sets the pull-down
XRCD comp_down vss vss rppd w=0.5u l=95u b=19 ; about 1 MOhm in 20 segments, holds comp_down at vss while on; two 0.3/40 um NMOS here put 7.4 V across one in the model, outside the kit's length range
XGP inn_gate down vss vss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L 40 um is outside the kit's range; a 0.3/10 um device or a switch with a resistor here pulled the pair's gate fast enough to kick vcmp by 15 to 18 mV at turn-off

* wake
* On waking, the output source stays cut by XSP while XPU lifts x and the output
* gate. XMR, a copy of the clamp's replica, sets rel once x reaches the level
* that holds the pin at the code-0 floor with the whole source current, about
* 75 mV under the clamp's trip. The source then comes up and the loop takes
* over as from a settled code 0, whatever state the off left behind.
XPU push_bias ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=1.88p ad=1.36p ps=10.7u pd=8.68u ; two units, 10 uA, twice the tail that pulls x down at code 63
XPS2 push_mid rel push_bias vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the release switch next to the source, so push_mid is cut from x once released
XPS1 x on_n push_mid vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the enable switch next to x, so x's fall at turn-off cannot pump push_mid above vdd
XPB push_bias on vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the stack node at vdd while off
XCPB vdd push_bias cap_cmim w=6.4u l=6.4u ; 60 fF, so the switch edges lift push_bias by 65 mV above vdd rather than 93 mV

* comp held at vss during the wake
* The sink is limited to about 15 uA, so that comp falling from its level
* after a short off cannot drag x down hard, and is wide enough that comp
* stays within about 30 mV of vss while the push lifts x through XCC.
XPH hold_bias ib vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half a unit, 2.5 uA
XPH2 hold_mid rel hold_bias vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; release switch next to the source, as XPS2
XPH1 hold_gate on_n hold_mid vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable switch next to hold_gate, as XPS1
XPHB hold_bias on vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the stack node at vdd while off
XHD hold_gate hold_gate vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHK1 hold_gate rel vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the sink off once released
XHK2 hold_gate on_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; and while off
XCH comp hold_gate vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.88p ad=2.04p ps=14.88u pd=12.68u ; six times XHD, 15 uA; at three times comp rode 0.13 V above vss at release at ss_cold and the code-0 wake overshot

* release latch
* rel_n is reset high by XRST while off, set low by XMR and then held by XSRC.
* A held latch always pushes x up to its own set level, so the operating point
* with the follower on has the latch released.
XRST rel_n on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLD rel_n ib vdd vdd sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.19 uA load, the set current
XRE rel_n on set vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR set x vss vss sg13_hv_nmos w=1.2u l=0.9u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; same as XMC, passes 0.19 uA about 75 mV under the clamp's trip
XSRC set rel vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSRD set on_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the set node at vss while off
XIP rel rel_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN rel rel_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCR rel vss cap_cmim w=6.4u l=6.4u ; 60 fF beside the eight gates on rel, so the release edge takes a few ns; with the gates alone one whole-DAC wake stopped ngspice with too small a timestep
XCRN rel_n vss cap_cmim w=3.6u l=3.6u ; 20 fF on the latch's other node, for the same reason: with XCR alone the modes bench stopped at tt in the middle of the release

* release driver
* rel_nb, the NAND of rel_f (rel_n inverted) and on, drives the large gates
* that follow the latch: the output source switch, the gate pull-down and the Miller
* T-switch. Driven from rel_n directly, XSP's gate put the source node's
* swing back into the latch while it switched, and ngspice stopped there
* with too small a timestep in the wake bench at tt and in the modes bench
* at ff_hot. The NAND's on input opens XSP at turn-off as fast as rel_n did.
XFP rel_f rel_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a second small inverter on rel_n, without XCR's load, so that XSP closes as soon as the latch sets
XFN rel_f rel_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRF rel_f vss cap_cmim w=6.4u l=6.4u ; 60 fF, so rel_nb's edge at turn-off lifts rel_f by 47 mV above vdd rather than 130 mV
XBP1 rel_nb rel_f vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 rel_nb on vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN1 rel_nb rel_f nand_mid vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so rel_nb falls over about 3 ns and XSP closes gently; with 2/0.45 um here 3 of 195 block wakes stopped ngspice at the release, with this size none
XBN2 nand_mid on vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as XBN1
XBNK nand_mid on_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the stack node at vss while off

.ends out_amp
