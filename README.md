# Winxo

Winxo is a dual-mode 16 MHz crystal-oscillator core for IHP SG13G2. It is the reference clock and the sleep clock of a Bluetooth Low Energy radio. In high-performance mode (HPM) a one-stage Pierce gm drives the crystal with 6 pF of cap_cmim load on each node. In low-power mode (LPM) the load bank is disconnected and a three-stage common-source gm with rhigh loads keeps the crystal running on a few microamps, because negative resistance grows with the inverse square of the load capacitance. At start-up a search logic trims the LPM bias: it steps a five-bit bias DAC down from full code while an amplitude detector sees the crystal start within a fixed dwell, then adds two codes of guard. Two clock outputs serve the chip: CLK16, the crystal clock squared to the rails by a slicer in both modes, and CLK32K, a 32.768 kHz sleep clock that a transistor prescaler and a synthesised divider make from it (488 or 489 crystal cycles a period, 15625 in every 32 periods). The LPM path is drawn (gm_lpm, bias_dac, peak_det and strongarm_latch), and every LPM row is judged on their extracted netlists. Every device is sg13_lv, from 1.08 to 1.32 V over -20 to 70 C.

```
                 IBHP                                          VTHP VTHN
                  |                                              |   |
             +---------+    +-----------+                 +----------+    +-----------------+
   XI -+-----| gm_hpm  |----| load_bank |                 | peak_det |----| strongarm_latch |-- DET
       |     +---------+    +-----------+                 +----------+    +-----------------+
       |  HPE QUENCH |         HPE |                        ^ XI   DET_EN        ^ DET_CLK
       |     +-------------------------+                    |                    |
       +-----| gm_lpm (3 stages, tails,|---- XO       +-------------------------------+
       |     | quench switch XI-XO)    |              | xo_search (RTL, 1 MHz clock)  |<- HP, START,
       |     +-------------------------+              | search and mode sequencing    |   LOAD, LOAD_CODE,
       |       ^ VB   LPE  QUENCH                     +-------------------------------+   RST_N
       |     +----------+   CODE[4:0]                    | CODE HPE LPE QUENCH DET_EN DET_CLK HOLD FAULT
       |     | bias_dac |<--------------------------------+
       |     +----------+<-- IREF                       | CLK_EN, and RUN and STOPPED with the divider
       |                                                  v
       +------------------------------------------> +--------------+ CLK16 +-----------+ PRE +------------+
              XI, AC-coupled                        | clock_slicer |------>| prescaler |---->| xo_divider |-- CLK32K
                                                    +--------------+   |   | by 8 or 9 |<----| (RTL)      |-- CLK_OK
                                                                       |   +-----------+  MC +------------+
                                                                       +-- CLK16
   [crystal between XI and XO: 16 MHz, Cm 1.95 fF, Rm 42.5 ohm, C0 1 pF, 4 pF pad and trace per node]
```

## Results

The figures of the core's rows come from the sign-off run that `.ci/run` made on a clean clone of commit 9fb4735 (SIGNOFF PASS for all five configurations, 865 s of wall time and 5631 s of CPU time on 8 cores), before the clock path was added, except the schematic column, which is one `signoff sim signoff/winxo.toml search wake model rn_hpm idd_hpm no_arm_hpm no_arm_lpm --corner tt --schematic --samples 0` of the same commit. The clock rows come from the clean-clone run of commit 5600b51, which ended SIGNOFF FAIL for winxo: with the clock path in the core, the search bench's release deck lost its operating point at slow_cold in six of nine runs, so the search and wake rows were not measured at slow_cold, and one slicer run (fast_hot, sample 2) stopped before its post script. At tt that run gave 2.82 uA of LPM current (now a time average), an envelope ratio of 1.0234 and 271.0 ohm of Rn at the searched code (272.1 ohm before the clock path). These items stand in the pending list. In the sign-off runs gm_lpm, bias_dac, peak_det and strongarm_latch are their extracted layouts, and gm_hpm, load_bank, clock_slicer and the prescaler are schematics. The typical corner is tt at 1.2 V and 27 C. The worst value is over the four corners of the limits, with mismatch samples where the row asks for them.

