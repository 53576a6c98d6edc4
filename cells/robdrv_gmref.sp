* robdrv g_m reference

.subckt robdrv_gmref VDD VSS VBP

* beta multiplier, 1:8 NMOS pair
xm1 VN VN VSS VSS sg13_lv_nmos w=16u l=2u ng=2
xm2 VPG VN SRC VSS sg13_lv_nmos w=128u l=2u ng=16
xrs SRC VSS VSS rppd w=1e-6 l=42e-6 b=0
xm3 VPG VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xm4 VN VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* start-up, on while the reference current is below about half
xm6 SU VPG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xrsu SU VSS VSS rppd w=0.5e-6 l=170e-6 b=0
xmpu ST VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
xminv ST SU VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xmst VPG ST VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* unit bias
xm5 VBP VN VSS VSS sg13_lv_nmos w=128u l=2u ng=16
xpd VBP VBP VDD VDD sg13_lv_pmos w=11u l=0.2u ng=2
xcvbp VBP VDD cap_cmim w=52e-6 l=52e-6

.ends robdrv_gmref
