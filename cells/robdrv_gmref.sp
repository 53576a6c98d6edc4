* robdrv g_m reference

.subckt robdrv_gmref VDD VSS VBP VBPL VBNL

* beta multiplier, 1:8 NMOS pair
* Wide devices at about 0.5 uA/um keep both branches inside 1.08 V at -40 C.
* L = 2u for output resistance, because the unit current follows the mirror's V_DS.
xm1 VN VN VSS VSS sg13_lv_nmos w=16u l=2u ng=2
xm2 VPG VN SRC VSS sg13_lv_nmos w=128u l=2u ng=16
* R_S: 10.9 kohm at tt sets 8.35 uA
xrs SRC VSS VSS rppd w=1e-6 l=42e-6 b=0
xm3 VPG VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xm4 VN VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* start-up, on while the reference current is below about half
* The sense copy of M4 drives 86 kohm, so SU crosses the inverter's threshold
* near half the reference current. It is static, so it also leaves the
* zero-current state at a DC operating point, with no supply ramp.
xm6 SU VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xrsu SU VSS VSS rppd w=0.5e-6 l=170e-6 b=0
* weak pull-up, about 1 uA, which the inverter overrides
xmpu ST VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xminv ST SU VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* pulls the PMOS mirror gate down while ST is high
xmst VPG ST VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* unit bias
* 8x M1 feeds a diode that is one unit PMOS, so every unit mirrors about 80 uA
xm5 VBP VN VSS VSS sg13_lv_nmos w=128u l=2u ng=16
xpd VBP VBP VDD VDD sg13_lv_pmos w=11u l=0.2u ng=2
* 4 pF to VDD holds VBP, which every R_b returns to
xcvbp VBP VDD cap_cmim w=52e-6 l=52e-6

* estimated wire loads, block not drawn yet
cvn VN VSS 10f
cvpg VPG VSS 10f
cvbp VBP VSS 30f

* density load bias, m = 6
xmfn DN VBP VDD VDD sg13_lv_pmos w=16.5u l=0.2u ng=3
xdn DN VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
xrsn1 VDD VBNL VSS rppd w=0.5e-6 l=48e-6 b=5
xrsn2 VBNL DN VSS rppd w=0.5e-6 l=48e-6 b=5
xcvbnl VBNL VSS cap_cmim w=45e-6 l=45e-6
xmfp DPL VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
xdp DPL VBPL VDD VDD sg13_lv_pmos w=5.5u l=0.2u ng=1
xsf VDD DPL VBPL VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrsf VBPL VSS VSS rppd w=0.5e-6 l=48e-6 b=5
xcvbpl VBPL VDD cap_cmim w=45e-6 l=45e-6

.ends robdrv_gmref
