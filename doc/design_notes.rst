Design notes
============

These notes keep each design failure met while building robdrv, with its
cause and fix, and each recorded attempt at a limit that is still missed.
Figures come from the schematic in ngspice unless a note says otherwise.

Unit length
-----------

The unit inverter was swept over L from 0.13 to 0.5 um (``make unit-sweep``,
table in ``doc/unit_sweep.rst``). No length meets both conditions of the
plan. f_T,u reaches 10 GHz at tt only for L of 0.2 um or less, while the unit
keeps at most 0.59 of its typical g_u at ss_cold, at 0.5 um, against the 0.65
asked. At ss, 1.08 V and -40 C the two thresholds add up to about the supply,
so the self-biased unit sits near weak inversion at every length, and a
longer channel lowers the thresholds too slowly to help.

The chosen compromise is L = 0.2 um, the longest length that keeps f_T,u of
10 GHz at tt (10.4 GHz, 6.2 GHz at ss_hot). It meets the V_ov condition
(0.113 V at ss_cold) and misses the g_u condition (0.38 of typical). The lost
gain is bought back with N1/N2 = 2 and a higher R_F2 loop gain, which leaves
the gain at ss_cold only 0.2 dB above the limit. The architecture must be
revisited before the corners are closed.

Runs at ss_cold on the chosen unit
----------------------------------

The compression and two-tone benches were run at ss_cold on the first cut
(``signoff run signoff/robdrv.toml -v``, schematic). Both meet their rows
there, so the headroom concern of the review did not show at this length.
The node swings inside the core were not probed.

.. list-table::
   :header-rows: 1

   * - figure at ss_cold
     - value
   * - output 1 dB compression
     - 358.7 mV peak
   * - IMD3 at 100 mV per tone
     - -51.6 dBc

Numerical floor
---------------

The two-tone level search was run once on an rppd divider in place of the
driver, with the same 50 ohm source and 1 pF load (``make floor``, tt). It
read -117 dBc at 100 mV per tone, below the -80 dBc that the measurement
needs.

Attempts at load_benefit
------------------------

The row asks that IMD3 improve by 3 dB with the active load at ss for both
supply ends and both temperature ends. The first three attempts below were
scratch sweeps of the input stage and core alone, with a 0.3 pF stand-in for
the follower on OUT2 and IMD3 taken at OUT2 at 125 mV per tone (about 100 mV
at OUT), each point with and without the load. The scripts were not kept.

1. N1 = 40, N2 = 20, NL = 1, 2 and 4 (k from 1/20 to 1/5), R_F2 of 200 and
   400 ohm. At ss, 1.08 V, -40 C the load improved IMD3 by 2.5 dB at best
   (k = 1/20, R_F2 = 200 ohm), and with R_F2 = 400 ohm or k = 1/5 it made
   IMD3 3 to 27 dB worse. At tt it
   was 4 to 9 dB worse in every case. The higher R_F2 gives a deep null
   without the load, which the load then destroys.
2. N1 = 40, N2 = 20 and 30, NL = 1 (k = 1/20 and 1/30), R_F2 of 150 to
   250 ohm, at all four load_benefit points. The best case, k = 1/30 with
   R_F2 = 150 ohm, improved IMD3 by 7.4 dB at 1.08 V and -40 C but lost 4.5,
   3.7 and 1.3 dB at the other three points. Its gain at ss_cold was too low.
3. N1 = 40 and 60, N2 = 30, NL = 1 and 2, R_F2 of 150 and 200 ohm, at all four
   points. Every candidate loses 1 to 20 dB with the load at three or four of
   the points. The first cut is N1 = 60,
   N2 = 30, NL = 1, R_F2 = 150 ohm, which read 0.0, -4.3, -3.4 and -1.1 dB in
   this sweep.

The first cut in the whole driver reads -5.4, -3.7, -2.9 and -1.0 dB at OUT at 1.08 V and -40 C,
1.32 V and -40 C, 1.08 V and 105 C, and 1.32 V and 105 C
(``signoff run``). The cause is the one found in the review: the load's cubic
current goes as k A2^3, and in strong inversion A2 is 4 to 6, so even one
load unit against 30 over-compensates stage 2. Only near weak inversion, at
ss and 1.08 V and -40 C, does the unit's cubic term change sign so that the
load helps. The row stays pending with its figure until the whole
specification is built.

Failures while building
-----------------------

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
   first cut that was not kept; not reproduced.

Open: the follower's input impedance
   The follower's input resistance at OUT2 is negative above about 0.3 GHz
   (-186 ohm near 1 GHz at tt). A resistive source does not peak, and the
   whole driver's stability bench shows no problem, but a source with series
   inductance peaks (+15.8 dB at 3.3 GHz from 100 ohm and 10 nH). A series
   gate resistor of 200 to 300 ohm would cure it at a cost of 0.7 to 0.9 GHz
   of the follower's own bandwidth. It is not fitted, because OUT2 is driven
   by stage 2 and R_F2, which are resistive. The input resistance, the
   peaking with 10 nH and the cost of the gate resistor are from a scratch run
   of the first cut that was not kept; not reproduced.
