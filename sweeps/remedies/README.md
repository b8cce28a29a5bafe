# Remedies for capacitive electrodes

loop.py is a behavioural loop of the channel's integrator, written to compare the remedies for an
electrode whose capacitance sits on SUM (DR-25, DR-28). It is neither the model (model/channel.py)
nor a transistor run. It takes its schedule, the residue extension and the publish rule from
model/logic.py and its ideal counts from model/ideal.py.

## How the loop works

SUM, OUT and the electrode's capacitor are nodes of a linear network, which is advanced over
sub-steps of 50 ns (200 a clock) by its exact matrix exponential, with the excitation and the
currents held at each sub-step's middle. The network contains:

| element | value |
|---|---|
| Cf, SUM to OUT | 8.43 pF (tt block figure) |
| SUM to ground | 0.253 pF, plus the electrode's capacitance when it has no series resistance |
| OUT to ground | 0.372 pF |
| OTA | Gm x (V+ - SUM) into OUT, 37.55 uS at tt, no second pole and no slew limit |
| OUT swing | 0.27 to 1.43 V, where OUT is held as a rail for as long as the OTA pushes past it |
| packets | 50 nA (12.5 nA in the extension's small phase) into SUM for one clock |
| AZ | OUT to SUM through 15 kOhm for 8 clocks before the window |
| electrode | Rs in series with (Rp \|\| Cp), 12 mV at 390.625 Hz, in steady state with SUM at VCM when AZ starts |

A flip edge swaps Cf's plates. Each node keeps its own charge and takes the charge of the plate
that arrives, and SUM and OUT are then solved from both charges. The comparator compares OUT with
VCM half a clock into each clock, and its decision steers the next clock's packet.

Cos is modelled as the integrator cell draws it. It holds VCM - SUM at the end of AZ, and its bottom
plate then moves from SUM to VCM, so the OTA's positive input stands at VCM - (SUM - VCM). This
cancels the OTA's own offset. An electrode current that flows during AZ, however, leaves SUM at
I/Gm, and the OTA then sinks that current in the window as well, so OUT runs into its rail within
about 8 clocks on 2 nF.

## Running it

    python3 sweeps/remedies/loop.py

The command runs every remedy on every electrode in both modes over one period, as 120 lanes side by
side, and prints the table, the remedies that read within 2 counts with OVR low everywhere and the
CPU time (about 6 s on one core). You can pick lanes with `--remedy`, `--electrode` and `--mode`
(each may be repeated) and refine the sub-step with `--substeps`, which must be even and 200 or
more. An unknown name or a garbled value stops with an error. `pytest tests/test_remedies.py` runs
the tests in about 10 s.

## The remedies

| remedy | what changes |
|---|---|
| today | electrode on SUM, Gm 37.55 uS |
| gm 71 uS, gm 250 uS | Gm at all times, AZ included |
| 10x gm 1 us, 10x gm 3 us | Gm x 10 for 1 or 3 us after every flip edge (window and extension) and for the last 1 or 3 us of AZ |
| quiet clock | no packet, and no count, in the window's clock before each flip edge |
| buffer | the electrode sees IN = VCM + Zin I, with Zin = 100 Ohm + 0.326 H (100 + j800 Ohm at 390.625 Hz); SUM gets the electrode current as an ideal source, plus 5 pF; in AZ the current goes to the dump |
| buffer 0.5 nA | as buffer, with 0.5 nA of DC into SUM through the window and the extension |
| parked in AZ | the electrode is moved from SUM to a VCM tie during AZ and back at the window's start |
| parked, 250 uS | as parked in AZ, with Gm 250 uS |

The buffer's current is taken from the steady-state phasor 12 mV / (Z + Zin). The transient of
Zin's inductance with the electrode at AZ's end is not modelled.

## Results

Errors in counts (count less ideal) in phase and in quadrature, one period, steady excitation,
TRIM = 0, from `python3 sweeps/remedies/loop.py` at commit cbce36b (behavioural loop). The same
run at 400 sub-steps a clock gives the same counts.

| remedy | 2.037 nF | 1 nF | 470 pF | 10 kOhm + 2.037 nF | 100 kOhm + 2.037 nF | 200 kOhm |
|---|---|---|---|---|---|---|
| today | +12.0 (OVR), +14.4 (OVR) | -4.0 (OVR), +0.0 (OVR) | -2.0, -5.1 (OVR) | +8.2, +16.9 | +5.8, +7.5 | +0.4, +0.0 |
| gm 71 uS | +8.0 (OVR), +6.5 (OVR) | +10.0 (OVR), +2.0 (OVR) | -4.0 (OVR), +4.9 | +4.2, +8.9 (OVR) | +2.8, +4.5 | +0.4, +0.0 |
| gm 250 uS | +0.0 (OVR), +0.5 (OVR) | -4.0, +2.0 | +0.0, -0.1 | +1.2, +2.9 | +0.8, +1.6 | +0.4, +0.0 |
| 10x gm 1 us | +12.0 (OVR), +12.4 (OVR) | -2.0 (OVR), +8.0 (OVR) | +6.0 (OVR), +4.9 (OVR) | +4.2 (OVR), +10.9 (OVR) | +1.8, +3.5 | +0.4, +0.0 |
| 10x gm 3 us | +8.0 (OVR), +2.5 (OVR) | -6.0 (OVR), +0.0 (OVR) | -2.0 (OVR), -9.1 (OVR) | +5.2, +12.9 | +1.8, +3.5 | +0.4, +0.0 |
| quiet clock | +13.0 (OVR), +10.4 (OVR) | +6.0, -4.0 (OVR) | -3.0 (OVR), -3.1 (OVR) | +9.2, +16.9 (OVR) | +5.8, +6.5 | +0.4, +0.0 |
| buffer | -1.0, +1.4 | +0.0, +1.0 | +0.0, -0.1 | -0.8, +1.9 | -0.2, +0.6 | -0.6, -1.0 |
| buffer 0.5 nA | -1.0, +1.4 | +0.0, +1.0 | +0.0, -0.1 | -0.8, +1.9 | -0.2, +0.6 | -0.6, -1.0 |
| parked in AZ | +4.0 (OVR), +2.5 (OVR) | -6.0 (OVR), +6.0 (OVR) | -4.0, +2.9 (OVR) | +0.2 (OVR), +2.9 (OVR) | -0.2, +1.6 | +0.4, +0.0 |
| parked, 250 uS | -2.0 (OVR), +0.5 (OVR) | -1.0, +0.0 | -1.0, +0.9 | -0.8, +0.9 | -0.2, +0.6 | +0.4, +0.0 |

Only the buffer reads within 2 counts with OVR low on every electrode, with or without its 0.5 nA.
Its worst case is +1.9 in quadrature on 10 kOhm + 2.037 nF, of which about 0.8 count is Zin's
inductive part, which cancels 0.4% of the electrode's reactance. The 0.5 nA changes no count over one
period, because the window's weights sum to zero.

Without a remedy the loop reads 12 and 210 on the pure 2.037 nF electrode, against 16 and 220 on
the transistors (doc/sweeps.md), both with OVR high. The loop leaves out what is likely to make up
the rest: OUT is held at 0.27 V where the transistors' OUT fell to 0.15 V, the OTA has neither a
second pole nor a slew limit, the flip carries no plate parasitics, the packets and the comparator
are ideal, and the wake-up from power-down (tie release and reset) is not run.

Nothing here covers the AZ loop's phase margin. DR-28 found 46 deg at 71 uS at ss_cold on the
transistors, and the single-pole OTA of this loop is stable at any Gm, so the rows at 71 and 250
uS read better here than a circuit of that Gm could be made to.
