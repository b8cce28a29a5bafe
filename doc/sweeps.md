# Runs outside CI

These runs are too long for CI or cover the crossings of the specification's ranges. They run
by `make sweeps` (configuration sweeps/long.toml). The figures below are from that run on
commit 11a464f, where the integrator core was simulated from its extracted layout and the other
blocks from their schematics, with the reference sources as they were before the resize for
the gain trim. Two of its runs stopped at signoff's time limit (see below) and were made again
on commit 81134f4, with the resized reference. Rerun the sweeps after a change to a cell or a
bench, and record failures here too.

## Range crossings

The crossings put slow devices with a high supply, low-resistance passives and 0 C
(ss_cold_hv), slow devices hot at 1.7 V (ss_hot), fast devices cold at 1.9 V (ff_cold), and
fast devices hot at 1.7 V with high-resistance passives (ff_hot_lv).

| figure | limit | ss_cold_hv | ss_hot | ff_cold | ff_hot_lv |
|---|---|---|---|---|---|
| real count, 200 kOhm at 12 mV (ideal 195.57) | 187.8 to 203.3 | 198 | 196 | 196 | 196 |
| integrator output range in the window, V | 0.27 to 1.43 | 0.36 to 1.37 | 0.46 to 1.22 | 0.37 to 1.36 | 0.47 to 1.21 |
| wake-up, us | 200 or less | 143 | 143 | 143 | 143 |
| offset after correction, nominal devices, mV | -0.5 to 0.5 | -0.080 | -0.037 | -0.082 | -0.037 |
| offset after correction, 3 sigma of 40, mV | -0.5 to 0.5 | -0.35 to 0.21 | -0.25 to 0.19 | -0.36 to 0.21 | -0.24 to 0.20 |
| offset before correction, 3 sigma of 40, mV | reported | -17.2 to 18.8 | -16.6 to 18.2 | -17.3 to 19.2 | -16.7 to 18.5 |
| stored-offset drift over 164 ms, mV | -0.03 to 0.03 | **0.071** | -0.017 | 0.019 | -0.017 |

The drift row above is from before the held node's switch was changed, and missed at
ss_cold_hv: the off pfet switch, its gate at VDD, leaked 0.93 fA by gate-induced drain leakage
at ss, 0 C and 1.9 V. The nfet alone now switches the held node, and the pfet stays beside it
as an off device with its gate and source on VCM, so only its drain junction touches the node;
the two drains are drawn so that their leakage splits between 60 and 70 C. The drift over
164 ms on the new core (extracted, commit 9c9a062, `signoff sim signoff/noniq.toml hold` at the
CI corners and `signoff sim sweeps/long.toml hold` at the crossings):

| corner | tt | ss_cold | ff_hot | ss_cold_hv | ss_hot | ff_cold | ff_hot_lv |
|---|---|---|---|---|---|---|---|
| drift, mV (limit +-0.03) | -0.0037 | -0.0006 | 0.0272 | -0.0012 | 0.0292 | -0.0001 | 0.0282 |

Every corner meets the row now, but with a thin margin at the hot ones (0.0292 mV at ss_hot).
Between 40 and 65 C, the hold deck run by hand with only the temperature changed gave at most
-0.0278 mV (tt at 60 C). The other figures of the table above were not run again on the new
core.

In the first `make sweeps`, `conv_i` at ss_cold_hv and ss_hot had not finished after
signoff's 30 minutes, with 16 simulations sharing the 8 cores (this run and a CI run). Both
were made again alone with `signoff sim sweeps/long.toml conv_i --corner ...` on commit
81134f4, and the bench now allows 60 minutes in the sweeps. They took 1064 s (ss_cold_hv) and
996 s (ss_hot), the last ten minutes beside a CI run. At ss_cold_hv the count is 198, 1.2%
above ideal and one step of 2 above the other crossings.

The ota, loop, cmp, clkgen and ref benches were run at the crossings while their blocks were
designed and passed (design runs, not in this configuration).

