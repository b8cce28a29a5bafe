# noniq datasheet

noniq is one channel of a wearable bioimpedance chip, a hard macro on the SKY130 1.8 V devices.
It converts the AC current of an electrode pair, excited at 390.6 Hz, into a 16-bit real or
imaginary count, from 40 pA to 60 nA amplitude. You drive the excitation, connect the electrode
between it and IN, and read COUNT when VALID pulses. Between measurements the channel sleeps
behind PD.

The converter is a synchronous voltage-to-frequency converter around a multiplying integrator.
A square wave in phase or in quadrature with the excitation flips the feedback capacitor, and
every clock a comparator decision steers a 50 nA (or 12.5 nA) packet into the summing node to
hold it at VCM. The logic counts the packets, each weighted by the square wave, scales the count
by a gain trim found at test, and publishes it. An input current buffer between the pin IN and
the summing node holds IN at VCM and hands the electrode's current on with a gain of 1, so that
the electrode's capacitance, which dominates on skin, never loads the integrator.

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

Every figure below names its source: the model, the schematic, or the extracted core (the
integrator with its OTA simulated from the Magic extraction of its layout, capacitance only,
with the other blocks, the input buffer included, schematic and their estimated wire loads).
Unless a row says otherwise, the figures come from the CI run of commit 909cfb2 on a clean clone
(`.ci/run`, which runs `signoff run` whole on signoff/noniq.toml and signoff/integrator.toml,
every row met), which the README's table of results also names. The capacitive electrodes outside
CI come from `make sweeps` on commit 55b46c4, before the summing-node capacitor and the sixth
extension packet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, analog blocks and logic |
| VCM | input | 0.85 V, virtual ground and dump node |
| IN | analog | electrode input, held at VCM by the input buffer |
| IBIAS | input | 1 uA into the macro, bias for the OTA, the input buffer, the comparator and the cascodes; sunk to VSS in power-down |
| IREF | input | 50 nA into the macro, the packet reference |
| CLK | input | 100 kHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| PD | input | asynchronous power-down, high to sleep |
| RANGE | input | 0 for 50 nA packets, 1 for 12.5 nA |
| MODE | input | 0 real, 1 imaginary |
| NPER[1:0] | input | 1, 4, 16 or 64 periods a window (codes 0 to 3) |
| TRIM[8:0] | input | gain trim, two's complement from -256 to +255, 1/4096 a step, from the chip's fuses |
| COUNT[15:0] | output | two's complement result of the last window |
| VALID | output | high for one clock when COUNT is updated |
| READY | output | high from the first window on |
| OVR | output | with VALID: one decision repeated for 112 clocks in the window (gross overrange), or a residue beyond the extension's reach |
| SYNC | output | high on phases 0 to 127, the in-phase square wave for the excitation |

RANGE, MODE, NPER and TRIM are latched at the start of the offset sampling (AZ) before each
window. Between windows the loop runs on the RANGE and MODE pins as they are, so a range that
you change after an overrange takes effect at once in the idle loop.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | 0 to 70 C |
| VCM | 0.85 V from a source of 100 Ohm or less at 390 Hz |
| IBIAS | 1 uA |
| IREF | 50 nA, flowing also in power-down |
| CLK | 100 kHz, running whenever PD is low |
| input current amplitude | 40 pA to 60 nA on the 50 nA range, up to 15 nA on the 12.5 nA range |
| excitation | a sine at CLK / 256 (390.6 Hz), its phase 0 at SYNC's rising edge |

VCM carries the signal current back, so its source impedance sits in series with the electrode:
the count falls by about 0.5% per kOhm on 200 kOhm. IREF must keep flowing in power-down,
because it holds the reference mirrors' gates at their operating point; the packets are then
within 0.1% about 100 us after PD falls, ahead of the first window at 143 us. The channel has no
clock-loss detector. A clock that stops inside a window freezes the logic with the last packet
flowing into the summing node, and the count of that window is wrong without a flag, so assert PD
before you stop CLK.

## Conversion

