.subckt overstress_unclosed a vss
xn a a vss vss sg13_lv_nmos w=1u l=0.13u
