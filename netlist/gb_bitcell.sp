* gb_bitcell: the gurnard-bank 6T bitcell, two cross-coupled gb_half.
* Q is the stored bit (on BL), QB its complement (on BLB). Both are ports, so that the
* column holding the cell names them at its own level (Q<r>, QB<r>): a flat extraction of
* the drawn slice keeps those names, and benches set and probe them by .ic and v() alike
* in the schematic and in the extracted layout.
.include gb_half.sp
.subckt gb_bitcell BL BLB WL Q QB VDD VSS
* left half drives Q onto BL, right half drives QB onto BLB
xl QB Q BL WL VDD VSS gb_half
xr Q QB BLB WL VDD VSS gb_half
.ends gb_bitcell
