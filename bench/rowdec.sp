* rowdec: gb_rowdec decoding every row address
.include $ROOT/netlist/gb_gates.sp

vvddp vddp 0 {vdd}
vvdd  vdd  0 {vdd}

* address: row r every 4 ns, bit i of r high in [1 + 4r, 5 + 4r) ns. The PWL steps the
* flop's slave node (Q = slave, QN = !slave)
vs1 s1 0 pwl(0 0 4.95n 0 5.05n {vdd} 8.95n {vdd} 9.05n 0 12.95n 0 13.05n {vdd} 16.95n {vdd} 17.05n 0
+ 20.95n 0 21.05n {vdd} 24.95n {vdd} 25.05n 0 28.95n 0 29.05n {vdd} 32.95n {vdd} 33.05n 0
+ 36.95n 0 37.05n {vdd} 40.95n {vdd} 41.05n 0 44.95n 0 45.05n {vdd} 48.95n {vdd} 49.05n 0
+ 52.95n 0 53.05n {vdd} 56.95n {vdd} 57.05n 0 60.95n 0 61.05n {vdd})
vs2 s2 0 pwl(0 0 8.95n 0 9.05n {vdd} 16.95n {vdd} 17.05n 0 24.95n 0 25.05n {vdd} 32.95n {vdd} 33.05n 0
+ 40.95n 0 41.05n {vdd} 48.95n {vdd} 49.05n 0 56.95n 0 57.05n {vdd})
vs3 s3 0 pwl(0 0 16.95n 0 17.05n {vdd} 32.95n {vdd} 33.05n 0 48.95n 0 49.05n {vdd})
vs4 s4 0 pwl(0 0 32.95n 0 33.05n {vdd})

* the flops' output stages (gb_inreg_dff: I2 slave -> QN, I3 QN -> Q)
xq1n s1 qa1n vddp 0 gb_inv
xq1  qa1n qa1 vddp 0 gb_inv wn=0.84 wp=1.68
xq2n s2 qa2n vddp 0 gb_inv
xq2  qa2n qa2 vddp 0 gb_inv wn=0.84 wp=1.68
xq3n s3 qa3n vddp 0 gb_inv
xq3  qa3n qa3 vddp 0 gb_inv wn=0.84 wp=1.68
xq4n s4 qa4n vddp 0 gb_inv
xq4  qa4n qa4 vddp 0 gb_inv wn=0.84 wp=1.68

* WLEN: gb_timing's last stage (wlen_b -> gb_inv 1.5/3) and its 6 fF of met1; high from
* 2 + 4r to 3.5 + 4r ns
vwlb wlen_b 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 3.45n 0 3.55n {vdd} 4n {vdd}) r=0
xwl wlen_b wlen vddp 0 gb_inv wn=1.5 wp=3
cwlen wlen 0 6f

* CLAMP low (the FSM's output buffer on VDD, input held low)
vcli cl_i 0 0
xcl cl_i 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* device under test
xdut qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n wlen clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 gb_rowdec

* a row's access devices: 16 on nodes holding 0, 16 on nodes holding 1, drains on bitlines
* held at VDDP (precharged); geometry as gb_half's access device
.subckt wl_row wl bl vdd vss
xa0  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9  bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa12 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa13 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa14 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa15 bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb5  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb6  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb7  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb8  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb9  bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb10 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb11 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb12 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb13 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb14 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb15 bl wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wl_row

xr0  wl0  vddp vdd 0 wl_row
xr1  wl1  vddp vdd 0 wl_row
xr2  wl2  vddp vdd 0 wl_row
xr3  wl3  vddp vdd 0 wl_row
xr4  wl4  vddp vdd 0 wl_row
xr5  wl5  vddp vdd 0 wl_row
xr6  wl6  vddp vdd 0 wl_row
xr7  wl7  vddp vdd 0 wl_row
xr8  wl8  vddp vdd 0 wl_row
xr9  wl9  vddp vdd 0 wl_row
xr10 wl10 vddp vdd 0 wl_row
xr11 wl11 vddp vdd 0 wl_row
xr12 wl12 vddp vdd 0 wl_row
xr13 wl13 vddp vdd 0 wl_row
xr14 wl14 vddp vdd 0 wl_row
xr15 wl15 vddp vdd 0 wl_row

.csparam vsup={vdd}
.control
save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 20p 65n
let hi = 0.9 * vsup
let lo = 0.1 * vsup
let half = 0.5 * vsup
let good = 0
let worst_other = 0
let worst_delay = 0
let r = 0
while r lt 16
  let t0 = 1n + 4n * r
  let t1 = 5n + 4n * r
  let ok = 1
  let j = 0
  while j lt 16
    set jj = "$&j"
    * a failed measure keeps its old value: start each from a failing one
    let mx = 1e3
    meas tran mx max v(wl$jj) from=$&t0 to=$&t1
    if j eq r
      if mx lt hi
        let ok = 0
        echo rowdec: address $&r WL$jj reached only $&mx V
      end
    else
      if mx gt lo
        let ok = 0
        echo rowdec: address $&r WL$jj rose to $&mx V
      end
      if mx gt worst_other
        let worst_other = mx
      end
    end
    let j = j + 1
  end
  * the selected wordline's delay from WLEN, only where it rose (a decoder that raises no
  * wordline has no edge to measure; the address already counts as failed)
  if ok
    set rr = "$&r"
    let tw = 0
    let tl = -1
    meas tran tw when v(wlen)=$&half rise=1 from=$&t0 to=$&t1
    meas tran tl when v(wl$rr)=$&half rise=1 from=$&t0 to=$&t1
    if tl gt tw
      let d = tl - tw
      if d gt worst_delay
        let worst_delay = d
      end
    else
      let ok = 0
      echo rowdec: address $&r WL$rr has no rising edge after WLEN
    end
  end
  let good = good + ok
  let r = r + 1
end
let rowdec_decode = good
let wl_delay_ns = worst_delay / 1n
let wl_other_mv = worst_other * 1000
print rowdec_decode wl_delay_ns wl_other_mv
.endc
.end