| Figure | Limit | Schematic, tt | Extracted, tt | Worst of the corners | Bench |
|---|---|---|---|---|---|
| Low-power Rn at the searched code, every corner and sample | at least 200 ohm | 320.9 ohm (code 15) | 272.1 ohm (code 14) | 224.9 ohm (fast_hot, sample 1) | search |
| Searched code above the lowest code meeting 200 ohm, model | at most 3 | 2 | 1 | 2 (slow_cold) | search |
| Whole circuit, envelope ratio over 300 cycles | at least 1 | 1.0091 | 1.0258 | 1.0081 (slow_cold) | wake |
| Whole circuit, code held | 1 | 1 | 1 | 1 | wake |
| High-performance Rn | at least 250 ohm | 509.3 ohm | not drawn | 496.4 ohm (fast_hot) | rn_hpm |
| Low-power supply current at tt | at most 6 uA | 3.08 uA | 2.88 uA | stated at tt (4.74 uA at fast_hot) | wake |
| High-performance supply current at tt, without and with the 5 uA IBHP pin current | at most 50 uA | 25.07 uA, 30.07 uA | not drawn | stated at tt | idd_hpm |
| Ring ratio without the arm, LPM at code 31 | at most 0.5 | 2.2e-06 | 0 | 4.9e-04 (slow_hot) | no_arm_lpm |
| Ring ratio without the arm, HPM | at most 0.5 | 0 | not drawn | 0 | no_arm_hpm |
| Mode-to-mode pulling, model | at most 250 ppm | 156.7 ppm | 156.2 ppm | 163.8 ppm (slow_cold) | model |
| Model against transistors, Rn at the searched code | at most 15% | 0.016% | 0.035% | 0.035% (tt) | search |
| Logic bench failures | 0 | | | 0 | logic |
| Outputs unknown after reset | 0 | | | 0 | logic |
| Setup and hold slack of the routed logic, slow and fast corners | at least 0 ns | | | 797.48 ns, 0.09 ns | flow |
| Routing violations | 0 | | | 0 | flow |
| Phase noise at 1 kHz, HPM, estimate from .noise (stretch) | at most -125 dBc/Hz | -140.7 dBc/Hz | -140.7 dBc/Hz | -138.9 dBc/Hz (fast_hot) | model |
| Low-power supply current at tt (stretch) | at most 3 uA | 3.08 uA, missed | 2.88 uA | met at tt | wake |
| Rb inside its window (project row) | 1 | 1 | 1 | 1 | search |
| c200 (project rows) | 4 to 28 | 13 | 13 | 8 (slow_cold) to 24 (slow_hot) | search |
| DAC smallest code step (bias_dac) | at least 0.25 of the mean step | | | 0.469 (slow_cold, sample 7) | dac_steps |
| Detector gain PK - RP per mV of XI (peak_det) | at least 0.15 | | | 0.228 (slow_hot, sample 2) | peak_gain |
| Latch wrong decisions at 10 mV overdrive (strongarm_latch) | 0 | | | 0 | latch_strobe |
| Rn of the drawn gm_lpm alone at full code | at least 200 ohm | | | 340.3 ohm (slow_hot, sample 2) | rn_core |
| CLK16 edges missed through a mode change's envelope down to 15 mV (clock_slicer and prescaler) | 0 | | 0 | 62 (fast_hot, sample 1), missed | slicer |
| CLK16 duty in HPM at 380 mV | 45 to 55% | | 51.75% | 57.5% (fast_hot, sample 1), missed | slicer |
| CLK16 duty in LPM at 80 mV | 40 to 60% | | 62.11%, missed | 75.5% (slow_cold, sample 1), missed | slicer |
| Slicer current in LPM and in HPM at tt | at most 0.5 uA and 5 uA | | 0.470 uA, 2.937 uA | stated at tt | slicer |
| Prescaler current at tt | at most 0.3 uA | | 0.261 uA | stated at tt | slicer |
| Prescaler ratio with MC low and high, periods off the pattern | 8, 9, 0 | | 8, 9, 0 | 8, 9, 0 in every measured run | slicer |
| Divider bench failures, divider current at tt (flow power report) | 0, at most 0.4 uA | | | 0, 0.718 uA, missed | logic, flow |
| LPM with the sleep clock at tt (goal: core, slicer, prescaler and divider rows added) | at most 4.5 uA | | 4.27 uA (commit 5600b51) | stated at tt | goal |
| Slicer's HPM phase-noise floor, estimate from .noise at 380 mV | none | | -121.6 dBc/Hz (`signoff sim signoff/winxo.toml slicer_noise --corner tt`, circuits of commit 5600b51) | | slicer_noise |

The logic and the flow simulate no process corner, so their figures stand in the last column, and the drawn blocks' own rows are judged on their extracted netlists only. The search bench runs the model's search on each corner's and sample's own parameters and prints the start level that it measures on transistors (2.65 to 6.76 uV at XI), the pass boundary Rb that follows from it with the 5632-cycle dwell (187.3 to 317.6 ohm), and the window (Rn(c200 - 2), Rn(c200 + 2)] in which Rb must lie, which it does in every sample. The searched code is one or two codes above c200 at the nominal corners, and one to four over the samples (four at slow_hot sample 1, which the search_margin row, stated at the nominal corners, does not judge). Rn at the searched code spans 224.9 ohm (fast_hot, sample 1) to 471.0 ohm (slow_cold, sample 4). The LPM current is 2.88 uA at tt (code 14), 2.14 uA at slow_cold (code 12), 4.52 uA at slow_hot (code 25) and 4.74 uA at fast_hot (code 21), below the 6 uA that the specification states at tt at every corner. The HPM current is measured from the settled motional current that the model bench finds (0.468 mA at tt, 381 mV on XI).

The extracted detector trips at 28.2 mV on XI at tt, against 44.7 mV on the schematic, because the drawn latch's decision point and the extracted follower gain differ from the schematic's. The search absorbs the detector's offset, so the boundary Rb moves from 245.3 to 216.0 ohm, the searched code at tt from 15 to 14, and the LPM current at tt from 3.08 to 2.88 uA. The 3 uA stretch row is therefore met on the extracted netlists at tt, with 0.12 uA to spare, and still missed by 0.08 uA on the schematic. Over the samples the trip spans 17.8 mV (fast_hot, sample 1) to 56.3 mV (slow_hot, sample 4).

A search run takes 80 to 112 s of CPU time in the sign-off run (`cpu_s` in its log, 36 runs sharing 8 cores). Before its detector runs were cut to the detector alone with one strobe, its four large-signal drives to one stepped drive and its release to T/50, one `make search CORNER=tt` of commit 6a47421 took 171 s on an idle machine.

### Layout

Each LPM block is drawn by its own klayout.db script in `layout/` from the kit's PCells, with explicit placement and wires, and `make gds` draws all four. Each passes the kit's DRC with no error and matches its schematic in LVS in the sign-off run, and its extracted netlist is what the core's rows simulate. The wires between the blocks keep their estimated loads in `spice/winxo.spice` until the top is assembled.

