# Runs outside CI

These runs are too long for CI or cover the crossings of the specification's ranges. They run
by `make sweeps` (configuration sweeps/long.toml), and the figures below are from that run on
commit e1abb7d, on the transistor schematics. Rerun them after a change to a cell or a bench,
and record failures here too.

## Range crossings

The crossings put slow devices with a high supply, low-resistance passives and 0 C
(ss_cold_hv), slow devices hot at 1.7 V (ss_hot), fast devices cold at 1.9 V (ff_cold), and
fast devices hot at 1.7 V with high-resistance passives (ff_hot_lv).

| figure | limit | ss_cold_hv | ss_hot | ff_cold | ff_hot_lv |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV (ideal 195.57) | 187.8 to 203.3 | 196 | 194 | 196 | 196 |
| integrator output range in the window, V | 0.27 to 1.43 | 0.34 to 1.39 | 0.45 to 1.22 | 0.36 to 1.38 | 0.46 to 1.22 |
| wake-up, us | 200 or less | 143 | 143 | 143 | 143 |
| offset after correction, nominal devices, mV | -0.5 to 0.5 | -0.088 | -0.031 | -0.090 | -0.028 |
| stored-offset drift over 164 ms, mV | -0.1 to 0.1 | 0.071 | -0.038 | 0.019 | -0.039 |

The drift is largest at ss_cold_hv, where the pfet's junction sees 1.9 V less VCM and the
nfet's only VCM, so the balance drawn for 70 C is weakest; the leakage there is under 1 fA.
The ota, loop, cmp, clkgen and ref benches were run at the crossings while their blocks were
designed and passed (design runs, not in this configuration).

## VCM source impedance (DR-8)

With VCM through 1 kOhm instead of 100 Ohm, `conv_vcm1k` at tt reads 196, the same as
`conv_i`. The expected shift is -0.5% (1 count), below the count's step of 2.

## Second window on the reactive load

`conv_rc_second` converts two real windows on 500 kOhm + (10 MOhm || 2 nF) at 12 mV, in steady
state, with the idle period between them, at tt. Both read 68 (ideal 66.70), and the integrator
output stays between 0.72 and 0.98 V through the idle period, so the loop holds SUM at VCM
between windows. The run takes 22 minutes of analysis alone. Under a full `make sweeps` with
other runs beside it, its first attempt stopped at signoff's 30-minute limit; the bench now
allows 90 minutes, and the figures above are from `signoff sim sweeps/long.toml
conv_rc_second --corner tt`.
