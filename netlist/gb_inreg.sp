* gb_inreg: input flops
.include gb_gates.sp

* one static master-slave flop, minimum devices. D meets only a tristate inverter's gates,
* so no pin can back-power VDDP.
.subckt gb_inreg_dff D Q QN CK CKB VDDP VSS
xt1 D CKB CK mb VDDP VSS gb_tinv
xi1 mb m VDDP VSS gb_inv
xt2 m CK CKB mb VDDP VSS gb_tinv
xt3 mb CK CKB s VDDP VSS gb_tinv
xi2 s QN VDDP VSS gb_inv
xt4 QN CKB CK s VDDP VSS gb_tinv
* Q drives up to four decoder gates and 60 um of wire: a wider output inverter
xi3 QN Q VDDP VSS gb_inv wn=0.84 wp=1.68
.ends gb_inreg_dff

.subckt gb_inreg CLKI A0 A1 A2 A3 A4 RW DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 READY
+ QA0 QA0N QA1 QA1N QA2 QA2N QA3 QA3N QA4 QA4N QRW QRWN QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7
+ EN VDDP VSS
* local clock phases: 15 flops load each phase with about 5 fF, plus 80 um of met1 (12 fF)
xckb CLKI CKB VDDP VSS gb_inv wn=1.5 wp=3
xck CKB CK VDDP VSS gb_inv wn=1.5 wp=3
cck CK VSS 12f
cckb CKB VSS 12f
xfa0 A0 QA0 QA0N CK CKB VDDP VSS gb_inreg_dff
xfa1 A1 QA1 QA1N CK CKB VDDP VSS gb_inreg_dff
xfa2 A2 QA2 QA2N CK CKB VDDP VSS gb_inreg_dff
xfa3 A3 QA3 QA3N CK CKB VDDP VSS gb_inreg_dff
xfa4 A4 QA4 QA4N CK CKB VDDP VSS gb_inreg_dff
xfrw RW QRW QRWN CK CKB VDDP VSS gb_inreg_dff
xfd0 DIN0 QD0 qd0n CK CKB VDDP VSS gb_inreg_dff
xfd1 DIN1 QD1 qd1n CK CKB VDDP VSS gb_inreg_dff
xfd2 DIN2 QD2 qd2n CK CKB VDDP VSS gb_inreg_dff
xfd3 DIN3 QD3 qd3n CK CKB VDDP VSS gb_inreg_dff
xfd4 DIN4 QD4 qd4n CK CKB VDDP VSS gb_inreg_dff
xfd5 DIN5 QD5 qd5n CK CKB VDDP VSS gb_inreg_dff
xfd6 DIN6 QD6 qd6n CK CKB VDDP VSS gb_inreg_dff
xfd7 DIN7 QD7 qd7n CK CKB VDDP VSS gb_inreg_dff
* READY comes from gb_ctrl's flop about 0.4 ns after the CLK pin, a close race with this
* flop's master closing at ss_cold (access bench): four slow inverters (about 0.3 ns)
* give the EN flop hold margin; its setup has the whole cycle
xrd1 READY rd1 VDDP VSS gb_inv l=0.3 wp=1.2
xrd2 rd1 rd2 VDDP VSS gb_inv l=0.3 wp=1.2
xrd3 rd2 rd3 VDDP VSS gb_inv l=0.3 wp=1.2
xrd4 rd3 rd4 VDDP VSS gb_inv l=0.3 wp=1.2
xfen rd4 EN enn CK CKB VDDP VSS gb_inreg_dff
* the sampled data runs 100 um across the slices to the write drivers (15 fF)
cqd0 QD0 VSS 15f
cqd1 QD1 VSS 15f
cqd2 QD2 VSS 15f
cqd3 QD3 VSS 15f
cqd4 QD4 VSS 15f
cqd5 QD5 VSS 15f
cqd6 QD6 VSS 15f
cqd7 QD7 VSS 15f
.ends gb_inreg
