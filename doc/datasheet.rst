robdrv wideband driver amplifier
================================

robdrv is a wideband driver amplifier IP for IHP SG13G2, built from 1.2 V
sg13_lv devices. You place it between an upconversion mixer and an on-chip
power amplifier. It takes the mixer's output on IN and drives the PA gate,
modelled as 1 pF, on OUT. It gives at least 12 dB of voltage gain at 500 MHz
over a -3 dB band that covers 40 MHz to 1 GHz, at every corner of process,
supply and temperature listed below.

Two inverter stages give the gain and an NMOS source follower gives the
drive. The second stage is linearised by shunt feedback through R_F2 and by an
inverter-based active load. The input stage, the second stage and the active
load are all built from one unit inverter. The load unit runs at six times the
unit current, biased from two diodes that are fingers of the same unit at the
same current density, so its share of the second stage's transconductance is a
count of units times a mirror ratio of one reference.

Every unit is current-defined. Its NMOS gate is self-biased through R_BIG,
R_F2 or R_FC, and its PMOS gate is AC-coupled from the NMOS gate and biased
from VBP, a diode PMOS fed from a constant-g_m reference. The second stage's
x = N2 g_u R_F2 is then a unit count times a ratio of rppd resistors, and the
driver's gain stays within 2.5 dB over the five corners without trim.

::

               C_IN 10p+20p             R_F2 300                   C_C2
     IN ──┤├──┬── stage 1 ──┬──────── stage 2 ───┬── OUT2 ──┤├──┬── follower ── OUT
              │  28 units   │ X        30 units  │                │  MSF + sink     │
              └── R_BIG ────┘                    ├── active load  R_G to VDD      1 pF
                                                 │   1 unit at 6 I_u, R_FC        (PA gate)
        g_m reference ── VBP ── every unit's PMOS gate (through C_c, R_b)
                      ── VBPL, VBNL ── the load's gates (level-shifted diodes at 6 I_u density)
        bias: R_REF + diode NMOS ── VBN ── sink gate

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
   * - IN
     - input
     - AC-coupled on chip through C_IN (30.3 pF in all), driven from 50 ohm.
       At 500 MHz the mixer sees 2.15 to 2.50 kohm in parallel with 1.25 to
       1.35 pF over the five corners (S11 -0.33 to -0.39 dB against 50 ohm,
       from the run named under Performance, each block's capacitance-only
       extraction): a high impedance, not a match. With the wire resistance
       the resistance is lower and the capacitance higher, and the whole
       drawn driver fails the 1.5 kohm project row at tt, ff_cold and
       ff_hot. The pin sits at no DC level of its own that the mixer must
       meet.
   * - OUT
     - output
     - follower output, about VDD - 0.6 V at DC, to the PA gate. Held at VSS
       with EN low.
   * - EN
     - input
     - enable, 1.2 V CMOS, high = on. It drives one inverter's gates (a
       1 um NMOS and a 2 um PMOS). Tie it to VDD if you never turn the
       driver off.

The top level is the subcircuit ``robdrv`` (VDD VSS IN OUT EN) in
``cells/robdrv.sp``. It instances the input stage, the core, the follower, the
follower's bias, the g_m reference and the enable buffer, and you must
include all seven block files with it. No external bias or reference is
needed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - parameter
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - source impedance at IN
     - 50 ohm
   * - load on OUT
     - 1 pF (the PA gate)

The figures in this datasheet were simulated in ngspice with the kit's models
at the five corners below, unless a row says otherwise. Gain is the output
voltage over the voltage at the IN pin.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS process
     - VDD (V)
     - temperature (C)
     - resistors
     - capacitors
   * - tt
     - typical
     - 1.2
     - 27
     - typical
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -40
     - low
     - high
   * - ss_hot
     - slow
     - 1.08
     - 105
     - high
     - high
   * - ff_cold
     - fast
     - 1.32
     - -40
     - low
     - low
   * - ff_hot
     - fast
     - 1.08
     - 105
     - low
     - low

Performance
-----------

