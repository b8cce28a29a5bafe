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
with the other blocks schematic and their estimated wire loads). Figures marked CI come from
@RUN.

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
| OVR | output | with VALID, one decision repeated for 112 clocks (gross overrange) |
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
The clock after the window carries no packet, and the decision at its end gives e, +1 or -1, the
side of the counter on which the integrator's residue lies. The published count is

    COUNT = round((2 x counter + e) x (4096 + TRIM) / 8192)

with an exact half rounded toward the sign of e. At TRIM = 0 this is the counter plus e. COUNT
never exceeds 17405 in magnitude (NPER = 64, every packet of one weight, TRIM = +255), so it never
saturates. OVR flags a gross overrange, such as a shorted electrode; at 60 nA, 20% over the
50 nA range, it stays low.

## Timing

| event | clocks | time at 100 kHz |
|---|---|---|
| PD falls to the first window (READY rises) | 14, plus up to 1 to meet an edge | 143 us (CI, every corner) |
| offset sampling (AZ) before each window | 8 | 80 us |
| idle period between windows, AZ included | 256 | 2.56 ms |
| end of a window to VALID | 14 | 140 us |
| VALID high | 1 | 10 us |

From PD falling, the logic takes 2 clocks to synchronise, holds the integrator in reset for 4
clocks and samples the offset for 8. The first window starts at phase 0, 14 clocks after the
first falling CLK edge that sees PD low. Windows then repeat, each followed by an idle period
whose last 8 clocks sample the offset again, and the loop keeps running, uncounted, through the
idle period so that SUM never leaves VCM. Of the 14 clocks to VALID, the first carries no packet
(for e) and the other 13 scale the count by TRIM.

Power-down or reset in a window, or in the 14 clocks after it, drops that window: COUNT goes to 0
and VALID stays low. In power-down and reset IN and OUT are tied to VCM, so a reactive electrode
keeps its operating point while the channel sleeps, and the ties are released on the first CLK
rise after PD falls.

## Using the excitation

You can start the excitation with SYNC, which suits resistive loads. A load with a time constant
then starts from rest and carries its start transient into the first window. Otherwise keep the
excitation running and release PD 14 clocks before its phase 0, which gives a reactive load its
steady state from the first window. The table gives the model's error of the first real window
when the excitation follows SYNC, for 500 kOhm + (10 MOhm || Cp) at 12 mV with Cp set by the time
constant (@DR6SOURCE).

@DR6TABLE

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

@TRIMTABLE

## Electrical characteristics

@CHARTABLE

## Count error and noise

The model takes its block figures from the model bench's own simulations at each corner and
converts clock by clock: the integrator state, the flip, the comparator as a sign with an offset,
the UP and DN packets with their own charges, the OTA's gain against OUT, the steps that packets
and input leave on SUM, the stored offset and its drift, the trim with its rounding, and noise.

@COUNTERROR

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate. The OTA's input-referred density at SUM comes from .noise in the integrating
connection. A voltage at SUM drives a current through the electrode, which the channel weights
by the square wave like the signal, so the count noise is the density weighted by the electrode's
admittance and the window's spectrum. The kT/C of the Cf reset adds a start charge, and that of
Cos is a constant that whole periods cancel.

@NOISE

## Power

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
@POWER

## Layout

The integrator core, its OTA included, is drawn: the input pair in common centroid (ABBA over
BAAB with dummies), the mirrors interdigitated, the four Cf units and Cos in a 7 x 3 MIM array
with dummies, and the clock phases in their own channel away from SUM and the held node.

@LAYOUT

![integrator layout](plots/integrator_layout.png)

## Plots

![count error](plots/count_error.png)

![OTA gain against OUT](plots/ota_gain.png)

![a conversion's OUT and SUM](plots/conversion.png)
