* Made-up bins of other devices only
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.ends sky130_fd_pr__pfet_01v8
.subckt  sky130_fd_pr__pfet_01v8_hvt_extra  d g s b  mult=1
.model phighvt_extra_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.ends sky130_fd_pr__pfet_01v8_hvt_extra
