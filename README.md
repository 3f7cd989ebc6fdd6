# Winxo

Winxo is a dual-mode 16 MHz crystal-oscillator core for IHP SG13G2. It is the reference clock and the sleep clock of a Bluetooth Low Energy radio. In high-performance mode (HPM) a one-stage Pierce gm drives the crystal with 6 pF of cap_cmim load on each node. In low-power mode (LPM) the load bank is disconnected and a three-stage common-source gm with rhigh loads keeps the crystal running on a few microamps, because negative resistance grows with the inverse square of the load capacitance. At start-up a search logic trims the LPM bias: it steps a five-bit bias DAC down from full code while an amplitude detector sees the crystal start within a fixed dwell, then adds two codes of guard. The three-stage core is drawn, and every LPM row is judged on its extracted netlist. Every device is sg13_lv, from 1.08 to 1.32 V over -20 to 70 C.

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
       |     +----------+<-- IREF
   [crystal between XI and XO: 16 MHz, Cm 1.95 fF, Rm 42.5 ohm, C0 1 pF, 4 pF pad and trace per node]
```

## Results

The figures come from the sign-off run that `.ci/run` made on a clean clone (@@ci_verdicts@@, @@ci_total@@ in all on 8 cores), except the schematic column, which is one `signoff sim signoff/winxo.toml search wake --corner tt --schematic --samples 0`. In the sign-off run gm_lpm is its extracted layout and the other blocks are schematics with estimated wire loads. The typical corner is tt at 1.2 V and 27 C. The worst value is over the four corners of the limits (tt, slow_cold, slow_hot and fast_hot), with eight mismatch samples each where the row asks for them.

| Figure | Limit | Schematic, tt | Extracted, tt | Worst of the corners | Bench |
|---|---|---|---|---|---|
@@results_rows@@

The search bench prints the start level that it measures on transistors at each corner and sample (@@start_range@@ uV at XI), the pass boundary Rb that follows from it with the 5632-cycle dwell (@@rb_range@@ ohm), and the window (Rn(c200 - 2), Rn(c200 + 2)] in which Rb must lie. The LPM current at the hot corners, where the searched code is higher, is @@idd_hot@@, above the 6 uA that the specification states at tt, and is listed in `signoff/pending`. The stretch row of 3 uA for the LPM current is missed (@@idd_tt@@ at tt). The mode-to-mode pulling, the phase noise, the model's agreement and the logic's bench and flow are not built yet and are listed in `signoff/pending`.

### Layout

![gm_lpm layout](layout/gm_lpm.png)

gm_lpm is drawn by `layout/gm_lpm.py` from the kit's PCells in 132.9 by 79.9 um (10,622 um2, of which the MIM capacitors take about 45%). The twenty tail fingers sit in one row in one orientation with a dummy at each end, and each stage's units are spread along it. The three rhigh loads stand side by side. The layout passes the kit's DRC and LVS in the sign-off run, and its extracted wiring adds 182 fF, 3.9 fF of it on XI and 5.4 fF on XO.

### Mode changes

`make mode-change CORNER=...` runs the whole core on the schematic with the search logic through d_cosim: HPM settled at the searched code, HP low, the 320-cycle mode quench with the bank connected, LPM at the held code, then HP high again. One run takes about 36 minutes of CPU time.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Held code | 10, HOLD 1 | 8, HOLD 1 | 17, HOLD 1 |
| XI in HPM before the change | 269 mV | 253 mV | 279 mV |
| Smallest XI, HPM to LPM | 21.1 mV | 27.0 mV | 16.4 mV |
| XI when LPM starts | 47.5 mV | 61.7 mV | 36.2 mV |
| LPM growth after the change (1280 cycles) | 1.0498, 69 ohm | 1.0139, 20 ohm | 1.1026, 138 ohm |
| Smallest XI, LPM to HPM | 25.9 mV | 30.5 mV | 22.6 mV |
| HPM growth after the return (639 cycles) | 1.1744, 454 ohm | 1.1729, 450 ohm | 1.1714, 447 ohm |
| XI, lowest and highest | -0.198 to 0.983 V | -0.205 to 0.882 V | -0.169 to 0.993 V |
| XO, lowest and highest | -0.188 to 1.000 V | -0.187 to 0.991 V | -0.162 to 1.051 V |
| Plate of XI, lowest and highest | -0.059 to 0.982 V | -0.072 to 0.881 V | -0.046 to 0.989 V |
| Plate of XO, lowest and highest | -0.006 to 0.998 V | -0.011 to 0.989 V | -0.008 to 1.048 V |
| Allowed range | -0.3 to 1.50 V | -0.3 to 1.38 V | -0.3 to 1.62 V |
| CPU time | 36 min | 36 min | 36 min |

Every node stays within its range at the three corners, and the LPM envelope grows after the change at each of them. The quench damps the crystal with both gm off and the bank connected, so the swing is smallest at the end of the quench, about a tenth of the HPM swing. These runs were made on the present design before the sign-off run.

### Crossings

`make crossings` runs each block's shortest bench (search, rn_core, rn_hpm, no_arm_lpm and no_arm_hpm, gm_lpm extracted) once at five crossings of the ranges. Every row was met at every crossing. The first run could not simulate no_arm_hpm at ss, -20 C and 1.32 V, whose HPM operating point failed. The HPM bench now converges there, and that case is a row of its own in the sign-off run. The table is from the second run, made before gm_hpm took QUENCH, which changes none of these benches because QUENCH is low in every HPM deck and HPE is low in every search state.

| Crossing | c200, searched code | Rn at the searched code | Rb | rn_core | rn_hpm | no_arm_lpm | no_arm_hpm |
|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, passives wcs | 6, 7 | 357.6 ohm | 223.6 ohm | 2269 ohm | 531.6 ohm | 6.9e-07 | 0 |
| ff, 70 C, 1.08 V, passives bcs | 17, 18 | 231.7 ohm | 209.1 ohm | 499 ohm | 495.2 ohm | 0 | 0 |
| ss, -20 C, 1.08 V, passives bcs | 11, 12 | 274.1 ohm | 211.4 ohm | 922 ohm | 627.0 ohm | 7.1e-06 | 0 |
| ff, -20 C, 1.32 V, passives wcs | 5, 6 | 334.4 ohm | 225.4 ohm | 2397 ohm | 526.5 ohm | 0 | 0 |
| ff, 70 C, 1.32 V, passives wcs | 9, 10 | 290.9 ohm | 220.6 ohm | 1381 ohm | 406.3 ohm | 0 | 0 |

## Getting started

You need the machine's ngspice 45 (with d_cosim and Icarus), Icarus Verilog, KLayout's Python module, Python 3.11 and the IHP SG13G2 PDK under `$PDK_ROOT`. Each of the two commands below installs the Python packages that it needs.

```
make wake        # the whole circuit at tt: search, then 300 crystal cycles with the logic in HOLD
make test        # the logic's short test and the measurement tests
```

`make wake CORNER=ff` runs another corner (tt, ss, ff or a corner name of the limits, with `TEMP=` to pick the hot or cold slow corner). Run by hand, the command benches simulate the schematics of `spice/`. `make rn MODE=lpm CODE=9 CORNER=ss TEMP=70` prints the negative resistance near 16 MHz, small-signal and at drives of 10, 30, 100 and 200 mV on XI. `make search CORNER=tt` runs the search bench alone. An unknown MODE, CODE or CORNER stops with a message.

`make core` draws gm_lpm to `build/gds/gm_lpm.gds` and signs it off alone (DRC, LVS and rn_core on the extracted netlist, about 15 s). The longer runs below are make targets, and their last results are recorded above and in the design review.

| Target | What it runs |
|---|---|
| `make mode-change CORNER=...` | HPM to LPM and back on transistors, about 36 minutes |
| `make crossings` | each block's shortest bench at five crossings of the ranges |
| `make hpm-power-up` | HPM power-up at slow_cold from two starting states |
| `make preload-sweep` | the wake bench with the preload at 0.85 and 1.15 of its value |
| `make drive-sweep CORNER=... CODE=...` | mean current and fundamental Gm of gm_lpm from 10 to 300 mV on XI |
| `make code-step CORNER=slow_cold` | stage currents at each strobe of a search against their DC values |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, which it makes first when there is none |

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. `.ci/run` installs the Python packages, builds the logic, runs `make test`, draws the layout and then runs `signoff run` on each configuration in `signoff/`: `winxo.toml` (kind models, every row of the core, gm_lpm extracted) and `gm_lpm.toml` (kind analog, DRC, LVS and rn_core on the drawn core). Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. The project adds its own rows: `search_boundary` (Rb inside its window), `dac_headroom` and `dac_floor` (c200 within the DAC range) and `no_arm_hpm_cold_high_supply` (a crossing kept as a row). Two planted faults are checked, a wrong-polarity park in gm_hpm (caught by rn_hpm) and a layout short from gate3 to XO (caught by LVS).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XI, XO | analog | crystal input and output |
| IBHP | analog in | HPM bias, 5 uA sunk by the bench, opened and clamped to VSS while gm_hpm is off |
| IREF | analog in | DAC reference, 200 nA sunk by the bench, opened and clamped to VSS while LPE is low |
| VTHP, VTHN | analog in | detector threshold, VTHP at VDD and VTHN 11 mV below it |
| HPE, LPE, QUENCH | input | HPM enable (gm_hpm and load_bank), LPM enable (gm_lpm), quench switch |
| CODE[4:0] | input | LPM bias code |
| DET_EN, DET_CLK | input | detector enable and latch strobe |
| DET | output | 1 when the XI amplitude exceeded the threshold at the last strobe |

The search logic (`rtl/xo_search.sv`) takes CLK, RST_N, HP, START, LOAD, LOAD_CODE[4:0] and DET, and drives CODE, HPE, LPE, QUENCH, DET_EN, DET_CLK, HOLD and FAULT. Its outputs reach the core through kit buffer cells.

## Search and modes

After reset the logic follows HP. In LPM without a valid code it sets CODE to 31, and for each step it quenches the crystal for 1024 clock cycles with gm_lpm off, releases it at the code, waits 5632 cycles and strobes the detector. While DET is 1 it steps CODE down. At the first code where DET is 0 it holds that code plus two (at most 31). DET = 0 at code 31 or DET = 1 at code 0 raises FAULT and holds code 31. START clears the valid code and searches again, and LOAD takes LOAD_CODE straight to HOLD.

Going from HPM to LPM with a valid code, the logic closes the quench switch for 320 cycles with the bank still connected and gm_hpm off (gm_hpm runs only while HPE is high and QUENCH low), then opens the bank and enables gm_lpm at the held code, so the crystal keeps running. Going from LPM to HPM it switches at once. An HP request during a search abandons it, and the search runs again on the next LPM entry.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `winxo` that wires them |
| `rtl/` | the search logic and its d_cosim wrapper |
| `benches/` | ngspice decks, the crystal include and the command benches (search, wake, mode change) |
| `winxo/` | measurement, search and bench code in Python |
| `scripts/` | `make rn` and the recorded sweeps |
| `layout/` | the drawing script of gm_lpm and its picture |
| `tests/` | the logic's short test, the measurement tests and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, and the datasheet with its plots |
