* sa_offset_core: offset search of gb_sa

* gb_colmux is a part of gb_slice, not a listed cell: the deck brings it in itself
.include $ROOT/netlist/gb_colmux.sp
.param vd = 0
.param vcm = 0.06

* supplies: VDDP of the block, VDDB of the bench drivers and the storage nodes of the cells
vvddp vddp 0 {vdd}
vvddb vddb 0 {vdd}

* bench-side controls, PWL with 100 ps edges, each through a sky130_fd_sc_hd__buf_4
vpre  pre_i  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.3n {vdd} 3.4n 0)
vsap  sap_i  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.3n {vdd} 3.4n 0)
vrs0  rs0_i  0 pwl(0 0 1.6n 0 1.7n {vdd} 4.3n {vdd} 4.4n 0)
vrs1  rs1_i  0 pwl(0 {vdd} 1n {vdd})
vsae  sae_i  0 pwl(0 0 1.75n 0 1.85n {vdd} 3.2n {vdd} 3.3n 0)
vws0  ws0_i  0 pwl(0 0 1n 0)
vws1  ws1_i  0 pwl(0 0 1n 0)
* write lines held by the write driver (data 0) during the read
vdin  d_i    0 pwl(0 0 1n 0)
vdbin db_i   0 pwl(0 {vdd} 1n {vdd})
xbpre pre_i 0 0 vddb vddb pre_b  sky130_fd_sc_hd__buf_4
xbsap sap_i 0 0 vddb vddb sap_b  sky130_fd_sc_hd__buf_4
xbrs0 rs0_i 0 0 vddb vddb rselb0 sky130_fd_sc_hd__buf_4
xbrs1 rs1_i 0 0 vddb vddb rselb1 sky130_fd_sc_hd__buf_4
xbsae sae_i 0 0 vddb vddb sae    sky130_fd_sc_hd__buf_4
xbws0 ws0_i 0 0 vddb vddb wsel0  sky130_fd_sc_hd__buf_4
xbws1 ws1_i 0 0 vddb vddb wsel1  sky130_fd_sc_hd__buf_4
xbd   d_i   0 0 vddb vddb d      sky130_fd_sc_hd__buf_4
xbdb  db_i  0 0 vddb vddb db     sky130_fd_sc_hd__buf_4

* Input differential on column 0 through 2 kOhm, at vcm = 60 mV below VDD (the mean level of
* a 120 mV read). The sources fight the precharge while PRE_B is low, then settle the
* bitlines and ST/SB (tau about 110 ps) before the cut-off.
vinp inp 0 dc {vdd - vcm + vd/2}
vinn inn 0 dc {vdd - vcm - vd/2}
rinp inp bl0  2k
rinn inn blb0 2k

* device under test
xsa  st sb sae sap_b so_s so_r vddp 0 gb_sa
xmx0 bl0 blb0 st sb d db rselb0 wsel0 vddp 0 gb_colmux
xmx1 bl1 blb1 st sb d db rselb1 wsel1 vddp 0 gb_colmux
* ST and SB wire in the slice outside gb_sa, from the including deck
cwst st 0 {cw_st}
cwsb sb 0 {cw_sb}

* each SA output drives the set/reset latch input (an inv_1 gate, 2.3 fF) and 30 um of
* wire (3 fF estimated)
xls so_s 0 0 vddb vddb ls_y sky130_fd_sc_hd__inv_1
xlr so_r 0 0 vddb vddb lr_y sky130_fd_sc_hd__inv_1
cws so_s 0 3f
cwr so_r 0 3f

* column loads: 16 off access drains and the met2 wire on each bitline, precharge PMOS
.subckt sa_bitline bl vdd vss cw=5f
xa0  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa5  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa6  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa7  bl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa8  bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9  bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa10 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa12 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa13 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa14 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa15 bl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw   bl vss {cw}
.ends sa_bitline

.subckt sa_column bl blb pre_b vddp vdd vss cw=5f
xbl  bl  vdd vss sa_bitline cw={cw}
xblb blb vdd vss sa_bitline cw={cw}
xpt bl  pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb blb pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sa_column

