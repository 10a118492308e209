* sa_offset: input offset of gb_sa's schematic

* Wire loads from the extracted slice: column 0's BL 13.8 and BLB 13.1 fF, column 1's
* gb_column's 13 fF and the foot's stubs, and ST 13.1 and SB 13.3 fF of wiring.
.param cw_bl0 = 13.5f
.param cw_bl1 = 15f
.param cw_st = 13f
.param cw_sb = 13f
.include $ROOT/bench/inc/sa_offset_core.sp
.end
