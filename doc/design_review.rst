Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand and in small Python
models. No circuit was simulated in that review. Each finding changed the plan, and no
limit was eased. A second reading of the revised plan added cases S1 to S3. The first
cut was then reviewed on its netlists and benches, with short runs outside CI, which
gave findings R12 to R19.

The release was reviewed in turn on its netlists, benches, logic and layout, with
independent runs outside CI, which gave findings R20 to R24. The plan of the clock outputs
was reviewed by reading it and working its cases by hand, which gave findings R25 to R29.

The last column says what shows the fix and on which run. "CI" is a sign-off run of
``.ci/run`` on a clean clone: in rows R1 to R19 and C1 the run of commit 92b2789 (gm_lpm
extracted, the other blocks on the schematic), and in rows R20 to R24 the run of commit
9fb4735 (gm_lpm, bias_dac, peak_det and strongarm_latch extracted, the HPM blocks on the
schematic), whose figures the README gives, and in rows R25 to R29 the run of commit 5600b51,
which ended SIGNOFF FAIL for winxo (see the README). A run named by its make target was made once
outside CI and its result is recorded here.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its state
   * - R1
     - The search judged the steady XI amplitude, which spreads 2.2 to 1 with rhigh
       and temperature, so no one threshold put the first failing code next to c200.
     - serious
     - The detector judges start-up. Each step quenches, releases at the code and
       strobes after the dwell, so a code passes only when Rn clears a boundary set
       by Lm, the dwell and the logarithm of the threshold over the start level.
     - search bench, the model's envelope search at true Q (stage gains, loads, poles
       and node admittances from the bench's own AC runs, start level and trip measured
       on transistors): CI, four corners with eight samples each, gm_lpm extracted.
       First failing code at c200 at the four nominal corners, searched code c200 + 2
       there and c200 + 1 to c200 + 3 over the samples, Rn at the searched code 237.3
       to 392.5 ohm.
   * - R2
     - AC-coupled grounded-source stages rectify, so the oscillating core drew 5 to
       14 uA against 3.3 uA at rest.
     - serious
     - Every stage has a DAC-fed tail with a bypassed source, so its mean current is
       fixed at any swing, and current is budgeted while oscillating.
     - ``make drive-sweep`` (schematic, XI driven and XO held): from 10 to 300 mV on
       XI the mean current rises 0.7% at tt and code 15 (3.05 to 3.08 uA) and 0.6% at
       slow_hot and code 25 (4.49 to 4.51 uA), while the fundamental Gm falls from
       111 to 7.5 uS and from 111 to 10.9 uS. The wake bench's ``idd_lpm_ua`` while oscillating: CI, 3.09 uA at tt (code 15), 2.15 uA at
       slow_cold (code 12), 4.52 uA at slow_hot (code 25) and 4.94 uA at fast_hot
       (code 22).
   * - R3
     - Three AC couplings and three inversions made a slow phase-shift loop with a
       low-frequency gain of 7 to 1500, which could motorboat with or without the arm.
     - serious
     - Tails make each stage's gain fall away below a few MHz, and one AC coupling
       remains (the stage 3 gate).
     - ``no_arm_lpm`` and ``no_arm_hpm`` with a return-ratio sweep from 10 mHz to
       1 GHz: CI, four corners, ring ratio at most 4.9e-04. The LPM probe sits
       at the gm_lpm input, which every LPM loop passes. The HPM sweep breaks only the
       loop through C0, because R_F lies inside gm_hpm, so the R_F loop is shown by
       the kick transient alone.
   * - R4
     - The logic could not see HP. A reset in HPM walked CODE to 0 or held 31, and an
       HP edge during a dwell corrupted the search.
     - serious
     - HP enters the sequencer, which freezes CODE and keeps DET_EN low in HPM, and
       runs the search again on the next LPM entry.
     - Icarus short test (reset with HP = 1, HP toggled during a dwell, START in HPM):
       passes in ``make test``. Logic bench (``logic_bench``, CI): reset in HPM, HP
       during a dwell and during a step quench, START in HPM, each against the
       reference sequencer, no failure.
   * - R5
     - The 300-cycle envelope ratio only spans 0.993 (dead) to about 1.03 (healthy),
       so a wrong preload or integration method hides the answer.
     - serious
     - The crystal is preloaded at the amplitude reached at HOLD, in the small-signal
       regime, with the rest of the circuit at its operating point. The run is
       trapezoidal at T/200, and the expected ratio and the margin in ohms are printed
       beside the measured ratio.
     - RLC tests in ``make test`` (lossless, +/-5 ohm and Rm alone): pass.
       ``make preload-sweep`` at tt (schematic, code 15): the preload moved to 0.85
       and 1.15 of 34.3 mV gives ratios of 1.01611 and 1.00962, 96 and 58 ohm of
       margin against 95 and 65 ohm expected, so the sign holds.
   * - R6
     - Opening the bank with a 0.45 V HPM swing nearly doubles it, so the floating
       bottom plates forward-bias the bank switches.
     - serious
     - The sequencer damps the crystal with the bank still connected before it
       enables LPM. The bank also holds each floating plate at its node's DC level.
       The first mode-change runs showed that gm_hpm stayed on during the mode quench,
       which then damped by only 154 ohm net at slow_cold, and that the plate of XO
       fell to -0.38 V when the bank opened. gm_hpm now also takes QUENCH and is off
       during the mode quench.
     - ``make mode-change`` at slow_cold and fast_hot (schematic, search logic through
       d_cosim), also at tt: XI, XO and both plates stay within -0.3 V and VDD + 0.3 V
       at every corner (lowest -0.21 V on XI at slow_cold, plates at least -0.073 V,
       XO at most 1.145 V at fast_hot). After the change the LPM envelope grows at tt
       and fast_hot (35 and 90 ohm of margin), and at slow_cold it starts just above
       its steady swing and settles towards it (-3.8 ohm at 62 mV, -5.8 ohm expected
       from the block sweep).
   * - R7
     - 80 MHz poles at slow_cold, c200 within 8 to 20 under mismatch and 6 uA could not
       all hold.
     - serious
     - The search absorbs each sample's gm, so mismatch only has to keep c200 within
       the DAC range. Devices were sized from that window, and the poles were
       restated. The window is now c200 + 3 at most 31 and c200 at least 4 at
       slow_cold (R15).
     - gm_lpm AC run: the stage 2 pole is 81 MHz at tt and 61 MHz at slow_cold, with
       gm_eff at -5 degrees there (block run on the first cut). The model fits the poles
       to the extracted core's AC runs at 16 MHz (search bench, CI): the stage 2 pole is
       60 MHz at tt, 45 MHz at slow_cold and 79 to 81 MHz at the hot corners, below the
       80 MHz of the plan at tt and slow_cold, the stage 1 pole 100, 75 and 130 to 136 MHz,
       and gm_eff lies at -11 to -12 degrees at slow_cold and +2 to +19 degrees
       elsewhere. The search absorbs the lost gain, so
       no row moves; the pole budget is not met as planned. c200 over the samples:
       CI, 9 to 10 at slow_cold, 12 to 14 at tt, 18 to 20 at fast_hot and 21 to 24 at
       slow_hot, held by the project rows ``dac_headroom`` and ``dac_floor``.
   * - R8
     - A stuck or missing detector ended in HOLD at a dead code or at code 31.
     - moderate
     - DET = 0 at code 31 and DET = 1 at code 0 raise FAULT and hold code 31.
     - Icarus short test with DET forced to 1 and to 0: passes in ``make test``. Logic
       bench (CI): DET stuck high and stuck low end in FAULT at code 31, and LOAD, START
       and HP after the FAULT behave as the reference says, no failure. The model's
       search holds code 31 with FAULT for a trip below the start level and for a
       crystal that never starts (``tests/test_model.py``).
   * - R9
     - The two latch pairs sat at different common modes, which scaled the threshold
       by 0.27 to 3.8 over the corners.
     - moderate
     - A matched follower pair buffers VTHP and VTHN to the peak and replica common
       mode.
     - Detector trip amplitude in the search bench under one bench threshold: CI,
       28.2 to 44.7 mV of XI over the four corners and eight samples each.
   * - R10
     - Stage gates took the code through pseudo-resistors with time constants up to
       20 ms, so a search lagged by one or two codes.
     - moderate
     - The tails take the code through a DC path from the DAC.
     - ``make code-step CORNER=slow_cold`` (schematic, motional arm removed): a search
       from code 31 to code 2 with the 1024-cycle quench and 5632-cycle dwell. At each
       strobe the three stage currents equal their DC values at that code within
       0.005% and VB within 0.01 mV (run on the circuits of commit 6d96e5d).
   * - R11
     - The CPU plan left out the settling of each large-signal point and the no-arm
       runs.
     - moderate
     - Large-signal Rn is fitted from a few drives at one code, and the no-arm runs
       let the steps grow once nothing rings.
     - One timed ``signoff sim`` of each bench at slow_cold, nominal sample, with three
       other simulations on the machine: rn_hpm 6 s, no_arm_hpm 12 s, no_arm_lpm
       16 s, idd_hpm 137 s, search 218 s, wake 362 s, and rn_core 2 s. The search is
       over the plan's 2 minutes, because it now adds the release transient and the
       noise run. The model's stage sweep adds 9 to 13 s to each search run and the
       model bench takes 12 to 13 s a corner (``signoff sim``, three runs at once). CI
       total printed by ``.ci/run`` on a clean clone of commit 92b2789: 1322 s, with
       nothing else running (1760 s for commit 6d96e5d beside three mode-change runs).
   * - S1
     - Each HPM to LPM change quenched for 1024 cycles and let the crystal restart for
       about 7 ms, so the sleep clock lost about 8000 ppm over a 1 s sleep.
     - serious
     - A code that is already held is restored after a short damping of
       MODE_QUENCH_CYCLES (320 cycles) with the bank connected, and the crystal keeps
       running. Only an LPM entry without a valid code searches.
     - Icarus short test (held code restored without a search): passes. Logic bench
       (CI): HP to LPM with a valid code restores it after the mode quench, no failure.
       ``make mode-change`` at tt, slow_cold and fast_hot: the
       held code stays in HOLD, XI falls to 16 to 27 mV at the end of the mode quench,
       LPM starts at 36 to 62 mV and grows, or at slow_cold settles slowly towards its
       steady swing, and HPM comes back within a few microseconds of HP.
   * - S2
     - At c200 the steady XI amplitude was about 61 mV with I3 = 0.53 uA, and a
       follower turns that into about 25 mV, so a 50 mV threshold was never passed.
     - serious
     - Stage 3 runs at twice the stage 1 current. The latch has two equal input pairs
       with an input offset sigma of about 2.9 mV (eight samples), against a bench
       threshold of 11 mV.
     - search bench, the model's search with the trip measured on transistors: CI,
       trip 28.2 to 44.7 mV, searched code c200 + 2 at the four nominal corners and
       c200 + 1 to c200 + 3 over the eight samples of each corner.
   * - S3
     - After a reset in HPM the first LPM entry could use a code that was never
       searched.
     - serious
     - A search-valid flag, cleared by reset and START and set by a finished search
       or LOAD. An LPM entry with the flag clear searches.
     - Icarus short test (reset with HP = 1, then LPM entry searches): passes. Logic
       bench (CI): reset in HPM and LOAD in HPM, no failure.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its state
   * - R12
     - The search started every step from an assumed 1 uV. On transistors the release
       from the quench leaves 2.6 nA in the arm at tt (4.2 uV at XI), and the noise
       adds about 1.6 nA over a growth, so the pass boundary fell to about 175 ohm,
       below the row.
     - serious
     - The search bench measures the start level at each corner and sample: a
       trapezoidal release transient at c200 (the motional current fitted from 4 to
       12 us after release and taken back to the release at the small-signal growth
       rate), and the noise start sqrt(S / a) / 2 Lm from the .noise density S at the
       arm's port and the growth rate a, whichever is larger. The dwell is 5632
       cycles, which puts the boundary near 210 ohm. The architecture is unchanged.
     - search bench: CI prints ``start_level_uv``, ``rb_ohm``, ``window_low_ohm`` and
       ``window_high_ohm`` beside ``searched_code`` at every corner and sample. Start
       level 2.18 to 5.69 uV, Rb 210.7 to 275.1 ohm, inside its window in every
       sample (project row ``search_boundary``). The noise formula is tested against a
       seeded simulation of a growing resonator in ``make test``.
   * - R13
     - The gm_hpm mirror was in triode at slow_cold (77 mV across it), so HPM drew
       about 18.5 uA set by the inverter's gate voltages, and the HPM operating point
       depended on nodesets.
     - serious
     - A 20u/0.5u NMOS and a 20u/0.2u PMOS (well on TOP) need 0.88 V at slow_cold,
       leaving 182 mV across an 80u/2u mirror against a knee near 132 mV. The HPM
       decks carry no nodeset; a 1e13 ohm shunt on every node lets their operating
       points converge directly at every corner and crossing.
     - ``make hpm-power-up`` (slow_cold, supply and references ramped, XI low and XO
       high against the reverse): both starts settle at 24.039 uA, within 0.2 nA, and
       idd_hpm's operating point reads 24.037 uA. ``idd_hpm`` at slow_cold
       (``signoff sim``): 24.70 uA while oscillating. Project row
       ``no_arm_hpm_cold_high_supply`` keeps the crossing where the operating point
       once failed.
   * - R14
     - IBHP kept flowing in LPM, 5 uA that a chip would add to the LPM budget.
     - moderate
     - A transmission gate on the gm enable opens the IBHP pin and a clamp holds it
       at VSS. The DAC reference is opened while LPE is low, with its pin clamped too.
     - wake bench prints ``iref_pin_ua`` and ``ibhp_pin_ua`` apart: CI, IREF 0.200 uA
       at every corner and IBHP at most 1.5 nA (fast_hot) while the core runs in LPM.
   * - R15
     - The DAC range had little headroom at slow_hot (c200 23 to 25), so the drawn
       core could push the guard past code 31.
     - moderate
     - The reference diode is seven units, so a DAC unit is 28.6 nA, about 29% more
       than before. Since the fix of R16 the reference is fourteen units (14.3 nA a
       unit) and each code gives the stages half the current, against stages with more
       gm for each uA.
     - search bench prints c200 and ``rn_code_31_ohm`` at every corner and sample: CI,
       9 to 10 at slow_cold, 12 to 14 at tt, 18 to 20 at fast_hot and 21 to 24 at
       slow_hot, Rn at code 31 338 (slow_hot) to 2058 (slow_cold) ohm. Project rows
       ``dac_headroom`` (c200 at most 28) and ``dac_floor`` (c200 at least 4 at
       slow_cold).
   * - R16
     - The LPM current exceeds 6 uA at the hot corners, where the searched code is
       higher.
     - moderate
     - The input devices of the three stages run nearer weak inversion (2u/0.5u in
       stages 1 and 2, 2u/0.13u in stage 3), so each stage gives more gm for its
       current, and the DAC unit is halved (R15) so that the guard of two codes costs
       half as much. Three attempts are recorded with the design failures. Before the
       fix the wake bench drew 4.33 uA at tt (code 11), 7.07 uA at slow_hot (code 21)
       and 7.10 uA at fast_hot (code 17), gm_lpm extracted.
     - wake bench ``idd_lpm_ua`` at every corner: CI, 3.09 uA at tt (code 15), 2.15 uA
       at slow_cold (code 12), 4.52 uA at slow_hot (code 25) and 4.94 uA at fast_hot
       (code 22), below 6 uA at every corner. The stretch row of 3 uA at tt stays
       missed by 0.09 uA.
   * - R17
     - At slow_cold and code 31 the stage 1 and stage 3 tail drains sit below their
       saturation voltage, so the top codes compress.
     - low
     - None at first. Rn at code 31 was still many times the row at slow_cold, and c200
       there was about 6, far from the compressed codes. The fix of R16 gives the tails
       half the current at each code and lowers the input devices' VGS, which lifts the
       tail drains.
     - search bench log prints the tail drains and VB at code 31: CI at slow_cold,
       tail1 271 to 299 mV, tail2 433 to 450 mV, tail3 129 to 190 mV and VB 322 to
       328 mV over the nominal run and eight samples (before the fix of R16, tail1 22
       to 36 mV and tail3 47 to 58 mV).
   * - R18
     - The bench crystal was typed in five places.
     - low
     - One include, ``benches/crystal.inc``, with parameters for Rm, C0 and the pads,
       holds the pads, the shunt and the arm, and the Python constants are read from
       it.
     - Every deck and command bench includes it; the RLC tests in ``make test`` run on
       it.
   * - R19
     - A checkout path with capitals broke the wake bench silently.
     - moderate
     - The deck names the logic image by its lowercase file name in the run folder,
       and every bench stops on "Unable to open input file" and on "mismatched
       XSPICE/co-simulator" counts.
     - ``make test``: the logic is loaded through d_cosim from a folder with capitals
       and holds its code, and the log filter is tested on both messages.
   * - C1
     - At the crossing of ss, -20 C and 1.32 V the HPM operating point of
       ``no_arm_hpm`` failed and the run could not be simulated.
     - moderate
     - The 1e13 ohm shunt of R13.
     - ``make crossings``: every row met at the five crossings (see the README).
       Project row ``no_arm_hpm_cold_high_supply``.