A window lasts N = 1, 4, 16 or 64 periods of 256 clocks and always starts at phase 0. The count
is

    COUNT = (2/pi) x 256 x N x Re{I} / Iref        (imaginary: Im{I})

where I is the phasor of the electrode current against the excitation's sine and Iref is 50 nA
or 12.5 nA. COUNT is positive for a current in phase with SYNC, or leading it (a capacitive
load). 200 kOhm at 12 mV gives 60 nA and an ideal 195.57 in one period on the 50 nA range. The
impedance follows from a real and an imaginary window: Z = amplitude / I.

The logic sums the window's packets in a counter, +phi for a DN packet and -phi for an UP packet.
The window then leaves a residue of up to 1.5 counts on the integrator, which the logic measures
before it publishes the count. After one quiet clock, the flip alternates at every clock, so
that the electrode's own charge cancels pairwise, and packets steered toward zero residue
alternate with quiet clocks: first full packets, until the residue changes sign or six have
flowed, then, after one quiet clock for the range switch, 12.5 nA packets (a quarter count on
the 50 nA range) up to the 25th clock. The decision in the middle of the last packet tells
whether half of it has crossed the residue, which places the residue within a sixteenth of a
count. With V the window's value in sixteenths of a count (the counter, the full and quarter
packets and that last half), the published count is

    COUNT = floor((V x (4096 + TRIM) + 32768) / 65536)

which rounds to the nearest count. At TRIM = 0 no value falls on an exact half. On the 12.5 nA
range there is no smaller unit, so every extension packet is one count and V carries quarters.
COUNT never exceeds 17412 in magnitude on the 50 nA range and 17416 on the 12.5 nA range, reached
at NPER = 64 and TRIM = +255 with every packet of one weight (logic bench), so it never
saturates. OVR has two causes: a gross overrange, such as a shorted electrode, where one
decision repeats for 112 clocks in the window, and a residue that the extension could not
reach (more than about 7 counts). At 60 nA, 20% over the 50 nA range, it stays low. A pure
2.037 nF electrode at 12 mV (60 nA in quadrature, steady excitation) read 196 against 195.55 with
OVR low at tt in the CI run of 909cfb2.

What the extension leaves is small on a resistor. Each strobe of the extension sees half a
clock of the electrode current at the window's end (I x 5 us), which is zero on a resistor,
whose current crosses zero at phase 0, and 0.6 count for 60 nA on a pure capacitor. Each flip
sends part of the residue through the electrode while SUM recovers, a few percent a flip on
200 kOhm and nothing on a high-impedance electrode. The comparator's offset moves the result by
up to 0.1 count. The model carries all three.

## Timing

| event | clocks | time at 100 kHz |
|---|---|---|
| PD falls to the first window (READY rises) | 14, plus up to 1 to meet an edge | 143 us at every corner (extracted core) |
| offset sampling (AZ) before each window | 8 | 80 us |
| idle period between windows, AZ included | 256 | 2.56 ms |
| end of a window to VALID | 25 | 250 us |
| VALID high | 1 | 10 us |

From PD falling, the logic takes 2 clocks to synchronise, holds the integrator in reset for 4
clocks and samples the offset for 8. The first window starts at phase 0, 14 clocks after the
first falling CLK edge that sees PD low. Windows then repeat, each followed by an idle period
whose last 8 clocks sample the offset again, and the loop keeps running, uncounted, through the
idle period so that SUM never leaves VCM. The 25 clocks to VALID are the residue extension,
which takes the first 25 clocks of the idle period.

Power-down or reset in a window, or in the 25 clocks after it, drops that window: COUNT goes to 0
and VALID stays low. In power-down and reset IN and OUT are tied to VCM, so a reactive electrode
keeps its operating point while the channel sleeps, and the ties are released on the first CLK
rise after PD falls.

## Using the excitation

You can start the excitation with SYNC, which suits resistive loads. A load with a time constant
then starts from rest and carries its start transient into the first window. Otherwise keep the
excitation running and release PD 14 clocks before its phase 0, which gives a reactive load its
steady state from the first window. The table gives the model's error of the first real window
when the excitation follows SYNC, for 500 kOhm + (10 MOhm || Cp) at 12 mV with Cp set by the time
constant (model, `python3 -m model.report` on the tt block figures of commit 7d4c9eb).