| Block | Size | Area | Extracted wiring | Matching |
|---|---|---|---|---|
| gm_lpm | 132.9 x 79.9 um | 10,622 um2 | 178 fF | twenty tail units in one row in one orientation with a dummy at each end, each stage's units spread along it, the three rhigh loads side by side |
| bias_dac | 67.1 x 23.8 um | 1,594 um2 | 105 fF | the fourteen reference units and the 31 branch units in one row of PMOS units, mirrored about the single unit of branch 0, with a dummy at each end |
| peak_det | 154.7 x 78.6 um | 12,166 um2 | 244 fF | peak and replica followers in ABBA order with their sinks in the same order, the threshold pair beside them, the four hold capacitors side by side |
| strongarm_latch | 29.9 x 59.8 um | 1,785 um2 | 138 fF | the four input devices as 10u units in two rows (ACBDCADB and its mirror), the cross-coupled pairs and the rest mirrored about the centre line |

![gm_lpm layout](layout/gm_lpm.png)

![bias_dac layout](layout/bias_dac.png)

![peak_det layout](layout/peak_det.png)

<img src="layout/strongarm_latch.png" alt="strongarm_latch layout" width="300">

### Mode changes

`make mode-change CORNER=...` runs the whole core on the schematic with the logic through d_cosim: HPM at the searched code with the clocks running, started at the settled motional current that the model bench finds at that corner, HP low, the 320-cycle mode quench with the bank connected, LPM at the held code, then HP high again. `make mode-change-load CORNER=...` runs the same sequence with the code given again by LOAD in the clock cycle in which HP falls. Each run prints the node extremes over every time point, the lowest TOP (the well of gm_hpm's PMOS) less the higher of XI and XO around each change, and the CLK16 cycles lost against the crystal's cycles through each change (`clk16_lost_to_lpm` and `clk16_lost_to_hpm`, 0 expected).

The table below is of the runs of commit 9576ad0, made before the clock path was added, which took about 45 minutes of CPU time each. With the slicer and prescaler switching, a whole-circuit run goes about 30 crystal cycles a CPU-minute, so the 8,000-cycle sequence takes about 4.5 CPU-hours a corner, and it has not been run with the clock path yet (pending list).

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Held code | 14, HOLD 1 | 11, HOLD 1 | 21, HOLD 1 |
| Settled motional current, XI in HPM | 0.468 mA, 382 mV | 0.519 mA, 404 mV | 0.389 mA, 334 mV |
| Smallest XI, HPM to LPM | 36.8 mV | 78.4 mV | 25.7 mV |
| XI when LPM starts | 80.6 mV | 169.5 mV | 52.9 mV |
| LPM envelope after the change (1280 cycles) | 0.9931, -9.7 ohm | 0.9702, -42.6 ohm | 1.0307, 42.6 ohm |
| LPM margin expected from the block sweep at that swing | -5.6 ohm | -44.3 ohm | 49.4 ohm |
| Smallest XI, LPM to HPM | 40.0 mV | 77.7 mV | 29.3 mV |
| HPM growth after the return (639 cycles) | 1.1677, 438 ohm | 1.1352, 358 ohm | 1.1693, 442 ohm |
| XI, lowest and highest | -0.109 to 1.088 V | -0.152 to 1.064 V | -0.098 to 1.101 V |
| XO, lowest and highest | -0.062 to 1.095 V | -0.053 to 1.080 V | -0.041 to 1.168 V |
| Plate of XI, lowest and highest | -0.075 to 1.087 V | -0.093 to 1.063 V | -0.077 to 1.098 V |
| Plate of XO, lowest and highest | -0.043 to 1.094 V | -0.225 to 1.079 V | -0.228 to 1.164 V |
| Allowed range | -0.3 to 1.50 V | -0.3 to 1.38 V | -0.3 to 1.62 V |
| Lowest TOP - max(XI, XO), HPM to LPM | -0.002 V | 0.005 V | -0.000 V |
| Lowest TOP - max(XI, XO), LPM to HPM | 0.072 V | -0.051 V | 0.152 V |
| CPU time | 44 min | 45 min | 44 min |

Every node stays within its range at the three corners, TOP never falls more than 0.051 V below a crystal node, and the logic holds its code through LPM with no failure printed. The quench damps the crystal with both gm off and the bank connected, so the swing is smallest at the end of the quench. The mode quench keeps the crystal nodes at the HPM level, where the quench switch is weaker than at VSS, so at slow_cold LPM starts at 169.5 mV, above its steady swing at code 11. The envelope then settles towards that swing (0.9702 over 1280 cycles, against -44.3 ohm expected from the block sweep) and the crystal keeps running. At tt LPM starts just above its steady swing and at fast_hot it grows.

With LOAD in the cycle of the HP fall, the logic takes the code and runs the whole mode quench. At tt and slow_cold every figure of that run is within 0.1% of the table above (XI -0.109 to 1.088 V at tt and -0.152 to 1.064 V at slow_cold, plates within -0.225 V), so LOAD can no longer open the bank on the HPM swing. These five runs were made on the circuits of commit 9576ad0, all at once on 8 cores.

### Crossings

`make crossings` runs each block's shortest bench (search, rn_core, rn_hpm, no_arm_lpm and no_arm_hpm, gm_lpm extracted) once at five crossings of the ranges. Every row was met at every crossing. The first run, on an earlier design, could not simulate no_arm_hpm at ss, -20 C and 1.32 V, whose HPM operating point failed. The HPM bench now converges there, and that case is a row of its own in the sign-off run. The table is from a run on the circuits of commit 6d96e5d, and `make crossings` has not been repeated since the DAC, the detector and the latch were drawn and the quench pull-down moved to gm_hpm.

| Crossing | c200, searched code | Rn at the searched code | Rb | rn_core | rn_hpm | no_arm_lpm | no_arm_hpm |
|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, passives wcs | 8, 10 | 360.2 ohm | 267.1 ohm | 2262 ohm | 531.5 ohm | 0 | 0 |
| ff, 70 C, 1.08 V, passives bcs | 22, 24 | 249.2 ohm | 223.2 ohm | 401.5 ohm | 495.1 ohm | 0 | 0 |
| ss, -20 C, 1.08 V, passives bcs | 14, 16 | 276.8 ohm | 234.2 ohm | 842.6 ohm | 626.9 ohm | 1.1e-04 | 0 |
| ff, -20 C, 1.32 V, passives wcs | 8, 10 | 392.8 ohm | 264.5 ohm | 2310 ohm | 526.4 ohm | 0 | 0 |
| ff, 70 C, 1.32 V, passives wcs | 12, 14 | 293.4 ohm | 241.4 ohm | 1169 ohm | 406.2 ohm | 0 | 0 |

## Getting started

You need the machine's ngspice 45 (with d_cosim and Icarus), Icarus Verilog, KLayout's Python module, Python 3.11 and the IHP SG13G2 PDK under `$PDK_ROOT`. Each of the two commands below installs the Python packages that it needs.

```
make wake        # the whole circuit at tt: search, then 300 crystal cycles with the logic in HOLD
make test        # the logic's short test and the measurement tests
```

`make wake CORNER=ff` runs another corner (tt, ss, ff or a corner name of the limits, with `TEMP=` to pick the hot or cold slow corner). Run by hand, the command benches simulate the schematics of `spice/`. `make rn MODE=lpm CODE=9 CORNER=ss TEMP=70` prints the negative resistance near 16 MHz, small-signal and at drives of 10, 30, 100 and 200 mV on XI. `make search CORNER=tt` runs the search bench alone. An unknown MODE, CODE or CORNER stops with a message.

`make gds` draws the four LPM blocks to `build/gds/`, and `make core` signs gm_lpm off alone (DRC, LVS and rn_core on the extracted netlist, about 15 s). The longer runs below are make targets, and their last results are recorded above and in the design review.

| Target | What it runs |
|---|---|
| `make sleep-clock CORNER=...` | the whole circuit in LPM with the drawn blocks extracted, the slicer and prescaler on transistors and the logic through d_cosim, 1300 crystal cycles: two CLK32K periods in CLK16 cycles, the current with the clocks running and the envelope |
| `make mode-change CORNER=...` | HPM to LPM and back on transistors with the clocks running, CLK16 cycles lost at each change |
| `make mode-change-load CORNER=...` | the same with the code given by LOAD in the cycle of the HP fall |
| `make crossings` | each block's shortest bench at five crossings of the ranges |
| `make hpm-power-up` | HPM power-up at slow_cold from two starting states |
| `make preload-sweep` | the wake bench with the preload at 0.85 and 1.15 of its value |
| `make drive-sweep CORNER=... CODE=...` | mean current and fundamental Gm of gm_lpm from 10 to 300 mV on XI |
| `make code-step CORNER=slow_cold` | stage currents at each strobe of a search against their DC values |
| `make logic` | the search logic's self-checking testbench, the divider's testbench and the reset test of the whole logic |
| `make flow` | the stock OpenROAD flow on the search logic and the divider |
| `make model` | the model at the four corners with the four LPM blocks extracted, and its envelope tables for the logic bench, about 6 minutes on 3 cores |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, which it makes first when there is none |

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. `.ci/run` installs the Python packages, builds the logic, runs `make test`, draws the layouts, prints `signoff/pending` and then runs `signoff run` on each configuration in `signoff/`, and it ends by printing its wall time and CPU time.

| Configuration | Kind | What it judges |
|---|---|---|
| `winxo.toml` | models | every row of the core, with gm_lpm, bias_dac, peak_det and strongarm_latch extracted and the HPM blocks on the schematic |
| `gm_lpm.toml` | analog | DRC, LVS and `rn_core`, Rn of the drawn core alone at full code |
| `bias_dac.toml` | analog | DRC, LVS and `min_step`, the DAC's smallest code step into the gm_lpm tails, at least 0.25 of the mean step |
| `peak_det.toml` | analog | DRC, LVS and `peak_gain`, PK - RP per mV of XI amplitude at 16 MHz, at least 0.15 |
| `strongarm_latch.toml` | analog | DRC, LVS and `wrong_decisions`, none in eight strobes at 10 mV of overdrive of each sign |

While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. The project adds its own rows to the core: `search_boundary` (Rb inside its window), `dac_headroom` and `dac_floor` (c200 within the DAC range) and `no_arm_hpm_cold_high_supply` (a crossing kept as a row), and for the clock outputs the slicer bench's rows (CLK16 edges missed, duty in each mode, slicer and prescaler currents, the prescaler's ratio in both moduli and its modulus pattern, at the four corners with two mismatch samples where they judge function), the divider's bench and current, and a goal that adds the core's, slicer's, prescaler's and divider's currents at tt (`idd_sleep_clock_ua`) against the 4.5 uA budget of LPM with the sleep clock running, tighter than the specification's 6 uA. `make sleep-clock` runs those parts together, too slowly for CI. The drawn blocks' own rows run at the four corners with eight mismatch samples each. A longer run of the DAC's row outside CI (`signoff sim signoff/bias_dac.toml dac_steps --corner slow_cold --samples 100`, commit 9fb4735) gave a smallest step of 0.81 of the mean step on average (sigma 0.12) and one sample of the hundred at 0.238, below the row's 0.25, so about 1% of parts would miss the row while every step stays positive and the DAC monotonic. Seven planted faults are checked: a wrong-polarity park in gm_hpm (caught by rn_hpm), a load bank sized from a tenth of the cap_cmim density (caught by the pulling row of the model bench), a layout short from gate3 to XO in gm_lpm and a DAC unit drawn in the wrong branch (both caught by LVS), a guard step in the search logic that wraps past code 31 (caught by the logic bench), a divider that halts at the end of a high half period (caught by the divider bench) and a slicer bias device drawn ten units wide (caught by the slicer's LPM current row).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VDDC | supply | the slicer's and prescaler's own supply, at VDD's level, which keeps their 16 MHz edges off the oscillator's supply |
| XI, XO | analog | crystal input and output |
| IBHP | analog in | HPM bias, 5 uA sunk by the bench, opened and clamped to VSS while gm_hpm is off |
| IREF | analog in | DAC reference, 200 nA sunk by the bench, opened and clamped to VSS while LPE is low |
| VTHP, VTHN | analog in | detector threshold, VTHP at VDD and VTHN 11 mV below it |
| HPE, LPE, QUENCH | input | HPM enable (gm_hpm and load_bank), LPM enable (gm_lpm), quench switch |
| CODE[4:0] | input | LPM bias code |
| DET_EN, DET_CLK | input | detector enable and latch strobe |
| DET | output | 1 when the XI amplitude exceeded the threshold at the last strobe |
| CLK_EN | input | slicer enable, CLK16 held low and the slicer's bias off while it is low |
| MC | input | prescaler modulus, 1 for a divide by 9, set just after a PRE rising edge and read in the last quarter of that PRE period |
| CLK16 | output | the crystal clock squared to the rails (on VDDC), while CLK_EN is high |
| PRE | output | CLK16 divided by 8 or 9, the divider's clock |

