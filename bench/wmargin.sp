* wmargin: write margin of one cell against the chain's write pulse

* gb_bitcell, gb_precharge, gb_colmux and gb_wdrv are parts of gb_slice, not listed cells
.include $ROOT/netlist/gb_bitcell.sp
.include $ROOT/netlist/gb_precharge.sp
.include $ROOT/netlist/gb_colmux.sp
.include $ROOT/netlist/gb_wdrv.sp
.include $ROOT/netlist/gb_gates.sp

* qi: the cell's initial Q (0/1); dat: the data written; w: the ideal pulse (50 % to 50 %),
* whose sources the search sets again with alter
.param w = 1n
.param qi = 1
.param dat = 0
.param t1 = 0.8n
.param tr = 50p

vvddp vddp 0 {vdd}
vvdd  vdd  0 {vdd}
vbnch vb   0 {vdd}

* ---- the cell under test and its column
xcell bl blb wl q qb vdd 0 gb_bitcell
.ic v(q)={qi*vdd} v(qb)={(1-qi)*vdd}

* 15 more cells' access drains on each bitline, off (WL low), and the bitline's met2 wire
.subckt wm_bitline bl vdd vss
xa0  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7  bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8  bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9  bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa12 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa13 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa14 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw   bl vss 5f
.ends wm_bitline
xlbl  bl  vdd 0 wm_bitline
xlblb blb vdd 0 wm_bitline
xpre bl blb pre_b vddp gb_precharge

* mux of both columns on the write lines; the read passes off, the SA nodes at VDDP
xm0 bl  blb  vddp vddp d db vddp wsel0 vddp 0 gb_colmux
xm1 vddp vddp vddp vddp d db vddp 0 vddp 0 gb_colmux

* write driver, QD from the flop's output stage (slave -> gb_inv -> QN -> gb_inv 0.84/1.68)
vqs qs 0 {dat*vdd}
xqn qs qdn vddp 0 gb_inv
xq  qdn qd vddp 0 gb_inv wn=0.84 wp=1.68
cqd qd 0 15f
xwd qd d db vddp 0 gb_wdrv

* ideal pulse on WL and WSEL0; precharge off from 0.5 ns to 0.2 ns after the pulse
vwl  wl    0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t1+w} {vdd} {t1+w+tr} 0)
vws  wsel0 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t1+w} {vdd} {t1+w+tr} 0)
vpre pre_b 0 pwl(0 0 0.5n 0 0.55n {vdd} {t1+w+tr+0.2n} {vdd} {t1+w+tr+0.25n} 0)

* ---- the chain: gb_timing taking one write access, CLK rising at 0.5 ns
vclk clk_i 0 pwl(0 0 0.45n 0 0.55n {vdd})
xbclk clk_i 0 0 vb vb clk sky130_fd_sc_hd__buf_4
xtim clk vddp 0 vddp 0 vddp 0 t_clki t_pre_b t_sap_b t_wlen t_rsel_b0 t_rsel_b1
+ t_wsel0 t_wsel1 t_sae vddp 0 gb_timing
* WLEN's load: the WLEN gates of gb_rowdec's 16 NAND3 (input A, wn = 1.26, wp = 0.84)
.subckt wm_nand3_in a vdd vss
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends wm_nand3_in
xg0  t_wlen vddp 0 wm_nand3_in
xg1  t_wlen vddp 0 wm_nand3_in
xg2  t_wlen vddp 0 wm_nand3_in
xg3  t_wlen vddp 0 wm_nand3_in
xg4  t_wlen vddp 0 wm_nand3_in
xg5  t_wlen vddp 0 wm_nand3_in
xg6  t_wlen vddp 0 wm_nand3_in
xg7  t_wlen vddp 0 wm_nand3_in
xg8  t_wlen vddp 0 wm_nand3_in
xg9  t_wlen vddp 0 wm_nand3_in
xg10 t_wlen vddp 0 wm_nand3_in
xg11 t_wlen vddp 0 wm_nand3_in
xg12 t_wlen vddp 0 wm_nand3_in
xg13 t_wlen vddp 0 wm_nand3_in
xg14 t_wlen vddp 0 wm_nand3_in
xg15 t_wlen vddp 0 wm_nand3_in

.csparam vsup={vdd}
.control
save v(q) v(qb) v(t_wlen)
* the search's state lives in the const plot; each run's plot is destroyed after use.
* The pulse is changed with alter (no new parse of the circuit); the direction's initial
* state (.ic) with alterparam and reset, once.
let half = 0.5 * vsup
let fail = 0
let t1 = 0.8n
let tr = 50p
* the chain's write window
tran 10p 8n
let ta = 1
let tb = -1
meas tran ta when v(t_wlen)=$&half rise=1
meas tran tb when v(t_wlen)=$&half fall=1
set tchv = "$&tb - $&ta"
setplot const
destroy all
let tch = $tchv
if tch lt 0.1n
  echo wmargin: no write window from gb_timing ($tchv s)
  let fail = 1
  let tch = 1n
end
let chain_pulse_ns = tch / 1n
let wshort = 0
let dir = 0
while dir lt 2
  * dir 0: write 0 into a cell holding 1; dir 1: write 1 into a cell holding 0
  if dir eq 1
    alterparam qi = 0
    alterparam dat = 1
    reset
  end
  * gb_timing idle from here on
  alter @vclk[pwl] = [ 0 0 1n 0 ]
  let lo = 50p
  let hi = 0.5 * tch
  let tries = 0
  let written = 0
  let k = 0
  * bracket (tries), then 6 halvings (k); each step one write of width wv. The cell is
  * written if Q - QB has swapped by over half the supply 1.2 ns after the pulse, so a cell
  * still unresolved counts as not written.
  while k lt 6
    if written
      let wv = 0.5 * (lo + hi)
    else
      let wv = hi
    end
    let a1 = t1 + tr
    let a2 = t1 + wv
    let a3 = t1 + wv + tr
    let p2 = a3 + 0.2n
    let p3 = a3 + 0.25n
    alter @vwl[pwl] = [ 0 0 $&t1 0 $&a1 $&vsup $&a2 $&vsup $&a3 0 ]
    alter @vws[pwl] = [ 0 0 $&t1 0 $&a1 $&vsup $&a2 $&vsup $&a3 0 ]
    alter @vpre[pwl] = [ 0 0 0.5n 0 0.55n $&vsup $&p2 $&vsup $&p3 0 ]
    let tstop = a3 + 1.2n
    tran 10p $&tstop
    let dq = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
    set dqv = "$&dq"
    setplot const
    destroy all
    let dq = $dqv
    let ok = (dir eq 0) * (dq lt -0.5 * vsup) + (dir eq 1) * (dq gt 0.5 * vsup)
    echo wmargin: direction $&dir pulse $&wv s, Q-QB at the end $&dq V
    if written
      if ok
        let hi = wv
      else
        let lo = wv
      end
      let k = k + 1
    else
      if ok
        let written = 1
      else
        let lo = hi
        let hi = 2 * hi
        let tries = tries + 1
        if tries gt 3
          echo wmargin: direction $&dir not written by a $&lo s pulse
          let fail = 1
          let k = 6
        end
      end
    end
  end
  if hi gt wshort
    let wshort = hi
  end
  let dir = dir + 1
end
if fail eq 0
  let shortest_pulse_ns = wshort / 1n
  let write_pulse_ratio = wshort / tch
  print chain_pulse_ns shortest_pulse_ns write_pulse_ratio
end
.endc
.end
