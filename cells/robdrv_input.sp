* robdrv input stage

.subckt robdrv_input VDD VSS IN X XF VBP

* input coupling, split between the NMOS and PMOS gates
xcinn G1 IN cap_cmim w=64e-6 l=64e-6
xcinp1 G1P IN cap_cmim w=64e-6 l=64e-6
xcinp2 G1P IN cap_cmim w=64e-6 l=64e-6

* NMOS self-bias
xrbig XF G1 VSS rppd w=0.5e-6 l=76e-6 b=0

* PMOS bias
xrb1 VBP G1P VSS rppd w=0.5e-6 l=40e-6 b=0

* stage 1, N1 = 40 units
xs1u1 VDD VSS G1 G1P X robdrv_unit
xs1u2 VDD VSS G1 G1P X robdrv_unit
xs1u3 VDD VSS G1 G1P X robdrv_unit
xs1u4 VDD VSS G1 G1P X robdrv_unit
xs1u5 VDD VSS G1 G1P X robdrv_unit
xs1u6 VDD VSS G1 G1P X robdrv_unit
xs1u7 VDD VSS G1 G1P X robdrv_unit
xs1u8 VDD VSS G1 G1P X robdrv_unit
xs1u9 VDD VSS G1 G1P X robdrv_unit
xs1u10 VDD VSS G1 G1P X robdrv_unit
xs1u11 VDD VSS G1 G1P X robdrv_unit
xs1u12 VDD VSS G1 G1P X robdrv_unit
xs1u13 VDD VSS G1 G1P X robdrv_unit
xs1u14 VDD VSS G1 G1P X robdrv_unit
xs1u15 VDD VSS G1 G1P X robdrv_unit
xs1u16 VDD VSS G1 G1P X robdrv_unit
xs1u17 VDD VSS G1 G1P X robdrv_unit
xs1u18 VDD VSS G1 G1P X robdrv_unit
xs1u19 VDD VSS G1 G1P X robdrv_unit
xs1u20 VDD VSS G1 G1P X robdrv_unit
xs1u21 VDD VSS G1 G1P X robdrv_unit
xs1u22 VDD VSS G1 G1P X robdrv_unit
xs1u23 VDD VSS G1 G1P X robdrv_unit
xs1u24 VDD VSS G1 G1P X robdrv_unit
xs1u25 VDD VSS G1 G1P X robdrv_unit
xs1u26 VDD VSS G1 G1P X robdrv_unit
xs1u27 VDD VSS G1 G1P X robdrv_unit
xs1u28 VDD VSS G1 G1P X robdrv_unit
xs1u29 VDD VSS G1 G1P X robdrv_unit
xs1u30 VDD VSS G1 G1P X robdrv_unit
xs1u31 VDD VSS G1 G1P X robdrv_unit
xs1u32 VDD VSS G1 G1P X robdrv_unit
xs1u33 VDD VSS G1 G1P X robdrv_unit
xs1u34 VDD VSS G1 G1P X robdrv_unit
xs1u35 VDD VSS G1 G1P X robdrv_unit
xs1u36 VDD VSS G1 G1P X robdrv_unit
xs1u37 VDD VSS G1 G1P X robdrv_unit
xs1u38 VDD VSS G1 G1P X robdrv_unit
xs1u39 VDD VSS G1 G1P X robdrv_unit
xs1u40 VDD VSS G1 G1P X robdrv_unit

* estimated wire loads, block not drawn yet
cg1 G1 VSS 20f
cg1p G1P VSS 20f
cx X VSS 20f

.ends robdrv_input
