* gb_slice: one bit of the macro
.include gb_bitcell.sp
.include gb_precharge.sp
.include gb_colmux.sp
.include gb_wdrv.sp
.include gb_sa.sp
.subckt gb_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL1 BLB1 PRE_B RSEL_B0 RSEL_B1 WSEL0 WSEL1
+ SAP_B SAE QD SO_S SO_R VDD VDDP VSS
* no wire loads here: the slice is drawn and the benches run its extraction
xc0 BL BLB WL0 Q0 QB0 VDD VSS gb_bitcell
xc1 BL BLB WL1 Q1 QB1 VDD VSS gb_bitcell
xc2 BL BLB WL2 Q2 QB2 VDD VSS gb_bitcell
xc3 BL BLB WL3 Q3 QB3 VDD VSS gb_bitcell
xc4 BL BLB WL4 Q4 QB4 VDD VSS gb_bitcell
xc5 BL BLB WL5 Q5 QB5 VDD VSS gb_bitcell
xc6 BL BLB WL6 Q6 QB6 VDD VSS gb_bitcell
xc7 BL BLB WL7 Q7 QB7 VDD VSS gb_bitcell
xc8 BL BLB WL8 Q8 QB8 VDD VSS gb_bitcell
xc9 BL BLB WL9 Q9 QB9 VDD VSS gb_bitcell
xc10 BL BLB WL10 Q10 QB10 VDD VSS gb_bitcell
xc11 BL BLB WL11 Q11 QB11 VDD VSS gb_bitcell
xc12 BL BLB WL12 Q12 QB12 VDD VSS gb_bitcell
xc13 BL BLB WL13 Q13 QB13 VDD VSS gb_bitcell
xc14 BL BLB WL14 Q14 QB14 VDD VSS gb_bitcell
xc15 BL BLB WL15 Q15 QB15 VDD VSS gb_bitcell
xpre BL BLB PRE_B VDDP gb_precharge
xm0 BL BLB ST SB D DB RSEL_B0 WSEL0 VDDP VSS gb_colmux
xm1 BL1 BLB1 ST SB D DB RSEL_B1 WSEL1 VDDP VSS gb_colmux
xwd QD D DB VDDP VSS gb_wdrv
xsa ST SB SAE SAP_B SO_S SO_R VDDP VSS gb_sa
.ends gb_slice
