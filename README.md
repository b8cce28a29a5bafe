# noniq

noniq is one channel of a wearable bioimpedance chip, built as a hard macro on the SKY130
1.8 V devices. It turns the current of a skin or tissue electrode pair, excited at 390.6 Hz,
into 16-bit real and imaginary counts, from 40 pA to 60 nA amplitude. It runs from 1.7 to
1.9 V and 0 to 70 C, and sleeps between measurements behind a power-down pin.

The converter is a synchronous voltage-to-frequency converter around a multiplying
integrator. The feedback capacitor is flipped by a square wave in phase or in quadrature
with the excitation. Every clock, a comparator decision steers a 50 nA (or 12.5 nA) packet
into the summing node to hold the integrator at VCM, and an up/down counter weights each
packet by the square wave. The clock is 100 kHz, 256 clocks per excitation period. An input
current buffer holds the electrode pin at VCM and hands its current to the summing node, so
that a skin electrode's capacitance never loads the integrator.

```
 excitation --- Z --+ IN, held at VCM
                    |
               +----+-------------------------+
               | inbuf: input current buffer  |  folded regulated cascode, gain 1;
               | auto-zeroed in AZ (ba, bz)   |  electrode's capacitance kept off SUM
               +----+-------------------------+
                    |          +-- Cf = 4 x 2 pF MIM, flipped by FLIP ---+
  refsrc +-Iref ----+-- SUM ---+ -                                        |
  (50 or 12.5 nA)   |   VCM -Cos-+ +   ota: folded cascode, PMOS input  OUT +--> comparator --> CMP
                    |          +------------------------------------------+    (preamp, StrongARM)
  UP/DN steering <---- logic (rtl/noniq_ctrl.sv) <------------------------------ CMP, CLK 100 kHz
  clkgen gives non-overlapping FLIP and AZ phases; the OTA offset is stored on Cos before each window
```

## Results

The figures below come from the CI run of commit 909cfb2 on a clean clone with an empty HOME
(`.ci/run`, which runs `signoff run` whole on both configurations; values in
`build/signoff/noniq/spec/values.csv`). Both ended SIGNOFF PASS with every planted fault caught,
and signoff/pending held only CI's CPU time: the run took 212 CPU-minutes (12610 s user and 135 s
system under /usr/bin/time) and 55 minutes on 8 cores, over the 150 budget (doc/sweeps.md). In the source
column, "extracted core" means that the integrator, OTA included, was simulated from its Magic
extraction of the drawn layout (capacitance only), while the input buffer, bias, comparator,
reference and clock generator stayed schematic with their estimated wire loads; signoff's own
table calls these rows "on the schematic", because a block in the bench is not drawn.
"Schematic" means that no drawn block was in the bench, and "model" that the figure is the
model's, from block figures that the model bench simulated at the same corner.
doc/datasheet.md gives the same figures as a user guide.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV, one period (ideal 195.57) | 187.8 to 203.3 | 195 | 195 | 196 | extracted core, `conv_i` |
| imaginary count, same input | -3 to 3 | 0 | 0 | 0 | extracted core, `conv_q` |
| real count, 500 kOhm + (10 MOhm \|\| 2 nF) (ideal 66.70) | 64.1 to 69.3 | 67 | | | extracted core, `conv_rc_i` |
| imaginary count, same load (ideal 26.94) | 24.0 to 29.9 | 27 | | | extracted core, `conv_rc_q` |
| offset after correction, mean +- 3 sigma of 40, mV | -0.5 to 0.5 | -0.33 to 0.11 | -0.29 to 0.14 | | extracted core, `offset` |
| offset before correction, mean +- 3 sigma of 40, mV | reported | -15.4 to 16.3 | -16.3 to 16.4 | | extracted core, `offset` |
| active power, uW | 200 or less | 103.2 | | | extracted core, `conv_i` |
| power-down current, nA | 100 or less | | | 14.7 | extracted core, `pd` |
| logic leakage beside it, nW | reported | 3.9 | | | flow, `flow` (typical Liberty) |
| wake-up, us | 200 or less | 143 | 143 | 143 | extracted core, `conv_i` |
| loop phase margin, the smallest of the states below, deg | 60 or more | 78.7 | 69.9 | 78.7 | extracted core, `loop` |
| count error over 40 pA to 60 nA, 64 periods, 12 mV across 12 mV / I, ratio | 1 or less | | 0.94 | | model, `model` |
| model against its own conv_i, counts | 2 or less | 0 | 0 | 1 | model and extracted core, `model` |
| magnitude error of the series-parallel load, % | 2 (stretch) | 0.41 | 0.41 | 0.41 | model, `model` |
| logic bench failures | 0 | 0 | | | Icarus, `logic` |
| unknown outputs after reset | 0 | 0 | | | Icarus, `logic` |
| routing and antenna violations | 0 | 0 | | | flow, `flow` |
| worst setup and hold slack, ss_100C_1v60, 5% derate, ns | 0 or more | 0.571 | | | flow, `flow` |
| worst setup and hold slack, ff_n40C_1v95, 5% derate, ns | 0 or more | 0.173 | | | flow, `flow` |

