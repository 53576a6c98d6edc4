Design notes
============

These notes keep the reasons behind robdrv's sizes, each design failure met
while building it with its cause and fix, and each recorded attempt at a limit
that is still missed. Figures come from ngspice. Each names the run that made
it and says whether the core was the schematic or its extraction.

Current-defined units
---------------------

The first cut used fully self-biased units, whose current is set by
V_GSn + V_SGp = VDD. Their g_u moved 2.6 times over the slow points, so the
gain ran from 12.2 dB at ss_cold to 25.3 dB at ff_cold and k A2^3 from 0.54
to 5.96. Each unit's PMOS gate is now AC-coupled from its NMOS gate and biased
from VBP, so the PMOS sets the unit current and the NMOS gate settles at the
V_GS that carries it. X, OUT2 and G1 sit at that V_GS (0.52 V at tt, 0.57 V
at ss_cold in ``doc/reference.rst``), which leaves the PMOS about 0.5 V of
V_SD at 1.08 V.

VBP comes from ``robdrv_gmref``. A 1:8 beta multiplier with an rppd R_S sets
8.35 uA at tt, an NMOS mirror eight times M1 feeds a diode that is one unit
PMOS, and every unit PMOS mirrors that diode. The multiplier's devices are
wide and 2 um long, at about 0.5 uA/um, so both branches fit inside 1.08 V at
-40 C. A static start-up path (a sense copy of the PMOS mirror into 86 kohm,
an inverter and a pull-down on the mirror gate) conducts while the reference
current is below 0.2 to 0.75 of its operating value, depending on the corner,
and is off with less than 0.02 uA at every operating point. The reference and
unit currents over the corners and crossings are in ``doc/reference.rst``
(``make reference-sweep``, schematic).

.. include:: reference.rst

The unit current is about 82 uA at tt. It was chosen between 60 and 120 uA,
because the unit's g3 falls toward zero near 120 uA and above about 150 uA
OUT2 loses its headroom at 1.08 V (robdrv architecture, Power at typical). It runs from
57 uA at ss_cold (46 uA with high resistors) to 114 uA at ff, 105 C, 1.08 V,
because a constant-g_m
reference scales its current with mobility and R_S, which holds g_u.

With the units current-defined the first cut's sizes gave too much gain
(18.9 dB at tt and 20.0 dB at ff_cold in a scratch run of the schematic that
was not kept), so stage 1 went from 60 to 40
units, which also saves about 1.6 mA. R_F2 and R_FC were redrawn wide (see the
failure below). The driver with the core extracted gives 16.0 dB at tt,
14.0 dB at ss_cold, 15.2 dB at ss_hot and 16.6 dB at ff_cold, an upper edge
of 1.99 GHz or more and a lower edge of 2.2 MHz or less
(``signoff sim signoff/robdrv.toml ac`` at each corner). The supply power is
12.3 mW at tt (tone bench). A2 moves from 3.90 at ss_cold to 4.86 at ff_cold,
against a spread of 2.6 times in g_u before.

The remaining spread comes from the supply. At ss and -40 C the unit current
rises from 57 uA at 1.08 V to 74 uA at 1.32 V, because the mirror that feeds
the VBP diode has its drain on VBP, which follows VDD, and the unit PMOS at
L = 0.2 um sees a V_SD that follows VDD as well. The gain there goes from
14.0 to 15.8 dB (``make crossings``).

Input coupling
--------------

C_IN is 30.3 pF of cap_cmim, as the specification asks (about 30 pF), in six
58 um plates of 5.0 pF, because the PCell stops at 8 pF. Two plates drive the
NMOS gates G1 and four the PMOS gates G1P, whose capacitance is twice as
large, so both gates see the same divider (0.94 at tt, 0.91 with the earlier
18.3 pF). R_b1 scales down with the PMOS plates so that R_b1 C_IN,p stays at
0.2 us or less at every corner while its corner at tt stays under 1 MHz. It
is 31 squares of rppd, 0.5 um wide, whose two heads are 140 ohm in ngspice
(1.7% of the value). The two bounds leave a narrow window, because the
product grows by 1.53 times from ff_cold to ss_hot, and the corner at ff_cold
is 1.22 MHz.

.. list-table:: R_b1 and C_IN,p from ngspice at each corner (scratch runs of the two devices alone, not kept)
   :header-rows: 1

   * - corner
     - R_b1 (kohm)
     - C_IN,p (pF)
     - R_b1 C_IN,p (us)
     - corner (MHz)
   * - tt
     - 8.01 (20.45)
     - 20.22 (12.31)
     - 0.162 (0.252)
     - 0.98 (0.63)
   * - ss_cold
     - 7.16 (18.25)
     - 22.23 (13.53)
     - 0.159 (0.247)
     - 1.00 (0.64)
   * - ss_hot
     - 8.92 (22.82)
     - 22.25 (13.54)
     - 0.198 (0.309)
     - 0.80 (0.52)
   * - ff_cold
     - 7.16 (18.25)
     - 18.20 (11.08)
     - 0.130 (0.202)
     - 1.22 (0.79)

The figures in parentheses are those of the 18.3 pF coupling with R_b1 at
20.5 kohm. Note that the G1P node settles more slowly than R_b1 C_IN,p says,
because VBP's diode adds 1.1 to 1.4 kohm in series with R_b1 and the gates
add about 3 to 4 pF. A small current injected at G1P with IN on its 50 ohm
source gives a node time constant of 0.22 us at tt, 0.23 us at ss_cold,
0.27 us at ss_hot and 0.18 us at ff_cold (0.30, 0.30, 0.37 and 0.25 us with
18.3 pF), in scratch runs with the core extracted that were not kept.

The larger coupling changes no row's verdict. It was compared on the driver
with the replica load, before the load moved to its own current density. The
table gives each figure with 30.3 pF and, in parentheses, with 18.3 pF, from
``signoff sim signoff/robdrv.toml BENCH --corner CORNER --samples 0`` with the
core extracted. The tt figures of the earlier coupling and the twotone,
compression and model figures come from ``make`` runs of the same two
netlists.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain at 500 MHz (at least 12 dB)
     - 16.29 (15.98)
     - 14.26 (13.98)
     - 15.48 (15.21)
     - 16.91 (16.56)
   * - 500 MHz tone gain (at least 12 dB)
     - 16.26 (15.95)
     - 14.23 (13.95)
     - 15.45 (15.17)
     - 16.88 (16.52)
   * - lower -3 dB edge (at most 40 MHz)
     - 1.62 (1.78)
     - 1.65 (1.79)
     - 1.34 (1.45)
     - 2.00 (2.19)
   * - upper -3 dB edge (at least 1000 MHz)
     - 2414 (2419)
     - 2458 (2460)
     - 1990 (1994)
     - 2847 (2854)
   * - peaking (at most 1 dB)
     - 0.256 (0.251)
     - 0.237 (0.235)
     - 0.279 (0.275)
     - 0.267 (0.263)
   * - supply power (at most 24 mW at tt)
     - 12.33 (12.33)
     - 7.96 (7.96)
     - 9.68 (9.68)
     - 16.04 (16.03)
   * - R_F2 loop phase margin (at least 45 deg)
     - 89.6 (90.2)
     - 86.3 (86.7)
     - 89.4 (89.9)
     - 90.4 (90.9)
   * - R_BIG loop phase margin (at least 45 deg)
     - 123.1 (125.6)
     - 126.6 (129.3)
     - 123.9 (126.5)
     - 122.5 (125.1)
   * - R_FC loop phase margin (at least 45 deg)
     - 180 (180)
     - 180 (180)
     - 180 (180)
     - 180 (180)
   * - start-up settling (at most 5 us)
     - 1.22 (1.20)
     - 0.98 (1.16)
     - 1.41 (1.38)
     - 1.00 (1.01)
   * - IMD3 at 100 mV per tone (at most -36 dBc)
     - -47.56 (-47.50)
     -
     -
     -
   * - output 1 dB compression (at least 200 mV)
     - 377.7 (373.0)
     -
     -
     -
   * - model agreement on IMD3 (at most 3 dB)
     - 0.82 (0.62)
     -
     -
     -

