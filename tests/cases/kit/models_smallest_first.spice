* Two made-up bins, the smaller first
.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w}

.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ vth0 = -1.0

.model phighvt_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 6.4E-7 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt
