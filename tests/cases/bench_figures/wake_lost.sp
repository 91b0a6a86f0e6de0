* stand-in for mistack_dff_ds_1 whose Q reaches the band of its rail after wake and then leaves
* it for good

* a level of a stored 1, mirrored about mid-supply for a stored 0
.func level(v) {stored*v+(1-stored)*(vdd-v)}

.subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB
vq Q 0 pwl(0 {level(1.3)} {twake+50p} {level(1.3)} {twake+2n} {level(1.7)} {twake+6n} {level(1.5)})
vvvdd vvdd 0 {vdd-0.5}
vvgndv vgndv 0 0.5
.ends
