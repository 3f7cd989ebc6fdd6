# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that was made.

## gm_lpm

**Stage 2 capped the LPM swing.** With wide weak-inversion input devices in stages 1 and 2, stage 2's output limited near 2 I2 R2 (about 70 mV), so XI settled at 47 mV (slow_cold) to 68 mV (tt) at c200, too small for the detector. Small moderate-inversion input devices (0.5u/0.5u) on five-unit tails raised the steady XI amplitude to 72 to 102 mV, for about 0.5 uA more. Stage 3 also runs at twice the stage 1 current for the same reason.

**Stage 3 gate bias was undefined at slow_cold.** A pseudo-resistor pair (PMOS at VGS = 0) biasing the stage 3 gate let leakage set the gate at 0.42 V against XO at 0.92 V, and the stage 3 tail fell into triode. An rhigh resistor replaced it.

**The gate-bias resistor pulled the stage 2 pole down.** A 1 Mohm rhigh from XO added its parasitic capacitance to the stage 3 gate and put the stage 2 pole at 59 MHz at tt. A 590 kohm rhigh from XI moved it to 81 MHz.

**Strong-inversion stages widened the code spread.** With stages 1 and 2 in strong inversion the spread of c200 over the corners grew and slow_hot never reached 200 ohm. The stages went back to moderate inversion.

**The quench was too weak at fast_hot and slow_cold.** The transmission gate alone spanned 1 to 29 kohm over the corners and the DC level of the crystal nodes, which only leakage set while both gm were off. At fast_hot its damping was 723 ohm instead of about 1550 ohm, so 1024 cycles left about 40 uV of the previous step's swing, and the search passed codes with Rn near 160 ohm (rn_lpm of 167 to 190 ohm over the fast_hot samples). A 2.4 kohm rppd resistor in series with the gate now sets most of the quench resistance, and a weak pull-down holds the nodes low while the switch is closed, where the gate's NMOS is strong. The damping is 1540 to 1620 ohm at every corner.

**A wider quench gate upset the HPM operating point at slow_cold.** With 4 um devices in the quench gate, the HPM operating point at slow_cold settled with XI at 0.43 V and XO at 1.05 V and HPM Rn read -115 ohm, while an AC run started from another operating point gave 486 ohm. The gate went back to 1.5 um, and R_F got a long NMOS beside its PMOS so that it stays at a few Mohm at the HPM level.

**Operating points failed where blocks are off.** With LPE low the LPM stage sources float, and the detector's hold latch is bistable whatever the mode. In the quench state slow_cold sample 5 failed its operating point in two of three runs, and HPM at slow_cold fell back to a transient operating point. The static benches now start the stage sources at VSS while LPE is low and give the latch a state, and all 36 quench runs of the corners and samples converge. Three slow_cold samples still reach their operating point only through ngspice's transient fallback.

## bias_dac and the search

**The search passed codes below 200 ohm once the start level was measured.** The envelope search started every step from an assumed 1 uV. On transistors the release from the quench leaves 2.6 nA in the arm at tt (4.2 uV at XI), because XO steps as the stage 3 load connects, and the noise adds about 1.6 nA over a growth. With the 7168-cycle dwell the pass boundary fell to 174 to 176 ohm at tt and slow_hot, below the row. The search bench now measures the start level at each corner and sample, and a 5632-cycle dwell puts the boundary at 206 to 225 ohm over the corners.

**The DAC range left little room at slow_hot.** With a nine-unit reference the searched code reached 25 at slow_hot, so the drawn core's wiring could push the guard past code 31. A seven-unit reference widens the unit to 28.6 nA, which moves c200 to 6 at slow_cold and 19 at slow_hot (nominal samples), and the detector's copy takes three of the seven units.

**The LPM current passed 6 uA at the hot corners and missed the 3 uA stretch row at tt.** With 0.5u/0.5u inputs in stages 1 and 2 and 2u/0.5u in stage 3, the stages ran in moderate inversion, and the wake bench drew 4.33 uA at tt (code 11), 7.07 uA at slow_hot (code 21) and 7.10 uA at fast_hot (code 17), gm_lpm extracted. Each attempt below is one `signoff sim signoff/winxo.toml wake` on the schematic, nominal samples, with the search logic and the model's search unchanged.

