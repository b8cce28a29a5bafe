# noniq

noniq is one channel of a wearable bioimpedance chip, built as a hard macro on the SKY130
1.8 V devices. It turns the current of a skin or tissue electrode pair, excited at 390.6 Hz,
into 16-bit real and imaginary counts, from 40 pA to 60 nA amplitude. It runs from 1.7 to
1.9 V and 0 to 70 C, and sleeps between measurements behind a power-down pin.

The converter is a synchronous voltage-to-frequency converter around a multiplying
integrator. The feedback capacitor is flipped by a square wave in phase or in quadrature
with the excitation. Every clock, a comparator decision steers a 50 nA (or 12.5 nA) packet
into the summing node to hold the integrator at VCM, and an up/down counter weights each
packet by the square wave. The clock is 100 kHz, 256 clocks per excitation period.

```
 excitation --- Z --+ IN (virtual ground at VCM)
                    |          +-- Cf = 4 x 2 pF MIM, flipped by FLIP ---+
  refsrc +-Iref ----+-- SUM ---+ -                                        |
  (50 or 12.5 nA)   |   VCM -Cos-+ +   ota: folded cascode, PMOS input  OUT +--> comparator --> CMP
                    |          +------------------------------------------+    (preamp, StrongARM)
  UP/DN steering <---- logic (rtl/noniq_ctrl.sv) <------------------------------ CMP, CLK 100 kHz
  clkgen gives non-overlapping FLIP and AZ phases; the OTA offset is stored on Cos before each window
```

## Results

All figures are from the transistor schematics (no layout is drawn yet), simulated by
`signoff run signoff/noniq.toml` in the CI run of commit f14250a on a clean clone
(`build/signoff/noniq/spec/values.csv`). The model, the flow and the layout are not built yet;
their rows are open in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV, one period (ideal 195.57) | 187.8 to 203.3 | 196 | 196 | 196 | schematic, `conv_i` |
| imaginary count, same input | -3 to 3 | 0 | 0 | 0 | schematic, `conv_q` |
| real count, 500 kOhm + (10 MOhm \|\| 2 nF) (ideal 66.70) | 64.1 to 69.3 | 68 | | | schematic, `conv_rc_i` |
| imaginary count, same load (ideal 26.94) | 24.0 to 29.9 | 28 | | | schematic, `conv_rc_q` |
| offset after correction, 3 sigma of 40, mV | -0.5 to 0.5 | -0.17 | -0.16 | | schematic, `offset` |
| offset before correction, 3 sigma of 40, mV | reported | -14.9 | -16.3 | | schematic, `offset` |
| active power, uW | 200 or less | 75.4 | | | schematic, `conv_i` |
| power-down current, nA | 100 or less | | | 3.9 | schematic, `pd` |
| wake-up, us | 200 or less | 143 | 143 | 143 | schematic, `conv_i` |
| first window against the excitation's phase 0, ns | -1000 to 1000 | 2.7 | 2.7 | 2.6 | schematic, `conv_i` |
| loop phase margin, deg | 60 or more | 92.0 | 78.7 | 94.4 | schematic, `loop` |
| logic bench failures | 0 | 0 | | | Icarus, `logic` |
| unknown outputs after reset | 0 | 0 | | | Icarus, `logic` |
| count error over 40 pA to 60 nA, 64 periods | ratio 1 or less | | open | | model, not built |
| model against transistors, counts | 2 or less | open | | | model, not built |
| flow violations and slack | 0 | open | | | flow, not built |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| stored-offset drift over 164 ms, mV | -0.1 to 0.1 | 0.002 | 0.001 | -0.021 | schematic, `hold` |
| IN less VCM in power-down with 60 nA flowing, mV | 0.5 or less | 0.02 | 0.12 | 0.01 | schematic, `pd` |
| OTA gain, OUT from 0.3 to 1.4 V, dB | 80 or more | 91.8 | 88.4 | 88.2 | schematic, `ota_gain` |
| OTA gain, OUT from 0.27 to 1.43 V, dB | 70 or more | 87.2 | 84.8 | 82.3 | schematic, `ota_gain` |
| UP and DN packets against IREF, both ranges, worst % | -0.3 to 0.3 | 0.098 | 0.109 | 0.095 | schematic, `ref` |
| range settling, us | 80 or less | 10 | 10 | 10 | schematic, `ref` |
| comparator wrong decisions | 0 | 0 | 0 | 0 | schematic, `cmp` |
| least phase gap, ns | 0.5 or more | 4.5 | 5.9 | 3.6 | schematic, `clkgen` |
| AZ input switch lead, ns | 0.5 or more | 4.5 | 6.0 | 3.6 | schematic, `clkgen` |

