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
by a gain trim found at test, and publishes it.

```
 excitation --- Z --+ IN (virtual ground at VCM)
                    |          +-- Cf = 4 x 2 pF MIM, flipped by FLIP ---+
  refsrc +-Iref ----+-- SUM ---+ -                                        |
  (50 or 12.5 nA)   |   VCM -Cos-+ +   ota: folded cascode, PMOS input  OUT +--> comparator --> CMP
                    |          +------------------------------------------+    (preamp, StrongARM)
  UP/DN steering <---- logic (rtl/noniq_ctrl.sv) <------------------------------ CMP, CLK 100 kHz
  clkgen gives non-overlapping FLIP and AZ phases; the OTA offset is stored on Cos before each window
```

Every figure below names its source: the model, the schematic, or the extracted core (the
integrator with its OTA simulated from the Magic extraction of its layout, capacitance only,
with the other blocks schematic and their estimated wire loads). Unless a row says otherwise, the
figures come from the CI run of commit 8fd2bf8 (`.ci/run` on a clean clone: `signoff run` on
signoff/noniq.toml and signoff/integrator.toml, both SIGNOFF PASS), which the README's table of
results also names.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, analog blocks and logic |
| VCM | input | 0.85 V, virtual ground and dump node |
| IN | analog | summing node, where the electrode connects |
| IBIAS | input | 1 uA into the macro, bias for the OTA, the comparator and the cascodes |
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
alternate with quiet clocks: first full packets, until the residue changes sign or five have
flowed, then, after one quiet clock for the range switch, 12.5 nA packets (a quarter count on
the 50 nA range) up to the 23rd clock. The decision in the middle of the last packet tells
whether half of it has crossed the residue, which places the residue within a sixteenth of a
count. With V the window's value in sixteenths of a count (the counter, the full and quarter
packets and that last half), the published count is

    COUNT = floor((V x (4096 + TRIM) + 32768) / 65536)

which rounds to the nearest count. At TRIM = 0 no value falls on an exact half. On the 12.5 nA
range there is no smaller unit, so every extension packet is one count and V carries quarters.
COUNT never exceeds 17411 in magnitude on the 50 nA range and 17415 on the 12.5 nA range, reached
at NPER = 64 and TRIM = +255 with every packet of one weight (logic bench), so it never
saturates. OVR has two causes: a gross overrange, such as a shorted electrode, where one
decision repeats for 112 clocks in the window, and a residue that the extension could not
reach (more than about 6 counts). At 60 nA, 20% over the 50 nA range, it stays low.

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
| end of a window to VALID | 23 | 230 us |
| VALID high | 1 | 10 us |

From PD falling, the logic takes 2 clocks to synchronise, holds the integrator in reset for 4
clocks and samples the offset for 8. The first window starts at phase 0, 14 clocks after the
first falling CLK edge that sees PD low. Windows then repeat, each followed by an idle period
whose last 8 clocks sample the offset again, and the loop keeps running, uncounted, through the
idle period so that SUM never leaves VCM. The 23 clocks to VALID are the residue extension,
which takes the first 23 clocks of the idle period.

Power-down or reset in a window, or in the 23 clocks after it, drops that window: COUNT goes to 0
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