Review of the release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its state
   * - R20
     - The logic took LOAD before HP, so LOAD in the cycle of the HP fall, or during the
       mode quench, opened the bank on a full HPM swing, and so did a reset in HPM: at tt
       XI peaked at 1.556 V and the bottom plates fell to -0.436 V.
     - serious
     - LOAD with HP low in the reset state, in HPM or in the mode quench takes the code
       and runs the whole mode quench before HOLD. Reset is the quench state (HPE 1,
       QUENCH 1, LPE 0), and the logic leaves it through the mode quench. The wake bench
       now starts the logic in HOLD, because LOAD after reset quenches.
     - ``make logic`` and CI: the cases "LOAD in the cycle of the HP fall", "LOAD during
       the mode quench" and "reset while HPM runs" pass against the reference sequencer,
       which also checks the reset state's levels on every case (93 cases, 0 failures).
       ``make mode-change-load`` at tt and slow_cold (commit 9576ad0): XI -0.109 to
       1.088 V and -0.152 to 1.064 V, plates -0.225 to 1.087 V, every node within -0.3 V
       and VDD + 0.3 V.
   * - R21
     - The mode-change runs started HPM at 0.63 to 0.84 of the settled swing, so the node
       ranges, the LPM start and the quench were shown from a smaller swing.
     - moderate
     - Every HPM start (mode change, ``idd_hpm`` and ``hpm_power_up``) is preloaded with
       the settled motional current that the model bench's driven runs give at that
       corner. ``idd_hpm`` and ``hpm_power_up`` became command benches for that.
     - ``make mode-change`` at tt, slow_cold and fast_hot (commit 9576ad0), from 0.468,
       0.519 and 0.389 mA (382, 404 and 334 mV on XI): the table in the README. The first
       runs from the settled swing (commit cfe0752) took XI to -0.343 V at slow_cold as the
       mode quench pulled the nodes to VSS, which was fixed (design failures, gm_hpm).
       CI: ``idd_hpm`` at tt from the settled swing, 25.07 uA (30.07 uA with the IBHP pin
       current). ``make hpm-power-up`` at slow_cold (commit 9fb4735), the crystal let go at
       0.518 mA: both starting states settle to 24.04 uA within 0.2 nA, with 182 mV across
       the mirror.
   * - R22
     - Entering HPM, the bypass gate edge pulled TOP, the PMOS well, 0.498 V below XO at tt
       and 0.595 V at fast_hot.
     - moderate
     - The bypass gate falls through a current-limited device while the park device holds
       TOP at VDD, and a NOR of OFF and the gate releases TOP and turns the strong
       pull-down on once the gate is low.
     - ``make mode-change`` prints the lowest TOP - max(XI, XO) around each change:
       -0.002, 0.005 and 0.000 V from HPM to LPM and 0.072, -0.051 and 0.152 V from LPM to
       HPM at tt, slow_cold and fast_hot (commit 9576ad0).
   * - R23
     - A global ``rshunt`` loaded the crystal arm's inner node like about 2.6 kohm in
       series, so the release deck read the start level 18% low.
     - moderate
     - Decks that hold the arm shunt only the core's floating nodes by name. Decks without
       the arm keep the global shunt, which their operating points need.
     - ``make test``: the preloaded crystal alone under the release deck's options and
       shunts gives the envelope ratio of Rm alone (0.99292 against 0.99296), and with a
       global shunt about -2640 ohm. CI (commit 9fb4735, every LPM block extracted): start
       level 4.26, 2.67, 5.41 and 6.67 uV on XI at tt, slow_cold, slow_hot and fast_hot
       (2.65 to 6.76 uV over the samples), Rb 216.0, 275.0, 221.1 and 217.4 ohm, each in its
       window in every sample.
   * - R24
     - The datasheet named the folder of its run on the machine that made it.
     - low
     - The datasheet names its run by command, commit and date.
     - ``make test``: the datasheet test on a made-up run checks the first line for the
       command, the commit and the date, and for no folder.