## VCM source impedance (DR-8)

With VCM through 1 kOhm instead of 100 Ohm, `conv_vcm1k` at tt reads 194, against 196 for
`conv_i` through 100 Ohm. The expected shift is -0.5% (1 count); counts of a window are even,
so it shows as one step of 2.

## Second window on the reactive load

`conv_rc_second` converts two real windows on 500 kOhm + (10 MOhm || 2 nF) at 12 mV, in steady
state, with the idle period between them, at tt. Both read 68 (ideal 66.70), so the loop holds
SUM at VCM between windows. The run took 78 minutes under a full `make sweeps` on the extracted
core (the bench allows 90).

## Run time of the CI benches

The CI run of commit 8fd2bf8 on a clean clone with an empty HOME, alone on the 8-core machine,
took 148 CPU-minutes (8759 s user and 105 s system under /usr/bin/time) and 42 minutes of wall
time, with the channel's sign-off on 4 cores and the drawn core's on 2 (.ci/run). The channel's
spec check took 1856 s and its two planted faults 450 s; the drawn core's configuration,
including its two faults, ended within the first 13 minutes. Each run's time below is from its
run folder (the deck's start to its log's last write); every run is one ngspice thread, except
the model bench, which runs its own conv_i beside its block simulations (418, 428 and 393 s of
ngspice CPU and 51 to 57 s of the model itself at tt, ss_cold and ff_hot).

| bench | runs | each, s | total, min |
|---|---|---|---|
| conv_q | 3 | 401 | 20.0 |
| conv_i | 3 | 385 | 19.2 |
| model | 3 | 374 | 18.7 |
| trim | 80 | 9 | 11.8 |
| offset | 80 | 6 | 8.0 |
| flow | 1 | 369 | 6.2 |
| conv_rc_i | 1 | 361 | 6.0 |
| ref | 3 | 121 | 6.0 |
| conv_rc_q | 1 | 356 | 5.9 |
| conv_c_q | 1 | 355 | 5.9 |
| conv_c_i | 1 | 354 | 5.9 |
| wake | 3 | 56 | 2.8 |
| logic | 1 | 164 | 2.7 |
| pd | 3 | 28 | 1.4 |
| loop | 3 | 13 | 0.6 |
| ota_gain | 3 | 11 | 0.6 |
| clkgen | 3 | 8 | 0.4 |
| cmp | 3 | 5 | 0.2 |
| hold | 3 | 3 | 0.2 |
| boost | 3 | 2 | 0.1 |

The faults reran the model bench at ss_cold (about 7 minutes) and the logic bench. The three
levers against the 207 CPU-minutes of d89a655 were the model fault aimed at the one-corner
count_error row (one model bench run instead of three), the offset fault moved to the drawn
core's nominal offset row (3 short runs instead of 80 mismatch runs), and the offset bench's
largest step of 250 ns; the residue extension added 9 clocks to every conversion. A first CI run
of commit e40c7e7 took 109 CPU-minutes and 31 minutes, but lost its three conversions at
ss_cold to the operating point (doc/failures.md), so it ran about four transients short.


Before this session's changes, with the conversion benches back at trtol 7 and the two
configurations side by side, the CI run of commit 0af1be6 on a clean clone with an empty HOME took 2458 s (41 minutes), with a
transistor run of the conversion plot and two model sweeps sharing the machine for a few
minutes. The channel's spec check took 1602 s and its planted faults 725 s, of which the model
fault's three model-bench runs were most. Wall time of each run, from the run folders:

| bench | runs | each, s | total, min |
|---|---|---|---|
| conv_i | 3 | 484 to 526 | 25.2 |
| conv_q | 3 | 499 to 530 | 25.5 |
| conv_rc_i | 1 | 565 | 9.4 |
| conv_rc_q | 1 | 563 | 9.4 |
| conv_c_i | 1 | 453 | 7.5 |
| conv_c_q | 1 | 448 | 7.5 |
| model | 3 | 564 to 599 | 29.2 |
| offset | 80 | 12 to 39 | 26.5 |
| wake | 3 | 91 to 248 | 7.3 |
| pd | 3 | 48 to 69 | 3.1 |
| hold | 3 | 7 to 10 | 0.5 |

