* sa_offset_drawn: input offset of the drawn gb_sa

* Bitlines as in the schematic bench. ST and SB get only the wiring that the extracted slice
* adds outside gb_sa: 13.10 - 11.48 = 1.62 fF and 13.31 - 11.75 = 1.56 fF.
.param cw_bl0 = 13.5f
.param cw_bl1 = 15f
.param cw_st = 1.62f
.param cw_sb = 1.56f
.include $ROOT/bench/inc/sa_offset_core.sp
.end
