* stand-in for mistack_dff_ds_1 whose Q leaves the band of its rail after wake, comes back, leaves
* again and comes back for good

* a level of a stored 1, mirrored about mid-supply for a stored 0
.func level(v) {stored*v+(1-stored)*(vdd-v)}

.subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB
vq Q 0 pwl(0 {level(1.75)} {twake+50p} {level(1.75)} {twake+1n} {level(1.4)} {twake+2n} {level(1.7)}
+ {twake+3n} {level(1.5)} {twake+5n} {level(1.8)})
vvvdd vvdd 0 {vdd-0.5}
vvgndv vgndv 0 0.5
.ends