The CI run of commit 1e4ef25, alone on the machine but for a model sweep in its first minutes,
took 2632 s (44 minutes): the channel's spec check as above, and 958 s of planted faults,
where the model fault's three model-bench runs (about 10 minutes each, side by side) ran beside
the offset fault's 80 runs. The flow bench ran inside the spec check and took about 7 minutes.

The tables below are from the runs before that change.

Wall time of each ngspice run in the CI run of commit 81134f4, from the run folders. That run
shared the 8 cores with the `make sweeps` above, about 16 simulations at once, so each run
took roughly twice its time alone. The whole CI took 57 minutes that way. A second CI run, of
commit eef16df on a clean clone with nothing else running after its first ten minutes, took 53
minutes, with each channel run at 1202 to 1280 s; that is over the plan's 45 minutes and is
listed in signoff/pending. The channel benches
simulate the extracted core, whose 159 devices and 367 coupling capacitors make them about 2.3
times slower than on the schematic.

| bench | runs | each, s | total, min |
|---|---|---|---|
| conv_i | 3 | 1371 to 1503 | 71.5 |
| conv_q | 3 | 1431 to 1484 | 72.6 |
| conv_rc_i | 1 | 1503 | 25.0 |
| conv_rc_q | 1 | 1486 | 24.8 |
| conv_c_i | 1 | 1208 | 20.1 |
| conv_c_q | 1 | 1226 | 20.4 |
| offset | 80 | 16 to 31 | 32.9 |
| trim | 80 | 11 to 22 | 19.0 |
| ref | 3 | 225 to 242 | 11.7 |
| wake | 3 | 119 to 131 | 6.3 |
| pd | 3 | 49 to 65 | 2.9 |
| loop | 3 | 28 to 34 | 1.6 |
| ota_gain | 3 | 17 to 20 | 0.9 |
| clkgen | 3 | 17 to 18 | 0.9 |
| logic | 1 | 43 | 0.7 |
| cmp | 3 | 12 to 13 | 0.6 |
| hold | 3 | 7 to 9 | 0.4 |
| boost | 3 | 5 | 0.2 |

The planted faults reran the offset bench at tt and ss_cold (80 runs) and the logic bench, in
400 s, and the drawn core's configuration (DRC, LVS, extraction, its offset row at three
corners and its layout fault) took about 2 minutes.

## Step control of the conversion benches

Any XSPICE device in a deck makes ngspice cut trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices"), and a `.option trtol` cannot undo it. The
conversion include now sets `xtrtol` back to 7 and selects the KLU solver. The wake and
power-down benches, whose figures are fast edges and peaks, keep trtol at 1.

conv_i at tt on the extracted core, commit 258d7d0 with and without the change, run by
`signoff sim` with the other helpers' simulations sharing the machine (load 5 to 8):

| figure | trtol 1, Sparse | trtol 3, KLU | trtol 7, KLU |
|---|---|---|---|
| real_count | 196 | 196 | 196 |
| out_min, V | 0.41856 | 0.41843 | 0.41840 |
| out_max, V | 1.2840 | 1.2840 | 1.2841 |
| active_uw | 77.414 | 77.415 | 77.414 |
| wake_us | 143.0 | 143.0 | 143.0 |
| align_ns | 2.68 | | 2.73 |
| step_mv | 1.288 | 1.193 | 1.193 |
| run time | 13 min 19 s | 11 min 28 s | 5 min 5 s |

conv_c_i and conv_c_q at trtol 7 read 0 and 150, as in the CI run of 81134f4 at trtol 1. The
reported step on SUM is an average of a waveform full of switching spikes over eight clocks,
and it moves by 0.1 mV (7%) with the step control, so read it to about 10%. The 20-clock
trial runs showed KLU alone about 17% faster than Sparse with the same results.

