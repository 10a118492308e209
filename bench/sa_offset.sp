* sa_offset: input offset of gb_sa (its schematic) with both columns' gb_colmux and column loads
*
* The search and the read of bench/inc/sa_offset_core.sp, on gb_sa's schematic (the
* specification's row sa_offset, signoff/gurnard.toml). The wire loads are those of the
* drawn slice (extracted gb_slice, Magic, the wiring capacitance of each net in all):
* column 0's BL 13.8 and BLB 13.1 fF, taken as 13.5 fF each; column 1's bitlines gb_column's
* 13 fF and the slice foot's stubs (BL1 2.1, BLB1 1.9 fF), 15 fF each; ST 13.1 and SB 13.3 fF,
* all their wiring in the slice with gb_sa's own, 13 fF each (the schematic has none).
.param cw_bl0 = 13.5f
.param cw_bl1 = 15f
.param cw_st = 13f
.param cw_sb = 13f
.include $ROOT/bench/inc/sa_offset_core.sp
.end
