* gb_colmux: read and write passes of one column
.subckt gb_colmux BL BLB ST SB D DB RSEL_B WSEL VDDP VSS

* Read pass: RSEL_B rising is the SA's cut-off
* ST/SB (about 32 fF of devices) follow the bitline through it, so its current sets the
* differential held at cut-off: 2 um holds 0.21 V at ss_cold and 0.30 V at sf_cold 0.17 ns
* after WL rises (1 um: 0.16 V and 0.22 V; 3 um adds under 10 % more for 50 % more drain
* load and injected charge). Minimum length keeps its channel charge, injected into ST/SB
* at cut-off, near 2.5 fF; its mismatch is estimated under 1 mV at the latch.
xrt ST RSEL_B BL VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb SB RSEL_B BLB VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Write pass: 1 um in series with gb_wdrv's 1 um NMOS pulls a bitline (16 cells, wire)
* holding a 1 to 10 % of VDDP 0.12-0.27 ns after WSEL at every corner (fs_hot slowest);
* a wider pass would only add drain load to the bitline.
xwt BL WSEL D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwb BLB WSEL DB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gb_colmux
