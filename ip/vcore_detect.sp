* vcore detector

.subckt vcore_detect vcore rst vdd vss

* sense device
* Far stronger than the load, so rst falls once vcore passes about 0.5 to 0.7 V.
XMN_SENSE sense vcore vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up load
* This branch carries the only standing current of the reset, about 20 nA at tt and 45 nA
* at ff_hot with vcore present, and needs no bias. The diode and 100 um of PMOS gated by
* vcore keep it there. Each PMOS stays at the kit's 10 um length limit.
XMP_DIODE load0 load0 vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_LOAD1 load1 vcore load0 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD2 load2 vcore load1 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD3 load3 vcore load2 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD4 load4 vcore load3 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD5 load5 vcore load4 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD6 load6 vcore load5 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD7 load7 vcore load6 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD8 load8 vcore load7 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD9 load9 vcore load8 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_LOAD10 sense vcore load9 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* inverter
* A hold device on sense would square its edge, but ngspice then stops with a
* too-small timestep at sense on several corners. The PMOS is kept at L 1 um,
* because with L 10 um the operating point of the whole DAC at code 63 failed
* every gmin and source stepping at tt.
XMP_INV sense_n sense vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_INV sense_n sense vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset driver
* Eight reset gates and 50 fF of wire rise within about 10 ns.
XMP_OUT rst sense_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_OUT rst sense_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vcore_detect
