* sa_offset_drawn: input offset of the drawn gb_sa (its extraction) in the drawn slice's loads
*
* The search and the read of bench/inc/sa_offset_core.sp, on gb_sa's extraction
* (signoff/sa.toml lists gb_sa with its layout). gb_sa's own wiring is in its extraction, so
* ST and SB get only what the extracted gb_slice adds outside it (the read strips' drops and
* their coupling): ST 13.10 - 11.48 = 1.62 fF, SB 13.31 - 11.75 = 1.56 fF (Magic, the
* wiring capacitance of each net in all, the slice's less gb_sa's). The bitlines as in
* bench/sa_offset.sp: 13.5 fF on column 0's, 15 fF on column 1's.
.param cw_bl0 = 13.5f
.param cw_bl1 = 15f
.param cw_st = 1.62f
.param cw_sb = 1.56f
.include $ROOT/bench/inc/sa_offset_core.sp
.end
