# Winxo

Winxo is a dual-mode 16 MHz crystal-oscillator core for IHP SG13G2. It is the reference clock and the sleep clock of a Bluetooth Low Energy radio. In high-performance mode (HPM) a one-stage Pierce gm drives the crystal with 6 pF of cap_cmim load on each node. In low-power mode (LPM) the load bank is disconnected and a three-stage common-source gm with rhigh loads keeps the crystal running on a few microamps, because negative resistance grows with the inverse square of the load capacitance. At start-up a search logic trims the LPM bias: it steps a five-bit bias DAC down from full code while an amplitude detector sees the crystal start within a fixed dwell, then adds two codes of guard. Every device is sg13_lv, from 1.08 to 1.32 V over -20 to 70 C.

```
                 IBHP                                          VTHP VTHN
                  |                                              |   |
             +---------+    +-----------+                 +----------+    +-----------------+
   XI -+-----| gm_hpm  |----| load_bank |                 | peak_det |----| strongarm_latch |-- DET
       |     +---------+    +-----------+                 +----------+    +-----------------+
       |       HPE |           HPE |                        ^ XI   DET_EN        ^ DET_CLK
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

Every figure below is from the schematic, since no block is drawn yet. They come from one `signoff run signoff/winxo.toml` made by `.ci/run` on a clean clone (SIGNOFF OPEN, 670 s in all on 8 cores). The typical corner is tt at 1.2 V and 27 C. The last column gives the worst value over the four corners of the limits (tt, slow_cold, slow_hot and fast_hot), with eight mismatch samples each where the row asks for them.

| Figure | Limit | tt | Worst of the corners | Bench |
|---|---|---|---|---|
| Whole circuit, envelope ratio over 300 cycles | at least 1.0 | 1.0316 | 1.0243 (slow_hot) | wake |
| Whole circuit, code held by the logic | 1 | 1 | 1 | wake |
| LPM supply current, detector off, references excluded | at most 6 uA | 3.73 uA | stated at tt only | wake |
| LPM negative resistance at the searched code | at least 200 ohm | 236.1 ohm | 206.5 ohm (slow_hot sample 5) | search |
| Searched code above c200 | at most 3 | 1 | 2 (slow_cold samples 1 and 3) | search |
| HPM negative resistance | at least 250 ohm | 553.2 ohm | 485.8 ohm (slow_cold) | rn_hpm |
| HPM supply current, references excluded | at most 50 uA | 25.1 uA | stated at tt only | idd_hpm |
| LPM ring ratio without the motional arm | at most 0.5 | 0 | 0.0003 (slow_hot) | no_arm_lpm |
| HPM ring ratio without the motional arm | at most 0.5 | 0 | 0 | no_arm_hpm |

The wake bench also prints the growth that the block sweep predicts at the preload amplitude. At tt the measured ratio of 1.0316 is 187 ohm of margin (2 Lm d ln A / dt) against 194 ohm predicted. The LPM loop gain at its 0-degree crossings is at most 0.043 over the corners, and the HPM loop through C0 has no 0-degree crossing. The LPM current at the hot corners, where the searched code is higher, is 6.6 uA. The stretch row of 3 uA for the LPM current is missed (3.73 uA at tt). The mode-to-mode pulling, the phase noise, the model's agreement and the logic's bench and flow are not built yet and are listed in `signoff/pending`.

## Getting started

You need the machine's ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Python 3.11 and the IHP SG13G2 PDK under `$PDK_ROOT`. Each of the two commands below installs the Python packages that it needs.

```
make wake        # the whole circuit at tt: search, then 300 crystal cycles with the logic in HOLD
make test        # the logic's short test and the measurement tests
```

`make wake CORNER=ff` runs another corner (tt, ss, ff or a corner name of the limits, with `TEMP=` to pick the hot or cold slow corner). `make rn MODE=lpm CODE=9 CORNER=ss TEMP=70` prints the negative resistance near 16 MHz, small-signal and at drives of 10, 30, 100 and 200 mV on XI. `make search CORNER=tt` runs the search bench alone. An unknown MODE, CODE or CORNER stops with a message.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. `make signoff` (or `signoff run signoff/winxo.toml`) runs every bench at the four corners of the limits, with eight fixed-seed mismatch samples for the search. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. `.ci/run` installs the Python packages, builds the logic, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints its total time.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XI, XO | analog | crystal input and output |
| IBHP | analog in | HPM bias, 5 uA sunk by the bench |
| IREF | analog in | DAC reference, 200 nA sunk by the bench |
| VTHP, VTHN | analog in | detector threshold, VTHP at VDD and VTHN 11 mV below it |
| HPE, LPE, QUENCH | input | HPM enable (gm_hpm and load_bank), LPM enable (gm_lpm), quench switch |
| CODE[4:0] | input | LPM bias code |
| DET_EN, DET_CLK | input | detector enable and latch strobe |
| DET | output | 1 when the XI amplitude exceeded the threshold at the last strobe |

The search logic (`rtl/xo_search.sv`) takes CLK, RST_N, HP, START, LOAD, LOAD_CODE[4:0] and DET, and drives CODE, HPE, LPE, QUENCH, DET_EN, DET_CLK, HOLD and FAULT. Its outputs reach the core through kit buffer cells.

## Search and modes

After reset the logic follows HP. In LPM without a valid code it sets CODE to 31, and for each step it quenches the crystal for 1024 clock cycles with gm_lpm off, releases it at the code, waits 7168 cycles and strobes the detector. While DET is 1 it steps CODE down. At the first code where DET is 0 it holds that code plus two (at most 31). DET = 0 at code 31 or DET = 1 at code 0 raises FAULT and holds code 31. START clears the valid code and searches again, and LOAD takes LOAD_CODE straight to HOLD.

Going from HPM to LPM with a valid code, the logic closes the quench switch for 320 cycles with the bank still connected, then opens the bank and enables gm_lpm at the held code, so the crystal keeps running. Going from LPM to HPM it switches at once. An HP request during a search abandons it, and the search runs again on the next LPM entry.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `winxo` that wires them |
| `rtl/` | the search logic and its d_cosim wrapper |
| `benches/` | ngspice decks and the two command benches (search, wake) |
| `winxo/` | measurement, search and bench code in Python |
| `scripts/` | `make rn` |
| `tests/` | the logic's short test and the measurement tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
