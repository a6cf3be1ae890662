.subckt overstress_unknown vdd a vss
xcore a vdd vss overstress_core
xload a a vss vss sg13_lv_nmos w=1u l=0.13u
.ends overstress_unknown
