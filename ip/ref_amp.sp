* Reference follower
.subckt ref_amp inp inn out ib en en_n vdd vss

* bias mirror
XMD ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 5 uA from ib at about 0.2 V overdrive, leaving the tail headroom
XMT tail ib vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; tail 5 uA, one to one with the diode
XMO out ib vdd vdd sg13_hv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; 40 uA, 16 units of the diode, recharges the vtop decoupling after a code step

* input pair
XMP1 mir inn tail tail sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 240 um2 a side for 0.3 mV sigma, wide for gm/Id near 13
XMP2 one inp tail tail sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; matches MP1

* mirror load
XMM1 mir mir vss vss sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; W/L 1 keeps Vdsat near 0.2 V under the low gate of MN, 100 um2 for the offset
XMM2 one mir vss vss sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches MM1

* output stage
XMN out one vss vss sg13_hv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 315 to 385 uS, which puts the output pole with 5 pF on vtop only about three times above the crossover, XRZ's zero gives back the phase

* compensation
XCC out zero cap_cmim w=38.3u l=38.3u ; 2.2 pF sets the crossover near 2 MHz
XRZ zero one vss rppd w=1u l=60u b=0 ; 15.5 kOhm puts the left-half-plane zero under the output pole for phase lead

* power-down switches
* With en low, ib is held at vdd and the first-stage output at vss, so both
* output devices are off, and vtop is held at vss, so the string is dead.
XSB ib en vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts the 0.6 pF of mirror gates in under 10 ns, 15 pA into ib at ff_hot when off
XSF one en_n vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, so its drain adds little to the first-stage node
XSV out en_n vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vtop below 1 mV within 0.2 us of en falling, 9 pA from vtop at ff_hot when off

.ends ref_amp
