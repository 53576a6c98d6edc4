* robdrv input stage

.subckt robdrv_input VDD VSS IN X XF VBP

* input coupling, split between the NMOS and PMOS gates
* Six 58u plates of 5.0 pF (the PCell stops at 8 pF), 30.3 pF in all. Two go
* to the NMOS gates and four to the PMOS gates, whose capacitance is twice as
* large, so both gates see the same 0.94 divider.
* Bottom plates face IN so that their parasitic loads the source.
xcinn1 G1 IN cap_cmim w=58e-6 l=58e-6
xcinn2 G1 IN cap_cmim w=58e-6 l=58e-6
xcinp1 G1P IN cap_cmim w=58e-6 l=58e-6
xcinp2 G1P IN cap_cmim w=58e-6 l=58e-6
xcinp3 G1P IN cap_cmim w=58e-6 l=58e-6
xcinp4 G1P IN cap_cmim w=58e-6 l=58e-6

* NMOS self-bias
* R_BIG: 152 squares, 38.7 kohm in ngspice at tt, with C_IN and the Miller divide a corner near 1 MHz
xrbig XF G1 VSS rppd w=0.5e-6 l=76e-6 b=0

* PMOS bias
* R_b1: 31 squares, 8.0 kohm at tt. With the four PMOS plates its corner is
* 0.98 MHz at tt, and R_b1 C_IN,p stays at 0.2 us or less up to ss_hot (0.198 us)
* so that the PMOS gates settle quickly at start-up.
xrb1 VBP G1P VSS rppd w=0.5e-6 l=15.5e-6 b=0

* stage 1, N1 = 28 units
* 28 units put the driver's gain near 16 dB at tt with R_F2 at 300 ohm. More
* units raise A1 and lower the input resistance at 500 MHz.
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

.ends robdrv_input
