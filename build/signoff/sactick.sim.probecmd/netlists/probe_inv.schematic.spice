* probe_inv
.subckt probe_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends probe_inv