1. Inputs four times wider (2u/0.5u, 2u/0.5u, 8u/0.5u): 2.98 uA at tt (code 7) and 4.83 uA at slow_hot (code 13). Rn then rose by 130 ohm a code near c200 at slow_cold, where c200 fell to 5, so one code was no longer a small step and the guard of two codes cost more current than needed.
2. The same with a four-unit DAC output diode, which halves the stage current of a code: c200 9 at slow_cold, 12 at tt and 22 at slow_hot, but 3.19 uA at tt (code 14) and 4.85 uA at slow_hot (code 24), because the DAC's own branches now carried twice their share against the stages.
3. A fourteen-unit reference instead, with the two-unit output diode, so the DAC branches and the stages both halve: 2.98 uA at tt (code 14), 2.05 uA at slow_cold (code 11), 4.50 uA at slow_hot (code 24). The 8u input of stage 3 is too tall for the drawn device row, and its gate put the stage 2 pole at 38 MHz at slow_cold (51 MHz at tt).

The design keeps the third attempt with stage 3's input at 2u/0.13u, which fits the row and loads gate3 less: 3.09 uA at tt (code 15), 2.16 uA at slow_cold (code 12) and 4.52 uA at slow_hot (code 25) on the schematic, with the stage 2 pole at 79 MHz at tt and 59 MHz at slow_cold. In the sign-off run of commit 6d96e5d, gm_lpm extracted, the wake bench draws 3.09 uA at tt, 2.15 uA at slow_cold, 4.52 uA at slow_hot and 4.94 uA at fast_hot, so every corner is below 6 uA. The stretch row of 3 uA at tt stays missed by 0.09 uA. The detector's copy of the reference takes six of the fourteen units, so its current is unchanged. Wide inputs once capped the LPM swing below the detector's reach (the first entry of this section). The search now judges each code by the model's envelope with the compression taken from large-signal Rn, and it still holds c200 + 2 at every nominal corner of the sign-off run.

## gm_hpm and load_bank

**The HPM bypass capacitor loaded XO in LPM.** The off inverter's PMOS channel joined XO to the 19 pF bypass node at large LPM swing and loaded XO with 11 to 48 uS at 250 to 450 mV. The bypass gate is now driven by the inverted HPE so that it is not inverted in LPM, and the header sits between the bypass and the inverter.

**A minimum HPE inverter cost Rn.** Its kilohm output resistance sat in series with the bypass capacitor and Rn fell from 575 to 469 ohm. A 12 um NMOS (about 50 ohm) drives the bypass gate now.

**A very large R_F let leakage split XI and XO.** With 1 Tohm from XO to XI, gate leakage (37 pA at tt, 0.3 nA at fast_hot) pulled XI and XO about 0.5 V apart. R_F is now a long PMOS with its gate on VSS, 2.4 Mohm at the LPM level and about 225 Mohm at the HPM level.

**The bias mirror sat in triode at slow_cold.** At minimum length both inverter devices sit near their halo threshold, so at 25 uA the stack took about 1.0 V of the 1.08 V supply and left 77 mV across the mirror. The inverter's gate voltages then set the HPM current, about 18.5 uA, and HPM at slow_cold reached 23.7 or 18.7 uA depending on the starting guesses. The inverter NMOS is now 20u/0.5u, the PMOS 20u/0.2u with its well on TOP, and the mirror 80u/2u from a 16u/2u diode. At slow_cold the stack takes 0.90 V, the mirror has 182 mV across it against a knee near 150 mV, and the core draws 24.0 uA at rest. A power-up from XI held low and XO high, and from the reverse, settles to the same current within 1 nA (`make hpm-power-up`).

**The IBHP diode drew 5 uA in LPM.** The diode carried the full bench current in every LPM operating point. A transmission gate on HPE now opens the pin, a clamp holds the opened pin at VSS, and the mirror gate and TOP are parked at VDD. The pin carries at most 1.5 nA in LPM (fast_hot).

**The larger inverter lowered LPM Rn.** The off inverter adds capacitance to XI and XO in LPM, and a 30u/0.5u NMOS with a 30u/0.2u PMOS lowered LPM Rn at code 19 and slow_hot from 205.4 to 203.9 ohm. Both devices are now 20 um wide, and Rn is 205.6 ohm. Taking the R_F NMOS gate from HPE would have gained another 0.8 ohm, but at slow_cold and code 31 the LPM level sits near 0.45 V, where the R_F PMOS alone hardly conducts, and XO was still moving at the end of the 25 ms no_arm_lpm run, 0.12 V below its level with the NMOS on.

**The HPM operating point at slow_cold fell back to a transient one.** Once the bench sinks got a compliance, rn_hpm at slow_cold read -122 ohm. The operating point failed gmin and source stepping, and ngspice's transient fallback stopped before R_F had settled, with XI at 0.43 V and XO at 1.05 V. With the present gm_hpm, rn_hpm converges directly at the four corners without any starting value, but no_arm_hpm and idd_hpm at slow_cold still fall back to the transient operating point unless the floating LPM stage sources start at VSS, so the HPM decks keep that one starting value. The detector latch needs none, because it is idle in HPM and its metastable solution, where the rn_hpm and no_arm_hpm runs at tt land, changes none of their figures.

