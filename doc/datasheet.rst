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
load are all built from one unit inverter, so the load's share of the second
stage's transconductance is a count of units (k = NL/N2 = 1/30).

Every unit is current-defined. Its NMOS gate is self-biased through R_BIG,
R_F2 or R_FC, and its PMOS gate is AC-coupled from the NMOS gate and biased
from VBP, a diode PMOS fed from a constant-g_m reference. The second stage's
x = N2 g_u R_F2 is then a unit count times a ratio of rppd resistors, and the
driver's gain stays within 2.6 dB over the four corners without trim.

::

               C_IN 10p+20p             R_F2 190                   C_C2
     IN ──┤├──┬── stage 1 ──┬──────── stage 2 ───┬── OUT2 ──┤├──┬── follower ── OUT
              │  40 units   │ X        30 units  │                │  MSF + sink     │
              └── R_BIG ────┘                    ├── active load  R_G to VDD      1 pF
                                                 │   1 unit, R_FC                 (PA gate)
        g_m reference ── VBP ── every unit's PMOS gate (through C_c, R_b)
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
     - AC-coupled on chip through C_IN (30 pF in all), driven from 50 ohm
   * - OUT
     - output
     - follower output, about VDD - 0.6 V at DC, to the PA gate

The top level is the subcircuit ``robdrv`` (VDD VSS IN OUT) in
``cells/robdrv.sp``. It instances the input stage, the core, the follower, the
follower's bias and the g_m reference, and you must include all six block
files with it. No external bias or reference is needed.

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
at the four corners below, unless a row says otherwise. Gain is the output
voltage over the voltage at the IN pin. They were taken with C_IN at 18.3 pF.
With the 30.3 pF of this revision the gain is about 0.3 dB higher at every
corner and no row changes its verdict (robdrv design notes, Input coupling).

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

Performance
-----------

The figures come from the CI run of ``signoff run signoff/robdrv.toml`` on a
clean clone of revision 93ea597, whose verdict was SIGNOFF OPEN. Later
revisions change only the documents. Each cell gives the driver with the
core's capacitance-only extraction from the drawn layout. Where the same bench
with the core's schematic
(``signoff sim signoff/robdrv.toml BENCH --schematic --samples 0`` on revision
c184d15, whose schematics are the same) gives a different figure, that figure
follows in parentheses. The model and follower rows were not run on the
schematic. The
mismatch run was made with the extracted core only. The input stage, follower,
bias and reference are schematics with estimated wire loads in both.

Limits are the specification's, except the peaking, model gain and follower
current rows, which are the project's own. The two model rows compare the
fitted model with the transistors and come from the model benches of the same
run. A blank cell is a corner at which the row is not specified.
Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 11 11 11 17

   * - parameter
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - status
   * - small-signal gain at 500 MHz (dB)
     - at least 12
     - 15.98 (15.96)
     - 13.98 (13.96)
     - 15.21 (15.19)
     - 16.56 (16.54)
     - met
   * - gain of a 500 MHz tone, 15 mV at the pin (dB)
     - at least 12
     - 15.95 (15.93)
     - 13.95 (13.93)
     - 15.17 (15.15)
     - 16.52 (16.50)
     - met
   * - lower -3 dB edge (MHz)
     - at most 40
     - 1.78
     - 1.79
     - 1.45 (1.46)
     - 2.19
     - met
   * - upper -3 dB edge (MHz)
     - at least 1000
     - 2419 (2433)
     - 2460 (2499)
     - 1994 (2013)
     - 2854 (2859)
     - met
   * - IMD3, tones at 475 and 500 MHz, 100 mV peak each at OUT (dBc)
     - at most -36
     - -47.5
     - -45.5 (-45.4)
     - -43.6
     - -48.2 (-48.1)
     - met
   * - IMD3 over 30 fixed-seed mismatch samples (dBc)
     - at most -36
     - worst -47.3
     -
     -
     -
     - met
   * - IMD3 improvement from the active load (dB)
     - at least 3
     -
     - -6.87 to -1.62
     -
     -
     - not met, see below
   * - R_F2 loop phase margin (deg)
     - at least 45
     - 90.2 (90.9)
     - 86.7 (87.3)
     - 89.9 (90.5)
     - 90.9 (91.7)
     - met
   * - R_BIG loop phase margin (deg)
     - at least 45
     - 125.6 (125.7)
     - 129.3 (129.4)
     - 126.5
     - 125.1 (125.2)
     - met
   * - R_FC loop phase margin (deg)
     - at least 45
     - 180
     - 180
     - 180
     - 180
     - met, loop gain at most 0.12
   * - output 1 dB compression at 500 MHz (mV peak)
     - at least 200
     - 373.0 (372.4)
     - 330.7 (330.3)
     - 321.4 (321.6)
     - 392.4 (391.4)
     - met
   * - supply power (mW)
     - at most 24
     - 12.33
     -
     -
     -
     - met
   * - start-up settling after a 1 us supply ramp (us)
     - at most 5
     - 1.20
     - 1.16
     - 1.38
     - 1.01
     - met
   * - peaking above the 500 MHz gain (dB)
     - at most 1
     - 0.25 (0.26)
     - 0.23 (0.24)
     - 0.28
     - 0.26 (0.27)
     - met
   * - model's IMD3 against the transistors' at 100 mV per tone (dB)
     - at most 3
     - 0.62
     - 0.10
     - 0.68
     - 0.64
     - met
   * - model's small-signal gain at 500 MHz (dB)
     - at least 12
     - 15.98
     - 13.98
     - 15.21
     - 16.56
     - met
   * - follower bias current (mA)
     - at least 2
     - 4.09
     - 3.05
     - 3.02
     - 5.53
     - met
   * - stretch: IMD3 at tt (dBc)
     - at most -42
     - -47.5
     -
     -
     -
     - met
   * - stretch: upper -3 dB edge at tt (MHz)
     - at least 1500
     - 2419 (2433)
     -
     -
     -
     - met

