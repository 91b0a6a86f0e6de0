* stand-in for mistack_dff_ds_1 whose Q stops 0.4 V short of its rail after wake

* a level of a stored 1, mirrored about mid-supply for a stored 0
.func level(v) {stored*v+(1-stored)*(vdd-v)}

.subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB
vq Q 0 {level(1.4)}
vvvdd vvdd 0 {vdd-0.5}
vvgndv vgndv 0 0.5
.ends
