Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand and in small Python
models. No circuit was simulated in the review. Each finding below changed the plan,
and no limit was eased. A second reading of the revised plan added cases S1 to S3.

The last column says what shows the fix today. "Shown at tt" means that the named run
was made at the typical corner on the schematic; "later" means that the run is listed
in ``signoff/pending`` and has not been made.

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
       strobes after 7168 cycles, so a code passes only when Rn clears a boundary set
       by Lm, the dwell and the logarithm of the threshold over the start level.
     - search bench (envelope search at true Q on transistor Rn, quench and detector
       trip amplitude): shown at the four corners with eight samples each, on the
       schematic, with the searched code 0 to 2 codes above c200 and Rn at the searched
       code of 206 to 338 ohm. The model's first failing code: later.
   * - R2
     - AC-coupled grounded-source stages rectify, so the oscillating core drew 5 to
       14 uA against 3.3 uA at rest.
     - serious
     - Every stage has a DAC-fed tail with a bypassed source, so its mean current is
       fixed at any swing, and current is budgeted while oscillating.
     - wake bench ``idd_lpm_ua`` while oscillating: 3.73 uA at tt (2.48 uA at
       slow_cold, 6.62 uA at slow_hot and 6.56 uA at fast_hot, where the searched code
       is higher; the limit is stated at tt). gm_lpm driven at 123 mV on XI drew
       4.05 uA against 3.98 uA at rest (block run at tt). A logged sweep of mean IDD
       from 10 to 300 mV: later.
   * - R3
     - Three AC couplings and three inversions made a slow phase-shift loop with a
       low-frequency gain of 7 to 1500, which could motorboat with or without the arm.
     - serious
     - Tails make each stage's gain fall away below a few MHz, and one AC coupling
       remains (the stage 3 gate).
     - ``no_arm_lpm`` and ``no_arm_hpm`` with a return-ratio sweep from 10 mHz to
       1 GHz: shown at the four corners. The LPM probe sits at the gm_lpm input, which
       every LPM loop passes. The HPM sweep breaks only the loop through C0, because
       R_F lies inside gm_hpm, so the R_F loop is shown by the kick transient alone.
   * - R4
     - The logic could not see HP. A reset in HPM walked CODE to 0 or held 31, and an
       HP edge during a dwell corrupted the search.
     - serious
     - HP enters the sequencer, which freezes CODE and keeps DET_EN low in HPM, and
       runs the search again on the next LPM entry.
     - Icarus short test (reset with HP = 1, HP toggled during a dwell, START in HPM):
       passes in ``make test``. Full self-checking logic bench: later.
   * - R5
     - The 300-cycle envelope ratio only spans 0.993 (dead) to about 1.03 (healthy),
       so a wrong preload or integration method hides the answer.
     - serious
     - The crystal is preloaded at the amplitude reached at HOLD, in the small-signal
       regime, with the rest of the circuit at its operating point. The run is
       trapezoidal at T/200, and the expected ratio and the margin in ohms are printed
       beside the measured ratio.
     - RLC tests in ``make test`` (lossless, +/-5 ohm and Rm alone): pass. The tt wake
       run with the preload moved by 15%: later.
   * - R6
     - Opening the bank with a 0.45 V HPM swing nearly doubles it, so the floating
       bottom plates forward-bias the bank switches.
     - serious
     - The sequencer damps the crystal with the bank still connected before it
       enables LPM. The bank also holds each floating plate at its node's DC level.
     - Mode-change transient at slow_cold and fast_hot: later.
   * - R7
     - 80 MHz poles at slow_cold, c200 within 8 to 20 under mismatch and 6 uA could not
       all hold.
     - serious
     - The search absorbs each sample's gm, so mismatch only has to keep c200 within
       8 to 24. Devices were sized from that window, and the poles were restated.
     - gm_lpm AC run: the stage 2 pole is 81 MHz at tt and 61 MHz at slow_cold, with
       gm_eff at -5 degrees there (block run). c200 over the samples of the search
       bench spans 7 to 25, just outside the 8 to 24 window at both ends, and is listed
       in ``signoff/pending``.
   * - R8
     - A stuck or missing detector ended in HOLD at a dead code or at code 31.
     - moderate
     - DET = 0 at code 31 and DET = 1 at code 0 raise FAULT and hold code 31.
     - Icarus short test with DET forced to 1 and to 0: passes in ``make test``. The
       model search with VTHP = VTHN: later.
   * - R9
     - The two latch pairs sat at different common modes, which scaled the threshold
       by 0.27 to 3.8 over the corners.
     - moderate
     - A matched follower pair buffers VTHP and VTHN to the peak and replica common
       mode.
     - Detector trip amplitude in the search bench under one bench threshold: 28 to
       56 mV of XI over the four corners and eight samples each.
   * - R10
     - Stage gates took the code through pseudo-resistors with time constants up to
       20 ms, so a search lagged by one or two codes.
     - moderate
     - The tails take the code through a DC path from the DAC.
     - gm_lpm transient stepping CODE every dwell at slow_cold: later.
   * - R11
     - The CPU plan left out the settling of each large-signal point and the no-arm
       runs.
     - moderate
     - Large-signal Rn is fitted from a few drives at one code, and the no-arm runs
       let the steps grow once nothing rings.
     - CI total printed by ``.ci/run``: shown. One timed run of each bench at
       slow_cold: later.
   * - S1
     - Each HPM to LPM change quenched for 1024 cycles and let the crystal restart for
       about 7 ms, so the sleep clock lost about 8000 ppm over a 1 s sleep.
     - serious
     - A code that is already held is restored after a short damping of
       MODE_QUENCH_CYCLES (320 cycles) with the bank connected, and the crystal keeps
       running. Only an LPM entry without a valid code searches.
     - Icarus short test (held code restored without a search): passes. A mode-change
       check that the oscillation never falls below a usable amplitude: later.
   * - S2
     - At c200 the steady XI amplitude was about 61 mV with I3 = 0.53 uA, and a
       follower turns that into about 25 mV, so a 50 mV threshold was never passed.
     - serious
     - Stage 3 runs at twice the stage 1 current (steady XI about 100 mV at c200 at
       tt, 72 mV at slow_cold). The latch has two equal input pairs with an input
       offset sigma of about 2.9 mV (eight samples), against a bench threshold of
       11 mV, and trips at 35 mV of XI at tt.
     - search bench at the four corners with eight samples each: trip 28 to 56 mV,
       searched code 0 to 2 codes above c200. Searched codes on the model: later.
   * - S3
     - After a reset in HPM the first LPM entry could use a code that was never
       searched.
     - serious
     - A search-valid flag, cleared by reset and START and set by a finished search
       or LOAD. An LPM entry with the flag clear searches.
     - Icarus short test (reset with HP = 1, then LPM entry searches): passes.