The gain rises by 0.3 dB at every corner, which is the divider moving from
0.91 to 0.94. Start-up settling does not follow R_b1 C_IN,p, which fell by a
third, and moves by -0.17 to +0.03 us. The NMOS side is slower instead,
because R_BIG now works into 10.1 pF (the G1 corner moves from 1.20 to
0.96 MHz at tt and from 0.98 to 0.78 MHz at ss_hot).

The restoration has three costs, none of which fails a row:

- The plates take 21,000 um2 with their Metal5 borders against 12,800 um2
  before. The added 8,300 um2 is about half the drawn core's 15,900 um2.
- The bottom plates load IN with about 190 fF against 110 fF, estimated from
  Magic's Metal5 area and fringe capacitance to substrate. The input stage is
  not drawn, so no bench sees this load yet. With 50 ohm it is a pole near
  17 GHz.
- At 500 MHz the mixer sees 1.72 pF in parallel with 3.0 kohm at tt
  (1.66 pF and 4.0 kohm before), without the bottom plates. The lower
  resistance comes mostly from R_b1, which shunts G1P with 2.5 times the
  conductance it had. From the 50 ohm source the pin voltage falls by
  0.04 dB more than before, and the gain rows, taken from the pin, do not
  see it.

Active load at its own current density
--------------------------------------

The active load is one unit, the same as stage 2's, run at m = 6 times the
unit current. Its NMOS and PMOS gates are each coupled from GL through the
unit's 0.49 pF and biased through 185 kohm from VBNL and VBPL, and R_FC still
returns GL to OUT2. At that density its third-order current is expansive and
opposes stage 2's compressive products at OUT2, which the replica of stage 2
at its own density could not do (see the fourth attempt below).

VBNL and VBPL come from ``robdrv_gmref``. Each is the gate of a diode that is
one finger of the unit device, fed at m/2 unit currents, so the diode has the
load's current density at half its current. Three unit PMOS on VBP feed the
VBNL diode, and one unit NMOS finger on VBNL sinks the VBPL diode's current.
Neither diode has its gate on its drain. VBNL sits halfway from the diode's
drain DN to VDD on a 150 kohm rppd divider, and VBPL a V_GS below the drain
DPL on a 1 um by 0.13 um NMOS follower with 150 kohm to VSS. No current
source therefore sits on VBNL or VBPL, whose level is near a rail at 105 C,
and each diode's drain sits nearer OUT2, where the load's drains are. Both
nets are decoupled by 3 pF to the rail of the device that they bias. The two
loops that the level shifts close are probed by the biasloops bench, and the
rows pm_vbpl and pm_vbnl hold their margins to 45 degrees.

The load's conductance lowers A2, so R_F2 is 13.3 um long (about 300 ohm at
tt), which restores A2 to the replica-load driver's over the four slow
points. The longer R_F2 also raises the impedance at X, and the driver's gain
rose by about 3 dB at every corner. Stage 1 was then cut from 40 to 28 units,
which brings the gain back to 16.70 dB at tt and 14.82 dB at ss_cold, saves
about 1 mA, and lifts the input resistance over its row (failure Input
resistance under its first row, below). The ac bench reads the load's DC
currents from a unit outside the driver, with its gates on VBNL and VBPL and
its drain held at OUT2 by a sensing source, because the extracted core does
not name its devices. The project row load_balance holds the PMOS current at
0.9 or more of the NMOS current at every corner, so a PMOS pushed toward
triode shows. The load and its bias add 1.0 to 1.4 mA at 1.32 V.

Crossings
---------

