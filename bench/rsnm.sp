* rsnm: read static noise margin of the bitcell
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
