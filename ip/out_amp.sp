* Output follower
.subckt out_amp inp inn out ib vdd vss

* bias mirror
XMB ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell for the 5 uA from ib, L 4 for mirror accuracy
XMT tail ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 5 uA tail keeps the first-stage slew below the output node's
XMS out ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight units for the 40 uA output source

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
XMC cmp x vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; narrow copy of an XMO finger
XPR cmp ib vdd vdd sg13_hv_pmos w=1.4u l=4u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 0.35 of a unit, 1.75 uA sets the trip level
XPE cmp cmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small diode, only the excess over XPR flows here
XPM nd cmp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1, the clamp needs gain only against the pair's 0.2 uA
XND nd nd vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XNK
XNK x nd vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 sink, L 2 keeps its off leak at x in the pA range

.ends out_amp
