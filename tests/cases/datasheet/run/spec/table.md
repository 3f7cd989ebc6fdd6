| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| low-power negative resistance at the searched code, core extracted once drawn, every corner and mismatch sample | at least 200 | 212.25 | ohm | slow_cold | 212.25 | 301.75 | met on the layout |
| mode-to-mode pulling from extracted node capacitances by the series-resonance pulling equation, model | at most 250 |  | ppm |  |  |  | not measured |
