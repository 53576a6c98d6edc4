* robdrv enable buffer

.subckt robdrv_enable VDD VSS EN ENI ENB

* complement
* EN sees this inverter's two gates alone
xn1 ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp1 ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* buffered EN
* Its PMOS feeds R_G's upper end in the follower. R_G carries no DC current,
* but the C_C2 corner sees this PMOS in series with R_G: 2u (about 1 kohm)
* moved the low band edge 0.9%, so 40u (about 50 ohm, which R_G gives up)
* keeps it within 0.1%. Off, it leaks about 0.2 uA at ff, 1.08 V, 105 C.
xn2 ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp2 ENI ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4

.ends robdrv_enable