The count error binds near 0.9 nA at ss_cold, where the 2-count floor meets 1% of reading. What
sets it is the trim residual at its 0.25% limit, the rounding to an integer, the comparator
offset, the buffer's DC at its 0.5 nA limit, the buffer's input resistance (which the trim on
200 kOhm takes in as gain) and the buffer's current noise, which enters SUM undivided by the
electrode (0.25 pA/rtHz at 390 Hz, 0.35 count rms over 64 periods at 40 pA). The OTA's voltage
noise no longer reaches the electrode, so the count noise on 200 kOhm is 0.68 counts rms against
2.35 without the buffer. The sweep follows the specification's excitation, 12 mV across 12 mV / I, as the
thesis "CMOS Impedance Measurement Array for Cell Sensing" measured its linearity with 10 mV or
more across a resistor chosen for each range (section 4.1.1).

Capacitive electrodes, the ordinary case on skin, from the same run (the model bench's own
transients at tt) and from `make sweeps` on commit 55b46c4 (sweeps/capacitive.toml, SIGNOFF PASS),
which had neither the summing-node capacitor nor the sixth extension packet. Every window had
OVR low.

| electrode at 12 mV, steady excitation | real count (ideal) | imaginary count (ideal) | source |
|---|---|---|---|
| pure 2.037 nF (60 nA), tt | 0 (0) | 196 (195.55) | extracted core, `model` |
| pure 1 nF (29 nA), tt | 0 (0) | 96 (96.00) | extracted core, `model` |
| pure 2.037 nF, ss_cold | 0 (0) | 197 (195.55) | extracted core, make sweeps |
| pure 2.037 nF, ff_hot | 1 (0) | 196 (195.55) | extracted core, make sweeps |
| pure 470 pF, tt | 0 (0) | 45 (45.12) | extracted core, make sweeps |
| pure 470 pF, four periods, tt | | 180 (180.48) | extracted core, make sweeps |
| 10 kOhm + 2.037 nF, tt | 10 (9.75) | 195 (195.06) | extracted core, make sweeps |
| 100 kOhm + 2.037 nF, tt | 78 (78.22) | 157 (156.45) | extracted core, make sweeps |

Before the buffer the pure 2.037 nF electrode read 16 and 220 with OVR high (extracted core,
tt). The model reads the four windows at tt within 2 counts of the transistors (row
`cap_model_agreement`, 1 count).

The drawn core, with the summing-node capacitor, from the same CI run (signoff/integrator.toml,
SIGNOFF PASS):

