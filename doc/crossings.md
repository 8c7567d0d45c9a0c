# heida crossing report

## 1 Method

Each block's shortest bench is run once outside CI at two crossings of process, temperature and supply that no sign-off corner covers: ss at -40 °C and 1.62 V, where the PMOS latch has the least headroom, and ff at 125 °C and 1.62 V. The runs use signoff's corner with a changed temperature (and supply), on the extracted netlist without mismatch. Passives against transistors (ss with low R and C, ff with high R and C) are not run yet, because no block with a kit resistor or capacitor is in heida_adc so far.

## 2 Comparator (heida_cmp)

The offset bench was run at both crossings with these commands, from the project's root after `signoff run signoff/heida_adc.toml` had extracted heida_cmp.

```
signoff sim signoff/heida_adc.toml offset --corner ss_hot --at temp=-40 --samples 0
signoff sim signoff/heida_adc.toml offset --corner ff_cold --at temp=125 --at vdd=1.62 --samples 0
```

The figures are given in the table below with the three sign-off corners beside them from the same build (offset and hysteresis without mismatch).

| Case | Offset (mV) | Hysteresis (mV) | Delay at 1 mV (ns) | Kickback (mV) |
|---|---|---|---|---|
| ss, -40 °C, 1.62 V | 0.00 | 5.05 | 3.79 | 5.3 |
| ff, 125 °C, 1.62 V | 0.44 | 0.37 | 2.60 | 6.1 |

The comparator decides at both crossings, and its delay stays far below the 15 ns row. The delay at the cold slow crossing is 0.7 ns longer than at ss_hot, so the PMOS latch's 1.14 V of gate drive is not what limits it.

The hysteresis at the cold slow crossing is the weakness found here. The bench finds the threshold once after a large positive decision and once after a large negative one, and prints half their difference. That is 5.05 mV at -40 °C, against 1.68 to 2.20 mV at ss_hot over 40 mismatch samples. A second run of the same deck with the reset phase lengthened from 3.5 ns to 11.5 ns still gave 3.66 mV, so the memory is not an incomplete reset. It comes from the NAND latch. When a decision flips the latch, the rising output couples back onto the latch node that is falling (about 6.8 fF between XP and OUTP in the extraction), which opposes the change and favours the previous decision. The case is kept as this report's figure and listed in the README's weaknesses. Because the offset rows take the mean of the two thresholds, the rows do not show it. The fix is to shield OUTP and OUTN from XP and XN, or to drive the latch through inverters.