The logic (`rtl/xo_logic.sv`) is the search logic (`rtl/xo_search.sv`) and the divider (`rtl/xo_divider.sv`). It takes CLK, RST_N, HP, START, LOAD, LOAD_CODE[4:0], DET and PRE, and drives CODE, HPE, LPE, QUENCH, DET_EN, DET_CLK, HOLD, FAULT, CLK_EN, MC, CLK32K and CLK_OK. Its outputs reach the core through kit buffer cells. Every CLK16 pin load costs 19.2 nA a femtofarad at 16 MHz and 1.2 V, which no figure here includes beyond one kit buffer's input.

| Logic pin | Direction | Function |
|---|---|---|
| CLK32K | output | 32.768 kHz on average: 488 or 489 CLK16 cycles a period, 489 in 9 of every 32, high for 30 PRE periods and low for 31 |
| CLK_OK | output | CLK16 and CLK32K are valid |
| HOLD, FAULT | output | a held code, and no start-up at code 31 or a stuck detector |

## Search and modes

After reset the logic follows HP. In LPM without a valid code it sets CODE to 31, and for each step it quenches the crystal for 1024 clock cycles with gm_lpm off, releases it at the code, waits 5632 cycles and strobes the detector. While DET is 1 it steps CODE down. At the first code where DET is 0 it holds that code plus two (at most 31). DET = 0 at code 31 or DET = 1 at code 0 raises FAULT and holds code 31. START clears the valid code and searches again. LOAD takes LOAD_CODE to HOLD, at once in an LPM state, and through the whole mode quench after reset, in HPM or during the mode quench, where the bank may still carry the HPM swing. Reset is the quench state (HPE and QUENCH high, LPE low), because it can arrive while HPM runs, and the logic leaves it through the mode quench.

