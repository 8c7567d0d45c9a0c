# heida crossing report

## 1 Method

Each block's shortest bench is run once outside CI at two crossings of process, temperature and supply that no sign-off corner covers: ss at -40 °C and 1.62 V, where the PMOS latch has the least headroom, and ff at 125 °C and 1.62 V. The runs take signoff's corner with a changed temperature (and supply), on the extracted netlist without mismatch. Passives against transistors (ss with low R and C, ff with high R and C) were first run on heida_cdac, the first block of heida_adc that holds a kit capacitor.

## 2 Comparator (heida_cmp)

The offset bench was run on 2026-12-21 on the cell of README section 4 (commit c400efb) at the three sign-off corners and at both crossings, with the commands below from the project's root after `make views`. Each `signoff sim` extracts heida_cmp from its GDS before it runs the bench.

```
signoff sim signoff/heida_adc.toml offset --corner tt --samples 0
signoff sim signoff/heida_adc.toml offset --corner ss_hot --samples 0
signoff sim signoff/heida_adc.toml offset --corner ff_cold --samples 0
signoff sim signoff/heida_adc.toml offset --corner ss_hot --at temp=-40 --samples 0
signoff sim signoff/heida_adc.toml offset --corner ff_cold --at temp=125 --at vdd=1.62 --samples 0
```

At ss -40 °C the bench's read 8 ns after CLK comes before the slowest decisions near the threshold have settled. In a scratch copy of the deck an input 0.1 mV above the bisected threshold flipped the latch 12.1 ns after CLK there, and one 0.3 mV above it 9.2 ns after CLK, against 6.1 ns and 5.6 ns at ss_hot. The bisection then reads an unfinished decision as the one that the latch still holds, so the threshold, the hysteresis and the 1 mV delay that the bench prints at that crossing are not valid. A second scratch copy, with every transient run to 41 ns and each decision and the kickback window read up to 40 ns after CLK, was run at all five cases through a scratch configuration that names only that deck. Neither copy is part of the repository. At the sign-off corners and at ff 125 °C the late copy printed the bench's figures within 0.01 ns and 0.2 mV.

The figures are listed in the table below. Offset and hysteresis are taken without mismatch, the delay and latch flip for INP 1 mV above the threshold with the latch holding a low decision, and the kickback in the same state with the inputs floating on 200 fF. The row marked 8 ns read is the bench's own print at ss -40 °C and is given only to show the error.

| Case | Offset (mV) | Hysteresis (mV) | CLK to VALID (ns) | CLK to latch flip (ns) | Kickback, differential (mV) | Kickback, common (mV) |
|---|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 0.03 | 0.05 | 2.93 | 3.16 | 6.2 | 76.3 |
| ss_hot, 125 °C, 1.62 V | 0.06 | 0.02 | 4.71 | 5.03 | 7.3 | 69.8 |
| ff_cold, -40 °C, 1.98 V | -0.005 | 0.08 | 1.78 | 1.94 | 5.7 | 83.5 |
| ss, -40 °C, 1.62 V, decisions read 40 ns after CLK | 0.06 | 0.02 | 6.77 | 7.17 | 5.5 | 54.9 |
| ss, -40 °C, 1.62 V, 8 ns read (not valid) | -0.14 | 0.80 | 6.27 | 6.66 | 3.5 | 52.8 |
| ff, 125 °C, 1.62 V | 0.06 | 0.02 | 3.48 | 3.73 | 7.5 | 74.3 |

The comparator decides at both crossings, and its delay stays well below the 15 ns row. The cold slow crossing is the slowest case, 2.1 ns behind ss_hot, because the input pair there has the least overdrive at an input common mode of VDD/2.

## 3 Findings on the comparator

The first comparator drawn showed a hysteresis of up to 9 mV at ss_hot and 5 mV at the cold slow crossing, measured as half the difference between the threshold after a high decision and after a low one. Bisecting the extracted netlist's capacitances, then its devices, traced it to an incomplete reset: after a decision the winning latch node starts 0.1 V low when the next evaluation begins, because one 1 um reset device had to recharge it together with DP through the NMOS latch. In that test, on an intermediate version of the cell, doubling the width of the four reset devices in the extracted netlist took the hysteresis at ss_hot from 13.1 mV to 0.44 mV. The cell now has two fingers on each. The offset bench now starts each decision from the reset operating point with the output latch set, which matches the ADC, where the comparator stays in reset for the 8 ns of DAC settling.

The same cell's noise on the extracted netlist was 322 uV at tt against the 300 uV row. Gate capacitors of 8 um² on DP and on DN lengthen the integration to 0.69 ns at tt (as the noise bench prints it), which took that layout's noise to 181 uV at tt, 238 uV at ss_hot and 199 uV at ff_cold, at the cost of 0.8 ns more delay at ss_hot (3.85 ns before, 4.63 ns after). The landed cell's noise and delay are given in README section 4.

## 4 CDAC (heida_cdac)

The settling bench was run on the extracted heida_cdac at the two crossings and at both passive crossings, with a scratch configuration that adds these corners to the locked three and names only heida_cdac and the settle bench. Its corners were ss at -40 °C and ff at 125 °C, both at 1.62 V with the capacitors and resistors of the nearer sign-off corner, ss at 125 °C and 1.62 V with low R and C, and ff at -40 °C and 1.98 V with high R and C. Each case ran as `signoff sim CONFIG settle --corner NAME` on 2026-12-21, after `signoff run signoff/heida_adc.toml` had passed heida_cdac's drc, lvs and pex.

The figures are listed below with the three sign-off corners from the same build. The settling time runs from the control's mid-point until the differential top plate stays within 0.1 LSB of its final value, and the step is that of one MSB half in LSB of VDD/128.

| Case | Settling, P64A falls (ns) | Settling, P64B rises (ns) | Step (LSB) |
|---|---|---|---|
| tt, 27 °C, 1.8 V | 3.33 | 2.93 | 56.15 |
| ss_hot, 125 °C, 1.62 V, high R and C | 5.13 | 4.83 | 57.16 |
| ff_cold, -40 °C, 1.98 V, low R and C | 2.17 | 1.85 | 54.94 |
| ss, -40 °C, 1.62 V, high R and C | 5.33 | 4.49 | 57.16 |
| ff, 125 °C, 1.62 V, low R and C | 3.04 | 2.86 | 54.94 |
| ss, 125 °C, 1.62 V, low R and C | 4.01 | 3.79 | 54.94 |
| ff, -40 °C, 1.98 V, high R and C | 2.78 | 2.34 | 57.16 |

The cold slow crossing is the slowest case, 0.2 ns behind ss_hot and 2.7 ns inside the 8 ns row, so no row was added. The step follows only the capacitor corner, since the MiM capacitance moves by 11 % while the extracted wiring stays as drawn.
