* robdrv sink bias

.subckt robdrv_bias VDD VSS VBN ENB

* reference
* R_REF: 16 squares less the switch's 10 ohm, 4.2 kohm with it, sets 0.2 mA at tt
xrref VREF VBN VSS rppd w=2e-6 l=31.92e-6 b=0
* switch: 200u drops 1.7 to 2.2 mV at every corner (about 10 ohm), so R_REF
* is shortened by 10 ohm and the reference stays within 0.1% of its value with
* R_REF straight to VDD. 40u dropped 9 to 11 mV and moved the sink 1%. Off, it
* leaks about 1 uA at ff, 1.08 V, 105 C, 0.03 uA or less at the other corners.
xsref VREF ENB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20
* diode: 9 fingers against 160 in the sink, one above 1:20 to offset the sink's higher V_DS
xdiode VBN VBN VSS VSS sg13_lv_nmos w=45u l=0.4u ng=9

* power-down, VBN to VSS so that the sink is off
* L 0.5u, because it leaks into VBN while the driver runs
xpdvbn VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* decoupling
* The sink C_gd couples OUT onto VBN and the sink then loads OUT with a conductance.
* Two 70u x 70u plates (15 pF) hold that coupling near 2 % and recover about 0.5 dB.
xcdec1 VBN VSS cap_cmim w=70e-6 l=70e-6
xcdec2 VBN VSS cap_cmim w=70e-6 l=70e-6

.ends robdrv_bias