Every figure of this section comes from one run of the configurations,
named in the first line below, and is judged by a row at every corner that
the row names. Limits are the specification's, except rows marked "project
row", which hold the project's own limit. Stretch rows print a figure and
gate nothing: S11 and the input-referred PSRR have no limit, and the 3 pF
rows are outside the operating conditions. A blank cell is a corner at which
the row is not specified.

.. include:: results.rst

The whole drawn driver with its wire resistance, in its own table above, is
worse than the capacitance-only assembly: its upper edge at tt, 1139 MHz,
does not meet the 1500 MHz stretch row, its IMD3 is worse (Active load), and
it fails the project rows of input resistance, noise figure and the upper
edge into 2 pF (Input, Noise, Load). Those three failures come from
``signoff sim`` runs on revision 2bbd1cd outside CI, whose figures the
pending list gives.

The R_FC loop's gain never reaches 1, so its margin is printed as 180 degrees.
IMD3 is the worse of the two products (450 and 525 MHz) over the weaker
output tone, with both output tones set to 100 mV peak. HD2 and HD3 are taken
with one 500 MHz tone whose level is set within 1% of 200 mV peak on OUT from
the AC gain, the envelope peak of the two IMD3 tones. The supply power is
taken while the driver amplifies the 15 mV tone of the function row.

What a radio designer asks for first
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of this subsection is from the run named at the head of the
Performance table, with every block's capacitance-only extraction.

*Input.* The impedance into IN at 500 MHz, with the 50 ohm source and 1 pF on
OUT in place, is a resistance of 2.15 to 2.50 kohm in parallel with 1.25 to
1.35 pF. The capacitance is C_IN in series with the input stage's gates
(about 1.3 pF together); the bench does not split the resistance into its
sources. A 50 ohm source loses under 0.3 dB into it, and S11 is -0.33 to
-0.39 dB: the input is not matched, because the mixer drives it directly on
chip. A mixer with a higher output impedance sees the 1.3 pF first: its pole
with 1.3 pF is at 500 MHz for about 245 ohm. With the wire resistance the
resistance is lower and the capacitance higher, and the whole drawn driver
fails the 1.5 kohm project row at tt, ff_cold and ff_hot.

*Noise.* Output noise at 500 MHz is 5.6 to 8.1 nV/sqrt(Hz) and the noise
figure against the 50 ohm source at 290 K is 1.6 to 3.0 dB, both from
ngspice's .noise with the corner's temperature on every device of the driver.
The bench checks itself: the source's own noise at OUT over 4kTR times the
squared gain reads 1.000 at every corner. The noise figure of the whole drawn
driver with its wire resistance is higher, and fails the 4 dB project row at
ss_hot.

*Distortion.* HD2 is -37.8 to -44.3 dBc and HD3 -36.0 to -51.3 dBc at 200 mV
peak on OUT. HD3 is weakest at ff_hot (-36.0 dBc), where the unit current
peaks at the low supply. HD2 is the weaker figure at both slow corners, and a
second harmonic of a carrier below 500 MHz lands in the band, so HD2 is the
figure to watch there.

*Supply.* The gain from VDD to OUT at 500 MHz is 6.4 to 9.0 dB, so OUT moves
more than VDD does (PSRR -6.4 to -9.0 dB). Referred to the input it is 8.0 to
8.3 dB below the signal gain: a ripple on VDD reaches OUT as a ripple of about
0.4 times its size on IN would. Decouple VDD at the driver.

*Load.* Into 0.5, 1, 2 and 3 pF on OUT the gain at 500 MHz moves by at most
0.44 dB at any corner (ss_hot), and the upper edge falls from 1.43 to 1.79 GHz at
0.5 pF to 0.97 to 1.40 GHz at 3 pF. The 3 pF figures stand beside the
driver of A Wideband Multi-Stage Inverter-Based Driver Amplifier for
IEEE 802.22 WRAN Transmitters (Qi, Un, Yu, Mak and Martins, section 4),
which gives 17.6 dB and a -3 dB band of 5.6 MHz to 2.17 GHz into 3 pF at
14.6 mW and 1.2 V, simulated in another CMOS process. At tt into 3 pF robdrv
gives 16.38 dB and 1.19 GHz at 12.43 mW. The upper edge is lower, because the
density load and the longer R_F2 trade bandwidth for linearity and for gain
over the corners. With every block's capacitance-only extraction the 1 GHz
edge into 3 pF holds at every corner but ss_hot, where it reads 974 MHz (the
3 pF rows are stretch rows, outside the operating conditions). Into 2 pF the
whole drawn driver with its wire resistance has an upper edge under 1 GHz at
ss_hot, and fails the 2 pF project row there.

