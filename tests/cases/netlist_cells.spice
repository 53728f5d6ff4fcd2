* stand-in cell library: only the pin order matters here
.subckt kit_inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt kit_buf_1 A VGND VNB
+ VPB VPWR X
.ends
