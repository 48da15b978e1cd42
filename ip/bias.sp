* Bias mirror

.subckt bias ibias ib_ref ib_out en oe vss

* diode, two units for the 10 uA input
* L = 4 um keeps the 0.9 V and 2 V drain mismatch under 1 % of current.
* The diode is never switched, so ibias keeps its level while the DAC is off.
XMD1 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
XMD2 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit

* outputs, one unit each
XMR ref_drain ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA to ref_amp
XMO out_drain ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA to out_amp

* output switches
* Each switch sits on the drain side, where it acts as a cascode when on, so the
* mirror ratio does not depend on its on resistance.
XSR ib_ref en ref_drain vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L 1 keeps the mirror drain above 1.4 V at vdd 3.0 V, L 2 holds the off leak near 10 pA at ff_hot
XSE out_switch en out_drain vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XSR
XSO ib_out oe out_switch vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XSR, cuts out_amp's 5 uA while oe is low and en is high

.ends bias
