* Output follower
.subckt out_amp inp inn out ib vdd vss

* bias mirror
XMB ib ib vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit cell for the 5 uA from ib, L 4 for mirror accuracy
XMT tail ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units for the 10 uA tail
XMS out ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight units for the 40 uA output source

* input pair
* Bulks are tied to vdd, not to tail. The reverse body bias lifts the pair threshold
* above the mirror under it, so the pair stays saturated with its gates near vss.
* At code 0 the output rests on its floor and, with a negative offset, the first
* stage runs the pair out of drain room (-12 mV margin at sf_hot); from code 1 up
* the margin is near 0.5 V.
XMP1 x inp tail vdd sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 200 um2 for 0.45 mV offset sigma, gm/Id near 7 at ss_hot
XMP2 mirror inn tail vdd sg13_hv_pmos w=40u l=5u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; same as XMP1

* mirror load
* Keep W/L near 1. A longer mirror sits above the first-stage output level and drops XMN2 into triode.
XMN1 mirror mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 100 um2 at gm 0.7 of the pair for 0.7 mV offset sigma
XMN2 x mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same as XMN1

* output stage
XMO out x vss vss sg13_hv_nmos w=240u l=1u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u ; W/L 240 keeps the code-0 floor under 3 mV at sf_hot
XRZ x zero vss rppd w=1u l=70u b=0 ; 18 kOhm puts the zero near the output pole
XCC zero out cap_cmim w=36u l=36u ; 1.95 pF for a 3 MHz unity-gain frequency

.ends out_amp