| check or row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| DRC, Magic and KLayout | no error | no error | | | layout |
| LVS, netgen | match | match | | | layout |
| offset after correction, nominal devices, bench-side biases, mV | -0.5 to 0.5 | -0.123 | -0.091 | -0.160 | extracted, `integrator_offset` |
| area, um2 | | 53,788 | | | layout |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| imaginary count of a resistor, 200 kOhm at 12 mV | -0.5 to 0.5 | 0 | 0 | 0 | extracted core, `conv_q` |
| capacitive windows with OVR high, of four (2.037 nF and 1 nF, both modes) | 0 | 0 | | | extracted core, `model` |
| offset-sampling loop, buffer sampling, copier and connected, phase margin, deg | 60 or more | 92.5 | 69.9 | 100.8 | extracted core, `loop` |
| integrating loop on a quiet clock, either flip phase, phase margin, deg | 60 or more | 78.7 | 72.1 | 78.7 | extracted core, `loop` |
| integrating loop with an UP or DN packet, either flip phase, phase margin, deg | 60 or more | 79.0 | 72.4 | 79.2 | extracted core, `loop` |
| count noise over 64 periods on 200 kOhm, counts rms | reported | | 0.68 | | model, noise estimate, `model` |
| count noise over 64 periods at 40 pA, with the buffer and without, counts rms | reported | | 0.35 and 0.002 | | model, noise estimate, `model` |
| stored-offset drift over 164 ms, mV | -0.03 to 0.03 | -0.0030 | -0.0011 | 0.0281 | extracted core, `hold` |
| IN less VCM in power-down with 60 nA flowing, mV | 0.5 or less | 0.004 | 0.008 | 0.003 | extracted core, `pd` |
| IBIAS pin in power-down, V | 0.2 or less | 0.0022 | 0.0023 | 0.0023 | extracted core, `pd` |
| IN less VCM from PD release to the first window, 60 nA flowing, mV | 25 or less | 1.4 | 2.5 | 1.9 | extracted core, `wake` |
| step on SUM seen at IN per packet, mV | reported | 0.013 | 0.012 | 0.0006 | extracted core, `conv_i` |
| real count, 4.7 kOhm + 47 pF at 0.4 V (ideal 0.08) | -1.92 to 2.08 | 0 | | | extracted core, `conv_c_i` |
| imaginary count, same electrode (ideal 150.40) | 148.40 to 152.40 | 151 | | | extracted core, `conv_c_q` |
| input buffer's loop margin, bare pin / 47 pF / 2.04 nF, deg | 60 or more | 67.1 / 72.1 / 68.9 | 61.3 / 67.5 / 73.0 | 71.4 / 75.3 / 63.2 | schematic, `inbuf_loop` |
| input buffer's \|Zin\| at 390.625 Hz, Ohm | 300 or less | 233 | 277 | 244 | schematic, `inbuf_loop` |
| input buffer's current gain less 1, % | -0.05 to 0.05 | -0.010 | -0.013 | -0.011 | schematic, `inbuf_loop` |
| IN less VCM after the buffer's auto-zero, from power-down, mean +- 3 sigma of 40, mV | -0.3 to 0.3 | 0.04 to 0.06 | -0.10 to 0.17 | | schematic, `inbuf_offset` |
| buffer's output DC, mean +- 3 sigma of 40, nA | -0.5 to 0.5 | -0.19 to 0.01 | -0.18 to -0.03 | | schematic, `inbuf_offset` |
| buffer's output DC with 60 nA through AZ, nA | -0.5 to 0.5 | 0.35 | 0.27 | 0.40 | schematic, `inbuf_az_load` |
| drift of the buffer's held gates over 164 ms, nA | -0.16 to 0.16 | 0.030 | 0.002 | 0.050 | schematic, `inbuf_hold` |
| buffer's output current noise at 390 Hz, 300 MOhm at IN, pA/rtHz | reported | 0.25 | 0.23 | 0.27 | schematic, `inbuf_noise` |
| buffer's amplifier noise at IN at 390 Hz, nV/rtHz | reported | 222 | 215 | 228 | schematic, `inbuf_noise` |
| buffer's supply current, uA | reported | 14.3 | | | schematic, `inbuf_offset` |
| buffer's power-down current, nA | reported | | | 1.3 | schematic, `inbuf_pd` |
| nmos booster loop phase margin, deg | 60 or more | 81.9 | 82.3 | 81.3 | schematic, `boost` |
| pmos booster loop phase margin, deg | 60 or more | 78.0 | 77.5 | 78.6 | schematic, `boost` |
| OTA gain, OUT from 0.3 to 1.4 V, dB | 80 or more | 91.8 | 88.4 | 88.3 | schematic, `ota_gain` |
| OTA gain, OUT from 0.27 to 1.43 V, dB | 70 or more | 87.2 | 84.8 | 82.3 | schematic, `ota_gain` |
| UP and DN packets against IREF, both ranges, worst % | -0.3 to 0.3 | 0.078 | 0.091 | 0.075 | schematic, `ref` |
| range settling, us | 80 or less | 10 | 10 | 10 | schematic, `ref` |
| count error after trim, 50 nA range, 3 sigma of 40, tester +0.05%, % | -0.25 to 0.25 | | -0.04 to 0.17 | -0.12 to 0.18 | schematic, `trim` |
| the same, tester -0.05%, % | -0.25 to 0.25 | | -0.14 to 0.07 | -0.22 to 0.08 | schematic, `trim` |
| count error after trim, 12.5 nA range, tester +0.05%, % | -0.5 to 0.5 | | -0.06 to 0.19 | -0.14 to 0.21 | schematic, `trim` |
| the same, tester -0.05%, % | -0.5 to 0.5 | | -0.16 to 0.09 | -0.24 to 0.11 | schematic, `trim` |
| count error before trim, 50 nA range, 3 sigma of 40, % | reported | | -1.49 to 1.59 | -1.27 to 1.32 | schematic, `trim` |
| count error before trim, 12.5 nA range, % | reported | | -1.79 to 1.83 | -1.53 to 1.53 | schematic, `trim` |
| comparator wrong decisions | 0 | 0 | 0 | 0 | schematic, `cmp` |
| least phase gap, ns | 0.5 or more | 4.35 | 5.71 | 3.53 | schematic, `clkgen` |
| AZ input switch lead, ns | 0.5 or more | 4.49 | 5.91 | 3.63 | schematic, `clkgen` |
| first window against the excitation's phase 0, ns | -1000 to 1000 | 2.7 | 2.7 | 3.0 | extracted core, `conv_i` |

