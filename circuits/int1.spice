* First integrator: active-RC around the two-stage OTA
.subckt int1 vdd vss up un x1p x1n dp dn tp tn rst vcm1 ib en
xota vdd vss vgp vgn x1p x1n x1p x1n vcm1 ib en ota
xrc vdd vss up un vgp vgn x1p x1n dp dn tp tn rst int1_rc

* WIRE LOADS
* The virtual grounds inside ota and int1_rc come with their extractions. These are the straps
* across the gap between the two cells, 6 um of metal3.
cwgp vgp vss 1f
cwgn vgn vss 1f
.ends int1
