* A pin with 1 fF to ground, and 2 fF more that only charges: an ideal diode
* feeds it on the rising ramp and blocks it on the falling one, so the rise
* capacitance is near 3 fF and the fall capacitance near 1 fF.
.subckt diode_cap A VGND VNB VPB VPWR Y
c1 A VGND 1f
d1 A held ideal
c2 held VGND 2f
r1 Y VGND 1meg
.model ideal d(is=1e-12 n=0.05)
.ends