Review of the clock-output plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its state
   * - R25
     - Kit flip-flops at 16 MHz would cost about 0.3 uA each, so a divider of kit cells on
       CLK16 could not meet the sleep-clock budget.
     - serious
     - A transistor prescaler (a divide-by-2/3 cell of two TSPC flip-flops and two static
       toggle stages) divides CLK16 by 8 or 9, and xo_divider counts 61 of its periods,
       most of its flip-flops behind kit clock gates at a fraction of PRE.
     - CI: the slicer bench gives the prescaler's current on the slicer's own CLK16
       (``prescaler_current``, at most 0.3 uA at tt), and the flow gives the divider's
       (``divider_current``, 0.718 uA at tt, missed against 0.4 uA after four recorded
       designs and listed in the pending list). The sleep-clock bench gives LPM with the
       clocks running (``idd_sleep_clock``).
   * - R26
     - CLK_EN rose before the crystal could drive the slicer: at HOLD after a search, in
       HPM from power-up and with FAULT set.
     - serious
     - CLK_EN rises in HOLD at the first DET = 1 (the detector strobed every 32 cycles
       until then) and in HPM after 4096 cycles, stays low while FAULT is set, and CLK_OK
       rises once the divider has started.
     - ``make test`` and CI: the logic bench predicts CLK_EN, CLK_RUN and CLK_OK on every
       cycle of its 100 cases, among them HOLD entered below the trip, HPM from power-up,
       an HP fall before the HPM count, and the three FAULT cases, with 0 failures. The
       short test checks the detector on in HOLD until the first DET = 1.
   * - R27
     - The mode quench takes XI to about 20 to 37 mV, below a slicer that needs 30 mV.
     - serious
     - The slicer's input is AC-coupled and biased at its replica's trip point, and the
       slicer bench follows a mode change's envelope down to 15 mV with the DC steps of
       both changes.
     - CI: the slicer bench at four corners with two mismatch samples each. The slicer
       squares 15 mV at tt and slow_hot in every run, but loses edges at slow_cold and
       fast_hot in sample 1, and its duty is outside its windows. These rows stand in the
       pending list after three recorded designs (design failures, clock_slicer).
       ``make mode-change`` counts CLK16 cycles lost at each change but was not run with
       the clock path (pending list).
   * - R28
     - A pseudo-resistor could not follow the DC steps of a mode change.
     - serious
     - XI alone is tapped, through 20 fF, and the input is biased through about 1.1 Mohm
       of rhigh, which costs about 1.1 ohm of LPM Rn.
     - The slicer bench steps XI's DC level by 0.71 V with a 4 us time constant, at 15 mV
       into LPM and at 30 mV back into HPM. ``make rn MODE=lpm CODE=15 CORNER=tt`` with and without a
       slicer in the core gave 320.91 and 319.78 ohm (a run outside CI).
   * - R29
     - CLK_EN gated CLK16 at a random point of its cycle, so a runt pulse could upset the
       divider, and with no edge after it the divider could not finish its period.
     - serious
     - To stop, the logic lowers the divider's run in a ClockStop state; the divider ends
       a low half period, halts at its reset count with CLK32K low and acknowledges, and
       only then CLK_EN falls. The divider's flip-flops are clocked through kit clock
       gates. A restart is from the reset count.
     - CI: the divider bench (2344 periods and 197,373 checks: every period 488 or 489,
       nine 489s in every 32, duty, a stop at every one of the 61 PRE positions of both
       halves and a restart after each, 300 random resets) with 0 failures, and its
       planted fault (a halt at the end of a high half) caught. The logic bench covers
       START while the clocks run, with the divider acknowledging at once, after 17 and 33
       cycles and never (the 64-cycle time-out).

