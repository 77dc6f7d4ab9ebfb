* Two made-up bins whose areas differ by one part in a million
.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2000042E-7 wmax = 5.5E-7
.model phighvt_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.model phighvt_model.3 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2000042E-7 wmax = 5.5E-7
.ends sky130_fd_pr__pfet_01v8_hvt
