.subckt prog_header pulse ren vsel ibias bf vwl vdd vprog vss

* REFERENCE, STAGES AND MIRROR DIODE
xreference pulse ren vsel ibias hg hold vwl vdd vprog vss header_reference

* OUTPUT
xoutput hg bf vprog header_output

* FUSE LINE HOLD
* With ren low and no row on, bf has no path to vss but leakage, and with vprog up it drifts to
* the balance of the header's leakage and the bit devices', about 2 V when hot; the first read
* then took that charge through its fuse. bf is held at vss unless a read or a program is on.
xhold bf hold vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u

* WIRE LOADS
* hg runs over the outputs; bf leaves on the 6 um Metal3 of the fuse line
chg hg vss 80f
.ends prog_header
