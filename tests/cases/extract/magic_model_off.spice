* Hand-written extraction of case_nand2 with one PMOS of another model

.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 VGND.t0 B.t0 a_113_47# VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.0683 ps=0.86 w=0.65 l=0.15
X1 Y.t0 A.t0 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 a_113_47# A.t1 Y.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0683 pd=0.86 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR.t1 B.t1 Y.t2 VPB.t1 sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
R0 A.n0 A.t0 40.5
R1 A.n0 A.t1 38.2
R2 A A.n0 12.1
C0 Y VPWR 0.2f
C1 A.n0 VNB 0.05f
.ends
