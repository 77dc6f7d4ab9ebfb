* Hand-written two-input NAND in the form of the kit's netlist (sizes for scale=1.0u)

.subckt case_nand2_2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_nand2 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
