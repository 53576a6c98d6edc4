Design review
=============

The plan was reviewed before any circuit existed, and again after the first
cut, when every unit was made current-defined from a constant-g_m reference.
Each finding below keeps its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Figures come from the driver
with the core extracted unless a row says schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At tt with the unit at L = 0.4 um, f_T,u near 6 GHz puts the node X
       pole near 0.8 GHz and band_high fails.
     - high
     - The unit keeps L = 0.2 um (f_T,u 10.4 GHz at tt in the unit sweep of
       the self-biased unit). The upper edge is 1.99 GHz or more at every
       locked corner.
     - ``make unit-sweep`` (doc/unit_sweep.rst) and the ac bench's band_high
       row at every corner.
   * - DR2
     - At ss_cold the self-biased unit keeps about half its g_u and the gain
       falls to 8.5 to 11.5 dB.
     - high
     - Every unit is current-defined from the g_m reference, so g_u no longer
       collapses at ss_cold. The gain is 14.0 dB at ss_cold, 2 dB over the
       limit, and 14.7 dB or more at the crossings.
     - The gain and function rows at every corner, and ``make crossings``.
   * - DR3
     - With k = 1/3 and A2 = 1.8, k A2^3 = 1.85 and the null is lost. A2
       moves with g_u R_F2 over the corners.
     - high
     - g_u now tracks 1/R_S, so A2 moves only from 3.95 (ss_cold) to 4.37
       (ff_cold) in the ac bench, which prints ``a2`` at every corner. With
       the load at its own current density (DR17, DR18), the load's
       cancellation is set by its density, not by k A2^3.
     - The ac bench, and the imd3 and load_benefit rows.
   * - DR4
     - A model fitted to HD3 misjudges IMD3 by 3.6 dB or more near the
       sweet spot.
     - high
     - a3 and a5 are fitted to the complex gain of the 500 MHz fundamental
       (AM-AM and AM-PM) from one single-tone sweep, and the nonlinear branch
       has its own pole. The branch joins past the output pole, because the
       odd products lead the transistors' linear path (design notes,
       Behavioural model). The model's IMD3 at 100 mV per tone is within
       0.20 to 0.96 dB of the transistors' at the five corners in the CI run
       of revision 7c52630 (core extracted).
     - The model_agreement row at every corner (model bench).
   * - DR5
     - The R_F2 loop gain is near 1, so a margin could be taken at a stray
       crossing near 1 MHz.
     - medium
     - The stability bench takes the worst margin over every downward unity
       crossing, and prints min abs(1 + T) and the loop gain at 500 MHz
       beside it. The R_F2 loop has one crossing, near 1.2 GHz.
     - The pm_main row, ``min_return_main`` and ``loop_main_500m``;
       tests/test_loop.py.
   * - DR6
     - At ss and 1.32 V the follower and stage 1 leave no room for a 3 dB
       improvement from the load.
     - medium
     - The follower alone reads about -61 to -68 dBc at 100 mV per tone at
       the four slow points, 10 dB or more below the driver without the load
       (loadbenefit bench). The bench prints it with the no-load gain and
       peaking.
     - The loadbenefit bench (``imd3_follower_dbc``, ``gain_noload_db``,
       ``peaking_noload_db``).
   * - DR7
     - At ss_cold and 200 mV output the load's gates leave class A before
       stage 2 does.
     - medium
     - The twotone bench prints the gate swings over the pair overdrive
       (DR13). Compression is 330 mV at ss_cold.
     - The p1db and imd3 rows at every corner.
   * - DR8
     - Planted circuit faults that no row fails (R_F2 with length and width
       exchanged, a quarter sink current).
     - medium
     - R_F2 as rsil, in the schematic and the layout, aims at the model's
       gain row (model_gain, -5.16 to -3.02 dB against 12). The quarter sink,
       planted once, failed no specified row (design notes, Planted circuit
       faults), so the ac bench prints the follower's bias current and the
       project row follower_current holds it to 2 mA. The fault reads 0.80 to
       1.45 mA there.
     - The faults check of ``signoff/robdrv.toml``.
   * - DR9
     - A layout fault aimed at lvs in a configuration of kind models, which
       has no lvs check.
     - medium
     - The drawn core has its own configuration of kind analog,
       ``signoff/robdrv_core.toml``, with DRC, LVS and the planted
       drain-contact fault.
     - That configuration's drc, lvs and faults checks.
   * - DR10
     - About 250 two-tone transients take 55 to 103 minutes on two cores.
     - medium
     - Each level search runs in one ngspice session, starts from the AC
       prediction and corrects once, so it costs two transients.
     - The run times in the README.
   * - DR11
     - The active load's own loop through R_FC has a gain near 3.
     - medium
     - The core has an LF port and the stability bench probes that loop.
       With one load unit its loop gain peaks at 0.11 to 0.12, so it cannot
       oscillate.
     - The pm_load row and ``min_return_load``.

