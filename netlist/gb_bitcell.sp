* gb_bitcell: 6T bitcell
.include gb_half.sp

* Q and QB are ports so that the schematic and the flat extraction name them alike
.subckt gb_bitcell BL BLB WL Q QB VDD VSS
* left half drives Q onto BL, right half drives QB onto BLB
xl QB Q BL WL VDD VSS gb_half
xr Q QB BLB WL VDD VSS gb_half
.ends gb_bitcell
