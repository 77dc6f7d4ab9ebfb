* Made-up subcircuits for the port reader
.subckt small_inv A VGND VNB
+ VPB VPWR
* + NOTAPORT
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.SUBCKT small_inv_2 A Y VDD VSS w=1
.ends
.subckt small_inv_twice A Y
.ends
.subckt small_inv_twice A Y
.ends