The shortest benches of every block (ac for the signal path, stability for
the three loops, startup for the reference and the bias, biasloops for the
load's bias loops and powerdown, the shortest of the mode benches) were run
once at the four crossings, on the extracted core, and powerdown also at ff,
105 C with 1.32 V, where the power-down current is held to 10 uA as at the
leakage corner. Every figure is met. The slowest wake is 2.33 us at ss,
-40 C, 1.08 V with high resistors, and the power-down current at ff, 105 C
reads 5.48 uA at 1.08 V and 6.21 uA at 1.32 V. ``make crossings`` runs them
side by side, one ngspice thread each.

.. include:: crossings.rst

OUT2 and the follower
---------------------

OUT2 is not resistive. The core's output impedance is inductive at 500 MHz
(35 + j11 ohm at tt, 42 + j13 ohm at ss_hot), and the follower's input
resistance is negative above about 0.3 GHz (most negative -237 ohm at ss_hot).
Their series sum has no resonance between 0.1 and 20 GHz at any locked corner,
because the follower's input stays strongly capacitive, so no gate resistor
is fitted. The project row ``peaking`` holds the ac bench's peaking to 1 dB at
every corner, so a change that brings the two into resonance fails it.

.. include:: out2_impedance.rst

Unit length
-----------

The unit was swept over L from 0.13 to 0.5 um as a self-biased unit in the
first cut (``make unit-sweep``, table in ``doc/unit_sweep.rst``). f_T,u reaches
10 GHz at tt only for L of 0.2 um or less, and no length kept 0.65 of its
typical g_u at ss_cold while self-biased. The current-defined unit keeps
L = 0.2 um (f_T,u 10.4 GHz at tt), and its g_u no longer collapses at
ss_cold because its current is set by the reference.

Numerical floor
---------------

The two-tone level search was run once on an rppd divider in place of the
driver, with the same 50 ohm source and 1 pF load (``make floor``, tt). It
read -117 dBc at 100 mV per tone, below the -80 dBc that the measurement
needs.

Behavioural model
-----------------

``model/robdrv.va`` describes the driver from the voltage x at IN to OUT as a
linear path and a nonlinear branch that add at OUT:

.. code-block:: text

   y1 + dy1/dt / (2 pi f_out) = a1 x
   y3 + dy3/dt / (2 pi f_nl)  = a3 x^3 + a5 x^5
   OUT = y1 + y3

IN draws no current, and OUT is an ideal voltage with no DC level, so the
model stands for the driver with the 50 ohm source and 1 pF load that it was
fitted with. ``make model`` compiles it with OpenVAF into
``build/model/robdrv.osdi``. It uses ``ddt`` only.

The model bench fits it at each corner from two transistor runs, both with
the core extracted:

* a1 and f_out from the AC gain v(OUT)/v(IN) from 100 MHz to 1 GHz, as the
  straight line 1/abs(H)^2 = (1 + (f/f_out)^2) / a1^2 in f^2. Only the
  magnitude is fitted.
* a3, a5 and f_nl from one single-tone sweep at 500 MHz with the output at
  20, 65, 110, 155 and 200 mV peak, the last being the peak of two 100 mV
  tones. The fundamental phasors of v(IN) and v(OUT) over 40 to 60 ns give the
  complex gain G(A) at each input amplitude A, and the fit is
  G(A) = G0 + abs(G0)/abs(K) H_nl (3/4 a3 A^2 + 5/8 a5 A^4), with
  K = a1/(1 + j f/f_out), H_nl = 1/(1 + j f/f_nl) and the complex G0 free.

The fit never sees a two-tone result. The bench then runs the model and the
transistors at 100 mV per tone through the same level search, and
imd3_error_db is the magnitude of the difference.

Note that the odd part is matched in phase against IN, not against the linear
path. The figures of this paragraph are of the driver with the replica load
(CI run of revision 93ea597). The transistors' AC phase at 500 MHz is about 12 degrees more than the
pole that fits their gain (a lag like a delay of about 70 ps), while their odd
products lag IN by only 8.5 to 9.0 degrees at every corner, about as much as
that pole. Against the linear path the odd products therefore lead, by 10.5 to
18.3 degrees, which no pole can give. The nonlinear branch joins at OUT past
the output pole and takes its lag against IN from its own pole. The model's
odd part then sits about 12 degrees closer to its linear path than the
transistors' does, so its AM-PM is smaller and its AM-AM about 2 to 5% of
the odd part stronger. IMD3 is a ratio of magnitudes and the fit matches the
odd part's magnitude, so the model's IMD3 does not depend on that angle. The
first fit, with the plan's literal structure, is kept under the failures
below.

The model was refitted at every corner to the product with the load at its
own density. Its parameters and its agreement on IMD3 (0.20, 0.95, 0.54 and
0.25 dB at tt, ss_cold, ss_hot and ff_cold) are the last table of the
datasheet's Performance section, written by ``scripts/results_tables.py``
from the run named there. With the density load a3 is smaller than with the
replica load (-55.8 against -112.1 /V^2 at tt), and a5 larger, and the two
keep the same sign at every corner.

The modelgain bench repeats only the AC fit and prints the model's own
small-signal gain at 500 MHz from an AC run of the compiled model, for the
project row model_gain (at least 12 dB). In the run named in the datasheet it
reads 16.70, 14.82, 15.94 and 17.26 dB at tt, ss_cold, ss_hot and ff_cold,
each within 0.005 dB of the transistors' gain at 500 MHz.

Sweet spot
~~~~~~~~~~

``make sweetspot`` fits the model at tt to the driver with and without the
active load, sweeps the model's output level from 10 to 200 mV per tone, and
runs the transistors at 30, 100 and 160 mV per tone beside it. It was rerun
on the product with the load at its own density (core extracted), and no
sweet spot appears at tt: IMD3 on the transistors rises steadily from
-76.3 dBc at 30 mV to -53.65 dBc at 100 mV and -38.4 dBc at 160 mV. a3 and
a5 of the model keep the same sign at every corner in the model bench's fits,
so the model shows no sweet spot at any corner either; no transistor sweep
was run at the other corners. At tt the load lowers a3 from -99.2 to
-55.8 /V^2, and IMD3 with and without it differs by 0.1 dB at 100 mV per
tone; the fitted model reads the load about 1 dB better below 70 mV and up to
3 dB worse at 200 mV. The fit without the load ends at its upper bound for
f_nl. With the replica load the same target found a3 raised from -69.1 to
-112.1 /V^2 and about 5 dB of IMD3 lost at every level.

.. include:: sweetspot.rst

.. figure:: sweetspot.png
   :alt: IMD3 against output level per tone

   IMD3 against output level per tone at tt (``make sweetspot``, model lines
   and transistor dots, core extracted).

Power-down mode
---------------

EN (high = on) reaches the blocks through robdrv_enable, two inverters that
give ENB and a buffered EN (ENI), so the pin sees one inverter's gates. With
EN low every bias path is open or held at its off rail:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - block
     - with EN low
   * - robdrv_gmref
     - VPG and VBP pulled to VDD and VN to VSS, so the beta multiplier sits in
       its zero state and restarts through its start-up at every wake. The
       start-up pull-down has a series NMOS in its source, off. M1, M2 (under
       R_S) and M5 have NMOS switches in their sources, off, which stack the
       two large mirror outputs. The VBNL divider is cut from VDD by a PMOS
       and the VBPL follower's resistor from VSS by an NMOS, and VBNL is held
       at VSS and VBPL at VDD.
   * - robdrv_bias
     - R_REF fed through a PMOS switch, off, and VBN held at VSS.
   * - robdrv_follower
     - R_G's upper end on ENI, so the follower gate falls to VSS with
       R_G C_C2, and a 2 um NMOS holds OUT at VSS.

Every switch sits in a bias path. Each that carries a bias current is sized
so that its on-resistance moves no figure, and where a drop remains, the
neighbouring resistor gives it up:

- the R_REF switch is 200 um (about 10 ohm, 1.7 to 2.2 mV at every corner),
  and R_REF is 10 ohm shorter, so the sink current stays within 0.1% of its
  value with R_REF straight to VDD (operating points of the bias block's
  schematic at the five corners, a scratch run that was not kept);
- the enable buffer's PMOS is 40 um, because R_G's upper end is an AC ground
  for the C_C2 corner, and R_G gives up its 50 ohm;
- the source switches under M1 and R_S are 10 um each and ten copies sit
  under M5, which carries 9.6 times M1's current at its higher V_DS, so each
  drops the same 0.5 mV and VN, the loop and every mirror ratio are kept;
- the VBNL divider's switch is 10 um (0.13% of its leg) and the VBPL
  follower's 5 um (0.1% of R_SF).

At tt, the ac bench with EN tied to VDD then read 8.3537 uA of reference
current against 8.3539 before the mode, 83.127 uA per unit against 83.114,
4.0929 mA of follower current against 4.0928, 16.697 dB of gain against
16.696, 1.6518 and 1590.8 MHz band edges against 1.6518 and 1591.0 MHz, and
A2 4.3643 against 4.3637 (``signoff sim signoff/robdrv.toml ac --corner tt
--samples 0`` on the working tree and on the revision before the mode, the
core extracted).

Every row at tt was compared before and after the mode, from ``make
typical`` on revision 852164c (before the mode) and on the working tree
with the mode (the core extracted, not kept). Every figure moved by 0.06% or
less, or by its last printed digit, except the start-up time, which fell
from 1.3311 to 1.3250 us (0.46%), because EN now ramps with VDD through the
enable buffer. The largest moves:

.. list-table::
   :header-rows: 1

   * - row
     - before
     - with the mode
   * - gain (dB)
     - 16.696
     - 16.697
   * - upper -3 dB edge (MHz)
     - 1591.0
     - 1590.8
   * - upper -3 dB edge into 2 pF (MHz)
     - 1404.2
     - 1403.9
   * - IMD3 (dBc)
     - -53.646
     - -53.642
   * - HD2 (dBc)
     - -44.747
     - -44.731
   * - VBNL loop phase margin (deg)
     - 112.87
     - 112.81
   * - start-up (us)
     - 1.3311
     - 1.3250
   * - supply power (mW)
     - 12.435
     - 12.436

At the other corners the CI run of revision 7c52630 (with the mode) was
compared with the README's table of the CI run of revision 515c4e1 (before
it), at the digits that table prints, and at ff_hot with a ``signoff sim``
of every bench on revision 852164c (before the mode, the core extracted, not
kept). Every figure is the same or within 0.3% (the VBNL loop's margin at
ff_cold, 151.5 to 151.1 degrees; at ff_hot 0.13% or less), except the
start-up time, which fell from 1.30 to 0.97 us at ss_hot, 0.46% at tt and
0.39% at ff_hot (1.0134 to 1.0095 us). At ss_hot OUT's slow
undershoot after the supply ramp bottoms at 11.0 mV before the mode and at
9.6 mV with it, against the row's 10 mV band, so it is inside the band
0.33 us earlier. The waveforms differ by about 1.4 mV there (the startup
bench at ss_hot on both revisions), because R_G's upper end now rises with
the buffered EN.

The wake and its terms
~~~~~~~~~~~~~~~~~~~~~~

The powerdown bench ramps the supply in 1 us with EN low, raises EN at
2.5 us and lowers it at 6 us, with a 17 mV tone at 500 MHz from the 50 ohm
source throughout. The wake ends where one-period running means of the supply
current and of OUT stay within 2% and 10 mV of their final values and a
sliding DFT of the tone at OUT stays within 1% (robdrv/wake.py, with its
tests). The bench prints the wake's terms apart: the reference's restart
(within 2%), VBP's settling (within 2 mV) and the supply's settling. In the
first full run of the bench at the five corners on the working tree (core
extracted, not kept), they read 0.15 to 0.26 us, 0.76 to 1.25 us and 0.79 to 1.29 us, and
the wake itself 1.38 to 2.21 us (ss_hot), set at every corner by OUT's mean,
which follows the follower's gate through R_G C_C2. R_b1 C_IN,p is 0.198 us
at ss_hot, inside the 0.2 us that the wake budget allows it. The toggle
bench turns EN off for 1 us and on for 3.5 us three times under the tone,
and prints every wake, every shutdown and the reference after each wake over
its value before the first toggle.

Power-down current
~~~~~~~~~~~~~~~~~~

The powerdown bench takes the supply current with EN low as a mean over the
0.3 us before the wake and over the last 0.3 us of the run, 1 us after the
shutdown, and the row holds the larger. Both windows still carry a small
charging current of the 30 pF of C_IN and the bias capacitors, so they read
above the operating point with EN low (0.26 uA at ss_hot, 5.36 uA at ff_hot,
0.05 uA at tt, operating points of the schematic that were not kept). The
bench prints each block's leakage before the wake. In its first full run
(working tree, core extracted, not kept), at ff, 1.08 V, 105 C the
follower's 200 um MSF (2.7 uA), the R_REF switch (1.05 uA), the 28 input
units (0.5 uA) and the core's units are most of it, and the row there is
pd_current_hot, at most 10 uA.

