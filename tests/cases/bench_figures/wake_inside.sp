* stand-in for mistack_dff_ds_1 whose Q sits inside the band of its rail through sleep and wake

* a level of a stored 1, mirrored about mid-supply for a stored 0
.func level(v) {stored*v+(1-stored)*(vdd-v)}

.subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB
vq Q 0 pwl(0 {level(1.78)} {twake+5n} {level(1.78)} {twake+10n} {level(1.8)})
vvvdd vvdd 0 {vdd-0.5}
vvgndv vgndv 0 0.5
.ends
