.subckt out_amp inp inn out ib en en_n oe oe_n vdd vss
XMO out gate vss vss sg13_hv_nmos w=1u l=1u
.ends out_amp