Planted circuit faults
----------------------

Each circuit fault is a patch under ``tests/faults/`` that signoff applies to
a copy of the project before it reruns the row that the fault aims at, at
every corner.

R_F2 as rsil
   R_F2 is instanced as rsil at the same 12 um by 13.3 um, in the core's
   schematic and in its layout script, so the extracted core carries it too.
   Salicided poly has about 7 ohm a square against about 260 for rppd, the
   R_F2 loop loses nearly all of its gain, and the driver's gain collapses.
   The fault aims at model_gain, which reads -10.54 to -6.96 dB against at
   least 12 at the five corners in the faults check of the run named in the
   datasheet. (With the
   replica load and R_F2 at 8.5 um it read -5.16 to -3.02 dB.)

Follower sink at a quarter of its ratio
   The sink has 40 fingers of 5 um in place of 160, so it mirrors the bias
   diode at a quarter of its ratio. Planted once in a copy (ac, tone,
   compression, stability and startup at the four corners, and twotone), it
   failed no specified row:

   .. list-table::
      :header-rows: 1

      * - figure (limit)
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - follower current, mA
        - 1.08 (4.09)
        - 0.81 (3.05)
        - 0.80 (3.02)
        - 1.45 (5.53)
      * - upper -3 dB edge, MHz (at least 1000)
        - 1787 (2419)
        - 1782 (2461)
        - 1391 (1994)
        - 2233 (2855)
      * - p1db, mV (at least 200)
        - 323 (373)
        - 248 (331)
        - 246 (321)
        - 388 (392)
      * - IMD3, dBc (at most -36)
        - -43.7 (-47.5)
        - -38.2 (-45.5)
        - -36.2 (-43.6)
        - -47.1 (-48.2)

   The clean design's figures are in parentheses, from the CI run of the
   revision before the model. The upper edge moved by 26 to 30%, more than the
   design review's estimate of about 10%, and IMD3 at ss_hot came within
   0.23 dB of its limit, but nothing failed. The ac bench now prints the
   follower's bias current at the DC point, and the project row
   follower_current holds it to at least 2 mA at every corner. 1 pF draws
   0.63 mA peak at the two-tone envelope peak (200 mV at 500 MHz), so at
   three times that the follower never falls below two thirds of its bias,
   and its slew limit into 1 pF at 500 MHz (0.64 V) is over three times the
   p1db limit. The sink is one device of 160 fingers, so the row reads the
   whole sink. The clean design reads 3.02 mA or more. The fault reads 0.80
   to 1.45 mA against that row in the faults check, on the 2 s ac bench.

Attempts at load_benefit
------------------------