Cases raised after the first review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With k near 1/6 and x near 12, k A2^3 is far past balance and the load
       makes IMD3 about 20 dB worse.
     - high
     - Held in simulation. On the current-defined units the load makes IMD3
       worse at all four slow points for every k from 1/30 to 4/30, with or
       without a tracking gate divider and with a longer L (design notes,
       three attempts). A fourth attempt ran one load unit at six times the
       unit current, where its third-order current opposes stage 2's; it
       improves IMD3 at the cold points and not at the hot ones, and is now
       the product. The row stays open.
     - The load_benefit row (pending, with its figure) and the four attempt
       targets.
   * - 2
     - The level search reset the circuit, so each transient drew new
       mismatch and IMD3 was not taken at 100 mV.
     - high
     - The sources are changed by ``alter`` without ``reset``, and the bench
       fails when a final tone is more than 1% from 100 mV.
     - tests/test_levelsearch.py and every twotone and loadbenefit run.

Findings of the review of the current-defined units
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - A bound of 2.3 to 5.7 dB on the load's cancellation, from a 30 to 45
       degree phase between the cubic currents of stage 2 and the load. That
       is the HD3 case, and the IM3 products sit only about 14 degrees apart.
     - high
     - The bound is not used. The IMD3 split reports each product's phase
       by block and by term at the four slow points.
     - ``make loadbenefit-split`` (doc/loadbenefit/split.rst).
   * - DR13
     - Two 125 mV tones put 250 mV envelope peaks on the load's gates,
       above its pair overdrive, so the load cuts off near every peak.
     - high
     - The twotone bench prints the peak gate swing over the pair overdrive
       4 I_u / g_u for stage 2 and for the load. At tt the load's gates swing
       1.27 times its overdrive and stage 2's 0.30 times. The tracking
       divider of the second attempt keeps the load in class A and the load
       is still worse.
     - ``swing_load_over_overdrive`` and ``swing_stage2_over_overdrive`` at
       every corner, and the second load_benefit attempt.
   * - DR14
     - A DC point in the beta multiplier's zero-current state leaves VBP near
       VDD, every unit PMOS off and X and OUT2 near ground, so a level search
       fails without saying why.
     - high
     - A static start-up path that conducts while the reference current is
       below 0.2 to 0.75 of its operating value. Every bench that starts from
       the DC point prints the reference current and fails below 4.3 uA, 80%
       of its lowest design value (5.37 uA).
     - The reference check in the ac, tone, twotone, loadbenefit, stability,
       compression, startup, model, modelgain and core benches at every corner
       and sample;
       ``make reference-sweep`` (doc/reference.rst); the startup row.
   * - DR15
     - The core's PMOS gates are biased only from VBP, so a row on the core
       alone needs an ideal source or leaves the gates floating.
     - medium
     - ``signoff/robdrv_core.toml`` lists robdrv_gmref, with the follower
       and bias that load OUT2, as schematic cells, and the core bench
       instances them. Because those cells have no layout, signoff holds the
       core_a2 row open although it is met on the extracted core.
     - The core_a2 row (met at tt, ss_cold and ff_cold, listed in
       ``signoff/pending`` for the undrawn cells).
   * - DR16
     - The model, the extracted core and the faults add 40% or more to the
       56 CPU-minutes of the first cut.
     - medium
     - The core's configuration takes seconds, and its fault reruns LVS
       only. Both circuit faults aim at rows of short benches (modelgain and
       ac, a few seconds a corner). The model bench runs its single-tone
       sweep beside the transistors' two-tone, about 4 CPU-minutes a corner.
       The run is timed on 8 and on 2 cores.
     - The CI run times in the README.