Going from HPM to LPM with a valid code, the logic closes the quench switch for 320 cycles with the bank still connected and gm_hpm off (gm_hpm runs only while HPE is high and QUENCH low), then opens the bank and enables gm_lpm at the held code, so the crystal keeps running. The mode quench leaves the crystal nodes at their HPM level, and only the search's step quench pulls them to VSS. Entering HPM, gm_hpm lowers its bypass gate slowly while TOP, the well of its PMOS, is held at VDD, so that no PMOS drain junction is forward-biased. Going from LPM to HPM it switches at once. An HP request during a search abandons it, and the search runs again on the next LPM entry.

CLK_EN rises in HOLD at the first DET = 1, because a search ends on a failing step with XI at 13 to 44 mV, so the detector stays on and is strobed every 32 cycles until the crystal has grown past its trip. In HPM the detector has no bias, so CLK_EN rises 4096 cycles after HPM is entered, longer than the slowest HPM start. CLK_EN stays low while FAULT is set. The divider starts from its reset count 16 cycles after CLK_EN rises, and CLK_OK rises once it runs. Both clocks run through the mode changes. A search stops the crystal, so before it starts the logic lowers the divider's run in a ClockStop state, the divider ends a low half period of CLK32K and acknowledges, and only then CLK_EN falls (after 64 cycles without an acknowledge, when the crystal has stopped). START therefore stops CLK16 and CLK32K for the whole search, up to 213 ms, with CLK_OK low.

## Model

The model describes gm_lpm as three common-source stages and gives the negative resistance that the crystal's motional arm sees, Rn = -Re(Z), against code and XI amplitude. Each stage is a transconductance gm into a load R with the capacitance C of its drain node. Below the corner gm / (2 pi Cs) the tail bypass capacitance Cs degenerates the source, so the stage gain at 16 MHz is

