* robdrv core

.subckt robdrv_core VDD VSS X XF OUT2 LOAD LF VBP VBPL VBNL

* shunt feedback
* R_F2: about 278 ohm at tt; longer than before to hold A2 against the load's conductance.
* 12u wide so that its two contact heads are 2% of the value.
xrf2 OUT2 XF VSS rppd w=12e-6 l=12.3e-6 b=0

* stage 2, N2 = 30 units
xs2u1 VDD VSS X XP OUT2 robdrv_unit
xs2u2 VDD VSS X XP OUT2 robdrv_unit
xs2u3 VDD VSS X XP OUT2 robdrv_unit
xs2u4 VDD VSS X XP OUT2 robdrv_unit
xs2u5 VDD VSS X XP OUT2 robdrv_unit
xs2u6 VDD VSS X XP OUT2 robdrv_unit
xs2u7 VDD VSS X XP OUT2 robdrv_unit
xs2u8 VDD VSS X XP OUT2 robdrv_unit
xs2u9 VDD VSS X XP OUT2 robdrv_unit
xs2u10 VDD VSS X XP OUT2 robdrv_unit
xs2u11 VDD VSS X XP OUT2 robdrv_unit
xs2u12 VDD VSS X XP OUT2 robdrv_unit
xs2u13 VDD VSS X XP OUT2 robdrv_unit
xs2u14 VDD VSS X XP OUT2 robdrv_unit
xs2u15 VDD VSS X XP OUT2 robdrv_unit
xs2u16 VDD VSS X XP OUT2 robdrv_unit
xs2u17 VDD VSS X XP OUT2 robdrv_unit
xs2u18 VDD VSS X XP OUT2 robdrv_unit
xs2u19 VDD VSS X XP OUT2 robdrv_unit
xs2u20 VDD VSS X XP OUT2 robdrv_unit
xs2u21 VDD VSS X XP OUT2 robdrv_unit
xs2u22 VDD VSS X XP OUT2 robdrv_unit
xs2u23 VDD VSS X XP OUT2 robdrv_unit
xs2u24 VDD VSS X XP OUT2 robdrv_unit
xs2u25 VDD VSS X XP OUT2 robdrv_unit
xs2u26 VDD VSS X XP OUT2 robdrv_unit
xs2u27 VDD VSS X XP OUT2 robdrv_unit
xs2u28 VDD VSS X XP OUT2 robdrv_unit
xs2u29 VDD VSS X XP OUT2 robdrv_unit
xs2u30 VDD VSS X XP OUT2 robdrv_unit

* stage 2 PMOS coupling and bias, one unit share each
* C_c: 0.49 pF a unit, about ten PMOS gates with Miller, so XP follows X at 0.92.
* R_b2: 6.2 kohm, a thirtieth of the load's R_bL, corner 1.8 MHz.
xcc2u1 XP X cap_cmim w=18e-6 l=18e-6
xcc2u2 XP X cap_cmim w=18e-6 l=18e-6
xcc2u3 XP X cap_cmim w=18e-6 l=18e-6
xcc2u4 XP X cap_cmim w=18e-6 l=18e-6
xcc2u5 XP X cap_cmim w=18e-6 l=18e-6
xcc2u6 XP X cap_cmim w=18e-6 l=18e-6
xcc2u7 XP X cap_cmim w=18e-6 l=18e-6
xcc2u8 XP X cap_cmim w=18e-6 l=18e-6
xcc2u9 XP X cap_cmim w=18e-6 l=18e-6
xcc2u10 XP X cap_cmim w=18e-6 l=18e-6
xcc2u11 XP X cap_cmim w=18e-6 l=18e-6
xcc2u12 XP X cap_cmim w=18e-6 l=18e-6
xcc2u13 XP X cap_cmim w=18e-6 l=18e-6
xcc2u14 XP X cap_cmim w=18e-6 l=18e-6
xcc2u15 XP X cap_cmim w=18e-6 l=18e-6
xcc2u16 XP X cap_cmim w=18e-6 l=18e-6
xcc2u17 XP X cap_cmim w=18e-6 l=18e-6
xcc2u18 XP X cap_cmim w=18e-6 l=18e-6
xcc2u19 XP X cap_cmim w=18e-6 l=18e-6
xcc2u20 XP X cap_cmim w=18e-6 l=18e-6
xcc2u21 XP X cap_cmim w=18e-6 l=18e-6
xcc2u22 XP X cap_cmim w=18e-6 l=18e-6
xcc2u23 XP X cap_cmim w=18e-6 l=18e-6
xcc2u24 XP X cap_cmim w=18e-6 l=18e-6
xcc2u25 XP X cap_cmim w=18e-6 l=18e-6
xcc2u26 XP X cap_cmim w=18e-6 l=18e-6
xcc2u27 XP X cap_cmim w=18e-6 l=18e-6
xcc2u28 XP X cap_cmim w=18e-6 l=18e-6
xcc2u29 XP X cap_cmim w=18e-6 l=18e-6
xcc2u30 XP X cap_cmim w=18e-6 l=18e-6
xrb2 VBP XP VSS rppd w=0.5e-6 l=12e-6 b=0

* active load, NL = 1 unit at m times the unit current
* Both gates are coupled from GL and biased apart, so the load runs at m times
* stage 2's current density, where its third-order current turns expansive.
xldu1 VDD VSS GLN GLP LOAD robdrv_unit
* C_cp and C_cn, the unit's 0.49 pF each, with R_bp and R_bn of 185 kohm in six bars of 60u, corners near 1.8 MHz
xccl1 GLP GL cap_cmim w=18e-6 l=18e-6
xccn1 GLN GL cap_cmim w=18e-6 l=18e-6
xrbl VBPL GLP VSS rppd w=0.5e-6 l=60e-6 b=5
xrbn VBNL GLN VSS rppd w=0.5e-6 l=60e-6 b=5

* load feedback
* R_FC: 332 ohm at tt against one unit gate keeps its pole near 10 GHz, heads 4%
xrfc LF GL VSS rppd w=6e-6 l=7.4e-6 b=0

.ends robdrv_core