Findings of the review of the model and the sink fault
------------------------------------------------------

Two changes to the plan were reviewed against the specification and the
plan alone: the model's nonlinear branch joining past the output pole with
its phase matched against IN, and the project row follower_current that the
quarter-sink fault now aims at. The review used hand calculation and small
decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The model's linear path lags 10.5 to 14.8 degrees less than the
       transistors' at 500 MHz, so its own complex gain there is 0.18 to
       0.26 of the gain away from theirs and its AM-PM is 0 to 20% of
       theirs. The fit's residual, with G0 free, does not show this.
     - medium
     - Not fixed. Carrying the phase would need an all-pass section, a third
       pole beside the two that the specification names. IMD3 comes from the
       odd branch alone and does not depend on that phase. The model bench
       prints the linear phase error at every corner, and the datasheet
       tells you to use the transistors for phase.
     - linear_phase_error_deg of the model bench.
   * - M2
     - Matching the odd share at equal input made the model's IMD3 at equal
       output differ from the transistors' by 40 log10(abs(G0)/abs(K)) dB.
     - low
     - The odd part is now matched at equal output amplitude.
     - tests/test_modelfit.py, a sweep 1 dB above the model's gain.
   * - M3
     - The fitted f_nl implies a lag of 7.8 to 9.1 degrees, while the odd
       part's a3 term alone lags 8.5 to 9.0 degrees.
     - low
     - Expected: a3 and a5 share one pole while their terms differ by up to
       9 degrees, so the pole splits the difference. The bench prints the
       implied lag (odd_lag_deg) beside f_nl.
     - odd_lag_deg of the model bench.
   * - M4
     - Beyond the fitted 200 mV the model folds back, and with a3 and a5 of
       one sign at every corner it shows no sweet spot.
     - medium
     - ``make sweetspot`` marks every level above 100 mV per tone as
       extrapolated, and the design notes and the datasheet say plainly
       that the model shows no sweet spot.
     - doc/sweetspot.rst.
   * - M5
     - The model has no DC blocking on IN and no DC level on OUT, so a DC
       offset at IN changes its gain and adds even-order products.
     - medium
     - Not fixed, for the same reason as M1. The datasheet states that the
       model is for signals only, that IN must carry no DC, and that OUT has
       no DC level.
     - The datasheet's model section.
   * - M6
     - A sink built from repeated instances would be read one instance at a
       time, and a fault that removes instances could pass.
     - medium
     - The sink is one kit device of 160 fingers (no repeated instances), and
       the fault changes that device, so the row reads the whole sink.
     - The faults check (0.80 to 1.45 mA against 2).
   * - M7
     - The row's reason (g_m within 15% at three times the load current)
       does not hold for the kit's device, whose g_m moves about 20% at 2 mA.
     - low
     - The reason is now a current margin. At 2 mA the follower's current
       never falls below two thirds of its bias at the two-tone envelope
       peak, and its slew limit into 1 pF at 500 MHz is more than three
       times the p1db limit.
     - The follower_current row.

Findings of the review beyond the specification
-----------------------------------------------