| time constant, ms | Cp, nF | NPER 1 | NPER 4 |
|---|---|---|---|
| 0.1 | 0.21 | -14.8% | -4.5% |
| 0.3 | 0.63 | -20.5% | -4.8% |
| 0.952 | 2.0 | -12.7% (58 against 66.69) | -3.4% (258 against 266.78) |
| 2 | 4.2 | -5.2% | -1.8% |
| 5 | 10.5 | -1.1% | -0.7% |

The percentages are the error of the electrode's weighted charge, which is the start transient
alone; the counts in parentheses add the window's residue.

For the specification's electrode (2 nF, 0.95 ms) use NPER of 4 or more, discard the first
window, or keep the excitation running.

## Gain trim at test

The packet sources run in weak inversion, and their mismatch is a gain error of about 1.5% at
3 sigma on the 50 nA range, which the trim removes. Find the code of each range once at test, at
27 C and 1.8 V:

1. Apply a known input below full scale, 40 nA amplitude, so that no overload enters the code.
2. Convert it with TRIM = 0 over 64 periods on the range being trimmed.
3. Set TRIM = round(4096 e) with e = ideal / count - 1, and store it in the fuses of that range.

The chip presents the code of the range that it selects. The LSB is 0.024% and the range is
-6.25% to +6.2%. Budget 0.05% for the tester. What the trim leaves is the drift of the mismatch
away from 27 C and 1.8 V, checked over 40 mismatch samples at ss_cold and ff_hot:

| figure, mean +- 3 sigma of 40 samples | ss_cold | ff_hot | source |
|---|---|---|---|
| count error after trim, 50 nA range, tester +0.05% | -0.04 to 0.17% | -0.12 to 0.18% | schematic, `trim` |
| the same, tester -0.05% | -0.14 to 0.07% | -0.22 to 0.08% | schematic, `trim` |
| count error after trim, 12.5 nA range, tester +0.05% | -0.06 to 0.19% | -0.14 to 0.21% | schematic, `trim` |
| the same, tester -0.05% | -0.16 to 0.09% | -0.24 to 0.11% | schematic, `trim` |
| count error before trim, 50 nA range | -1.49 to 1.59% | -1.27 to 1.32% | schematic, `trim` |
| count error before trim, 12.5 nA range | -1.79 to 1.83% | -1.53 to 1.53% | schematic, `trim` |

The limits are 0.25% after trim on the 50 nA range and 0.5% on the 12.5 nA range, which runs on
one reference unit.

## Electrical characteristics

Counts are for one period on the 50 nA range at TRIM = 0, with the excitation following SYNC
unless the load is marked steady. Where the limit column is empty the figure is reported only.
The figures come from the CI run of commit 909cfb2 unless a row names another run.