```
a = -gm R / ((1 + j w R C) (1 + gm / (j w Cs)))
```

and gm_eff = a1 a2 k gm3, with k the coupling into gate3 and gm3 the output stage's transconductance, degenerated in the same way. With Y1 = G1 + j w C1 on XI, Y2 = G2 + j w C2 on XO (each with its 4 pF pad) and Y3 = G12 + j w (C12 + C0) across them, the impedance across the arm is

```
Z = (Y1 + Y2 + gm_eff) / (Y1 Y2 + Y3 (Y1 + Y2 + gm_eff))
```

A large swing compresses gm_eff. The tails fix each stage's mean current, so stage 3, whose input swing is the largest, limits first, and in weak inversion it limits at the same gate swing at every code. The compression is therefore taken as a scale of gm_eff against the swing at gate3, fitted to large-signal Rn at c200. Below the smallest drive the scale falls with the square of the swing, and above the largest it falls as the inverse of the swing, which holds the output current and gives each code a steady swing.

### Parameters

The search bench measures every parameter at its own corner and sample, with the LPM blocks extracted.

| Run | What it gives |
|---|---|
| Stage sweep, one AC deck at 16 MHz in LPM with XI and XO reached through 1 F | At every code XI is driven with XO held, which gives the stage gains from the node voltages of drain1, drain2 and gate3, and y11 and y21. At codes 0, 8, 16, 24 and 31 XO is driven with XI held (y12, y22), and a current is injected into drain1 and into drain2 (each drain node's R and C). These are interpolated between those codes. |
| One stepped drive at c200 (10, 30, 100 and 200 mV on XI, each fitted over its last 12 cycles) | the compression |
| Release transient (fitted from 2 to 5 us after the release) and .noise at c200 | the start level, the larger of the motional current that the release leaves and that which the port noise leaves over the growth |
| Detector runs at code 31, the DAC's reference, peak_det, the latch and its logic load alone with a sine on XI, one strobe each, bisected four times | the trip amplitude on XI |
| Quench sweep | the damping of the quench switch |

The search runs as an envelope at the crystal's true Q, as the logic does. From code 31 each step quenches what the last dwell left, releases at the code from the start level or from what the quench left, whichever is larger, grows at (Rn(code, A) - Rm) / 2 Lm for the 5632-cycle dwell and strobes against the trip. The model holds the first failing code plus two, and the search bench reports that code (`searched_code`), the first failing code, the model's Rn at each code and its error against the transistors at the searched code. The wake and mode-change benches start from the model's code.

The model bench takes the load capacitance of each mode from two AC admittance runs of the whole top at 16 MHz with the crystal removed, CL = C1 C2 / (C1 + C2) + C12, and the pulling from f = fs (1 + Cm / (2 (C0 + CL))). LPM is taken at codes 0 and 31, and the larger pulling is printed. The HPM phase noise is an estimate from .noise, because ngspice has no periodic noise analysis. The open-circuit noise across the arm's port in HPM and the 4kT Rm of the arm give the noise density S in series with the arm, and driven runs give the motional current I at which HPM's large-signal Rn falls to Rm. Leeson's formula then gives L(f) = S / (I R)^2 (1 + (fs / (2 Q f))^2), with R = Rm plus the loss that the HPM node conductances put in series with the arm and Q = w Lm / R. Flicker noise is left out, since .noise gives no upconversion. The kit's rhigh and rppd resistors make their thermal noise in .noise (within 0.3% of 4kTR in a test at tt), so the estimate includes them.

`make model` runs both benches at the four nominal corners outside the sign-off and writes `tests/cases/logic/model_<corner>.txt` for the logic bench. A table gives the model's small-signal growth and start level at each code. The logic bench's envelope has no compression, so each table expects the code that the model's search gives on the table itself, and its comment lines give the model's own code as well. At slow_cold, slow_hot and fast_hot the table's code is one below the model's own (11 against 12, 24 against 25, 20 against 21), because the compression lowers the growth of the model's first failing code just enough that it misses the trip, while on the table, without compression, that code passes. At tt both give 14.

### Model figures

From the search and model benches of the sign-off run above (commit 9fb4735), the four LPM blocks extracted and the HPM blocks on the schematic. `make model` on commit e692859, whose LPM circuits and model runs differ only in the search bench's run lengths, gave the same codes.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| c200 on transistors | 13 | 10 | 23 | 19 |
| First failing code, model | 12 | 10 | 23 | 19 |
| Searched code, model | 14 | 12 | 25 | 21 |
| Rn at the searched code, transistors | 272.12 ohm | 390.96 ohm | 252.56 ohm | 253.55 ohm |
| Rn at the searched code, model | 272.21 ohm | 391.07 ohm | 252.58 ohm | 253.58 ohm |
| Model error | 0.035% | 0.028% | 0.006% | 0.011% |
| Trip amplitude on XI | 28.2 mV | 35.5 mV | 44.7 mV | 44.7 mV |
| Start level on XI | 4.26 uV | 2.67 uV | 5.41 uV | 6.67 uV |
| Rb, and its window | 216.0 ohm in (156.2, 314.5] | 275.0 ohm in (147.4, 391.0] | 221.1 ohm in (178.9, 252.6] | 217.4 ohm in (165.4, 253.6] |
| CL in HPM | 5.071 pF | 5.369 pF | 4.770 pF | 4.773 pF |
| CL in LPM (worse of codes 0 and 31) | 2.078 pF | 2.077 pF | 2.078 pF | 2.080 pF |
| Pulling | 156.2 ppm | 163.8 ppm | 147.8 ppm | 147.6 ppm |
| HPM swing on XI, settled motional current | 381 mV, 0.468 mA | 403 mV, 0.518 mA | 409 mV, 0.478 mA | 332 mV, 0.389 mA |
| Loaded Q | 61,400 | 61,900 | 59,200 | 59,100 |
| Phase noise at 1 kHz, HPM, estimate | -140.7 dBc/Hz | -142.1 dBc/Hz | -140.6 dBc/Hz | -138.9 dBc/Hz |

At tt the model's first failing code is one below c200, because the extracted detector trips low (28.2 mV), so the model holds c200 + 1. Over the eight mismatch samples of each corner (32 runs of the same sign-off run) the model holds one to four codes above c200, Rb lies in its window in every sample, and the model error is at most 0.060% (tt, sample 8). The model's small-signal Rn agrees so closely because its parameters come from the same netlist at 16 MHz. Its error lies in the interpolation of the node admittances between the measured codes.

## Testing the search logic

`make logic` runs three Icarus testbenches in about 10 s. The self-checking testbench drives the logic from a behavioural crystal and detector. While LPE is high and QUENCH low, the XI envelope grows at the rate that the table gives for the present code, and while QUENCH is high it decays at the quench rate. At each release it restarts from the larger of the table's start level and what the quench left, and the detector latches DET on each DET_CLK edge as the envelope against the trip level. The counts are shortened 64 times (16, 88 and 5 cycles) and each quench or dwell cycle stands for 64 us of envelope, so the envelope at each strobe equals that of the full-length search. A reference sequencer in the testbench decides each strobe from its own envelope at full length and predicts every output on every cycle, and a case fails on the first output that differs (CODE, FAULT, HOLD, HPE, LPE, QUENCH, DET_EN and DET_CLK).

| Cases | What they cover |
|---|---|
| each table in `tests/cases/logic/` | a search from reset, HP back from HOLD, and HP during a dwell, each against the table's expect_code and expect_fault |
| boundary tables | first failure at codes 31, 30, 29, 28, 1 and 0, and a crystal that starts at every code |
| detector faults | DET stuck high and stuck low, then LOAD, START and HP after the FAULT |
| mode changes | reset in HPM, HP during a dwell and during a step quench, HP to LPM with a valid code, START in HOLD, in a dwell, in HPM and in the mode quench, LOAD in a search, in HOLD, in HPM, in the cycle of the HP fall and during the mode quench, reset during a dwell and reset while HPM runs |
| random tables | 48 tables from seed 20261222, each with a first failure from -1 to 31 and one of the mode-change events at a random step |

The model writes one table a corner as `tests/cases/logic/model_<corner>.txt`, and every table there is run. A table gives `trip` (V), `quench_rate` (1/s), one line `code N growth G start S` for each code (growth of the XI envelope in 1/s, start level in V), and optionally `expect_code` and `expect_fault`. The testbench stops on a table that it can't read. It prints `failures` with every missed case listed by name. The reset test starts 64 copies of the logic and of its d_cosim wrapper with every level of HP, START, LOAD and DET and four values of LOAD_CODE, and counts every output bit that is X or Z in reset and for four cycles after it (`unknown_outputs`).

## The 32.768 kHz divider

The divider (`rtl/xo_divider.sv`) counts PRE, the prescaler's output, and makes CLK32K. Each CLK32K period is 61 PRE periods, 31 low and 30 high, and the prescaler divides CLK16 by 8 except in the last PRE period of a CLK32K period, which is divided by 9 when a 5-bit accumulator, stepped by 9 once a period, overflows. A period is therefore 488 or 489 CLK16 cycles, 489 in 9 of every 32, and 32 periods span exactly 15625 cycles. MC is set on the rising edge of PRE that starts the PRE period it selects.

Most of the divider's 15 flip-flops are clocked at a fraction of PRE through the kit's clock gate (sg13g2_lgcp_1), because each flip-flop clocked at 2 MHz takes about 0.1 uA at tt. A CLK32K period is 16 segments of PRE periods, and only the two flip-flops that count the PRE period within a segment are clocked by PRE itself. Segments 0 to 6 and 8 to 14 are four PRE periods long, segment 7 ends the low half with three and segment 15 ends the high half with two, so every edge of CLK32K and MC falls on a segment clock or a sync clock edge.

| Clock | Gated from | Ticks | Flip-flops |
|---|---|---|---|
| PRE | | every PRE edge | period within the segment (2) |
| counter_clk | PRE | last PRE period of each segment, 16 a period | segment (2) |
| high_clk | counter_clk | every fourth segment, 4 a period | high (2), whose top bit is CLK32K |
| accumulator_clk | high_clk | end of segment 15, once a period | accumulator (5) |
| sync_clk | PRE | segments 7 and 15 (5 edges a period), and every PRE edge while halted | RUN synchroniser (2), STOPPED, MC |

The sync clock's edges in segment 7 fall on PRE edges 29, 30 and 31 of the period, so RUN is sampled at the end of a low half exactly as on a free-running clock. Its two edges in segment 15 set MC for the last PRE period when the accumulator overflows and clear it after.

| Port | Direction | Function |
|---|---|---|
| clk_pre | input | PRE from the prescaler, about 2 MHz |
| rst_n | input | the search logic's asynchronous reset |
| run | input | CLK_RUN from the search logic, asynchronous to PRE |
| mc | output | modulus to the prescaler, 1 for a period of 9 CLK16 cycles |
| clk32k | output | the 32.768 kHz clock |
| stopped | output | 1 while halted at the reset count, to CLK_STOPPED of the search logic |

When RUN rises, STOPPED falls on the third PRE edge and a low half of 31 PRE periods starts there. When RUN falls, the divider runs to the end of the low half in progress (where CLK32K would rise), halts at the reset count with CLK32K and MC low, stops its gated clocks and raises STOPPED. A stop takes at most 64 PRE periods, within the search logic's 64-cycle time-out. Reset gives the reset count with STOPPED high, and the segment clock stays off through the release of reset. The accumulator keeps its value through a stop, so the average frequency holds over stops. `rtl/xo_logic.sv` is the top of the logic with both blocks and no logic of its own.

The divider's testbench (`tests/rtl/xo_divider_tb.sv`) runs the divider with the kit's model of the clock gate, a prescaler model that takes MC one CLK16 cycle after PRE rises, and a run clock 26 ppm off 1 MHz. It runs 2048 periods, stops at every one of the 61 PRE periods twice and restarts after each stop, then applies 300 resets at random times while RUN toggles at random. It prints `divider_periods`, `divider_checks` and `divider_failures`, with every failed check named.

| Check | What it requires |
|---|---|
| period_length | every period 488 or 489 CLK16 cycles |
| window_15625 | every 32 consecutive periods of one run 15625 cycles |
| duty | each half within 8 cycles of half the period |
| no_short_pulse | every high and low pulse not cut by reset at least 236 cycles |
| stop_at_low_end | STOPPED rises 31 PRE periods after CLK32K fell, with CLK32K low, and only after RUN fell |
| stop_late | no CLK32K rise from the third PRE edge after RUN fell |
| stop_reached | STOPPED high within 70 PRE periods of RUN falling |
| stopped_holds | CLK32K and MC low and the gated clock still while halted |
| start_from_reset, restart | STOPPED falls on the third PRE edge after RUN rises or reset ends, then 31 PRE periods with MC low before CLK32K rises |
| reset_state | STOPPED high, CLK32K and MC low in reset |
| unknown_output | no X or Z on an output after any PRE edge |

`make flow` takes the logic top (`xo_logic`, the search logic and the divider) through the stock OpenROAD flow on the kit (synthesis with slang, placement, clock tree and routing) in about 2 minutes, with the settings in `flow/`. The clock is the 1 MHz bench clock with 0.25 ns of uncertainty, inputs and outputs take a fifth of the period, and every delay is derated by 5%. Inputs are taken to change no earlier than 1 ns after the edge, because registers on the same clock drive them. PRE is constrained at 500 ns, high for 250 ns (the shortest period, divided by 8), with MC and CLK32K taking a fifth of it, and the two clocks are asynchronous groups. The bench clock's tree is built of sg13g2_buf_2 without delay buffers. PRE and the divider's gated clocks get no tree, because none of them has more than five sinks and a buffer on PRE costs about 0.06 uA at tt. Both library corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C) are repaired, and hold is repaired after the clock tree is built. The script reads the worst setup and hold slack of each corner from OpenROAD's reports of the final database and the detailed router's violation count. It then runs the divider's testbench for four periods of steady running and reports `divider_current_ua`, the power of the divider's cells at tt (1.2 V, 25 C) from `report_power` on the final database with its parasitics, divided by 1.2 V. The VCD names RTL nets, which are no pins of the flattened netlist, so the toggle rate and duty of each register bit are measured from the VCD and set on the register's outputs with `set_power_activity`. The edge rate of each gated clock is measured in the same way and set on its clock gate's output, because OpenSTA would otherwise derive it from the probability of the enable and overstate it by 29% to 54%. The cells counted are the divider's registers and clock gates, the logic and buffers that they drive up to the next register or port, and the clock trees from clk_pre.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 398.42 ns | 399.20 ns |
| Hold slack | 0.61 ns | 0.09 ns |
| Routing violations | 0 | |
| Standard cells, area without fillers | 495, 7390 um2 | |
| Divider current at tt | 0.72 uA (75 cells), above the 0.4 uA budget | |

