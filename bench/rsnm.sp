* rsnm: read static noise margin of the 6T bitcell (gb_half x 2, loop opened)
* Read condition: WL = BL = BLB = VDD. Both halves take the same swept input x:
* half a gives y = fa(x), half b gives x = fb(y); the two curves form the
* butterfly. bench/post/rsnm.py finds the largest square in each lobe
* (rotated axes, exact on the sampled curves) and prints the smaller as rsnm_mv.
vdd vdd 0 {vdd}
* wordline high through a real driver: a kit inverter with its input held low
vwlb wlb 0 0
xwl wlb 0 0 vdd vdd wl sky130_fd_sc_hd__inv_2
* the two halves: separate instances, so their mismatch draws differ; BL and BLB
* sit on VDD (bitlines clamped at the precharge level: the worst read disturb)
vx x 0 0
xa x ya vdd wl vdd 0 gb_half
xb x yb vdd wl vdd 0 gb_half
.save v(x) v(ya) v(yb)
* sweep end for the control block; 1 mV steps, 1 mV resolution of the square
.csparam vsup={vdd}
.control
dc vx 0 $&vsup 1m
wrdata rsnm.dat v(ya) v(yb)
.endc
.end