The specification asks that the active load improve IMD3 by 3 dB or more at
equal output, at ss with the ss_cold passives, at 1.08 and 1.32 V and at -40
and 105 C. On the current-defined units the replica-load driver (N2 = 30,
NL = 1, R_F2 = 190 ohm, the load at stage 2's current density) read -5.08,
-6.87, -1.62 and -2.05 dB at those four points (loadbenefit bench, extracted
core). Its load made IMD3 worse everywhere, although the driver met the imd3
row with and without it. Three attempts were made on the current-defined
units, each a different mechanism and each a committed make target that
writes its table below. They replace the first cut's attempts, whose scratch
sweeps were not kept. None reaches 3 dB at any point. The fourth attempt ran
the load at its own current density. It does not reach 3 dB at every point
either, but it improves IMD3 with the load at every point, and it is now the
product. The lock holds the row as out of reach on the first three records,
and the row stays in ``signoff/pending`` with the product's figure.

.. list-table::
   :header-rows: 1

   * - attempt
     - mechanism
     - best design (worst point highest)
     - its improvement at the four points (dB)
   * - 1 (``make loadbenefit-attempt1``)
     - NL of 1, 2 and 4 and R_F2 of 100, 192 and 400 ohm, tracking bias
     - NL = 1, R_F2 = 100 ohm
     - -3.51, -5.31, -1.36, -1.66
   * - 2 (``make loadbenefit-attempt2``)
     - the load's gates on a tracking divider to a replica of the OUT2 bias,
       alpha 0.4 and 0.6, NL chosen for k alpha^3 A2^3 near 1, R_F2 192 and
       500 ohm
     - alpha 0.4, NL = 1, R_F2 = 500 ohm
     - -1.71, -2.13, -0.78, -0.98
   * - 3 (``make loadbenefit-attempt3``)
     - the drain-side terms: L = 0.3 and 0.4 um for stage 2 and the load
       together, and a lower-A2 split (R_F2 100 ohm with N1 raised to hold
       the gain)
     - R_F2 = 100 ohm, N1 = 104, NL = 1
     - -2.76, -4.19, -1.10, -1.45
   * - 4 (``make loadbenefit-attempt4``)
     - the load at m = 4 to 12 times the unit current, NL 1 and 2, with R_F2
       restoring A2
     - m = 4, NL = 2, R_F2 = 1125 ohm
     - 4.00, -0.25, 0.66, 3.92

The split by block and by term (``make loadbenefit-split``) explains the
result. Stage 2 gives 41 to 74% of the output IM3, and most of it is the cross
term between its gate and drain nonlinearity, which a load driven from its
gates cannot cancel. Stage 2's gate term alone, the one that the k A2^3 rule
expects the load to cancel, is 74 to 80 dB below the tones. A longer L for
stage 2 and the load lowers IMD3 without the load by 8 to 10 dB at -40 C
(third attempt), which confirms a drain-side source. The load adds 7 to 48% more, almost all from its gate
term, and its contribution lies within 5 to 14 degrees of stage 2's, so the two
add instead of opposing. The memoryless picture of two cubic currents that
oppose near k A2^3 = 1 does not describe this circuit, because stage 2's
product comes mostly from the cross term at its drains. A larger k, a divider that keeps the load in class A,
a longer L and a lower A2 each move the balance, but none changes the sign of
the load's product. The best figure of the three attempts is the second
attempt's, -2.13 dB at its worst point, with the load doing least. The
load's share is largest at -40 C and 1.32 V, where it
exceeds stage 2's.

The row therefore stays in ``signoff/pending`` with its best figure, as a row
that this analysis and the three recorded attempts show out of reach with a
replica of stage 2's unit as the load. That load stayed in the product at
NL = 1 until the fourth attempt below replaced it.

Fourth attempt: the load at its own current density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode-connected unit's cubic current changes sign with its current
density. At stage 2's density the replica load can only compress, like stage
2. Run at m times that density from the same reference, the same unit turns
expansive, and its IM3 at OUT2 opposes stage 2's. The fourth attempt
(``make loadbenefit-attempt4``) builds that load on the replica-load driver's
cells: the unit's two gates are coupled from GL apart and biased from VBPL and
VBNL, two level-shifted diodes at m/2 unit currents each (see "Active load at
its own current density" above). Its conductance lowers A2, so every design
first gets the R_F2 that restores the geometric mean of A2 over the four slow
points to the replica driver's 4.22, from AC runs alone, and the grid runs at
that A2. NL = 2 could be restored only at m = 4, with R_F2 = 1125 ohm, so the
grid holds NL = 1 at m = 4, 6, 8, 10 and 12 and NL = 2 at m = 4.

The load helps at the cold points and stays near neutral at the hot ones.
With NL = 1 the improvement runs from -0.35 dB at m = 4 to 2.26 dB at
m = 12 at 1.08 V and -40 C, and from 6.1 to 10.1 dB at 1.32 V and -40 C,
while at 105 C it lies between -1.24 and 0 dB for every m. No design reaches
the specification's 3 dB at every point. The best by its worst point is
NL = 2 at m = 4 (4.00, -0.25, 0.66 and 3.92 dB), whose R_F2 of 1125 ohm puts
the gain about 7 dB above the others and whose IMD3 at 1.08 V and 105 C
(-42.28 dBc) is worse than the replica driver's.

IMD3 with the load is what the radio sees, and there every NL = 1 design
beats the replica-load driver at all four points (for m = 6: -51.70, -66.63,
-43.43 and -51.34 dBc against -45.44, -50.62, -42.39 and -49.30), for 1.0 to
1.4 mA more supply current at 1.32 V. The design therefore qualified
to become the product. m was chosen from the load PMOS's room above V_DSsat,
since the OUT2 envelope at the two-tone peak takes about 0.08 V of it.
``make loadbenefit-margins`` runs every design at ss_hot and at the ff,
105 C, 1.08 V crossing, and m = 6 is the largest whose load PMOS keeps 0.08 V
there (0.090 and 0.111 V, against 0.062 and 0.087 V at m = 8). At the ff
crossing the load NMOS of m = 6 keeps only 0.036 V, which no row holds.

In the product, with the core drawn and extracted and stage 1 cut from 40 to
28 units, the loadbenefit bench reads 0.21, 7.07, -1.16 and -0.54 dB at the
four points, and IMD3 with the load -52.59, -66.38, -44.30 and -52.24 dBc, so
the product still beats the replica-load driver at every point (the run named
in the datasheet). The schematic grid above, with 40 units in stage 1, read
0.84, 9.07, -0.91 and -0.23 dB for the same design.

.. include:: loadbenefit/attempt4.rst

.. include:: loadbenefit/attempt4_margins.rst

The split of the chosen design (``make loadbenefit-split4``) shows the
mechanism working. The load's contribution now lies 167 to 178 degrees from
stage 2's at every point, against 5 to 14 degrees for the replica. Stage 2
still gives most of the IM3, mostly its cross term. At 1.32 V and -40 C the
load cancels all but about 6% of stage 2's product (shares 2.85 and -2.72),
which is where the 9.1 dB comes from. At 105 C the load's own IM3 falls to
-63 to -64 dBc, 19 dB under stage 2's, and it cancels only 11 to 24% of the
total. That is where the load's devices keep the least room above V_DSsat
(doc/loadbenefit/attempt4.rst). At 1.32 V and -40 C the copies at unit scale
reproduce the total only within 1.64%, over the method's 1%, and that point's
shares carry an error of that size.

.. include:: loadbenefit/split4.rst

The second attempt's table was made before three estimated wire-load
capacitors were added to the reference (its file gives the older digest of the
cells). The first attempt, rerun after that change, gave the same figures to
the last digit, so the second was not rerun.

.. include:: loadbenefit/attempt1.rst

.. include:: loadbenefit/attempt2.rst

.. include:: loadbenefit/attempt3.rst

.. include:: loadbenefit/split.rst

VBP's power-down pull-up left out
   The reference loses the PMOS that holds VBP at VDD with EN low. Planted
   once in a copy (``signoff sim`` of the powerdown bench at tt and ff_hot,
   and at both with 1.08 V and -40 C, core extracted, on an earlier cut of
   the mode whose pull-up was 2 um, not kept), it
   read 257 and 388 uA with EN low against 1 and 10 uA, a shutdown that never
   reached 10 uA in the 1.3 us window, and wakes of 1.2 to 1.5 us that still
   met their row. With nothing holding VBP, the unit PMOS devices stay on and
   the units draw a quarter of a milliamp, which did not decay over the run.
   The fault aims at pd_current_hot, which it fails by a factor of 39 on one
   run at ff_hot, the cheapest of the rows that it fails. On the finished
   mode, with its source switches and 10 um pull-up, the faults check of the
   CI run of revision 7c52630 reads 274 uA against 10 there (core
   extracted).

Every block drawn
-----------------

Each leaf block is drawn by a short KLayout script under ``layout/`` on the
kit's PCells, placed one at a time, with the helpers of ``layout/draw.py``
(rectangles, cut arrays, via stacks, supply pads, contacted gate bars and the
unit rows that the input stage and the core share). ``make layout`` writes
every GDS under ``build/layout/``.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - block
     - size (um)
     - how it is drawn
   * - robdrv_input
     - 180.8 x 143.6
     - the 28 units in one NMOS and one PMOS row with a dummy at each end,
       as in the core, and C_IN's six 58 um plates above them. The top
       plates on G1 and G1P are joined to their gate risers through
       TopMetal2 only (antenna, see the failure below).
   * - robdrv_core
     - 138.0 x 120.8
     - unchanged but for a supply pad at each end of both rails, beside
       R_FC and R_F2.
   * - robdrv_follower
     - 101.5 x 50.6
     - C_C2 on the left. The sink is four rows of 40 fingers with a VSS
       rail of 5 um in Metal1 to Metal3 between each pair, MSF above them
       under the VDD rail, and R_G along the top edge.
   * - robdrv_gmref
     - 184.0 x 55.5
     - M1 in the centre of one NMOS row of 17 units (M2 and M5 alternating
       as eight units each, a dummy at each end), the PMOS mirror and M6 in
       one row with dummies above it, the switches, start-up and load bias
       apart, and the three plates over the devices.
   * - robdrv_bias
     - 176.1 x 72.6
     - the diode and VBN's pull-down on the bottom edge, which faces the
       follower's sink, the reference switch above them, R_REF upright
       beside them and the two 70 um plates on the right.
   * - robdrv_enable
     - 19.7 x 22.0
     - the two inverters, NMOS below and PMOS above.

Each leaf has its own configuration of kind analog (``signoff/robdrv_*.toml``)
with the three corners of ``signoff/blocks.corners.toml``, DRC, LVS and one
row on that block, with the drawn blocks that its bench needs around it. The
rows share the gain budget: the driver's 12 dB is 3.98 V/V, so with the core's
A2 of at least 3.5 (core_a2) the input stage holds A1 at 1.58 V/V or more
(input_a1) and the follower 0.72 or more (follower_gain). The follower's own
ceiling is gm / (gm + gmb + gds), about 0.83 with MSF's body on VSS, less 5%
for the C_C2 divider, and its schematic reads 0.762 to 0.769, so 0.8 was out
of reach and the split was moved to the input stage, whose schematic reads
1.83 at ss_cold. The reference holds one unit PMOS on VBP at 45 to 130 uA
(unit_current), the bias the follower's sink current at 2 mA or more
(sink_current), and the enable buffer its EN threshold at 0.3 to 0.7 of VDD
(en_threshold).

``layout/robdrv.py`` assembles the driver. The input stage, the core and the
follower sit left to right along the signal path, level with X and OUT2. The
reference sits over the core, the bias over the follower and the enable buffer
left of the reference. X joins stage 1's drains, R_BIG's far end and the
core's input on Metal3, and R_F2's far end returns to X on Metal4 under the
core. LOAD and R_FC's far end join OUT2 over Metal5. The bias and enable nets
run on Metal3 trunks in a channel between the two rows, reached on Metal2 from
the lower row and on Metal4 from the upper one. Every leaf has a 4 um
TopMetal1 supply pad at each end of each rail. The assembly lands TopVia2 on
every pad and runs a TopMetal2 strap from each VSS pad down to a 30 um bus
below the driver and from each VDD pad up to one above it, with the VDD and
VSS labels at the buses' centres. It checks that no strap meets another net's
strap or a leaf's own TopMetal2, and writes ``lef/robdrv.lef``, each pin on its
own metal and every other shape under an obstruction.

The driver's configuration, ``signoff/robdrv.toml``, gives every leaf its
layout with ``parasitics = "c"`` and keeps the top level as the schematic that
the decks include. Every locked row is then judged with every block
extracted, and the stability, biasloops and loadbenefit benches still wire
the leaves themselves to open their loops. The whole drawn driver is signed
off by ``signoff/robdrv_top.toml``: DRC, LVS and the LEF of the assembly, its
extraction with wire resistance (``parasitics = "rc"``), and gain, the upper
band edge, IMD3 and the bias currents of each block at tt, ss_cold and
ff_cold.

An extracted block names its devices X0, X1 and so on, so the benches no
longer read devices by their schematic names. Every bench that starts from
the DC point reads the unit current from a replica outside the driver (a
unit's NMOS and PMOS on VBP, supplied through a controlled copy of VDD) and
fails below 37.1 uA, 80% of the lowest design value of 46.4 uA. The supply and
powerdown benches wire the blocks as the top level does, each through its own
ammeter (``benches/wired.sp``), and read each block's current there. The
biasloops bench finds its two loop breaks in the extracted reference by model
and nets, and the currents bench of the whole driver finds the reference's
M1, the unit PMOS of each stage and the sink by their nets.

Drops between blocks (DR21)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The currents bench runs the operating point twice on the whole driver's
extraction: as extracted, and with every piece of each net joined back into
one node, which removes the wire resistance and leaves the capacitance. The
first assembly, with 10 um buses and the pins' labels at the buses' ends, read
at ff_cold (``signoff sim`` on the working tree, not kept):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - current
     - change, first cut
     - after the fixes
   * - reference (M1)
     - -0.92%
     - +0.26%
   * - stage 1 unit
     - -1.24%
     - +0.50%
   * - stage 2 unit
     - -2.16%
     - -0.35%
   * - follower sink
     - -1.85%
     - -0.81%

Shorting one net's wire resistance at a time on that extraction located the
drops. The pieces between M5's sources and their switches cost the units
1.2%, because M5 carries 80 uA over that wiring and M1 only 8 uA over its own.
The wiring from R_S's heads added about 95 ohm to its 10.9 kohm and cost the
reference 1.1%. The follower's sink sources sat 0.75 mV above the bias diode's
source, which cost the sink 1 to 1.6%. The fixes, in the same order: M1 now
shares M5's sources and switches, eleven copies in all at the same current
each, so their wiring drop is common to the mirror. R_S is joined through
1 um risers and two cuts a level. The bias block's VSS pad over the follower
returns through its own strap to a stack on the follower's VSS rail between
the sink rows, so VBN's diode and the sink share one rail. The buses are 30 um
wide with the pins in their middle. The right-hand column is from the same
bench on the working tree after the fixes and the VBN changes below (not
kept); the datasheet gives the figures at all three corners from a named run.

Failures while building
-----------------------

EN that never rose
   The first powerdown deck wrote EN's edges as 3 us then 3.1 ns, so the
   source's time went backwards and EN stayed low for the whole 9 us run
   (``signoff sim`` at tt on the working tree, core extracted, not kept). The
   run still gave the power-down current (0.24 to 0.55 uA at tt, falling
   slowly as the bias capacitors charged), and the settling code, given that
   waveform, read a 3.5 us "wake" on the slowly falling leakage. The
   edges are now written as absolute times (2.5 and 2.501 us), and the post
   script counts EN's edges at half the supply and fails when they are not
   the ones that the deck sets.

R_REF's switch moved the sink 1%
   The first R_REF switch was 40 um, which drops 9 to 11 mV at the reference
   current (about 51 ohm at tt), and the follower's current fell from 4.0928
   to 4.0532 mA in the ac bench at tt (working tree, core extracted, not
   kept). A 200 um switch drops 1.7 to 2.2 mV at every corner,
   so R_REF gives up its 10 ohm and the reference stays within 0.1% of its
   value without the switch (operating points of the bias block's
   schematic, not kept).

The enable buffer moved the low band edge
   R_G's upper end first sat on a 2 um PMOS, about 1 kohm, in series with
   51 kohm for the C_C2 corner, and the lower band edge moved from 1.6518 to
   1.6377 MHz in the ac bench at tt (working tree, core extracted, not
   kept). The buffer's PMOS is now 40 um and R_G gives up the 50 ohm that
   remains. A 20 um PMOS alone read 1.6503 MHz in the same bench.

Power-down current over its row at ss_hot and ff_hot
   The first full run of the powerdown bench (``signoff sim`` on the working
   tree, core extracted, not kept) read 1.73 uA at ss_hot against
   1 uA and 10.14 uA at ff_hot against 10. The 1:8 mirror outputs M2 and M5,
   128 um by 2 um and off at full supply, leaked 0.39 and 0.44 uA at ss_hot
   and 1.79 and 2.96 uA at ff_hot (operating points with EN low), and VBP's
   2 um pull-up left VBP 10 mV under VDD 0.6 us after EN fell, so the units
   stayed slightly on. Source switches now stack M2 and M5, and the pull-up is
   10 um. The same operating points (schematic, not kept) read 0.26 and
   5.39 uA in all.

Drain switches moved the reference 1.1%
   The first stack put an NMOS switch in the drains of M2 and M5. Their
   sources sit near mid-rail, so at 1.08 V the switches were weak, and the
   reference current fell from 8.3539 to 8.2611 uA in the ac bench at tt
   (working tree, core extracted, not kept). The switches moved
   to the sources, where a matched switch under M1 and under R_S cancels
   their drop in the loop.

Eight switches under M5
   With eight copies of M1's source switch under M5, following the 1:8
   ratio, the unit current fell 0.19% in the ac bench at tt (82.956 against
   83.114 uA, working tree, core extracted, not kept). M5
   carries 9.6 times M1's current, because its V_DS is higher, so its switch
   dropped 0.1 mV more. Ten copies read 83.127 uA.

Input resistance under its first row
   The input impedance rows were first drafted on the replica-load driver,
   whose input read 3.9 to 4.2 kohm in parallel with 1.6 to 1.7 pF at
   500 MHz, with limits of 3 kohm and 2 pF. The density load's longer R_F2
   raised A1 with the impedance at X, and the first full run with the load
   at its own density (N1 = 40) read 1.28 to 1.49 kohm and up to 2.04 pF,
   and 9.9 nV/sqrt(Hz) of output noise at ss_hot against 9. N1 went from 40
   to 28, which brings the gain back near 16 dB at tt and reads 2.0 to
   2.3 kohm, 1.2 to 1.3 pF and 8.2 nV/sqrt(Hz) in single runs at ss_cold,
   ss_hot and ff_cold. R_b1, which the wake budget now holds at 8 kohm,
   sits across IN through C_IN,p and takes 0.125 mS of the input conductance
   by itself. The row now holds 1.5 kohm, which takes under 0.3 dB from a
   50 ohm source, the figure that a mixer driving IN needs. The first run is
   ``signoff run signoff/robdrv.toml`` on the working tree before N1 changed,
   not kept.

Density load feed in triode at 105 C
   The first bias of the load at its own density fed a plain VBNL diode, one
   unit NMOS, from m unit PMOS on VBP. At m = 8, 1.08 V and 105 C (ss with the
   ss_cold passives) the diode's V_GS reached 0.89 V, so the feed kept 0.19 V
   of V_DS and sat 0.06 V into triode, and the load NMOS carried 582 uA
   against about 770 uA meant. The VBNL diode is now level-shifted, so that
   its drain DN sits well below its gate. These figures are from a scratch run
   of the schematic that was not kept.

VBNL shifted too far by a PMOS follower
   The first level shift for VBNL was a PMOS follower from DN. Its V_SG of
   0.55 to 0.8 V put DN at 0.08 to 0.2 V at -40 C, so the VBNL diode ran in
   triode and needed a higher V_GS, and the load carried 10.5 unit currents
   at m = 4. VBNL now sits halfway from DN to VDD on a 150 kohm rppd divider,
   which leaves the VBNL diode of m = 6 at least 0.07 V above V_DSsat at the
   four slow points and the ff crossing (doc/loadbenefit/attempt4.rst). The
   first figures are from a scratch run that was not kept.

VBPL feed in triode with a long follower
   A 10 um by 2 um NMOS follower from DPL to VBPL has a V_GS of only 0.14 V at
   105 C, so DPL fell to 0.24 V and the VBPL feed sat 0.2 V into triode. The
   load PMOS then carried 520 uA against 753 uA in the load NMOS at m = 8.
   The follower is now 1 um by 0.13 um, whose higher threshold keeps the
   VBPL feed out of triode at every point of the fourth attempt up to m = 6.
   The long follower's figures are from scratch runs that were not kept.

Density load fed at half its current
   The first product schematic drew the VBNL feed as 16.5 um in three
   fingers, a unit and a half of PMOS, where m/2 = 3 units were meant. The
   load then ran at 3.5 unit currents at ss_hot instead of 6. The ac bench's
   load_density figure showed it on the first run, and the feed is now 33 um
   in six fingers.

TopMetal1 antenna on C_cn's top plate
   Joining C_cn's top plate to the load NMOS gate in TopMetal1 failed
   Ant.b_TopMetal1 (cumulative ratio 351.7 against 200), because the plate's
   311 um2 of TopMetal1 sits on a 1 um2 gate with no diode on the net. The
   plate now reaches GLN only through TopVia2 and a TopMetal2 strap, and the
   kit's antenna deck reports no violation. This was a scratch variant of the
   layout script that was not kept.

Model phase taken against the linear path
   The first model put the nonlinear branch behind the output pole, as the
   plan draws it, and matched the odd part's phase against the linear path.
   The odd products lead the linear path at 500 MHz, so f_nl went to its
   upper bound (10 THz) at every corner, and the fit missed the sweep by
   1.2e-3 and 1.4e-3 of the gain at ss_cold and ss_hot, over the bench's
   1e-3 limit. The branch now joins past the output pole and its phase is
   matched against IN (see the model above). The fit residual is 2e-5 to
   4e-5.

Output pole fitted to gain and phase
   The first AC fit matched a1/(1 + j f/f_out) in gain and phase from 400 to
   600 MHz. It put f_out at 1.21 GHz at tt to follow the phase and missed the
   gain by 2.6%, with a model band that ended near 1.2 GHz against the
   transistors' 2.4 GHz. The fit now takes the magnitude only, over 100 MHz to
   1 GHz, and misses it by 0.1 to 0.3%.

R_F2 and R_FC were mostly contact heads
   The first cut drew R_F2 as rppd 2 um by 1.15 um, under one square, which
   ngspice simulates as 184 ohm at tt (a scratch run, not kept) of which
   34 ohm are the two heads, with
   their temperature coefficient near -950 ppm/K. R_F2 is now 12 um by 8.5 um
   (190 ohm, heads 3%) and R_FC 6 um by 7.4 um (332 ohm, heads 4%). Widening
   R_F2 to the same body first cost 0.3 dB at ss_cold in a scratch run, which
   the longer bar restored.

The unit twice in the assembled netlist
   signoff writes the unit into the netlist of each block that uses it, so
   the schematic driver held two copies and ngspice warned of a redefinition.
   The unit is now a listed cell of its own, and with the core extracted flat
   it is defined once, for the input stage.

Unit current followed the supply
   With the reference devices at L = 1 um the unit current rose 35% from
   1.08 to 1.32 V at ss and -40 C. Lengthening the multiplier and its output
   mirror to 2 um cut that to 30% (scratch runs of the schematic, not kept;
   the 30% stands in ``doc/reference.rst``). The rest is the unit PMOS's own DIBL at
   L = 0.2 um, which is kept for bandwidth.

Benches that wired the blocks themselves
   The loadbenefit bench's no-load circuit and the stability bench's three
   copies had no VBP after the units gained their PMOS bias, and ngspice
   stopped with an incomplete netlist. Each copy now has its own reference.

Device currents in a DC sweep
   ``@device[ids]`` in a DC sweep returned the last operating point at every
   step. The start-up trip sweep saves those vectors first.

Core rails fed at one end
   The core's VDD and VSS rails were 1.2 um of Metal1 under 1.2 um of Metal2,
   fed at one end, and carry the core's whole current: up to 3.55 mA at ff,
   105 C, 1.08 V (2.71 mA at ff_cold) in an operating point of the schematic
   (scratch run, not kept). The kit's technology LEF gives Metal1 1 mA/um and
   Metal2 2 mA/um (DCCURRENTDENSITY AVERAGE), so Metal1 alone at the feed was
   three times over. Both rails are now 4 um wide in both metals, with Via1
   kept to three rows because a larger array needs a wider cut space (V1.b1).

Metal5 antenna on the coupling capacitors
   The first core layout joined the X and GL bottom plates to their gates
   through Via4, which gave a Metal5 antenna ratio of about 370 to 390
   against 200 (Ant.b) on 62 gate fingers. Each plate is now reached only
   through a TopMetal1 jumper from a separate Metal5 tab, and the kit's
   antenna deck reports no violation. Antenna rules are not part of signoff,
   so this was run by hand once.

TopMetal1 spacing
   The first jumpers sat 0.93 um under the top plates, where 1.64 um is
   needed. They were moved down by one TopMetal1 space.

Odd unit counts off centre
   With N2 = 37 and NL = 1 the load unit sat half a pitch off the centre and
   its gate risers landed on the X and XP wires (an LVS short). The row is now
   placed with the load group centred.

Layout script passed without a GDS
   Under ``klayout -zz`` the script exited with status 0 after a failed check,
   so a missing PCell library gave no GDS and a passing build. It now prints
   to stderr and exits 1.

Level search lost its levels
   The control script set the source levels as vectors in the AC plot, and
   the transient that followed made a new current plot in which they were
   not defined. The levels are now carried from plot to plot in control
   variables.

Two-frequency AC sweep gave one point
   ``ac lin 2`` between the two tone frequencies returned a single point in
   ngspice 45. Each tone frequency now has its own one-point AC run.

Control vectors named like operators
   Vectors named ``gt`` or starting with ``at`` broke ``let`` and ``meas``,
   because ngspice reads ``gt`` as an operator and ``at`` as a keyword. The
   benches use whole words that avoid both.

Settling taken against a drifting end
   The first settling function took the final values from the last 0.5 us
   and so called a waveform that still drifted settled. It now fails when
   either waveform moves by more than its band inside that window.

Follower gain lost to VBN coupling
   With 2.4 pF on VBN the sink's C_gd put 6.7% of OUT onto VBN and the sink
   loaded OUT like a conductance, costing about 0.5 dB. 15 pF of decoupling
   brings the coupling near 2%. The figures in this note are from a scratch
   run of the first cut that was not kept; not reproduced.

Follower current high at tt
   A 1:20 mirror at L = 0.3 um gave 4.7 mA at tt because of DIBL, with the
   sink at a higher V_DS than the diode. Both now use L = 0.4 um and the diode
   has one finger more than 1:20, which gives 4.1 mA at tt and 3.05 mA at
   ss_cold. The currents are from a scratch run of the first cut that was not
   kept; not reproduced.

Follower bandwidth at ss_hot
   MSF at L = 0.3 um gave the follower alone 1.98 GHz at ss_hot because of
   its C_gs. L = 0.2 um gives 2.38 GHz and still leaves OUT at 0.45 V at
   ss_cold. The bandwidths and the output level are from a scratch run of the
   first cut that was not kept; not reproduced. OUT sits at 0.45 V at ss_cold
   in the startup bench of the current driver.

Input stage's plates over their gates' antenna ratio
   C_IN's top plates are TopMetal1 on the stage 1 gates, 240 times G1's gate
   area and 218 times G1P's against the kit's ratio of 200 (Ant.b), joined
   in TopMetal1 by the first input layout. A kit antenna diode on each gate
   net passed the antenna deck, but Magic's resistance extraction then
   stopped with a segmentation fault on the whole driver (exit -11; the
   input stage alone failed the same way and passed without the diodes).
   The diodes are gone, and each plate group is joined to its gate riser in
   TopMetal2 only, so the plates are not on the gates while TopMetal1 is
   etched. The antenna deck passes on every block and on the whole driver.

OUT2 joint beside R_F2's head
   The first assembly dropped OUT2 from the Metal3 wire at 91.8 um in the
   core's coordinates, where neither the OUT2 strip nor R_F2's head has
   Metal1, and LVS split OUT2 in two (the follower's C_C2 bottom plate on a
   net of its own). The drop is now at the head's centre, 92.42 um.

Bias block's well tap and R_REF's head
   The bias block's first DRC run found its VDD tap 0.04 um inside the
   NWell's edge against 0.24 (NW.e) and the Via1 on R_REF's upper head
   0.08 um off the head (V1.c1). The tap now stops 0.2 um earlier, and the
   head's via is placed from the PCell's head position, 0.28 um past the
   body.

An antenna diode beside the PMOS well
   The first G1 antenna diode sat 0.03 um from the input stage's PMOS well
   against 0.31 um (NW.d). It moved 1.5 um right before the diodes were
   removed for the reason above.

Via2 beside a single cut
   R_S's new via arrays met the single Via2 that the reference script
   already placed at the SRC track and at R_S's switch, 0.2 um apart
   against 0.22 (V2.b). The single cuts are gone where an array now lands.

Follower current read from a replica
   The first change away from device names read the follower's current from
   one sink finger outside the driver on VBN. Planted once, the quarter-sink
   fault then read 4.31 mA at tt and passed its row, because the replica sees
   VBN and not the sink's finger count. The follower_current row now reads
   the follower's supply current through its own ammeter in the supply bench,
   and the same fault reads 1.08 mA (``signoff sim`` at tt on a patched copy
   of the working tree, not kept).

A strap that the extraction did not see
   Metal3 and Metal4 added over the reference's 1.2 um Metal2 track under
   M5's sources changed no current in the bias-current bench to five digits
   at ff_cold, and the track's resistors in Magic's netlist kept their
   values (0.89 to 2.77 ohm between its nodes, as for Metal2 alone). The
   drop there was removed instead by putting M1 on the same sources.

Unit cell listed in the command benches
   The command benches listed robdrv_unit among their cells. With every
   other block drawn, signoff refused them because the unit has no layout of
   its own (it is drawn inside the input stage and the core). The benches
   now list the drawn blocks only, and the replica units are written with the
   kit's devices.

Upper band edge under 1 GHz with wire resistance
   The first whole-driver extraction with resistance gave an upper band edge
   of 831 to 934 MHz over the five corners (``make datasheet`` on the working
   tree, not kept), against 1543 MHz at tt with each block's capacitance-only
   extraction. Shorting one net's wire resistance at a time found VBN: its
   15 pF of decoupling in the bias block sat about 130 ohm from the sink's
   gates, through single cuts along the channel, the bias block's plate stack
   and the follower's gate feed, so OUT's coupling through the sink's C_gd was
   no longer held (a 15 pF capacitor added at the sink's gates in that netlist
   restored 1.26 GHz at tt). VBN now runs 1.5 um wide on cut arrays, the
   bias block's plates are reached on arrays, and each sink gate bar is
   strapped in Metal2 over a row of cuts and joined to a 1 um riser on arrays.
   That leaves about 40 ohm, and the edge reads 1042 to 1206 MHz. X was
   widened as well: R_F2's far end leaves its head on a column of cuts into
   1.4 um of Metal4, and the X wire is 1.5 um. Most of the 40 ohm that remains
   is how Magic models each 40-finger sink row: every finger shares one gate
   node behind 101 to 155 ohm, about one finger's poly, where forty fingers
   in parallel have nearer 1 ohm. The figures in this note are from AC runs
   of the extracted netlist on the working tree, not kept.

Toggle runs past signoff's time-out
   With every block extracted, the toggle bench's 16.1 us of a 500 MHz tone
   in 50 ps steps takes about an hour on one core and the powerdown bench's
   7.3 us about 25 minutes, and signoff stops a run after 30 minutes unless
   the bench sets ``minutes``. In the CI run of revision f800599 the five
   toggle runs were stopped and the toggle rows went unmeasured. The two
   benches now allow 120 and 60 minutes a run.

A fault's build that lost its PCells
   In the CI run of revision f800599 the quarter-sink fault's ``make layout``
   stopped with "PCell nmos not found": the kit's PCell library writes its
   preprocessed modules to the temporary folder under fixed names and deletes
   them after loading, and another KLayout run, started at the same moment by
   a fault of another configuration, had deleted them first. Every KLayout run
   of the Makefile now has a temporary folder of its own.

Whole-driver two-tone runs past the time-out
   The whole driver's two-tone level search on its extraction with resistance
   took about 28 minutes a corner in the CI run of revision f800599 and ran
   past signoff's 30 minutes at two corners in a later CI run of revision
   585bdd1 with more runs beside it, so IMD3 went unmeasured there. The bench
   was given 90 minutes a run, and since its steps were lengthened (CI past
   its two-hour limit) a run takes about 5 minutes at tt and the default
   time-out serves.

CI past its two-hour limit
   The CI run of revision ed2e08e was stopped at its two-hour limit while the
   driver's configuration was still running (the whole drawn driver's had
   passed after 3100 s). With every block extracted the netlists hold about
   four times the transistor instances of the schematics (631 against 164,
   since each finger is its own device), and the driver's benches kept the
   steps chosen on the schematics: the two-tone level search in 5 ps steps
   (35 runs with the mismatch samples, twelve more in the loadbenefit bench
   and five in the model bench), and the toggle and powerdown benches in
   50 ps steps (16 runs). Four configurations also ran side by side, each
   with eight simulations, so that every run took about four times its own
   CPU time. The level search, the model's single-tone sweep and the tone
   and compression benches now take 20 ps steps, and the toggle and
   powerdown benches 100 ps. Each was compared with the old step at one or
   two corners, on every block's capacitance-only extraction and, for the
   whole driver, its extraction with resistance (``signoff sim`` on the
   working tree, not kept, against the CI runs of revisions 585bdd1 and
   f800599): IMD3 reads -52.795 against
   -52.817 dBc at tt and -41.678 in both at ff_hot, the whole driver's IMD3
   with resistance -48.37 against -48.39 dBc at tt, the model's IMD3 -52.90
   against -52.98 dBc, the gain 16.577 against 16.578 dB and P1dB 390.5 mV in
   both at tt, and at ss_hot the wake 2.204 against 2.20 us, the shutdown
   0.489 against 0.49 us and the power-down current 0.726 against 0.73 uA.
   With 200 ps steps the tone's DFT did not settle in the wake's window, and
   steps near 100 ps are what the time-step control takes there anyway. The
   KLU solver ran a two-tone search 4% faster and was not taken. Two
   configurations now run at a time, and the CI run of revision 83e01c5
   passed in 56 min 39 s on 8 cores.

A two-tone run that failed once in CI
   The project's CI run of revision 0d018dc failed on one run: the whole
   drawn driver's two-tone bench at ff_cold, whose ngspice run failed while
   its other runs passed. The report gave only the run's folder, so the
   cause is not known. The same run passed in each of three CI runs here
   (revisions 83e01c5, fbb4c9e and 0d018dc) with the same IMD3 of -51.213
   dBc each time, on its own at 0d018dc (``signoff sim``, 325 s, 384 MB at
   most), and once more with the C library's FMA and AVX2 paths turned off
   (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F``), at -51.209 dBc,
   so another processor's arithmetic alone did not make it fail here.
   During the CI run of revision a2bbb87 here the machine's used memory,
   sampled every 5 s, peaked at 4.3 GB of its 23 GB. The
   circuit and the bench are unchanged. A failed ngspice run now says in
   the one line that the report prints its exit status, or the signal that
   ended it, and its first error lines, so that a failure names its cause.
   At revision d59ba36 the run's deck, taken from ``signoff sim`` at
   ff_cold with the whole driver extracted with resistance, was run again
   by itself with ngspice 21 times, seven at a time: every run passed, and
   the 21 written waveforms are identical byte for byte. Seven more runs,
   each with one setting moved (reltol 0.9e-4 and 1.1e-4, step limits of
   19 ps and 21 ps, abstol 1e-13, vntol 0.5 uV, and the trapezoidal method),
   also passed, at IMD3 from -51.222 to -51.211 dBc against -51.213 dBc.
   So the run is repeatable and not near a convergence failure here; its
   cause on the CI machine is still not known. The whole CI run of revision
   bdc768d here passed in 73 min 54 s with this run among its runs; used
   memory, sampled every 20 s, was at most 3.9 GB.
   The 21 runs above share one extraction, and the extraction is not the
   same from run to run: two ``signoff sim`` runs of the inputz bench at tt
   on revision 2bbd1cd wrote netlists of the whole driver that differ in
   node names and order, and read 1.4917 and 1.4893 kohm.

A results table with a missing cell
   The line of the mismatch IMD3 row that ``scripts/results_tables.py``
   wrote had one corner cell too few after ff_hot became the fifth corner,
   so the datasheet's performance table did not render (read in the
   datasheet as generated from the CI run of revision 83e01c5). The row
   now has a cell for each corner, and both table writers stop with an
   error when a line's cells do not match its header.
