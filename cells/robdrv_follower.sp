* robdrv output follower

.subckt robdrv_follower VDD VSS OUT2 OUT VBN ENI ENB

* input coupling
* C_C2: 45u x 45u, 3.0 pF, about 20x the follower input capacitance
* Bottom plate faces OUT2 so that its substrate parasitic loads the driven node.
xcc2 gate OUT2 cap_cmim w=45e-6 l=45e-6

* gate bias
* R_G: 200 squares, 51 kohm with the enable buffer's 50 ohm, puts the C_C2 corner near 1 MHz
* Its upper end is the buffered EN, which sits at VDD while the driver runs.
* R_G carries no DC current, so in power-down the gate falls to VSS with R_G C_C2.
xrg ENI gate VSS rppd w=0.5e-6 l=99.9e-6 b=0

* follower
* MSF: W 200u for V_GS, L 0.2u trades halo V_th drop against C_gs and bandwidth
xmsf VDD gate OUT VSS sg13_lv_nmos w=200u l=0.2u ng=40

* current sink
* sink: W 800u keeps V_DSAT under 0.12 V at ss_cold, L 0.4u for output resistance
xsink OUT VBN VSS VSS sg13_lv_nmos w=800u l=0.4u ng=160

* power-down, OUT held at VSS so that a PA gate coupled to it is off
* 2u holds OUT within a few mV against the follower's leakage and adds about
* 2 fF to the 1 pF on OUT
xpdout OUT ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends robdrv_follower