xcol0 bl0 blb0 pre_b vddp vddb 0 sa_column cw={cw_bl0}
xcol1 bl1 blb1 pre_b vddp vddb 0 sa_column cw={cw_bl1}

.control
save v(st) v(sb) v(so_s) v(so_r) v(sae) v(rselb0) v(sap_b) v(vddp)
* Search the flip of the latch's decision: 11 halvings from a first step of 32 mV cover
* +-64 mV to 0.03 mV. offset_mv is the signed BL - BLB at the flip.
* the search state lives in the const plot; each read's plot is destroyed after use
let x = 0
let stp = 0.032
let k = 0
while k < 11
  alterparam vd = $&x
  reset
  tran 10p 3.2n
  let dd = v(st) - v(sb)
  let last = dd[length(dd) - 1]
  echo sa_offset search step $&k vd $&x st-sb at the end $&last
  if last gt 0
    setplot const
    let x = x - stp
  else
    setplot const
    let x = x + stp
  end
  let stp = stp / 2
  let k = k + 1
  destroy all
end
let offs = x * 1000
echo offset_mv = $&offs

* resolve time, differential held, output glitch and restore with 120 mV in, both ways
* (these reads go on through step 7: SAE falls, SAP_B and PRE_B fall, RSEL_B0 falls last)
alterparam vd = 0.12
reset
tran 10p 4.6n
let vh = 0.5 * v(vddp)[0]
let vl = 0.1 * v(vddp)[0]
let v90 = 0.9 * v(vddp)[0]
let v95 = 0.95 * v(vddp)[0]
let lowp = (v(st) lt v(sb)) * v(st) + (v(st) ge v(sb)) * v(sb)
meas tran t_cut when v(rselb0) = $&v90 rise = 1
meas tran t_sae10 when v(sae) = $&vl rise = 1
meas tran rs_p trig v(sae) val = $&vh rise = 1 targ v(so_s) val = $&vh rise = 1
meas tran st_p find v(st) at = $&t_sae10
meas tran sb_p find v(sb) at = $&t_sae10
meas tran glp max v(so_r) from = 1.75n to = 3.2n
meas tran pr_p trig v(sap_b) val = $&vh fall = 1 targ lowp val = $&v95 rise = last
let dvp = st_p - sb_p
let cut_sae = 1e12 * (t_sae10 - t_cut)
set rsp = "$&rs_p"
set dvpv = "$&dvp"
set glpv = "$&glp"
set prpv = "$&pr_p"
set cutv = "$&cut_sae"
setplot const
destroy all
alterparam vd = -0.12
reset
tran 10p 4.6n
let vh = 0.5 * v(vddp)[0]
let vl = 0.1 * v(vddp)[0]
let v95 = 0.95 * v(vddp)[0]
let lown = (v(st) lt v(sb)) * v(st) + (v(st) ge v(sb)) * v(sb)
meas tran t_sae10n when v(sae) = $&vl rise = 1
meas tran rs_n trig v(sae) val = $&vh rise = 1 targ v(so_r) val = $&vh rise = 1
meas tran st_n find v(st) at = $&t_sae10n
meas tran sb_n find v(sb) at = $&t_sae10n
meas tran gln max v(so_s) from = 1.75n to = 3.2n
meas tran pr_n trig v(sap_b) val = $&vh fall = 1 targ lown val = $&v95 rise = last
let dvn = sb_n - st_n
let rsp = $rsp
let dvp = $dvpv
let glp = $glpv
let prp = $prpv
let resolve = 1e9 * ((rsp gt rs_n) * rsp + (rsp le rs_n) * rs_n)
let dvst = 1000 * ((dvp lt dvn) * dvp + (dvp ge dvn) * dvn)
let glitch = 1000 * ((glp gt gln) * glp + (glp le gln) * gln)
let restore = 1e9 * ((prp gt pr_n) * prp + (prp le pr_n) * pr_n)
echo resolve_ns = $&resolve
echo dv_st_mv = $&dvst
echo glitch_mv = $&glitch
echo restore_ns = $&restore
echo cut_to_sae_ps = $cutv
.endc

