* header: gb_header's off current and on resistance

* the periphery's cycle-average current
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
* Take both currents from the settled transient, never from an operating point: a failed
* one turns into a transient silently.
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