The corners were compared again on commit 121a9a9's conversion bench (half count, gmin 1e-18),
conv_i at trtol 1 and at trtol 7, both with KLU, four runs side by side on the shared machine:

| figure | ss_cold, trtol 1 | ss_cold, trtol 7 | ff_hot, trtol 1 | ff_hot, trtol 7 |
|---|---|---|---|---|
| real_count | 195 | 195 | 195 | 195 |
| out_min, V | 0.53777 | 0.5377 | 0.36824 | 0.36414 |
| out_max, V | 1.1349 | 1.1349 | 1.3083 | 1.3101 |
| active_uw | 71.714 | 71.714 | 83.145 | 83.492 |
| align_ns | 2.74 | 2.75 | 2.64 | 2.73 |
| step_mv | 1.1513 | 1.1513 | 1.3713 | 1.3713 |
| ngspice time, s | 877 | 444 | 814 | 412 |

Before the half count and the gmin fix, the model bench's own conv_i runs at trtol 7 had read
194 at ss_cold and 198 at ff_hot, where the CI run of 81134f4 at trtol 1 read 196 at both. The
runs above show no difference between the step controls at either corner, so those two moves most
likely came from the default gmin (its leak grows with VDD, +0.8% at 1.9 V) and from the counter
landing one step of 2 apart near its residue boundary, which the half count now splits.

## Device bypass and side-by-side runs

`.option bypass=1` skips a device's evaluation when its terminal voltages barely move. On a
500 us cut of the conv_i deck at tt (extracted core, commit 1e4ef25's logic) it cut the
analysis from 93 s to 64 s with three runs side by side, but over the whole conversion conv_i
read 203 instead of 195 (OUT from 0.61 to 1.69 V instead of 0.41 to 1.27 V) and conv_q read 3
instead of -1, so the benches keep it off. `method=gear` was slower (67 s against 45 s alone),
and a largest step of 5 us instead of 1 us left the time points almost unchanged (3629 against
3797), because three quarters of them sit within 0.25 us of the two clock edges.

The channel transients slow down when several run at once. The same 500 us cut took 44.5 s of
analysis alone, 72 to 73 s with two copies side by side and about five other simulations on
the machine, and 75 to 99 s with four copies (user time, so the CPU is spent, not waiting). A
small deck of the integrator alone and a pure Python loop did not slow down with eight running
at once, so the machine's clock is not the cause; the whole-channel deck is limited by memory.
A running conversion touches about 15.5 MB of heap pages in 50 ms (about 25 Newton iterations),
far beyond the private caches, and a profile puts 64% of its time in the transistor model's
load, 14.5% in KLU and 8% in exp and log; the d_cosim hand-off, the bridges and Icarus take
under 1%. With glibc's malloc on huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, which
.ci/run sets), the full conv_i and conv_q decks took 5 to 13% less CPU side by side at tt,
ss_cold and ff_hot (logic of commit 24cfd01), and every measured figure of every run was
identical. `.option sparse` instead of KLU was 26% slower, and `gminsteps=10` started OUT at
0.957 V instead of 1.690 V, so neither is used.

## Step of the offset bench

The offset bench's corrected offset at tt on nominal devices, against the largest time step of
its transient (commit d89a655's integrator, extracted, run side by side with other
simulations):

| largest step | corrected offset, mV | time points | analysis, s |
|---|---|---|---|
| 10 ns | -0.0610 | 11034 | 51.5 |
| 50 ns (before) | -0.0596 | 2241 | 10.9 |
| 100 ns | -0.0564 | 1144 | 7.4 |
| 250 ns (now) | -0.0537 | 487 | 3.2 |
| 1 us | -0.0531 | 162 | 2.3 |

The uncorrected offset reads 0.0879 mV at every step. 250 ns reads the corrected offset 7 uV
less negative than 10 ns, against a limit of 0.5 mV and a 3-sigma spread of about 0.25 mV,
and saves about 8 s of each of the 80 mismatch runs.