Both planted faults (the Cos switches' AZ phases exchanged, and a packet weighted by the flip
phase of the clock before) turn a passing row into a failing one in the same run. With
mismatch, the average packet is 4.69% from IREF at 3 sigma (a 40-sample mismatch run of the
`ref` bench at tt, made outside CI), far outside the 0.3% that the count-error row needs; a gain
trim is open in `signoff/pending`.

## Getting started

You need the tools of this machine kind: ngspice 45 with d_cosim, Icarus Verilog 13, the
SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off
command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Run one conversion at the typical corner and print the counts against ideal (about ten
minutes):

    make convert

Run the tests (measurement code and the logic benches):

    make test

Both commands install the Python packages and build the co-simulated logic first. CI runs
`make test` and then `signoff run signoff/noniq.toml`, whole (`.ci/run`). Runs too long for CI
(two windows on the reactive load, VCM through 1 kOhm, the range crossings) are `make sweeps`,
with their last results in doc/sweeps.md.

The integrator core, its OTA included, is drawn by a gdstk script (`layout/integrator.py`)
from devices that the PDK's own Magic generators draw (`layout/devices.tcl`). Build it before
any sign-off run, because every bench that holds the integrator simulates its extracted
netlist:

    make layout

Its DRC, LVS and own offset row run with `signoff run signoff/integrator.toml`, and
`make plots` draws doc/plots/integrator_layout.png from the GDS.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, analog blocks and logic |
| VCM | input | 0.85 V from 100 Ohm or less at 390 Hz; virtual ground and dump node |
| IN | analog | summing node, where the electrode connects |
| IBIAS | input | 1 uA into the macro |
| IREF | input | 50 nA into the macro, the packet reference; keep it flowing in power-down |
| CLK | input | 100 kHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| PD | input | asynchronous power-down, high to sleep |
| RANGE | input | 0 for 50 nA packets, 1 for 12.5 nA; latched at the start of AZ |
| MODE | input | 0 real, 1 imaginary; latched at the start of AZ |
| NPER[1:0] | input | 1, 4, 16 or 64 periods a window; latched at the start of AZ |
| COUNT[15:0] | output | two's complement result of the last window |
| VALID | output | high for one clock when COUNT is updated |
| READY | output | high from the first window on |
| OVR | output | with VALID: one decision repeated for 112 clocks, gross overrange |
| SYNC | output | high on phases 0 to 127, the excitation's in-phase square wave |

A count is (2/pi) x 256 x N x Re{I} / Iref for a window of N periods (Im{I} in mode 1). It is
positive for a current in phase with SYNC, or leading it. Because every clock carries a packet,
counts of a window are always even.

## Operation

From PD falling, the logic takes 2 clocks to synchronise, holds the integrator in reset for 4
clocks and samples the offset for 8, then starts the first window at phase 0, 14 clocks after
the first falling CLK edge that sees PD low. Windows then repeat, each followed by one idle
period whose last 8 clocks sample the offset again. The loop keeps running, uncounted, through
the idle period, so the summing node never leaves VCM.

You can run the excitation from SYNC, which suits resistive loads, or keep it running and
release PD 14 clocks before its phase 0, which gives a reactive load its steady state from the
first window. In power-down and reset IN is tied to VCM, so a reactive load keeps its operating
point while the channel sleeps.

In power-down the integrator output is tied to VCM too, and the clock generator holds the
flip phase p0 and both offset-sampling phases on, so Cf and Cos sit between plates at VCM and
wake up empty. The ties on IN and OUT are released on the first CLK rise after PD falls, once
the amplifier has started. From PD falling to the first window, IN stays within a few mV of
VCM with 60 nA flowing (row `wake_in_excursion`).

Power-down or reset in a window drops that window: COUNT goes to 0 and VALID stays low. A
change of RANGE, MODE or NPER takes effect at the next offset sampling.

IREF must keep flowing in power-down. It holds the reference mirrors' gates at their
operating point, so the packet sources are within 0.1% of IREF about 100 us after PD falls,
ahead of the first window at 143 us. With IREF stopped in power-down, the UP source starts
about 150 us after PD falls and the first window reads low.

CLK must run whenever PD is low. The channel has no clock-loss detector: a clock that stops
inside a window freezes the logic with the last packet flowing into the summing node, and the
count of that window is then wrong without a flag. Assert PD before you stop the clock.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: bias, ota, integrator, comparator, refsrc, clkgen and the top cell noniq |
| rtl/ | the conversion logic and its Icarus benches |
| benches/ | ngspice decks, one per row or block figure, and the d_cosim wrapper |
| model/ | ideal counts, phasors and the benches' initial conditions |
| tools/ | gm/ID tables, the conversion command |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | the configuration of the runs outside CI |
| tests/ | pytest for the measurement code, planted faults |
| doc/ | design review, design failures |
