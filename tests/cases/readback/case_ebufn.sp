* case_ebufn, a made-up three-state buffer for the read-back tests
* XP1 and XP2 pull Z up while TE_B is low, XP3 and XP4 drive the inner nodes, XP5 has its gate at VPWR and is never stressed

.subckt case_ebufn A TE_B VGND VNB VPB VPWR Z
XP3 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN4 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 N1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1 Z AN N1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Z AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N2 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 TE VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
