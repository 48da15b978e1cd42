* Output follower
.subckt out_amp inp inn out ib en en_n oe oe_n vdd vss

* bias mirror
XMB ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell for the 5 uA from ib, L 4 for mirror accuracy
XMT tail slow_gate vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 5 uA tail keeps the first-stage slew below the output node's
XMS out slow_gate vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight units for the 40 uA output source

* mirror gate filter
* The tail and the output source follow ib through about 0.25 us. The tail then
* dies slowly when the follower is switched off, and the output source comes up
* only after the first-stage output has been lifted on wake.
XRT ib slow_gate vss rppd w=0.5u l=475u b=0 ; 250 kOhm, as fast as the oe kicks allow, rppd for a time constant that holds over temperature
XCT vdd slow_gate cap_cmim w=18u l=18u ; 0.5 pF, with the gates of XMT and XMS

* input pair
* Bulks are tied to vdd, not to tail. The reverse body bias lifts the pair threshold
* above the mirror under it, so the pair stays saturated with its gates near vss.
XMP1 x inp tail vdd sg13_hv_pmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; 200 um2 for 0.45 mV offset sigma, W/L 200 for gm/Id near 20
XMP2 mirror inn tail vdd sg13_hv_pmos w=200u l=1u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; same as XMP1

* mirror load
XMN1 mirror mirror vss vss sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 100 um2 at half the pair's gm, 185 mV above Vdsat at ff_hot
XMN2 x mirror vss vss sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; same as XMN1

* output stage
XMO out x vss vss sg13_hv_nmos w=900u l=0.45u ng=90 as=174p ad=171p ps=954.8u pd=934.2u ; W/L 2000 at about the old gate area, weak inversion from code 1 up
XRZ x zero vss rppd w=1u l=60u b=0 ; 15.6 kOhm puts the zero near the output pole
XCC zero out cap_cmim w=40u l=40u ; 2.4 pF, so the 5 uA tail slews at about 2 V/us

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

* enable gate
* One on signal for both controls, so the wake charge below is the same
* whether en, oe or both rise.
XNA1 on_n en nand vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2 nand oe vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA1 on_n en vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPA2 on_n oe vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI on on_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI on on_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror gate pull-up
XUP ib on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first-stage pull-down
* The gate resistor spreads the gate charge of each edge over about 0.1 us, so it
* does not jump x and kick the input through XMP1.
XRD on_n down vss rhigh w=0.5u l=600u b=0
XDN x down vss vss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few uA at most, so x is never dropped in a few ns

* wake charge on x
* A rising on pushes up to 3.4 pC (4.3 pC at 3.6 V) into x through an RC of
* 0.33 us, 12 to 15 uA at most, and the clamp sinks what XMO does not need, so
* XMO is conducting before the output source comes up. Without it the loop holds x at
* vss until vout passes the tap, and vout then overshoots by 0.1 to 0.4 V. The
* same path draws x down slowly when on falls.
XRI on inject vss rppd w=0.5u l=470u b=0 ; 245 kOhm
XCI inject x cap_cmim w=30u l=30u ; 1.35 pF

* balance charge on out
* x rising couples about 50 mV onto vout through XCC before XMO conducts. The
* complement takes the same charge back from out on the same time constant.
XRB on_n balance vss rppd w=0.5u l=470u b=0 ; same as XRI
XCB balance out cap_cmim w=16u l=16u ; 0.38 pF, about XCC times the rise of x over vdd

.ends out_amp