.. figure:: datasheet_gain.png
   :alt: small-signal gain against frequency at the five corners

   Small-signal gain from 1 MHz to 10 GHz at the five corners, with the
   40 MHz to 1 GHz band shaded and the 12 dB limit dashed, on the whole
   driver extracted with its wire resistance. It was made outside CI by
   ``make datasheet`` on revision 4cb8f78: 15.77, 14.02, 15.03, 16.28 and
   15.15 dB at 500 MHz and upper edges of 1137, 1186, 1042, 1206 and
   1182 MHz at tt, ss_cold, ss_hot, ff_cold and ff_hot. The wire resistance
   takes 0.7 to 1.0 dB of gain and 0.3 to 0.5 GHz of the upper edge from the
   capacitance-only figures of the table above; the design notes (Upper band
   edge under 1 GHz with wire resistance) give the part that is how the
   extraction models the follower's sink.

Power-down mode
---------------

EN turns the driver on and off. It is a 1.2 V CMOS input, high = on, and it
drives one inverter (robdrv_enable), whose outputs switch every bias of the
driver.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - EN
     - the driver
   * - high
     - on. Every figure of this datasheet is taken with EN at VDD.
   * - low
     - off. The reference sits in its zero-current state, VBP, VBPL and VBN
       are held at the rails that turn their devices off, every resistive
       bias path is open, and OUT is held at VSS by a 2 um NMOS, so a PA gate
       coupled to OUT is off. The supply current is under 1 uA at tt,
       ss_cold, ss_hot and ff_cold and under 10 uA at ff, 105 C, the leakage
       corner.

The mode rows of the results table under Performance give, at every corner:

- the supply current with EN low (pd_current, pd_current_hot), the mean over
  0.3 us before the wake and over 0.3 us 1 us after the shutdown, the larger,
  with a 500 MHz tone on IN;
- OUT with EN low (out_pd), the largest magnitude in those windows, 1 pF on
  OUT;
- the wake (wake), from EN's rising edge, after the supply ramped in 1 us with
  EN low, until one-period running means of the supply current and of OUT stay
  within 2% and 10 mV of their final values and the 500 MHz tone at OUT within
  1% of its final amplitude; wake_cold is the same with the supply at 1.08 V
  and -40 C at each corner's process;
- the shutdown (shutdown), from EN's falling edge until the running mean of
  the supply current stays under 10 uA;
- the slowest of three wakes and shutdowns with EN toggled off for 1 us and on
  for 3.5 us under the tone (wake_toggle, shutdown_toggle), and the unit
  current after each of those wakes over its value before the first
  (restart), read from a replica unit on VBP outside the driver.

The table after it splits the wake into its terms and the power-down current
into the blocks' leakage, each block read through its own ammeter. The wake
is set at every corner by OUT's mean, which follows the follower's gate
through R_G C_C2 (51 kohm and 3 pF). The reference restarts from its zero
state at every wake, and the units reach their current as VBP settles.

You can hold EN low while the supply ramps and raise it later, raise it with
the supply, or toggle it while the transmitter's signal runs at IN: each case
is a bench of the run named under Performance. While VDD ramps with EN low, OUT
rises by up to about 0.1 V for a few hundred ns before the enable buffer has
the supply to hold it (out_ramp_mv of the powerdown bench, 36 to 105 mV at
the five corners in a ``signoff sim`` of the working tree that became
revision 7c52630, core extracted, not kept).

At ff, 105 C the off devices leak: with EN low the follower's 200 um MSF, the
200 um switch that feeds R_REF, the units and the reference's switches
together draw about 5.5 uA at 1.08 V and 6.2 uA at 1.32 V (design notes,
section Crossings, from ``make crossings`` outside CI, core extracted).