**XO overshot when LPM took over.** When HPE fell, the footer opened at once, but the header's gate was HPE_B, which also drives the 19 pF bypass gate and rises through a 2 um PMOS in about 20 ns. The rising bypass gate lifted TOP above VDD, and the still-closed header and the inverter's PMOS passed it to XO, which peaked 65 ns after LPM entry at 1.513 V at tt and 1.399 V at slow_cold, above VDD + 0.3 V (the mode-change bench). The header now has an inverter of its own and opens within a nanosecond, and a 2 um park device takes TOP's kick to VDD. Switching the controls at LPM entry with the crystal swinging now gives XO at most 0.97 V at tt and 0.95 V at slow_cold, and TOP at most 1.45 V.

**TOP fell below XO when HPM was entered.** The bypass gate HPE_B fell in about a nanosecond through the 12 um pull-down, and the 19 pF bypass capacitor took TOP, the well of the inverter's PMOS, from 1.2 V to 14 mV at tt. TOP stayed 0.505 V below the higher crystal node for several nanoseconds, which forward-biases the PMOS drain junction on every LPM-to-HPM change (a static-level entry transient at tt with the crystal removed). The bypass gate now falls through a current-limited 1u/0.5u device while the park device holds TOP at VDD, and a NOR of OFF and HPE_B (SETTLED) lets TOP go and turns the strong pull-down on only once the gate is near VSS. The same transient gives TOP at least 0.08 V above both nodes at tt, 0.05 V at slow_cold and 0.15 V at fast_hot, and the mode-change runs print the margin at each change.

**The mode quench pulled the crystal nodes to VSS under the full HPM swing.** Once the mode-change runs started from the settled HPM swing (404 mV on XI at slow_cold, against 253 mV before), the quench's pull-down on XO took the DC level of both nodes from about 0.36 V to VSS within a few microseconds, while the swing decayed over some 60 us. XI reached -0.343 V at slow_cold, below -0.3 V, and -0.279 V at tt (`make mode-change`, commit cfe0752, schematic). The pull-down moved from gm_lpm to gm_hpm, where a NOR of HPE and the inverted QUENCH turns it on only in the search's step quench, so the mode quench keeps the HPM level. gm_lpm's drawn row keeps the pull-down's place empty so that its other devices and tracks stay where they were.

## peak_det and strongarm_latch

**The hold latch added about 12 mV of hysteresis.** A NAND set-reset latch driven straight from the StrongARM outputs loaded the two sides unequally, depending on the state it held. Identical inverters now buffer both StrongARM outputs into a NOR latch, and the hysteresis is below 0.75 mV.

**The cross-coupled NMOS doubled their offset at the input.** With a wide tail the input pairs ran at about 0.6 V of overdrive, so a 5 mV shift on a cross-coupled NMOS gave 10 mV of input offset. A current-limiting tail keeps the input pairs in weak inversion, which brought that factor to about 0.3.

**A 4 to 1 pair ratio compressed the threshold.** With the threshold pair a quarter of the signal pair, 33 mV on TP - TN acted like 1.5 mV on PK - RP instead of about 8 mV, because the small pair ran in weak inversion with a large input difference. The two pairs are now equal, and the bench threshold is 11 mV.

**The detector's follower current was half its design value.** The follower bias copies the DAC's reference diode, which was drawn as nine units rather than the two units that the copy assumed, so each follower ran near 50 nA. The copy is now four of the reference's nine units.

## clock_slicer

**A rhigh current reference starved the slicer at slow_cold.** The first slicer biased its tails from a rhigh reference of about 10 nA a unit, which falls to about a third of that at slow_cold, and there the LPM chain did not square at all (145 CLK16 edges missed). The second attempt takes the LPM bias from one DAC unit on VBP (14.3 nA from the external IREF at every corner) and the HPM bias from a 2.7 Mohm rhigh, held on while VBP settles after HPE falls, and squares 15 mV at slow_cold in the nominal run.

