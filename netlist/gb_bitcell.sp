* gb_bitcell: the gurnard-bank 6T bitcell, two cross-coupled gb_half.
* Q is the stored bit (on BL), QB its complement (on BLB). Benches set the
* state with .ic on v(x...q) and v(x...qb): keep these node names.
.include gb_half.sp
.subckt gb_bitcell BL BLB WL VDD VSS
* left half drives Q onto BL, right half drives QB onto BLB
xl QB Q BL WL VDD VSS gb_half
xr Q QB BLB WL VDD VSS gb_half
.ends gb_bitcell