| characteristic | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV (ideal 195.57) | 187.8 to 203.3 | 195 | 195 | 196 | extracted core |
| the same, model from the corner's block figures | | 195 | 195 | 195 | model |
| imaginary count, same input (ideal 0) | -3 to 3 | 0 | 0 | 0 | extracted core |
| real count, 500 kOhm + (10 MOhm \|\| 2 nF), steady (ideal 66.70) | 64.1 to 69.3 | 67 | | | extracted core |
| imaginary count, same load (ideal 26.94) | 24.0 to 29.9 | 27 | | | extracted core |
| magnitude error of that load | 2% (stretch) | 0.41% | 0.41% | 0.41% | model |
| real count, 4.7 kOhm + 47 pF at 0.4 V (ideal 0.08) | -1.92 to 2.08 | 0 | | | extracted core |
| imaginary count, same electrode (ideal 150.40) | 148.40 to 152.40 | 151 | | | extracted core |
| offset after correction, 40 samples, mV | -0.5 to 0.5 | -0.33 to 0.11 | -0.29 to 0.14 | | extracted core |
| offset before correction, 40 samples, mV | | -15.4 to 16.3 | -16.3 to 16.4 | | extracted core |
| offset after correction, nominal devices, mV | -0.5 to 0.5 | -0.123 | -0.091 | -0.160 | extracted core alone (signoff/integrator.toml, with the summing-node capacitor) |
| stored-offset drift over 164 ms, mV | -0.03 to 0.03 | -0.0030 | -0.0011 | 0.0281 | extracted core |
| OTA gain, OUT from 0.3 to 1.4 V, dB | 80 or more | 91.8 | 88.4 | 88.3 | schematic |
| OTA gain, OUT from 0.27 to 1.43 V, dB | 70 or more | 87.2 | 84.8 | 82.3 | schematic |
| offset-sampling loop margin (AZ: buffer sampling, copier, connected), deg | 60 or more | 92.5 | 69.9 | 100.8 | extracted core |
| integrating loop margin, quiet clock, either flip phase, deg | 60 or more | 78.7 | 72.1 | 78.7 | extracted core |
| integrating loop margin, UP or DN packet flowing, either flip phase, deg | 60 or more | 79.0 | 72.4 | 79.2 | extracted core |
| booster loop margins, nmos and pmos, deg | 60 or more | 81.9, 78.0 | 82.3, 77.5 | 81.3, 78.6 | schematic |
| UP and DN packets against IREF, worst of both ranges | -0.3 to 0.3% | 0.078% | 0.091% | 0.075% | schematic |
| range settling after a RANGE change, us | 80 or less | 10 | 10 | 10 | schematic |
| IN less VCM in power-down, 60 nA flowing, mV | 0.5 or less | 0.004 | 0.008 | 0.003 | extracted core |
| IN less VCM from PD release to the first window, mV | 25 or less | 1.4 | 2.5 | 1.9 | extracted core |
| comparator wrong decisions (+-1 mV, +-0.5 V, 0.27 and 1.43 V) | 0 | 0 | 0 | 0 | schematic |
| least gap between flip and AZ phases, ns | 0.5 or more | 4.35 | 5.71 | 3.53 | schematic |
| first window against the excitation's phase 0, ns | -1000 to 1000 | 2.7 | 2.7 | 3.0 | extracted core |

The logic's own checks: the self-checking bench and the reset test pass with no failure and no
unknown output (Icarus), and the stock ORFS sky130hd flow routes it with no violation, with
0.571 ns of slack at ss_100C_1v60 and 0.173 ns at ff_n40C_1v95 (hold binds; setup has about
2990 ns), with a 5% derate.

## Input buffer

The input buffer holds IN at VCM and hands the electrode's current to SUM. It is a folded
regulated cascode with no mirror ratio: a source of about 200 nA feeds the buffer's input node,
a common-gate pfet whose gate an amplifier drives carries the current down to a degenerated
sink, and a folding cascode passes the difference to SUM. A current copier at the output nulls
the bias's DC. The amplifier is PI-compensated, and about 100 pF of gate capacitance at the input
node keeps its loop stable from a bare pin to a 2.04 nF electrode.

The buffer zeroes itself in the last AZ of every idle period and at wake-up, while the
integrator's Cf is still reset. While ba is high (AZ clocks 0 to 2) IN is tied to VCM and parted
from the buffer, the amplifier stores its offset, and the bias gates are sampled and then held
through the window. While bz alone is high (clocks 3 to 5) the loop holds the buffer's input with
no electrode current, and the copier samples the output's DC. In the last two AZ clocks IN and
the output are connected, so that their settling is dumped uncounted. You need to do nothing for
this, but note that the electrode's current flows into VCM for six clocks before each window.