The R_FC loop's gain never reaches 1, so its margin is printed as 180 degrees.
IMD3 is the worse of the two products (450 and 525 MHz) over the weaker
output tone, with both output tones set to 100 mV peak.

.. figure:: datasheet_gain.png
   :alt: small-signal gain against frequency at the four corners

   Small-signal gain from 1 MHz to 10 GHz at the four corners, with the
   40 MHz to 1 GHz band shaded and the 12 dB limit dashed. It was made
   outside CI by ``make datasheet`` with the core's capacitance-only
   extraction and every other block as its schematic. The 500 MHz gain and band edges that this run prints match the
   extracted figures in the table above within 1 MHz.

Active load
-----------

The specification asks the active load to improve IMD3 by at least 3 dB
against the same driver without it, at equal output level. It is taken at
slow process with the ss_cold passives, at both ends of the supply and
temperature ranges. In the CI run the load makes IMD3 worse at all four
points, so the row is not met and stands on the pending list.

.. list-table::
   :header-rows: 1

   * - point
     - improvement (dB), extracted core
   * - 1.08 V, -40 C
     - -5.08
   * - 1.32 V, -40 C
     - -6.87
   * - 1.08 V, 105 C
     - -1.62
   * - 1.32 V, 105 C
     - -2.05

An IMD3 split by block and by term explains the result. Most of the second
stage's third-order product comes from the cross term between its gate and
drain nonlinearity, which a load driven from its gates cannot cancel. The
load's own products fall within 5 to 14 degrees of the second stage's, so the
two add instead of cancelling. Three attempts at the row are recorded in the
design notes (section Attempts at load_benefit), each with a different
mechanism: the unit counts and R_F2 with tracking bias, the load driven
through a tracking gate divider, and the drain-side terms. None reached 3 dB
at any point, and the best design read -2.13 dB at its worst point. The
product keeps the load at one unit, the smallest count. Every IMD3 figure in
the table above is taken with the load in place, and it meets the
specification's -36 dBc by 7.6 dB or more.

.. figure:: sweetspot.png
   :alt: IMD3 against output level with and without the active load

   IMD3 against output level per tone at tt, with and without the active
   load, from ``make sweetspot`` outside CI with the core extracted. The lines
   are the model, fitted at tt to each variant of the driver, and the dots are
   the transistors. The table is in the design notes (Sweet spot).

With the load, a3 and a5 have the same sign, so there is no sweet spot: IMD3
rises steadily with level, about 5 dB above the driver without the load at
every level. At 100 mV per tone the model reads -48.1 dBc with the load and -52.9 dBc
without it, against -47.5 and -52.1 dBc on the transistors.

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

   .model robdrv_tt robdrv a1=6.3912 f_out=2.8591e9 a3=-112.08 a5=-14716 f_nl=3.3154e9
   nrobdrv in out robdrv_tt

The model bench fits the parameters at each corner from the transistors with
the core extracted: a1 and f_out from the AC gain between 100 MHz and 1 GHz,
and a3, a5 and f_nl from the complex gain of a 500 MHz tone with the output at
20 to 200 mV peak. The fit never sees a two-tone result. Each figure below is
from the CI run named under Performance, and the same as
``signoff sim signoff/robdrv.toml model --samples 0`` gives.

.. list-table::
   :header-rows: 1

   * - corner
     - a1
     - f_out (MHz)
     - a3 (1/V^2)
     - a5 (1/V^4)
     - f_nl (MHz)
     - model IMD3 (dBc)
     - transistor IMD3 (dBc)
     - agreement (dB)
   * - tt
     - 6.3912
     - 2859.1
     - -112.08
     - -14716
     - 3315.4
     - -48.13
     - -47.50
     - 0.62
   * - ss_cold
     - 5.0690
     - 3017.8
     - -78.028
     - -5072.4
     - 3498.2
     - -45.38
     - -45.48
     - 0.10
   * - ss_hot
     - 5.8924
     - 2303.8
     - -113.84
     - -28046
     - 3133.9
     - -44.29
     - -43.61
     - 0.68
   * - ff_cold
     - 6.8041
     - 3379.6
     - -128.46
     - -16596
     - 3651.2
     - -48.83
     - -48.20
     - 0.64

The model holds near 500 MHz and up to 200 mV peak at the output, which is
the envelope peak of two 100 mV tones. Beyond that it folds back. It does not
carry the transistors' extra phase at 500 MHz (10 to 15 degrees, like a delay
of about 70 ps), its AM-PM, the lower band edge, or the output's DC level and
drive, so use the transistors for those. a3 and a5 have the same sign at
every corner, so the model shows no sweet spot.

Layout
------

The core (the second stage, the active load, R_F2, R_FC and the PMOS
coupling and bias of both) is drawn with the kit's PCells and measures 138 by
115 um. It is clean in DRC and LVS in the CI run of
``signoff run signoff/robdrv_core.toml``, and every driver figure above
simulates its capacitance-only extraction. The input stage, follower, bias and
g_m reference are not drawn yet and are simulated as schematics with
estimated wire loads.

The core's VDD and VSS rails are 4 um of Metal1 under 4 um of Metal2, fed
from the labelled end. Metal1 alone carries 4 mA at the kit's 1 mA/um, against
the core's 3.55 mA at ff, 105 C, 1.08 V, so you can feed them on either metal.

.. figure:: robdrv_core.png
   :alt: layout of the robdrv core

   The drawn core, pictured by ``make layout-png`` from the GDS that
   ``make layout`` builds. It shows the drawn layout, not an extraction.
