* case_nand2, a made-up cell for the read-back tests
* XP1 to XP4 pull Y up in parallel, XP5 has its gate at VPWR and is never stressed

.subckt case_nand2 A B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP5 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