Active load
-----------

The specification asks the active load to improve IMD3 by at least 3 dB
against the same driver without it, at equal output level. It is taken at
slow process with the ss_cold passives, at both ends of the supply and
temperature ranges (the table under Performance).

The load is one unit inverter biased at six times the unit current. Its NMOS
and PMOS gates are each AC-coupled from R_FC's node, and each is biased from
a diode of the reference built of the same unit's fingers at the same
current density (VBNL and VBPL). At six times the density its own
third-order current opposes the second stage's, by 167 to 178 degrees at the
four slow points (design notes, Active load at its own current density), so
the load now cancels where the earlier replica of stage 2's unit added. In
the run named under Performance, with every block extracted, the
improvement is 6.01 dB at 1.32 V and -40 C, 0.056 dB at 1.08 V and -40 C, and
-1.16 and -0.56 dB at the two 105 C points, so the row is not met and stands
on the pending list. IMD3 with the load is better than the earlier product's
at all four points (-52.57, -66.37, -44.29 and -52.24 dBc in the CI run of
revision 7c52630 against -45.44, -50.62, -42.39 and -49.30 dBc in that of
revision 93ea597, both with the core alone extracted). Every IMD3 figure under
Performance is taken with the load in place and meets the specification's
-36 dBc at every corner, ff_hot worst at -41.68 dBc, 5.7 dB inside. The whole
drawn driver with its wire resistance reads 4.4 to 5.9 dB worse at tt,
ss_cold and ff_cold, and is not run at ss_hot or ff_hot.

Four attempts at the row are recorded in the design notes (section Attempts at
load_benefit): the unit counts and R_F2 with tracking bias, the load driven
through a tracking gate divider, the drain-side terms, and the load at its own
current density, which is the product. The IMD3 split of that design (made
with stage 1 at 40 units, before stage 1 was cut to 28) shows why the hot
points fall short: at 105 C the load's own drain term, in phase with the
second stage, undoes most of its gate term, so the load takes only 11 to 24%
off the total there, against 45 to 270% at -40 C.
At ss_hot the load's PMOS keeps 0.09 V of V_DS above V_DSsat, and six times
is the largest density that keeps the 0.08 V that the two-tone swing at OUT2
takes from it. The load_balance row holds the load's PMOS current at 0.9 or
more of its NMOS current at every corner.

.. figure:: sweetspot.png
   :alt: IMD3 against output level with and without the active load

   IMD3 against output level per tone at tt, with and without the active
   load, from ``make sweetspot`` outside CI with the core extracted. The lines
   are the model, fitted at tt to each variant of the driver, and the dots are
   the transistors. The table is in the design notes (Sweet spot).