## Imaginary count of a resistor with the residue extension

conv_q (200 kOhm at 12 mV in quadrature, extracted core, logic of commit 24cfd01) reads 0 at
tt, ss_cold and ff_hot (`signoff sim signoff/noniq.toml conv_q --corner ...`), against -1, -1
and +1 with the half count before. The runs took 300 to 427 s of CPU each with other
simulations on the machine.

## The extension on a pure 2.037 nF electrode

A pure 2.037 nF electrode at 12 mV draws 60 nA at -90 deg and sits almost directly on SUM. One
period at tt with the excitation in steady state, on the extracted core with the logic of
commit 24cfd01 (commit 7d4c9eb, `python3 tools/convert.py --load 2.037n --amplitude 12m
--steady --transistors --corner tt`, both modes side by side, about 9 minutes), against the model
with the tt block figures of commit eb36265 (the same command without `--transistors`):

| | real | imaginary |
|---|---|---|
| transistors | 16, OVR high | 220, OVR high |
| model | 0, OVR high | 204, OVR high |
| ideal | 0 | 195.55 |

Before the extension the transistors read 21 and 215 and the model 5 and 199 (DR-25). With 2 nF
on SUM the packets' charge goes into the electrode at the clock's frequencies instead of onto
Cf, so the extension cannot walk the residue down, and OVR flags the window as unresolved in
both modes. The count is then not to be used. The input current buffer of the next step takes
this capacitance off SUM.

## Model against transistors

`make agreement` (tools/agreement.py) converts five loads on the transistors and in the model,
one window of one period each at tt, and prints the table below. The transistor side is the
conv_load bench of sweeps/convert.toml, which is the conv_i deck with the load, the
amplitude, MODE, RANGE, NPER and the excitation as parameters: the whole channel from
power-down, with the integrator core extracted and the logic co-simulated. With "sync" the
excitation starts with the first window, and with "steady" it runs in steady state from the
start. The model side is model.channel.convert with the block figures in model/blocks/tt.json,
the model bench's own figures at tt.

The table is from `make agreement` on a clean clone of commit 1e4ef25 (the code of the last CI
run), two transistor runs at a time, with the model at the same commit and the block figures
of model/blocks/tt.json as of ee5cc4d. `make agreement ARGS=--reuse` on the final commit, with
the tt block figures of the 0af1be6 CI run, gives the same model column. It redoes the model
column in seconds from the stored transistor counts (build/agreement/transistors.json).

| load | mode | range | ideal | transistors | model | difference |
|---|---|---|---|---|---|---|
| 400 kOhm at 12 mV, sync | real | 50 nA | 97.78 | 97 | 97 | 0 |
| 1 MOhm at 12 mV, sync | real | 12.5 nA | 156.46 | 157 | 157 | 0 |
| 500 kOhm + (10 MOhm \|\| 2 nF) at 12 mV, steady | imaginary | 50 nA | 26.94 | 27 | 27 | 0 |
| 22 pF at 200 mV, steady | imaginary | 12.5 nA | 140.80 | 141 | 141 | 0 |
| 500 kOhm + (10 MOhm \|\| 2 nF) at 12 mV, sync | real | 50 nA | 66.70 | 59 | 59 | 0 |

An earlier run of the same five loads (commits ee5cc4d and a284e31, before the channel benches'
gmin went to 1e-18, with the model rounding a half count away from zero) read 99, 157, 27, 141
and 59 on the transistors and differed by at most 1 count.

No difference exceeds 2 counts. The last row is the first window of the reactive load with the
excitation following SYNC, which reads about 11% low on both sides because the load starts
from rest (DR-6).

The model bench compares the model with its own conv_i run (200 kOhm at 12 mV, one real
period) at each corner. In the CI runs of 0af1be6 and 1e4ef25 both read 195 at tt, ss_cold and
ff_hot, a difference of 0.
