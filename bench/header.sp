* header: gb_header alone, off current in SLEEP and on resistance under the periphery's load
*
* gb_header (schematic) on an ideal VDD at {vdd}; a 0 V source in its VDD pin senses all
* the current the block draws (header PMOS, its gate driver, the discharge NMOS path).
* HDR_EN comes from gb_ctrl's output driver, a sky130_fd_sc_hd__buf_2, here on a bench
* supply so that its own leakage is not counted, from a PWL with 100 ps edges.
*
* Phase 1, SLEEP (0-200 ns): HDR_EN = 0, the header off and its NMOS holding VDDP at 0 V,
* VDDP starting discharged (.ic, as after the discharge in sleep). The current is taken
* from this transient once settled, never from an operating point (a failed one becomes a
* transient one silently):
*   ioff_ua       average VDD current of the block over 150-200 ns
* and it must agree within 5 % (or 1 nA) with the average over 100-150 ns, else the bench
* prints no figure.
* Phase 2, on (200-400 ns): HDR_EN rises at 200 ns; the header's gate falls over its sized
* turn-on ramp; at 250 ns a 0.4 mA load (the periphery's cycle-average current, the
* architecture's header budget) is ramped on from VDDP to VSS over 1 ns.
*   ron_ohm       (VDD - VDDP) / I, averaged over 380-400 ns, I the block's VDD current
*   vddp_drop_mv  VDD - VDDP over the same window
*   ion_ma        I over the same window
* VDDP must agree within 1 mV between 360-380 ns and 380-400 ns, else no figure.
.param iload = 0.4m

vvdd  vdd  0 {vdd}
vsens vdd  vdd_h 0
vbnch vb   0 {vdd}

* HDR_EN: low through SLEEP, rises at 200 ns
ven en_i 0 pwl(0 0 199.95n 0 200.05n {vdd})
xben en_i 0 0 vb vb hdr_en sky130_fd_sc_hd__buf_2

* the periphery's cycle-average current, on from 250 ns
iload vddp 0 pwl(0 0 250n 0 251n {iload})

xdut hdr_en vddp vdd_h 0 gb_header

* SLEEP: VDDP discharged, the header's gate high and its discharge gate on
.ic v(vddp)=0 v(xdut.g)={vdd} v(xdut.dis)={vdd}

.csparam vsup={vdd}
.csparam il={iload}
.control
save v(vddp) i(vsens) v(hdr_en)
tran 0.5n 400n 0 1n uic
* SLEEP: off current, settled
let ia = 1
let ib = -1
meas tran ia avg i(vsens) from=100n to=150n
meas tran ib avg i(vsens) from=150n to=200n
let dif = abs(ib - ia)
let tol = 0.05 * abs(ib)
if tol lt 1e-9
  let tol = 1e-9
end
if dif gt tol
  echo header: off current not settled: $&ia A over 100-150 ns, $&ib A over 150-200 ns
else
  let ioff_ua = ib / 1u
  print ioff_ua
end
* on: resistance at the cycle-average load, settled
let vpa = 10
let vpb = -10
let ion = 0
meas tran vpa avg v(vddp) from=360n to=380n
meas tran vpb avg v(vddp) from=380n to=400n
meas tran ion avg i(vsens) from=380n to=400n
if abs(vpb - vpa) gt 1m
  echo header: VDDP not settled under load: $&vpa V over 360-380 ns, $&vpb V over 380-400 ns
else
  if ion lt 0.9 * il
    echo header: VDD current $&ion A is below the load $&il A
  else
    let vddp_drop_mv = (vsup - vpb) / 1m
    let ion_ma = ion / 1m
    let ron_ohm = (vsup - vpb) / ion
    print ron_ohm vddp_drop_mv ion_ma
  end
end
.endc
.end
