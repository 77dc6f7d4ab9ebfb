* case_nand2: made-up two-input NAND for the netlist tests
* ports in the kit's order, one continuation line, parasitics on B

.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B.t1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=2
+ m=3
X2 Y A a_n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_n1 B.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 B B.t0 12.5
R1 B B.t1 10.2
C0 Y VGND 0.5f
.ends
