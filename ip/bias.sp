* Bias mirror

.subckt bias ibias ib_ref ib_out vss

* diode, two units for the 10 uA input
* L = 4 um keeps the 0.9 V and 2 V drain mismatch under 1 % of current
XMD1 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
XMD2 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit

* outputs, one unit each
XMR ib_ref ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA to ref_amp
XMO ib_out ibias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA to out_amp

.ends bias