| characteristic | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV (ideal 195.57) | 187.8 to 203.3 | 196 | 196 | 196 | extracted core |
| the same, model from the corner's block figures | | 195 | 195 | 195 | model |
| the same, on the schematic core | | 195 | | | schematic, design run of 34a7f8c |
| imaginary count, same input (ideal 0) | -3 to 3 | 0 | 0 | 0 | extracted core |
| real count, 500 kOhm + (10 MOhm \|\| 2 nF), steady (ideal 66.70) | 64.1 to 69.3 | 67 | | | extracted core |
| imaginary count, same load (ideal 26.94) | 24.0 to 29.9 | 27 | | | extracted core |
| magnitude error of that load | 2% (stretch) | 0.41% | 0.41% | 0.41% | model |
| real count, 4.7 kOhm + 47 pF at 0.4 V (ideal 0.08) | -1.92 to 2.08 | 0 | | | extracted core |
| imaginary count, same electrode (ideal 150.40) | 148.40 to 152.40 | 151 | | | extracted core |
| offset after correction, 40 samples, mV | -0.5 to 0.5 | -0.33 to 0.10 | -0.28 to 0.13 | | extracted core |
| offset before correction, 40 samples, mV | | -15.4 to 15.5 | -16.2 to 15.6 | | extracted core |
| offset after correction, nominal devices, mV | -0.5 to 0.5 | -0.123 | -0.092 | -0.160 | extracted core alone (signoff/integrator.toml) |
| stored-offset drift over 164 ms, mV | -0.03 to 0.03 | -0.0037 | -0.0006 | 0.0272 | extracted core |
| step on SUM per packet, mV | | 1.21 | 1.24 | 1.37 | extracted core |
| OTA gain, OUT from 0.3 to 1.4 V, dB | 80 or more | 91.8 | 88.4 | 88.3 | schematic |
| OTA gain, OUT from 0.27 to 1.43 V, dB | 70 or more | 87.2 | 84.8 | 82.3 | schematic |
| offset-sampling loop phase margin, deg | 60 or more | 85.8 | 77.5 | 87.3 | extracted core |
| the same on the schematic core, deg | | 87.5 | 78.7 | 88.7 | schematic, design run of 34a7f8c |
| booster loop margins, nmos and pmos, deg | 60 or more | 81.9, 78.0 | 82.3, 77.5 | 81.3, 78.6 | schematic |
| UP and DN packets against IREF, worst of both ranges | -0.3 to 0.3% | 0.078% | 0.091% | 0.075% | schematic |
| range settling after a RANGE change, us | 80 or less | 10 | 10 | 10 | schematic |
| IN less VCM in power-down, 60 nA flowing, mV | 0.5 or less | 0.014 | 0.084 | 0.007 | extracted core |
| IN less VCM from PD release to the first window, mV | 25 or less | 8.3 | 19.9 | 7.9 | extracted core |
| comparator wrong decisions (+-1 mV, +-0.5 V, 0.27 and 1.43 V) | 0 | 0 | 0 | 0 | schematic |
| least gap between flip and AZ phases, ns | 0.5 or more | 4.35 | 5.71 | 3.53 | schematic |
| first window against the excitation's phase 0, ns | -1000 to 1000 | 2.7 | 2.7 | 2.7 | extracted core |

The logic's own checks: the self-checking bench and the reset test pass with no failure and no
unknown output (Icarus), and the stock ORFS sky130hd flow routes it with no violation, with
0.535 ns of slack at ss_100C_1v60 and 0.159 ns at ff_n40C_1v95 (hold binds; setup has about
2990 ns), with a 5% derate.

## Count error and noise

The model takes its block figures from the model bench's own simulations at each corner and
converts clock by clock: the integrator state, the flip and SUM's recovery from it, the
comparator as a sign with an offset, the UP and DN packets with their own charges, the OTA's gain
against OUT, the steps that packets and input leave on SUM, the stored offset and its drift, the
residue extension, the trim with its rounding, and noise.

The count error is judged at ss_cold as the worst of |count - ideal| / max(2 counts, 1% of
ideal) over 40 pA to 60 nA, 64 periods, on the 50 nA range. Each current is the 12 mV
excitation across a resistor of 12 mV / I, from 200 kOhm at 60 nA to 300 MOhm at 40 pA. The
model samples every 1 pA from 0.1 to 3 nA, puts the trim residual (0.25%), the stored offset's
drift (0.03 mV over 164 ms) and the comparator offset (6 mV) at both signs, and finds TRIM as at
test. The figures below come from the model bench's own block figures of commit 7d4c9eb
(`signoff sim signoff/noniq.toml model --corner X`), not from a CI run. The CI run of commit
8fd2bf8, whose held node was redrawn after those runs, reads 0.80 at ss_cold, with 225 against
223.21 at 1.07 nA on 11.21 MOhm.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| count error ratio, limit 1 at ss_cold | 0.753 | 0.724 | 0.857 | model |
| worst point | 223 against 221.33 (1.061 nA) | 199 against 197.55 (0.947 nA) | 255 against 252.83 (1.212 nA) | model |
| the same sweep without the noise estimate | 0.820 | 0.802 | 0.920 | model, same block figures |