**The diode-loaded stages skew the duty.** The gain stages are current-starved inverters with PMOS diode loads, which clip hard on one side and softly on the other, and the next stage takes about 15 ns to recover from the hard side against 2.5 ns from the soft one. The LPM duty at 80 mV is 61.7 to 66.2% at tt and up to 75.5% at slow_cold against a window of 40 to 60%, and the HPM duty reaches 57.5% at fast_hot. A differential first stage (three versions, 14 to 29 nA a side) gained only 1 to 2 at 16 MHz and never squared 15 mV, and NMOS diode clamps that made the stages symmetric cut the gain below one. The third attempt added a duty servo that integrates CLK16 against its complement onto the input bias, but the resistor mix that feeds it to the input turned the integrator proportional with about 10 mV of range, so the duty at slow_cold stayed at 71 to 75%, while its Rn cost rose to 3.46 ohm and its operating point failed at some corners. The second attempt is the one built, and the duty rows stand in the pending list.

**The chain's DC levels move with the amplitude.** Between the stages the DC level follows the rectified swing, so at slow_cold sample 1 the step from 80 to 50 mV on XI lost 11 edges. At fast_hot the starved edge stage pulls its output only to about 0.45 V, so the output inverter conducts from rail to rail in every cycle (1.5 to 4.7 uA in LPM) and sample 1 loses 62 edges. Neither is fixed.

**rhigh and pseudo-resistors between the stages.** A 3 Mohm rhigh bias at a later stage's input carried about 50 fF of its own capacitance and passed a quarter of the signal, and MOS pseudo-resistors in its place rectified an 80 mV swing and pumped the node by about 35 mV, which latched the next stage. Both were dropped, and only the input is AC-coupled.

## prescaler

**The TSPC first stages stopped the run.** The first prescaler bench stopped with a time step too small at the first stage of a TSPC flip-flop while CLK rose, where a clocked PMOS turns off with both ends near VDD, and gear, reltol, cshunt, gmin and itl4 did not help. A 0.05 ns step cap worked at 739 s a run. Decks without the crystal arm now shunt every node with 1e12 ohm and run with trtol=1, which gives the same current within 0.1% in a third of the time, and the whole-circuit decks shunt the core's nodes by name (below).

## xo_divider