No sweet spot appears (``make sweetspot`` outside CI, core extracted, with
the model bench's fits from the run named under Performance). With the load at its own density, a3 and a5 still
have the same sign at every corner (the model table under Performance), and
on the transistors at tt IMD3 rises steadily with level (-76.3, -53.65 and
-38.4 dBc at 30, 100 and 160 mV per tone), with no dip. At tt the load now
makes little difference: at 100 mV per tone the transistors read -53.65 dBc
with the load and -53.53 dBc without it, and the model -53.85 and -54.42 dBc.
The model fitted without the load puts f_nl at its upper bound (10 THz),
which means that it found no lag in the odd products to fit. The load's
benefit lies at the cold slow points, as the table above shows.

Behavioural model
-----------------

``model/robdrv.va`` is a Verilog-A model of the driver from IN to OUT for
system simulations where the transistors would be too slow. With x the voltage
at IN, it is

.. code-block:: text

   y1 + dy1/dt / (2 pi f_out) = a1 x
   y3 + dy3/dt / (2 pi f_nl)  = a3 x^3 + a5 x^5
   OUT = y1 + y3

The model is for signals only. IN draws no current and has no DC blocking,
so you must drive it with no DC level (through a coupling capacitor, as the
transistors' C_IN does), because a DC offset changes the model's gain and adds
even-order products that the driver does not have. OUT is an ideal voltage
that carries the signal with no DC level, while the driver holds OUT about a
V_GS below VDD. The parameters below already include the 50 ohm source and
the 1 pF load, so you connect OUT to a high impedance and do not load it
again.
Compile it with ``make model`` (OpenVAF) and use it in ngspice as follows,
with the parameters of your corner:

.. code-block:: text

   * in .spiceinit
   osdi build/model/robdrv.osdi

   .model robdrv_tt robdrv a1=7.0575 f_out=1.6546e9 a3=-60.525 a5=-34337 f_nl=6.8751e9
   nrobdrv in out robdrv_tt

The model bench fits the parameters at each corner from the transistors of
each block's capacitance-only extraction: a1 and f_out from the AC gain
between 100 MHz and 1 GHz, and a3, a5 and f_nl from the complex gain of a
500 MHz tone with the output at 20 to 200 mV peak. The fit never sees a two-tone result. The parameters
at every corner, with the model's IMD3 against the transistors', are in the
last table under Performance, from the run named there; the same figures come
from ``signoff sim signoff/robdrv.toml model --samples 0``.

The model is fitted to, and agrees with, that capacitance-only assembly. Its
IMD3 is about 4.5 to 5 dB better than the whole drawn driver's with its wire
resistance (-52.90 against -48.37 dBc at tt, -50.47 against -45.44 dBc at
ss_cold and -56.22 against -51.21 dBc at ff_cold, in the run named under
Performance), so a system simulation with it overstates the linearity by that
much.

The model holds near 500 MHz and up to 200 mV peak at the output, which is
the envelope peak of two 100 mV tones. Beyond that it folds back. It does not
carry the transistors' extra phase at 500 MHz (9 to 14 degrees, like a delay
of about 65 ps), its AM-PM, the lower band edge, or the output's DC level and
drive, so use the transistors for those. a3 and a5 have the same sign at
every corner, so the model shows no sweet spot.

Layout
------

Every block is drawn with the kit's PCells, and the whole driver measures
597.7 by 306.2 um with its supply buses. The input stage, the core and the
follower sit left to right along the signal path. The g_m reference sits over
the core, the bias over the follower and the enable buffer left of the
reference. The bias and enable nets run through a channel between the two
rows.

.. list-table::
   :header-rows: 1

   * - pin
     - metal in the top cell and in ``lef/robdrv.lef``
     - where
   * - VDD
     - TopMetal2
     - a 30 um bus along the top edge
   * - VSS
     - TopMetal2
     - a 30 um bus along the bottom edge
   * - IN
     - Metal3
     - left edge, 6 um wide, at the input stage's coupling plates
   * - OUT
     - Metal3
     - right edge, 2 um wide, at the follower
   * - EN
     - Metal3
     - left edge of the enable buffer, 0.5 um wide

Feed VDD and VSS along the buses. Every block draws its supply from both ends
of its rails through its own TopMetal2 strap, and the buses are wide enough
that the drops between blocks move no bias current by more than 1% (rows
reference_drop, unit_drop and follower_drop below the results tables). Keep
your own TopMetal2 off the area between the buses: the straps run there over
every block.

The figures of the Performance section simulate each block's
capacitance-only extraction. The whole driver's extraction with its wire
resistance is signed off by its own configuration, whose rows are in the
tables above, and the gain curve below comes from it. Each block and the
whole driver are clean in DRC, LVS and the kit's antenna rules in the run
named under Performance. The areas are in the last table there.

.. figure:: robdrv.png
   :alt: layout of the whole robdrv driver

   The whole driver, pictured by ``make layout-png`` from the GDS that
   ``make layout`` builds: the input stage's coupling plates on the left, the
   core's plates in the middle with its unit rows under them, the follower on
   the right, the reference, bias and enable buffer above, and the TopMetal2
   supply buses and straps (grey). It shows the drawn layout, not an
   extraction.

.. figure:: robdrv_core_units.png
   :alt: the core's unit rows

   The core's unit rows: 30 stage 2 units with the load unit at the centre
   and a dummy unit at each end, NMOS below and PMOS above, OUT2 between the
   rows and the rails outside them.
