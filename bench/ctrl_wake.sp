* ctrl_wake: the wake-up FSM gb_ctrl co-simulated (Icarus in ngspice) through gb_ctrl_cosim
* PD = 1 from the start, falls at 35.1 ns (0.1 ns after a CLK edge: the worst phase), rises
* at 105.2 ns (second half of a cycle). Prints the READY and HDR_EN rise times, the CLK
* edges from the release to READY (2 + N_WAKE) and whether SLEEP returns after PD's rise.
* Build the FSM first: make build/gb_ctrl.vvp

.include $ROOT/bench/inc/gb_ctrl_cosim.sp
.csparam vddc = {vdd}

* Supplies: the FSM on VDD, the bench's drivers on their own supply.
vdd   vdd 0 {vdd}
vbnch vb  0 {vdd}

* CLK: 100 MHz, 100 ps edges, rising at 5, 15, 25 ... ns (50 % points).
vclk clk_s 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0) r=4.95n
* PD: 1, falls at 35.1 ns, rises at 105.2 ns (50 % points).
vpd  pd_s  0 pwl(0 {vdd} 35.05n {vdd} 35.15n 0 105.15n 0 105.25n {vdd})

* Real drivers at the FSM's pins.
xbclk clk_s 0 0 vb vb clk sky130_fd_sc_hd__buf_4
xbpd  pd_s  0 0 vb vb pd  sky130_fd_sc_hd__buf_4

xctl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_cosim

* Each output loaded with 20 fF (the periphery's gates and the wire).
cready ready  0 20f
cclamp clamp  0 20f
cpref  pre_f  0 20f
chdr   hdr_en 0 20f

.control
save clk pd ready clamp pre_f hdr_en
tran 20p 150n
let half = vddc/2
let lo = 0.1*vddc
let hi = 0.9*vddc

* PD's edges at the FSM pin
let t_pdf = -1
let t_pdr = -1
meas tran t_pdf when v(pd)=$&half fall=1
meas tran t_pdr when v(pd)=$&half rise=1 from=50n
* READY and HDR_EN rising after the release
let t_rdy = -1
let t_hdr = -1
meas tran t_rdy when v(ready)=$&half rise=1 from=$&t_pdf
meas tran t_hdr when v(hdr_en)=$&half rise=1 from=$&t_pdf

* CLK rising edges at the pin in (PD fall, READY rise]
let c = v(clk) gt half
let n = length(c)
let cr = c[1,n-1] * (1 - c[0,n-2])
let tc = time[1,n-1]
let win = (tc gt t_pdf) * (tc le t_rdy)
let edges = mean(cr * win) * (n - 1)

* SLEEP's values from 2 ns after PD's rise to the end, and before the release
let rmax = 1e3
let cmin = -1e3
let pmin = -1e3
let hmax = 1e3
let t_chk = t_pdr + 2n
meas tran rmax max v(ready)  from=$&t_chk to=150n
meas tran cmin min v(clamp)  from=$&t_chk to=150n
meas tran pmin min v(pre_f)  from=$&t_chk to=150n
meas tran hmax max v(hdr_en) from=$&t_chk to=150n
let ok1 = (rmax lt lo) * (cmin gt hi) * (pmin gt hi) * (hmax lt lo)
let rmax = 1e3
let cmin = -1e3
let pmin = -1e3
let hmax = 1e3
meas tran rmax max v(ready)  from=1n to=$&t_pdf
meas tran cmin min v(clamp)  from=1n to=$&t_pdf
meas tran pmin min v(pre_f)  from=1n to=$&t_pdf
meas tran hmax max v(hdr_en) from=1n to=$&t_pdf
let ok0 = (rmax lt lo) * (cmin gt hi) * (pmin gt hi) * (hmax lt lo)

* Time from PD's rise to the last output at SLEEP's value (50 %)
let t_s1 = 1
let t_s2 = 1
let t_s3 = 1
let t_s4 = 1
meas tran t_s1 when v(ready)=$&half  fall=1 from=$&t_pdr
meas tran t_s2 when v(clamp)=$&half  rise=1 from=$&t_pdr
meas tran t_s3 when v(pre_f)=$&half  rise=1 from=$&t_pdr
meas tran t_s4 when v(hdr_en)=$&half fall=1 from=$&t_pdr
let t_sl = t_s1
if t_s2 gt t_sl
  let t_sl = t_s2
end
if t_s3 gt t_sl
  let t_sl = t_s3
end
if t_s4 gt t_sl
  let t_sl = t_s4
end

* A failed measure leaves -1 (or 1 for the sleep edges): report it as a failure, not a figure.
let valid = (t_pdf gt 0) * (t_pdr gt 0) * (t_rdy gt 0) * (t_hdr gt 0) * (t_sl lt 1)
if valid
  let ready_rise_ns = t_rdy/1n
  let hdr_rise_ns = t_hdr/1n
  let pd_to_ready_ns = (t_rdy - t_pdf)/1n
  let pd_to_hdr_ns = (t_hdr - t_pdf)/1n
  let pd_to_sleep_ns = (t_sl - t_pdr)/1n
  let edges_to_ready = edges
  let sleep_ok = ok1
  let sleep_start_ok = ok0
  print ready_rise_ns hdr_rise_ns pd_to_ready_ns pd_to_hdr_ns edges_to_ready
  print sleep_ok sleep_start_ok pd_to_sleep_ns
else
  echo "ctrl_wake: a measurement failed (pd fall $&t_pdf, rise $&t_pdr, ready $&t_rdy, hdr $&t_hdr)"
  let sleep_ok = 0
  print sleep_ok
end
.endc
.end
