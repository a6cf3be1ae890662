.subckt overstress_plain_mosfet a vss
m1 a a vss vss nmos w=1u l=0.13u
.ends overstress_plain_mosfet