| characteristic | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| \|Zin\| at 390.625 Hz, Ohm | 300 or less | 233 | 277 | 244 | schematic |
| Zin as R + jX at 390.625 Hz, Ohm | | 143 + j184 | 213 + j178 | 142 + j199 | schematic |
| current gain less 1, % | -0.05 to 0.05 | -0.010 | -0.013 | -0.011 | schematic |
| loop margin, bare pin / 47 pF / 2.04 nF, deg | 60 or more | 67.1 / 72.1 / 68.9 | 61.3 / 67.5 / 73.0 | 71.4 / 75.3 / 63.2 | schematic |
| IN less VCM after auto-zero, from power-down, mean +- 3 sigma of 40, mV | -0.3 to 0.3 | 0.04 to 0.06 | -0.10 to 0.17 | | schematic |
| output DC after auto-zero, mean +- 3 sigma of 40, nA | -0.5 to 0.5 | -0.19 to 0.01 | -0.18 to -0.03 | | schematic |
| output DC with 60 nA through AZ, nA | -0.5 to 0.5 | 0.35 | 0.27 | 0.40 | schematic |
| drift of the held gates over 164 ms, nA | -0.16 to 0.16 | 0.030 | 0.002 | 0.050 | schematic |
| output current noise at 390 Hz, 300 MOhm at IN, pA/rtHz | | 0.25 | 0.23 | 0.27 | schematic, `.noise` |
| amplifier noise at IN at 390 Hz, nV/rtHz | | 222 | 215 | 228 | schematic, `.noise` |
| supply current, uA | | 14.3 | | | schematic |

The copier's kT/C on its 4.5 pF hold at its 0.7 uS of transconductance is about 20 pA rms, and
the switch's charge, mostly taken back by a half-size dummy, about 0.1 nA: both estimates from C
and gm, not simulated, and both inside the output DC rows above, which sample the copier in a
transient. The buffer's reactance turns a resistor's current by -X/R, so a 200 kOhm electrode's
imaginary count carries about -0.1 count per 100 Ohm of it, and its resistance counts like a
series resistor.

## Capacitive electrodes

A skin electrode is mostly capacitive at 390 Hz. Behind the buffer its capacitance never
loads SUM, so the count of a pure capacitor is as accurate as that of a resistor. Before the
buffer, a pure 2.037 nF electrode read 16 in phase and 220 in quadrature with OVR high (extracted
core, tt, against 0 and 195.55).

| electrode at 12 mV, steady excitation, one period | real count (ideal) | imaginary count (ideal) | source |
|---|---|---|---|
| pure 2.037 nF (60 nA), tt | 0 (0) | 196 (195.55) | extracted core, model bench |
| pure 1 nF (29 nA), tt | 0 (0) | 96 (96.00) | extracted core, model bench |
| pure 2.037 nF, ss_cold | 0 (0) | 197 (195.55) | extracted core, make sweeps |
| pure 2.037 nF, ff_hot | 1 (0) | 196 (195.55) | extracted core, make sweeps |
| pure 470 pF, tt | 0 (0) | 45 (45.12) | extracted core, make sweeps |
| pure 470 pF, four periods, tt | | 180 (180.48) | extracted core, make sweeps |
| 10 kOhm + 2.037 nF, tt | 10 (9.75) | 195 (195.06) | extracted core, make sweeps |
| 100 kOhm + 2.037 nF, tt | 78 (78.22) | 157 (156.45) | extracted core, make sweeps |

Every window above ended with OVR low. The model reads the two tt electrodes within 2 counts of
the transistors. The curves below are the model's, over pure capacitances from 100 pF to
2.04 nF, with the transistors' counts at 1 nF and 2.037 nF; the phase error is the angle of the
measured current from the imaginary axis.

![capacitive electrodes](plots/capacitive.png)

A 60 nA capacitive current peaks at the window's end, and half a clock of it (0.6 count) reaches
the last strobe of the residue extension, which no order of the extension's flips can cancel.
It is the largest part of the 2.037 nF electrode's error.

## Count error and noise

The model takes its block figures from the model bench's own simulations at each corner and
converts clock by clock: the integrator state, the flip and SUM's recovery from it, the
comparator as a sign with an offset, the UP and DN packets with their own charges, the OTA's gain
against OUT, the steps that packets and input leave on SUM, the stored offset and its drift, the
input buffer (its impedance, gain, DC and noise), the residue extension, the trim with its
rounding, and noise.

