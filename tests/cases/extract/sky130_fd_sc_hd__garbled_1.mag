magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 261 x 582
<<< garbled
