* a case of the char tests: the ports of mistack_dff_1 and nothing inside
.subckt mistack_dff_1 CLK D Q VPWR VGND VPB VNB
.ends