The error binds near 1 nA, where 200 counts meet the 2-count floor. Half a count there is the
trim residual, and TRIM, found on 200 kOhm, lifts the count on a high-impedance electrode by
about 0.15% (the VCM source, the finite gain and the packet step lower it on 200 kOhm only).
The charge that Cf's plates share at the window's flip edges adds up to as much as 0.4 count
at ss_cold and 1.3 counts at ff_hot, at currents where the loop leaves the integrator mostly on
one side at the edges. The
comparator offset adds 0.1 count and the residue extension 1/16, and the rounding to an integer
takes the rest.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate. The OTA's input-referred density at SUM comes from .noise in the integrating
connection. A voltage at SUM drives a current through the electrode, which the channel weights
by the square wave like the signal, so the count noise is the density weighted by the electrode's
admittance and the window's spectrum. The kT/C of the Cf reset adds a start charge, and that of
Cos is a constant that whole periods cancel.

| figure, 64 periods | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| OTA input-referred density at SUM at 390.6 Hz, uV/rtHz | 1.0 | 1.0 | 1.0 | extracted core, `.noise` in the model bench (CI run of 0af1be6) |
| count noise on 200 kOhm, counts rms | 2.37 | 2.35 | 2.40 | model estimate, noise_200k_counts of the runs above |
| count noise on 2 MOhm, counts rms | 0.27 | 0.26 | 0.27 | model estimate |
| count noise on 20 MOhm, counts rms | 0.027 | 0.027 | 0.028 | model estimate |

Most of the density is flicker noise of the OTA's folding current sinks. Because the count noise
scales with the electrode's admittance and not with the signal, it is 0.02% of reading at 12 mV
on any electrode, and it matters only when you measure a small current on a low-impedance
electrode with a small excitation: 40 pA made from 8 uV on 200 kOhm has about 2.4 counts rms over
64 periods, 28% of its reading. In that case average over several windows.
The note "OTA low-frequency noise" records three attempts at the OTA that halve the density.

![count noise against the electrode](plots/count_noise.png)

## Power

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| active power, 50 nA range, uW | 77.4 | 71.7 | 83.5 | extracted core, `conv_i` (tt is the row; ss_cold and ff_hot from design runs of 121a9a9) |
| active power on the schematic core, uW | 75.4 | | | schematic, design run of 34a7f8c |
| power-down current, analog blocks, nA | | | 3.8 | extracted core, `pd` |
| logic leakage, nW | 3.9 | | | flow, typical Liberty tt_025C_1v80 |
| IREF into the macro in power-down, nA | 50 | 50 | 50 | condition of use |
| IREF's cost at the supply in power-down, nW | 90 | 85 | 95 | 50 nA x VDD |

The limits are 200 uW of active power at tt and 100 nA in power-down at ff_hot, and the rows
above them are the macro's own. IREF and IBIAS are not included. IREF must keep flowing in
power-down, so the chip keeps its reference on between measurements: 50 nA drawn from the
supply (90 nW at 1.8 V) plus whatever the chip's reference generator needs to make it, which is
more than ten times the macro's own 3.8 nA (7 nW at 1.9 V).

## Layout

The integrator core, its OTA included, is drawn: the input pair in common centroid (ABBA over
BAAB with dummies), the mirrors interdigitated, the four Cf units and Cos in a 7 x 3 MIM array
with dummies, and the clock phases in their own channel away from SUM and the held node.

| figure | value | source |
|---|---|---|
| area | 53,624 um2 (347 x 155 um) | layout |
| DRC, Magic and KLayout | no error (antenna rules not run) | layout |
| LVS, netgen | 63 devices and 22 ports match | layout |

![integrator layout](plots/integrator_layout.png)

## Plots

![count error](plots/count_error.png)

![OTA gain against OUT](plots/ota_gain.png)

![a conversion's OUT and SUM](plots/conversion.png)