**Kit flip-flops at 2 MHz cost more than the budget.** The stock flow's power report books about 63 fJ a clock cycle on each idle flip-flop, about 0.1 uA at 2 MHz, so the first divider, with its 15 flip-flops clocked at PRE's rate and the default clock tree, drew 4.08 uA against 0.4 uA. A tree of sg13g2_buf_2 without delay matching brought it to 2.59 uA. A tree of kit clock gates now clocks all but two flip-flops at a fraction of PRE (the count at 524 kHz, CLK32K's half at 131 kHz, the accumulator once a period, the synchroniser and MC only near the end of each half), and with no clock tree on PRE and the gated clocks the divider draws 0.718 uA. The two flip-flops and two gates that stay on PRE take 0.36 uA alone, so the budget would need another structure, and the row stands in the pending list.

**An unset gated rate overstated the power.** Without its edge rate set, OpenSTA gave each gated clock a rate 29 to 54% above the one that the bench's VCD shows. The power script now sets each gate output's rate from the VCD.

## Search logic

**LOAD skipped the mode quench.** The logic took LOAD before HP, so LOAD in the cycle where HP fell raised LPE one cycle later, and LOAD during the mode quench cut it short. A reset in HPM did the same, because the reset state turned both gm off and opened the bank. The bank then opened on a full HPM swing, and at tt XI peaked at 1.556 V and the bottom plates fell to -0.436 V. LOAD with HP low in the reset state, in HPM or in the mode quench now runs the whole mode quench before HOLD, and reset is the quench state (HPE and QUENCH high), from which the logic leaves through the mode quench. The logic testbench checks LOAD in the cycle of the HP fall, LOAD during the mode quench and reset while HPM runs against its reference sequencer.

**The wake bench could no longer load HOLD from reset.** With the fix above, LOAD after reset runs the 320-cycle mode quench, longer than the 300 crystal cycles of the wake run. The wake bench now compiles the logic with its registers started in HOLD at the searched code, as the analog nodes start from their operating point, and applies neither reset nor LOAD.

**CLK_EN rose before the crystal could drive the slicer.** A search ends on a failing step, so XI at HOLD is 13 to 44 mV, and HPM from power-up starts from microvolts. CLK_EN now rises in HOLD at the first DET = 1, with the detector strobed every 32 cycles until then, and in HPM after 4096 cycles, and it stays low while FAULT is set. A search first lowers the divider's run in a ClockStop state and lowers CLK_EN only after the divider's acknowledge, or after 64 cycles when the crystal has stopped.

**Forcing the divider's reset reset the search too.** The d_cosim wrapper that starts the logic in HOLD first forced the divider's reset port alone, but the port is one net with the search logic's reset, so the search went back to its quench state. The wrapper now resets the whole logic for a nanosecond and then sets the search registers.

## Layout

**The kit's via stacks left their inner metals under the minimum area.** A via_stack PCell draws each metal only as large as its via, so every stack from Metal1 to Metal3 or from Metal2 to Metal5 that did not land on a wider wire failed M2.d, M3.d or M4.d (0.144 um2). The drawing script now pads each metal of a stack to at least 0.15 um2.

**Square pads notched the tracks.** The first pads were 0.4 um squares on 0.3 um tracks, so two pads 0.2 um apart on one track left a notch that failed M2.b. Each pad is now as wide as its track and longer along it.

## Benches and measurement

**The clock path stopped the whole-circuit transients.** With the slicer and the prescaler switching, the sleep-clock run stopped with a time step too small at 4 to 12 us at tt, first at the prescaler's dynamic nodes and then at kit buffers' inner nodes, and idd_hpm with CLK_EN high stopped at 0.47 us. Named 1e12 ohm shunts on the prescaler nodes moved the stop from 4.4 to 6.9 us, shunts on every core node to 12.1 us, and 0.01 fF on every node (`cshunt`) let the run through. Static decks with the arm now shunt the clock path's inner nodes too, after the search's release deck lost its operating point at slow_cold with the slicer off. idd_hpm runs with CLK_EN low, and the slicer bench gives the clocks' HPM current.

**Gear integration damped the crystal.** With gear at 62 points a cycle, the HPM crystal decayed from 251 to 95 mV in 750 cycles, which is numerical damping alone. Every run that judges the crystal envelope uses trapezoidal integration.

**A zero resistor is not a short in ngspice.** The lossless crystal with a 0 ohm arm resistor gave an envelope ratio of 0.981 instead of 1.000, because ngspice sets the resistor to 1e-12 ohm and the trapezoidal run then loses energy. The lossless test arm is 1 micro-ohm, which gives 1.0000.

**Clipped bench sinks stalled a long transient.** The first compliant reference sinks clipped their control voltage at zero, and a search-length transient at slow_cold stopped with a time step too small at the sink node, right after the reference branch reconnected. The sinks now turn smoothly through zero (a tanh of the node voltage) and carry 1 pF, and the same run completes.

**A sine drive starting at zero phase shifted the DC levels.** The first half cycle left amp/w of charge on the node capacitances, which R_F removes only slowly, and moved the mean of XI by up to 0.25 V. Large-signal drives now start at the peak of the current, which leaves no net charge, and take Rn from whole periods at the end of the run.

**d_cosim puts the first listed node on the top bit.** The wrapper first unpacked its input vector in the opposite order, so the logic never saw its clock and its outputs stayed at reset. The wrapper now unpacks in port order.

**The logic's input bridge doubled its clock.** The adc_bridge turned levels between 0.3 and 0.7 of VDD into X, and Icarus takes both 0 to X and X to 1 as rising edges, so every counter of the logic under d_cosim ran at twice the clock and the 320-cycle mode quench lasted 160 us. The bridge now has one threshold at VDD / 2.

**The quench state's operating point failed at slow_cold.** In the quench state LPE is low, so the gm_lpm tail drains, the stage sources and the DAC sum have no DC path, and XI and XO are held only by the quench switch and its pull-down. The first sign-off run on the extracted core could not find that operating point in three of the eight slow_cold mismatch samples, and the search bench stopped there. The quench-state decks now start XI, XO and the quench switch's middle node at VSS, and every static deck shunts each node with 1e10 ohm (100 pA at a volt). With 1e12 ohm one release deck still failed; with 1e10 ohm every search and wake deck of the four corners and eight samples found its operating point without gmin or source stepping. Decks that hold the crystal arm later lost the global shunt (below).

**The global shunt loaded the crystal arm.** `.options rshunt=1e10` in the static decks also shunted the arm's inner node between Cm and Lm, which swings hundreds of volts, and acted as about 2.6 kohm in series with the arm. The release transient of the search bench runs with the arm, so the start level read about 18% low (3.41 against 4.15 uV at XI at tt). Decks that hold the arm now shunt only the core's floating nodes (the tail drains and the DAC sum in LPM, and in the HPM decks also the stage sources, the DAC branches, the detector's mirror and the latch tail). A test runs the preloaded crystal alone under the release deck's options and shunts and gets the envelope ratio of Rm alone.

**Two runs failed with the shunts on named nodes only.** The detector run at tt sample 5 stopped on a timestep at the threshold input during the strobe, and no_arm_hpm at slow_cold and 1.32 V lost its operating point, because the DAC branches and the detector's mirror float in HPM. Decks without the arm keep the global shunt, and the HPM decks shunt the branches and the mirror too. Both runs then converge.

