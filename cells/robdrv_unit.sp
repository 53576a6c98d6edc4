* robdrv unit inverter

.subckt robdrv_unit VDD VSS INN INP OUT
* L 0.2u: longest length with f_T,u of 10 GHz at tt (unit sweep)
xn OUT INN VSS VSS sg13_lv_nmos w=5u l=0.2u ng=2
* PMOS 2.2x NMOS; its gate is coupled apart and biased from VBP, so it sets the unit current
xp OUT INP VDD VDD sg13_lv_pmos w=11u l=0.2u ng=2
.ends robdrv_unit
