* First integrator: active-RC around the two-stage OTA
.subckt int1 vdd vss up un x1p x1n dp dn tp tn rst vcm1 ib en
xota vdd vss vgp vgn x1p x1n x1p x1n vcm1 ib en ota
xrc vdd vss up un vgp vgn x1p x1n dp dn tp tn rst int1_rc

* WIRE LOADS
cwgp vgp vss 8f   $ virtual grounds, short and shielded
cwgn vgn vss 8f   $ matches cwgp
.ends int1
