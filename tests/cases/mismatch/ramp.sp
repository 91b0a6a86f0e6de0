* stand-in for mistack_dff_ds_1 whose Q rests at the other rail and ramps toward its own from
* twake at 0.1 V/ns

* a level of a stored 1, mirrored about mid-supply for a stored 0
.func level(v) {stored*v+(1-stored)*(vdd-v)}

.subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB
vq Q 0 pwl(0 {level(0)} {twake} {level(0)} {twake+18n} {level(1.8)})
.ends
