* robdrv g_m reference

.subckt robdrv_gmref VDD VSS VBP VBPL VBNL ENI ENB

* beta multiplier, 1:8 NMOS pair
* Wide devices at about 0.5 uA/um keep both branches inside 1.08 V at -40 C.
* L = 2u for output resistance, because the unit current follows the mirror's V_DS.
* M1 shares M5's sources, so that the drop along their wiring is common to the mirror
xm1 VN VN S5 VSS sg13_lv_nmos w=16u l=2u ng=2
xm2 VPG VN SRC VSS sg13_lv_nmos w=128u l=2u ng=16
* R_S: 10.9 kohm at tt sets 8.35 uA
xrs SRC S2 VSS rppd w=1e-6 l=42e-6 b=0
* source switches, off in power-down
* M2 and M5, off at full supply, leaked 0.4 uA each at ss_hot and 1.8 and
* 3.0 uA at ff, 1.08 V, 105 C. A switch under each source stacks them. One
* under R_S, and eleven under M1 and M5 at the same current each, drop the
* same 0.5 mV, so VN, the loop and every mirror ratio stay within 0.05%. A
* drain switch, with its source near mid-rail, was too weak at 1.08 V and
* moved the reference 1.1%.
xsw1 S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw2 S2 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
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
* The series switch holds the start-up off in power-down with no static
* current, where grounding ST would leave the weak pull-up on.
xmst VPG ST STS VSS sg13_lv_nmos w=1u l=1u ng=1
xmsten STS ENI VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* unit bias
* 8x M1 feeds a diode that is one unit PMOS, so every unit mirrors about 80 uA
xm5 VBP VN S5 VSS sg13_lv_nmos w=128u l=2u ng=16
* M5 carries 9.6 times M1's current at its higher V_DS, so ten more copies of the switch
xsw5a S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5b S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5c S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5d S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5e S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5f S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5g S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5h S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5i S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xsw5j S5 ENI VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
xpd VBP VBP VDD VDD sg13_lv_pmos w=11u l=0.2u ng=2
* 4 pF to VDD holds VBP, which every R_b returns to
xcvbp VBP VDD cap_cmim w=52e-6 l=52e-6

* power-down, every mirror gate to its off rail
* VPG and VBP to VDD, VN to VSS. The reference then sits in its zero state and
* restarts through the start-up at every wake. Each pull-up or pull-down leaks
* into a bias node while the driver runs, so VPG's and VN's are minimum width.
xpdvpg VPG ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdvn VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 10u, because VBP also charges C_IN,p through R_b1 and the core's gates, and
* the units stay slightly on until VBP is within a few mV of VDD. 2u left
* VBP 10 mV low 0.6 us after EN fell at ss_hot.
xpdvbp VBP ENI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1

* active load bias at m = 6 times the unit current
* Each diode is one finger of the unit device at m/2 unit currents, so it has the load's density.
* Both are level-shifted, with the feed in the diode's drain and the gate set from that drain, so
* no current source sits on VBNL or VBPL and each diode's drain sits near OUT2, like the load's.
* m/2 unit PMOS on VBP feed the VBNL diode
xmfn DN VBP VDD VDD sg13_lv_pmos w=33u l=0.2u ng=6
xdn DN VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
* VBNL halfway from DN to VDD, 150 kohm each, keeps the feed saturated at 1.08 V and 105 C
* The switch opens the divider in power-down, since 300 kohm across the supply
* would draw 4 uA. 10u (about 200 ohm, 0.13% of one leg) keeps VBNL and DN
* within 0.1 mV, where 2u moved the load current 0.2%.
xrsn1 VDDN VBNL VSS rppd w=0.5e-6 l=48e-6 b=5
xsn VDDN ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
xrsn2 VBNL DN VSS rppd w=0.5e-6 l=48e-6 b=5
* 3 pF to the load NMOS's source
xcvbnl VBNL VSS cap_cmim w=45e-6 l=45e-6
* one unit NMOS finger on VBNL sinks the VBPL diode's current from DPL
xmfp DPL VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.2u ng=1
xdp DPL VBPL VDD VDD sg13_lv_pmos w=5.5u l=0.2u ng=1
* minimum-length follower puts VBPL a V_GS below DPL, and its higher threshold keeps DPL near OUT2 at 105 C
xsf VDD DPL VBPL VSS sg13_lv_nmos w=1u l=0.13u ng=1
* The switch under R_SF opens the follower's path in power-down, when VBPL is
* held at VDD. 5u (about 150 ohm, 0.1% of R_SF) keeps VBPL within 0.1 mV,
* where 2u moved it 0.4 mV.
xrsf VBPL SFS VSS rppd w=0.5e-6 l=48e-6 b=5
xssf SFS ENI VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
* 3 pF to the load PMOS's source
xcvbpl VBPL VDD cap_cmim w=45e-6 l=45e-6

* power-down, the load's bias to its off rails
* L 0.5u, because each leaks into a bias node that a 150 kohm path holds
xpdvbnl VBNL ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xpdvbpl VBPL ENI VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

.ends robdrv_gmref
