* Code-bit level shifter
.subckt level_shifter d q qn pq pqn rst vcore vdd vss

* core inverters
* dn and dd rise fast and fall slowly, so a new latch pull-down is on before the old one
* lets go. A floating latch node would otherwise be kicked about 0.3 V below vss by the
* opposite node through the latch PMOS.
XMN_INV dn d vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_INV dn d vcore vcore sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_INVA da d vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_INVA da d vcore vcore sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_INVB dd da vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_INVB dd da vcore vcore sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch pull-downs
* Gates see only vcore, so the pull-downs are wide and the latch PMOS long and narrow.
* This leaves about five times the current needed to flip at sf, -40 C, vdd 3.6 V.
XMN_SET x dd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_RST y dn vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch PMOS
XMP_X x y vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_Y y x vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-up default
* With vcore absent neither pull-down conducts. The weak keeper pulls y low once x is high,
* and the two caps keep y below x while every device is still under threshold,
* so the latch comes up at code 0 and never rests with both nodes high.
XMN_KEEP y x vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC_Y y vss cap_cmim w=2.6u l=2.6u
XC_X vdd x cap_cmim w=2.6u l=2.6u

* reset to code 0
* The latch holds either state on leakage once vcore is gone, so the shared vcore
* detector pulls y low through this device. With its gate at vdd a minimum device
* overcomes XMP_Y many times over, and it adds little load to rst.
XMN_CLEAR y rst vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* q and pq follow y and drive the switches selected by a 1, qn and pqn follow x and drive
* those selected by a 0. pq and pqn are the complements of q and qn for the PMOS halves.
* A switch turns off on the edge of the latch node that a pull-down drives, and its sibling
* turns on only after the slow latch PMOS has flipped the other node.

* Keep every stage after the latch fast, so a switch turns on only 3 to 9 ns after its sibling
* turned off. The string takes up the gate charge of the turn-off and gets it back at the
* turn-on, and a longer gap leaves the difference on vout as a glitch.

* first buffer stage
XMP_XB xb x vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_XB xb x vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_YB yb y vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_YB yb y vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS gate outputs
* Wide NMOS turns the switches off in about 1.5 ns at tt on the tree level.
XMP_QN qn xb vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_QN qn xb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP_Q q yb vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_Q q yb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* second buffer stage
XMN_XC xc xb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_XC xc xb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_YC yc yb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_YC yc yb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate outputs
* Wide PMOS turns the PMOS halves off together with their NMOS, so the gate charge of the
* two halves cancels on the tap. The NMOS turns them on in step with q and qn.
XMP_PQN pqn xc vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN_PQN pqn xc vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_PQ pq yc vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN_PQ pq yc vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_shifter
