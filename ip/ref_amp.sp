* Reference follower
.subckt ref_amp inp inn out ib vdd vss

* bias mirror
XMD ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 5 uA from ib at about 0.2 V overdrive, leaving the tail headroom
XMT tail ib vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; tail 5 uA, one to one with the diode
XMO out ib vdd vdd sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 20 uA, 4x the diode, twice the 10.4 uA of the string at res_bcs

* input pair
XMP1 mir inn tail tail sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 240 um2 a side for 0.3 mV sigma, wide for gm/Id near 13
XMP2 one inp tail tail sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; matches MP1

* mirror load
XMM1 mir mir vss vss sg13_hv_nmos w=3u l=16u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; long L holds mirror gm near 0.3 of the pair gm, 0.5 mV sigma
XMM2 one mir vss vss sg13_hv_nmos w=3u l=16u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches MM1

* output stage
XMN out one vss vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; wide for 150 uS, output pole well above the 3 to 5 MHz crossover

* compensation
XCC out zero cap_cmim w=30u l=30u ; 1.35 pF sets the crossover at 3 to 5 MHz over the corners
XRZ zero one vss rppd w=1u l=110u b=0 ; 28 kOhm, well above 1/gm of MN, puts the zero near the output pole

.ends ref_amp