The count error is judged at ss_cold as the worst of |count - ideal| / max(2 counts, 1% of
ideal) over 40 pA to 60 nA, 64 periods, on the 50 nA range. Each current is the 12 mV
excitation across a resistor of 12 mV / I, from 200 kOhm at 60 nA to 300 MOhm at 40 pA. The
model samples every 1 pA from 0.1 to 3 nA, puts the trim residual (0.25%), the stored offset's
drift (0.03 mV over 164 ms), the comparator offset (6 mV) and the buffer's DC (0.5 nA) at both
signs, and finds TRIM as at test.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| count error ratio, limit 1 at ss_cold | 0.848 | 0.936 | 0.958 | model |
| worst point | 169 against 167.30 (0.802 nA) | 194 against 192.13 (0.921 nA) | 193 against 191.08 (0.916 nA) | model |

The error binds near 1 nA, where 200 counts meet the 2-count floor. Half a count there is the
trim residual. TRIM, found on 200 kOhm, takes the buffer's input resistance in as gain, which
lifts the count on a high-impedance electrode by 0.07 to 0.1%. The buffer's DC and current noise,
the comparator offset and the rounding to an integer make up the rest.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate. It has two parts. The buffer's amplifier noise at IN drives a current through
the electrode, which the channel weights by the square wave like the signal, so it scales with
the electrode's admittance. The buffer's output current noise enters SUM undivided and sets the
floor at high electrode impedance. Both come from .noise of the buffer in the model bench. The
kT/C of the Cf reset adds a start charge, and that of Cos is a constant that whole periods
cancel.

| figure, 64 periods | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| count noise on 200 kOhm, counts rms | 0.70 | 0.68 | 0.71 | model estimate |
| count noise at 40 pA (300 MOhm), counts rms | 0.35 | 0.35 | 0.36 | model estimate |
| the same without the buffer, counts rms | 0.0018 | 0.0018 | 0.0019 | model estimate |

Without the buffer the OTA's 1 uV/rtHz drove the 200 kOhm electrode to 2.35 counts rms at
ss_cold. At 40 pA (ideal 8.34 counts over 64 periods) the buffer's 0.35 count rms is 4% of the
reading, inside the 2-count floor; average over several windows if you need better.

![count noise against the electrode](plots/count_noise.png)

## Power

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| active power, 50 nA range, uW | 103.2 | | | extracted core, `conv_i` |
| of which the input buffer, uW | 25.7 | | | schematic, 14.3 uA at 1.8 V |
| power-down current, analog blocks, nA | | | 14.7 | extracted core, `pd` |
| logic leakage, nW | 3.9 | | | flow, typical Liberty tt_025C_1v80 |
| IREF into the macro in power-down, nA | 50 | 50 | 50 | condition of use |
| IREF's cost at the supply in power-down, nW | 90 | 85 | 95 | 50 nA x VDD |

The limits are 200 uW of active power at tt and 100 nA in power-down at ff_hot, and the rows
above them are the macro's own. IREF and IBIAS are not included. IREF must keep flowing in
power-down, so the chip keeps its reference on between measurements: 50 nA drawn from the
supply (90 nW at 1.8 V) plus whatever the chip's reference generator needs to make it. IBIAS is
sunk to VSS in power-down, where the pin sits at about 2.2 mV at every corner; stop the chip's
1 uA source in power-down, or its current flows into VSS (1.8 uW at 1.8 V).

## Layout

The integrator core, its OTA included, is drawn: the input pair in common centroid (ABBA over
BAAB with dummies), the mirrors interdigitated, the four Cf units and Cos in a 7 x 3 MIM array
with dummies, SUM's 0.5 pF MIM beside the array, and the clock phases in their own channel away
from SUM and the held node. The figures below are from signoff/integrator.toml in the CI run of
909cfb2, which ended SIGNOFF PASS with the summing-node capacitor drawn.

| figure | value | source |
|---|---|---|
| area | 53,788 um2 (348 x 155 um) | layout |
| DRC, Magic and KLayout | no error (antenna rules not run) | layout |
| LVS, netgen | 64 devices and 22 ports match | layout |

![integrator layout](plots/integrator_layout.png)

## Plots

![count error](plots/count_error.png)

![capacitive electrodes](plots/capacitive.png)

![OTA gain against OUT](plots/ota_gain.png)

![a conversion's OUT and SUM](plots/conversion.png)