Of the divider's 0.862 uW, the 15 flip-flops take 0.478 uW, the four clock gates 0.153 uW, 22 hold buffers 0.141 uW and the rest of the logic 0.088 uW. OpenSTA books about 63 fJ on a flip-flop's clock pin for each cycle of its clock. The flip-flops see 6.13 million clock cycles a second in all (two at 2.0 MHz, two at 524 kHz, two at 131 kHz, four at 164 kHz and five at 32.8 kHz), which gives 0.384 uW by hand against the 0.461 uW of internal power booked on them, most of the difference being the data changes of the two flip-flops on PRE. Those two flip-flops and the two clock gates on PRE take 0.433 uW, half of the total. The hold buffers sit on the short paths that the 0.25 ns of clock uncertainty catches, most of them from a flip-flop's output back to its own input, and three of them switch at the rate of PRE (0.10 uW).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `winxo` that wires them |
| `rtl/` | the search logic, its d_cosim wrapper, the divider and the logic top |
| `flow/` | the OpenROAD flow's configuration, constraints and step scripts for the logic, and the divider's power script |
| `benches/` | ngspice decks, the crystal include and the command benches (search, wake, mode change) |
| `winxo/` | the model, and measurement, search and bench code in Python |
| `scripts/` | `make rn`, `make model` and the recorded sweeps |
| `layout/` | the drawing scripts of the four LPM blocks, their shared helpers (`draw.py`) and their pictures |
| `tests/` | the logic's testbenches and envelope tables, the measurement tests and the planted faults |
| `signoff/` | the five sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, and the datasheet with its plots |