The plan beyond the specification (the load at its own current density, the
power-down mode, the datasheet's full set and every block drawn) was reviewed
by hand calculation. DR17 and DR18 concern the load at its own current
density, which is now the product. DR19 and DR20 concern the power-down mode,
which is built, and DR21 the drawn blocks, which are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR17
     - At ss_cold the load at m = 8 lowers A2 from 3.89 to about 3.06,
       under the core's own row core_a2 (3.5 V/V). N1 restores the driver's
       gain but not A2.
     - high
     - A2 is restored with R_F2. The fourth attempt chose R_F2 for every
       design from AC runs alone, so that the geometric mean of A2 over the
       four slow points equals the replica-load driver's, and ran its grid
       at that A2. The product's R_F2 is 13.3 um long, about 300 ohm at
       tt. NL = 2 cannot be restored by R_F2 at m = 6 or more (A2 stays
       under 4 up to 1.5 kohm), so the product keeps NL = 1.
     - ``make loadbenefit-attempt4`` (doc/loadbenefit/attempt4.rst), the
       core_a2 row of ``signoff/robdrv_core.toml`` on the drawn core, and
       the ac bench's a2 at every corner.
   * - DR18
     - At ss_hot VBPL sits near 0.1 V, where no mirror output stays
       saturated, and the load PMOS keeps only 0.07 to 0.14 V above V_DSsat
       before the OUT2 envelope takes 0.08 V of it.
     - high
     - Both load bias diodes are level-shifted, so no current source sits on
       VBPL or VBNL: the VBPL diode's feed enters its drain DPL, and a
       minimum-length NMOS follower from DPL sets VBPL. The VBNL diode is
       level-shifted the same way by an rppd divider halfway from its drain
       to VDD, because its V_GS at m times the unit current (0.8 to 0.95 V at
       105 C) left its feed in triode. m = 6 is the largest m whose load
       PMOS keeps 0.08 V above V_DSsat at ss_hot and at the ff, 105 C,
       1.08 V crossing.
     - ``make loadbenefit-margins`` (doc/loadbenefit/attempt4_margins.rst),
       the project row load_balance (PMOS over NMOS current of the load, at
       least 0.9 at every corner), the ac bench's VBPL, VBNL and load
       margins, and the rows pm_vbpl and pm_vbnl of the biasloops bench.
   * - DR19
     - With a 15 mV tone on the pin OUT swings about 95 mV and the supply
       current ripples 5 to 10%, so a sample-by-sample settling to 2% and
       10 mV never settles after an EN edge.
     - high
     - The wake is taken on one-period running means of the supply current
       and OUT, and on the tone's amplitude from a sliding DFT with its
       linear trend removed, settled within 2%, 10 mV and 1% of their final
       values (robdrv/wake.py).
     - tests/test_wake.py (a settling sine with a known answer, rising and
       falling, the latest of three terms, a shutdown that never settles,
       non-uniform time, garbled and missing input); the wake, wake_cold and
       wake_toggle rows of the powerdown and toggle benches at every corner;
       the powerdown bench at the crossings (design notes, section Crossings).
   * - DR20
     - At ss_hot the reference's restart, VBP's slew and the stage-1 PMOS
       gate's R_b1 C_IN,p tail add to 1.8 to 2.2 us against a 2 us limit.
     - high
     - The wake row holds 3 us at every corner. R_b1 C_IN,p is 0.198 us at
       ss_hot (R_b1 8 kohm), and VN's gate load is M1, M2 and M5 as before.
       The powerdown and toggle benches print the reference's restart, VBP's
       settling and the supply's settling apart. The wake itself is set by
       OUT's mean, which follows the follower's gate through R_G C_C2.
     - The wake, wake_cold and wake_toggle rows; restart_us, vbp_settle_us
       and wake_supply_us in the datasheet's results.
   * - DR21
     - VBP is made in the reference and VBN in the bias and mirrored in other
       blocks, so a 150 um strap carrying the follower's 4 to 5.5 mA drops 7
       to 10 mV, 7 to 10% of the unit or sink current, which a
       capacitance-only extraction of the whole driver does not show.
     - high
     - The whole drawn driver is extracted with resistance
       (``signoff/robdrv_top.toml``). The supply straps run on TopMetal2 from
       both ends of every block's rails to 30 um buses, the bias block's VSS
       returns to the follower's sink rail, M1 shares M5's sources so that
       their wiring drop is common to the mirror, and R_S is joined through
       wide risers (design notes, Drops between blocks). VBP's decoupling is
       in the reference, on the diode's own VDD rail.
     - The rows reference_drop, unit_drop and follower_drop of the whole
       driver's configuration at tt, ss_cold and ff_cold, each within 2% of
       the same extraction with every wire resistance shorted (the datasheet's
       results, from the run named there).

Findings of the fourth review
-----------------------------

The fourth review ran the landed product at points outside the locked
corners and read the plan's fifth corner, power-down mode and differential
variant. DR22 is covered in part, DR23 and DR24 are covered by the power-down
mode, and DR25 to DR27 wait for the differential variant. Each finding not
covered in full stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR22
     - At ff, 1.08 V, 105 C the unit current peaks at 114 uA and HD3 reads
       -36.3 dBc against the project's -35, IMD3 -42.1 dBc and p1db 297 mV,
       worse than at any of the four locked corners, where the crossings ran
       no two-tone or harmonic bench.
     - high
     - The lock gains ff_hot (ff, 1.08 V, 105 C, low passives), so every row
       is judged there. The crossings are to move to ff, 1.32 V, 105 C with
       the two-tone and harmonic benches.
     - Every row at ff_hot in CI (the CI run of revision 7c52630 reads HD3
       -36.33 dBc and IMD3 -42.14 dBc there, core extracted). ``make
       crossings`` runs only the powerdown bench at ff, 1.32 V, 105 C, so the
       two-tone and harmonic benches there are not covered yet (pending).
   * - DR23
     - The density load's bias has two resistive paths, the 150 kohm pair
       from VDD to DN that sets VBNL and the 150 kohm under the VBPL
       follower. Pulling VBP to VDD turns off only the VBNL feed, and each
       resistor pulled to a rail would sit across the supply at 7 to 9 uA.
     - high
     - A 10 um PMOS cuts the VBNL divider from VDD and a 5 um NMOS cuts the
       VBPL follower's resistor from VSS, both off with EN low, before VBNL
       is pulled to VSS and VBPL to VDD.
     - The powerdown bench prints each reference branch's and bias
       resistor's current with EN low (leak_divider_ua, leak_sf_ua,
       leak_vbpl_ua and the others) at every corner; the pd_current and
       pd_current_hot rows; the planted pull-up fault.
   * - DR24
     - M2 and M5, the 1:8 mirror outputs (W/L 64 each) held off at full
       supply, with the 200 um follower and the units, leak more than 1 uA
       at ff, 1.08 V, 105 C.
     - high
     - pd_current holds 1 uA at tt, ss_cold, ss_hot and ff_cold, and
       pd_current_hot 10 uA at ff_hot. Switches in the sources of M1, M2
       (under R_S) and M5 stack M2 and M5 with EN low and drop the same
       0.5 mV each with EN high. The shutdown row ends under 10 uA, which at
       every corner lies within 10 uA of the final power-down current.
     - The pd_current, pd_current_hot and shutdown rows with each block's
       leakage printed; the powerdown bench at ff, 105 C with 1.08 and 1.32 V
       (design notes, section Crossings).
   * - DR25
     - With no tail and no common-mode feedback, an input common mode
       multiplies the signal in each half's second-order term, and the two
       products add at the differential output (-60 dBc at ss_cold from
       1.3 mV at each input).
     - high
     - A common-mode bench with a 1 mV common-mode tone at 475 MHz beside the
       differential tone, holding the 975 MHz product to -60 dBc, and
       imbalance limits of 0.2 dB and 1.2 degrees.
     - Not covered yet: the differential variant is not built (pending).
   * - DR26
     - Two halves at ff, 1.32 V, 105 C draw about 42 mW against a 36 mW
       budget taken from ff_cold.
     - medium
     - The variant's power rows hold 26 mW at tt and 42 mW at every corner
       and crossing. The specification's 24 mW stays the single-ended
       driver's.
     - Not covered yet: the differential variant is not built (pending).
   * - DR27
     - ff_hot and the variant push CI to 44 to 63 minutes on 8 cores
       against the 30-minute aim.
     - medium
     - The variant's 30-sample rows run on the capacitance-only extraction,
       its fault aims at an AC-only row, and the ss_cold repeat of the
       samples is a make target.
     - Not covered yet: the variant is not built (pending). Without it the
       CI run of revision 7c52630 took 48 min 0 s on 8 cores, most of the
       added time in the power-down mode's benches, and with every block
       extracted the CI run of revision 83e01c5 took 56 min 39 s and that
       of revision bdc768d 73 min 54 s (README).

Cases raised after the fourth review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The datasheet gave capacitance-only figures as the drawn driver's,
       which with wire resistance fails input resistance, noise figure and
       the 2 pF edge.
     - medium
     - Datasheet and README say so.
     - Pending rows, from signoff sim outside CI on revision 2bbd1cd.