The planted faults: the Cos switches' AZ phases exchanged in both the netlist and the layout
script (the drawn core's nominal offset row), a Cf unit's bottom plate tabbed to the wrong net in
the layout script (LVS of the drawn core), a packet weighted by the flip phase of the clock
before (logic bench, 188 failed checks), the buffer's compensating source sampled while ba is
high instead of bz (its output DC with 60 nA through AZ, 23.3 nA at ss_cold), and the buffer's bias
sample switches driven by pdb instead of ba, which lets the reference chain's noise into SUM and
takes the model's count error at ss_cold from 0.94 to 1.27. These figures are from the faults of
the CI run of 909cfb2. Each
trim figure is mean - 3 sigma to mean + 3 sigma, and the trim codes of the 80 samples lie between
-39 and +45 LSB of 0.024% on the 50 nA range and between -58 and +53 on the 12.5 nA range (the CI
run of 81134f4; the reference and the trim bench have not changed since).

## Getting started

You need the tools of this machine kind: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys,
OpenROAD with ORFS under `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`,
Python 3 with pip, and `signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Convert 200 kOhm at 12 mV at the typical corner and print the counts against ideal and the
impedance they give (from the model, in seconds):

    make convert

Run the tests (measurement code, the model and the logic benches):

    make test

Both commands install the Python packages (pinned in requirements.txt) first, and `make test`
builds the co-simulated logic. `make convert ARGS="--help"` lists the options: the load (`200k`,
`47p`, `4.7k+47p` or `500k+10M||2n`), the amplitude, NPER, MODE, RANGE, TRIM and a steady
excitation. With `ARGS="--transistors --corner tt"` the same conversion runs on the extracted
core through `signoff sim sweeps/convert.toml conv_load`, which takes 5 to 10 minutes a period
and prints its progress each minute. An unknown load form, a value that is negative or zero, an
NPER other than 1, 4, 16 or 64, a TRIM out of range or a current beyond the range stops with an
error and prints no result.

CI runs `make test` and then `signoff run`, whole, on every configuration in signoff/
(`.ci/run`): signoff/integrator.toml for the drawn core and signoff/noniq.toml for the channel,
side by side. The channel's configuration holds the transistor benches, the model bench
(`benches/model.py`, which also converts the capacitive electrodes at tt), the input buffer's
own benches, the logic bench and the logic's flow (`make flow`, the stock ORFS sky130hd flow at
its slow and fast corners). Runs too long for CI (two windows on the reactive load, VCM through
1 kOhm, the range crossings, the offset with mismatch at the crossings, and capacitive electrodes
at the extreme corners and behind series resistors) are `make sweeps`, and the model against the
transistors on five more loads is `make agreement`; their last results and each bench's run time
are in doc/sweeps.md. The behavioural loop that compared the remedies for capacitive electrodes
is `python3 sweeps/remedies/loop.py`.

The integrator core, its OTA included, is drawn by a gdstk script (`layout/integrator.py`)
from devices that the PDK's own Magic generators draw (`layout/devices.tcl`). Build it before
any sign-off run, because every bench that holds the integrator simulates its extracted
netlist:

    make layout

`make plots` draws doc/plots/integrator_layout.png from the GDS, and the datasheet's curves from
the last sign-off run's model benches and one `conv_wave` transistor run.

![integrator layout](doc/plots/integrator_layout.png)

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, analog blocks and logic |
| VCM | input | 0.85 V from 100 Ohm or less at 390 Hz; virtual ground and dump node |
| IN | analog | electrode input, held at VCM by the input buffer |
| IBIAS | input | 1 uA into the macro; sunk to VSS in power-down (about 2 mV) |
| IREF | input | 50 nA into the macro, the packet reference; keep it flowing in power-down |
| CLK | input | 100 kHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| PD | input | asynchronous power-down, high to sleep |
| RANGE | input | 0 for 50 nA packets, 1 for 12.5 nA; latched at the start of AZ |
| MODE | input | 0 real, 1 imaginary; latched at the start of AZ |
| NPER[1:0] | input | 1, 4, 16 or 64 periods a window; latched at the start of AZ |
| TRIM[8:0] | input | gain trim of the selected range, two's complement from -256 to +255 (1/4096 a step), from the chip's fuses; latched at the start of AZ |
| COUNT[15:0] | output | two's complement result of the last window |
| VALID | output | high for one clock when COUNT is updated |
| READY | output | high from the first window on |
| OVR | output | with VALID: one decision repeated for 112 clocks (gross overrange), or a residue beyond the extension's reach |
| SYNC | output | high on phases 0 to 127, the excitation's in-phase square wave |

A count is (2/pi) x 256 x N x Re{I} / Iref for a window of N periods (Im{I} in mode 1). It is
positive for a current in phase with SYNC, or leading it. The counter sums the window's packets,
and the residue that the window leaves on the integrator (up to 1.5 counts on a resistor) is
measured before the count is published. In the 25 clocks after the window the flip alternates
every clock, so that the electrode's own charge cancels pairwise, and packets steered toward
zero residue alternate with quiet clocks: full packets first, then, after one clock for the
range switch, 12.5 nA packets (a quarter count on the 50 nA range). The decision in the middle of
the last packet halves its step once more. With V the window's value in sixteenths of a count,
the logic publishes COUNT = floor((V x (4096 + TRIM) + 32768) / 65536), the nearest count. At
TRIM = 0 no value falls on an exact half, and a resistor's imaginary count lands on 0. COUNT never
exceeds 17412 in magnitude on the 50 nA range and 17416 on the 12.5 nA range, reached at NPER = 64
and TRIM = +255 with every packet of one weight (logic bench), so it never saturates. OVR also rises when the residue is beyond the extension's reach (more than
about 7 counts). doc/datasheet.md is the user guide, with the timing, the trim procedure at test
and the characteristics at each corner.

## Operation

From PD falling, the logic takes 2 clocks to synchronise, holds the integrator in reset for 4
clocks and samples the offset for 8, then starts the first window at phase 0, 14 clocks after
the first falling CLK edge that sees PD low. Windows then repeat, each followed by one idle
period whose last 8 clocks sample the offset again. The loop keeps running, uncounted, through
the idle period, so the summing node never leaves VCM.

The input buffer zeroes itself in the same 8 clocks. For the first 6 (logic outputs bz, and ba
for the first 3) IN is parted from the buffer and tied to VCM, so the electrode's current flows
into VCM, while the buffer stores its amplifier's offset, holds its bias gates and samples its
output's DC. In the last 2 the electrode drives the buffer again, while Cf is still reset, so
that the reconnection is never counted. During AZ a snubber in the top cell damps the
offset-sampling loop, whose summing node sees only current sources. In the window a 0.5 pF
capacitor from SUM to VSS in the core sets the integrating loop's feedback factor, so that the
loop crosses near 4.5 MHz at every corner.

You can run the excitation from SYNC, which suits resistive loads, or keep it running and
release PD 14 clocks before its phase 0, which gives a reactive load its steady state from the
first window. In power-down and reset IN is tied to VCM, so a reactive load keeps its operating
point while the channel sleeps.

In power-down the integrator output is tied to VCM too, and the clock generator holds the
flip phase p0 and both offset-sampling phases on, so Cf and Cos sit between plates at VCM and
wake up empty. The ties on IN and OUT are released on the first CLK rise after PD falls, once
the amplifier has started. From PD falling to the first window, IN stays within 20 mV of VCM
with 60 nA flowing, and the largest excursion lasts well under 1 us (row `wake_in_excursion`).

VALID rises 25 clocks after the end of a window's last clock, at the end of the residue
extension, and stays high for one clock. Power-down or reset in a window or in those clocks drops
the window: COUNT goes to 0 and VALID stays low. A
change of RANGE, MODE, NPER or TRIM takes effect at the next offset sampling. Between windows the
loop runs on the RANGE and MODE pins as they are, so a range that you change after an overrange
takes effect in the idle loop at once.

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
| cells/ | one block a file: inbuf, bias, ota, integrator, comparator, refsrc, clkgen and the top cell noniq |
| rtl/ | the conversion logic and its Icarus benches |
| benches/ | ngspice decks, one per row or block figure, the trim bench and the d_cosim wrapper |
| layout/ | the Magic device script and the gdstk script that draw the integrator core, and its plot |
| model/ | the channel model in numpy: block figures, loads, the clock-by-clock conversion, the sweeps and the noise estimate |
| tools/ | the conversion command, the agreement runs, the datasheet plots, gm/ID tables |
| flow/ | the stock ORFS sky130hd flow of the logic, its constraints and its report script |
| signoff/ | the channel's and the drawn core's sign-off configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the runs outside CI (crossings, capacitive electrodes, convert and agreement runs), the remedies' behavioural loop and the OTA noise attempts |
| tests/ | pytest for the measurement and trim code, planted faults |
| doc/ | design review, design failures, runs outside CI, plots |
