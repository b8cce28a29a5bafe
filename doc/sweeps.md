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

The CI run of commit 909cfb2 on a clean clone with an empty HOME took 212 CPU-minutes (12610 s
user and 135 s system under /usr/bin/time) and 55 minutes of wall time on 8 cores. Both
configurations ended SIGNOFF PASS with every planted fault caught. Each ngspice run took 1.3 to 1.7
times as long as in the run of e242135 below, the benches that have not changed since (offset,
wake, pd) as much as the others. The loop bench's nine decks a corner, new since, spanned about
7 minutes of wall time in all (from its run folders' file times).
The conv_i deck at tt from that run's folder took 293 s of CPU alone on the machine and 317 s with
a second copy beside it, against 409 s in the CI run. ngspice's accounting of it gives 24,326 time
points and 112,373 iterations, and 234 s of its 307 s of analysis in loading the devices. Elapsed
time of each ngspice run, from its log (the model bench's transients by name):

| bench | runs | each, s | total, min |
|---|---|---|---|
| model, conv_i | 3 | 421 | 21.1 |
| conv_i | 3 | 409 | 20.5 |
| conv_q | 3 | 376 | 18.8 |
| offset | 80 | 7 | 9.4 |
| model, the four capacitive windows at tt | 4 | 418 to 494 | 30.5 |
| conv_rc_i | 1 | 485 | 8.1 |
| conv_c_i | 1 | 441 | 7.3 |
| conv_c_q | 1 | 434 | 7.2 |
| conv_rc_q | 1 | 427 | 7.1 |
| wake | 3 | 96 | 4.8 |
| inbuf_offset | 81 | 3 | 3.7 |
| pd | 3 | 32 | 1.6 |

The planted faults took 495 s of wall time, most of it the model bench at ss_cold.

The CI run of commit e242135 on a clean clone with an empty HOME, alone on the 8-core machine,
took 132.7 CPU-minutes (7859 s user and 102 s system under /usr/bin/time) and 34 minutes of wall
time, with the channel's sign-off on 4 cores and the drawn core's on 2 (.ci/run); both ended
SIGNOFF PASS, every planted fault caught, and pytest read 296 passed and 1 xfailed (the listed
miss of the model before the buffer, tests/test_model.py). The channel's spec check took 1621 s
and its three planted faults 252 s. Each run's time below is from its run folder (the deck's
start to its log's last write); every run is one ngspice thread, except the model bench, which
runs its own conv_i beside its block simulations and, at tt, the four capacitive transients two
at a time after it (1448 s of ngspice CPU at tt, 318 s at ss_cold and 289 s at ff_hot, and 79 to
99 s of the model itself).

| bench | runs | each, s | total, min |
|---|---|---|---|
| model | 3 | 533 | 26.7 |
| conv_i | 3 | 277 | 13.9 |
| conv_q | 3 | 266 | 13.3 |
| trim | 80 | 6 | 7.7 |
| offset | 80 | 5 | 6.3 |
| conv_rc_q | 1 | 321 | 5.4 |
| conv_c_q | 1 | 297 | 4.9 |
| conv_c_i | 1 | 294 | 4.9 |
| conv_rc_i | 1 | 289 | 4.8 |
| ref | 3 | 81 | 4.1 |
| flow | 1 | 230 | 3.8 |
| wake | 3 | 65 | 3.2 |
| inbuf_offset | 81 | 2 | 2.6 |
| logic | 1 | 83 | 1.4 |
| pd | 3 | 25 | 1.3 |
| loop | 3 | 20 | 1.0 |
| inbuf_loop, inbuf_hold, ota_gain, clkgen, cmp, inbuf_noise, hold, boost, inbuf_az_load, inbuf_pd | 28 | 1 to 10 | 1.8 |

A conversion transient takes 50 to 80 s of CPU alone on this machine (conv_i at tt: 53 s before
the buffer, 80 s with it), and four copies side by side took 45 to 50 s each, but in the CI run
each took 270 to 320 s. A first clean-clone CI run of commit de67e23, whose model bench started
its conv_i and the four capacitive transients at once at tt, took 142.4 CPU-minutes and 35
minutes; with the capacitive transients two at a time after conv_i the same checks took 132.7.
The channel's transients are limited by memory, so the more run at once, the more CPU each
takes. The CI run of commit 8fd2bf8 on an earlier machine of this kind took 148 CPU-minutes
before the buffer.

In the CI run of e242135 the faults reran the model bench at ss_cold, the logic bench and the
buffer's output DC row with 60 nA through AZ. In that of 8fd2bf8 they reran the model bench at
ss_cold (about 7 minutes) and the logic bench. The three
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

## Capacitive electrodes before the front end

Every electrode below is driven at 12 mV with the excitation in steady state, one window of one
period at tt unless the load says otherwise. The transistor column is the extracted integrator
core with the schematic blocks and the co-simulated logic of commit e805277 (`make convert
ARGS="--transistors --corner tt --load LOAD --amplitude 12m --steady"`, with `--nper 4` for the
four-period row, both modes side by side, one to four minutes a window on this machine). The model column is model.channel.convert at
commit 14f03c9 with the tt block figures of model/blocks/tt.json (the model bench's run on
7d4c9eb), noiseless, and the last column gives the mean and the standard deviation of the same
conversion over 64 draws of the noise estimate (seeds 1 to 8, eight draws each). An OVR mark
means the window was flagged. In the model most of the noisy draws are flagged as well, except
on 100 kOhm + 2.037 nF, where none is.

| load | mode | ideal | transistors | model | model, 64 noise draws |
|---|---|---|---|---|---|
| 2.037 nF | real | 0 | 14, OVR | 12, OVR | 14.4 +- 1.2 |
| 2.037 nF | imaginary | 195.55 | 214, OVR | 212, OVR | 211.8 +- 2.2 |
| 470 pF | real | 0 | -2, OVR | -1 | -1.8 +- 3.1 |
| 470 pF | imaginary | 45.12 | 40, OVR | 38, OVR | 48.0 +- 5.3 |
| 470 pF, NPER 4 | real | 0 | 6 | -2, OVR | 1.3 +- 5.4 |
| 470 pF, NPER 4 | imaginary | 180.48 | 175 | 162, OVR | 178.1 +- 6.1 |
| 10 kOhm + 2.037 nF | real | 9.75 | 20 | 20, OVR | 20.1 +- 0.3 |
| 10 kOhm + 2.037 nF | imaginary | 195.06 | 216, OVR | 214, OVR | 215.5 +- 2.0 |
| 100 kOhm + 2.037 nF | real | 78.22 | 86 | 84 | 84.2 +- 0.4 |
| 100 kOhm + 2.037 nF | imaginary | 156.45 | 165 | 165 | 164.9 +- 0.4 |
| 1 nF | real | 0 | -2, OVR | -4, OVR | 1.0 +- 4.7 |
| 1 nF | imaginary | 96.00 | 100, OVR | 98, OVR | 98.8 +- 6.2 |
| 10 MOhm \|\| 2 nF | real | 3.91 | 18, OVR | 16, OVR | 17.0 +- 1.1 |
| 10 MOhm \|\| 2 nF | imaginary | 192.00 | 208, OVR | 218, OVR | 212.0 +- 4.0 |
| 1 Ohm + (10 MOhm \|\| 2 nF) | real | 3.91 | 18, OVR | 16, OVR | 17.0 +- 1.1 |
| 1 Ohm + (10 MOhm \|\| 2 nF) | imaginary | 192.00 | 208, OVR | 218, OVR | 212.0 +- 4.0 |

The noiseless model is within 2 counts of the transistors on 12 of the 16 counts. It is not
on 470 pF over four periods (8 and 13 counts off) and on 10 MOhm || 2 nF in quadrature, with or
without 1 Ohm in series (10 counts off). On those electrodes the count itself is not
repeatable. With the electrode's capacitance on SUM, one decision near a tie changes where the
packets fall around a flip edge, and with it SUM's level there, which moves the count by 2 to
12 counts. The model's noise estimate spreads the count by 3 to 6 counts rms on 470 pF and
1 nF, and by 4 on 10 MOhm || 2 nF in quadrature. A noiseless transient takes one such path, and
the transistors' count lies within 1.5 standard deviations of the model's mean on all 16 counts.
Only the electrodes with 10 kOhm or more in series repeat to 2 counts, and there the model agrees
within 2. The chip will spread as the model does, so the 2-count agreement on a capacitor
straight on SUM waits for the front end. The same model before this work (commit e805277, same
block figures) read 0 and 204 on 2.037 nF, 48 and 168 on 470 pF over four periods, -6 and 98 on
1 nF, and 32 and 148 on 1 Ohm + (10 MOhm || 2 nF).

### What happens on SUM

One run was printed clock by clock: 2.037 nF in quadrature, the conv_load deck with SUM, OUT,
AZ, FLIP, UP, DN, the held node and the electrode's voltage printed (extracted core, tt, the
same commit, 214 with OVR). The electrode's current is C dV/dt of its own voltage.

- At wake-up the OTA is in unity feedback for 12 clocks (the reset's 4 and AZ's 8) while the
  electrode's current rises to its peak. At the end of AZ it is 56 nA, I/gm is 1.50 mV with
  the model bench's gm of 37.55 uS, and SUM stands at +1.475 mV. The held node then sits at
  -1.443 mV, so the I/gm of the electrode's current is stored as offset and SUM is held near
  -1.44 mV through the window. The model gives +1.41 mV.
- The window starts inside the overload. OUT is below the OTA's 0.27 V swing from clock 6 to
  55 and reaches 0.143 V (model: clocks 9 to 48, 0.106 V).
- At the flip edge of clock 64 SUM is at -2.741 mV. The stored -1.443 mV plus (I_e + I_p)
  times r_input (9.8 - 50 nA, 28.2 kOhm) gives -2.58 mV. At clock 192 SUM is at -2.016 mV
  against -1.87 mV. After each edge SUM returns towards -0.9 mV within 10 clocks, so the
  electrode hands 3.7 pC and 2.5 pC back with the new weight (model: -2.66 and -2.11 mV).
- The electrode's phi-weighted charge over the window is 212.77 counts against 195.55, and all
  of the 17.2 counts come from SUM's movement on 2.037 nF. Written as C x SUM x the weight's
  step, the edge at clock 64 gives +22.3 counts and the edge at 192 gives -16.5. SUM's fall
  from +1.47 mV at the window's start to -1.31 mV at its end gives +11.3. The stored offset is
  common to both edges and cancels between them, so the edges leave +5.8 counts, and the offset
  stored in AZ leaves +11.3. The model gives +21.7, -17.2 and +10.7, a charge of 210.56.

This confirms the mechanism of DR-25 and DR-28 with one refinement. SUM stands (I_e + I_p)
times r_input (the OTA's Gm reduced by Cf / (Cf + C_out), 28 to 29 kOhm) off the stored level
at each edge, and the electrode's capacitance hands that charge back after the edge with the
other weight. Over a whole period only the difference between the edges counts. On a capacitive
electrode at phase 0 the AZ store is as large as the edges, because the electrode's current
peaks during AZ.

### The model's changes

The model now runs the load through the 12 clocks of unity feedback before the window (I_in / gm
on SUM, stored by Cos), and the flip's excursion drives the electrode through the load's own R
and C and r_input instead of 1/Rs. With 0, 1, 10 and 100 Ohm in front of 2.037 nF it reads 12 and
212 at each, and in front of 10 MOhm || 2 nF 16 and 218 at each, with no warning. The previous
model read 0, 2, 4, 6 and 204, 156, 186, 194 on 2.037 nF over the same resistors. At 1 kOhm the
2.037 nF reads 16 and 212, and 10 MOhm || 2 nF reads 18 and 208, because the loop's decisions
change near a flip edge, as above. The electrode's phi-weighted charge of 10 MOhm || 2 nF in
quadrature falls by 9.8 counts there, while the in-phase charges move by 1 count or less. The kick takes
7.7% of q into a bare 2 nF, where the charge shared between Cf (8.43 pF) and OUT's 0.37 pF
gives 8.4% by hand. On resistors the drain through the 200 kOhm of the flip deck is unchanged,
and above it 14% larger than the old flip_area x q / Rs, because the excursion measured on
200 kOhm sat behind r_input. With it the model's count_error_ratio at tt moved from 0.753
(worst 1.061 nA) to 0.802 (worst 1.070 nA), `python3 -m model.report model/blocks/tt.json`.

## Electrode current through the residue extension (DR-34)

The electrode's current keeps flowing through the 25 extension clocks. Clock n has the flip
w (-1)^n, with w the window's last flip, and the final strobe falls half way through clock 24.
A constant current cancels pairwise, and a slope s moves q by s T^2 every two clocks: at 60 nA
on a resistor at phase 0, 1.47 nA a clock, that is 0.35 count by clock 23. The last half clock
adds the current at that point back, so the estimate carries only I(end) T/2 with the weight w,
plus s T^2 / 8. The table gives it at 60 nA from `model.sweep.extension_leftover` with the
block figures of model/blocks/tt.json, on commit 95a20dc (counts; a current at phase theta is
I sin(omega t + theta) from the window's start, and the window ends at the same phase).

| phase, deg | 0 | 15 | 30 | 45 | 60 | 75 | 90 | 105 | 120 | 135 | 150 | 165 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| real | -0.003 | -0.158 | -0.302 | -0.425 | -0.519 | -0.578 | -0.598 | -0.577 | -0.516 | -0.421 | -0.296 | -0.152 |
| beyond I(end) T/2 | -0.003 | -0.002 | -0.002 | -0.001 | 0.000 | 0.001 | 0.002 | 0.003 | 0.003 | 0.004 | 0.004 | 0.003 |

The imaginary mode has the opposite sign, and each phase from 180 to 345 deg has the opposite
sign of the phase 180 deg before it. The worst is 0.60 count, where the current peaks at the
window's end. Of that, the slope leaves at most 0.004 count, so no reordering of the
extension's flips is needed. The half clock itself cannot be cancelled by any order, because
24 whole clocks of weight +-1 never sum to a half. It stays as the budgeted I x T/2 term.

The ideal loop (model.blocks.ideal, 200 kOhm at 12 mV, every 15 deg, commit 95a20dc) publishes
the window's charge plus this leftover within 0.07 count (the extension's 1/16 and a little
more) at every phase in the real mode except 120 and 300 deg, and in the imaginary mode except
105 to 135 and 285 to 315 deg. There the window ends at the tail of the overload lobe, the whole
lobe (3.17 pC, 6.3 counts) is left on Cf with the ordinary residue, and the ideal loop sets OVR.
No passive electrode has its current there while the excitation follows SYNC, because its
current leads the excitation by 0 to 90 deg.

## The channel with the input buffer

The model carries the buffer as the block figures' `front_end` (model/README.md). Its figures
come from the model bench's buffer deck, the schematic of cells/inbuf.spice with the schematic
bias cell. At ss_cold they are from the whole model bench, `signoff sim signoff/noniq.toml model
--corner ss_cold` on commit 6b77d34. At tt they are from the same deck run alone, because the
model bench at tt starts five channel transients at once. The other tt block figures are those
of model/blocks/tt.json (7d4c9eb).

| figure | tt | ss_cold |
|---|---|---|
| input impedance at 390.625 Hz | 273 + 495j Ohm (0.2015 H) | 392 + 470j Ohm (0.1917 H) |
| current gain at 390.625 Hz, in phase, at the corner and at 27 C 1.8 V | 0.99993, 0.99993 | 0.99993, 0.99992 |
| output capacitance | 27 fF | 27 fF |
| output current noise at 390.625 Hz and at 10 kHz | 1.78 and 1.01 pA/rtHz | 1.68 and 0.97 pA/rtHz |
| amplifier's voltage noise at IN at 390.625 Hz | 0.59 uV/rtHz | 0.57 uV/rtHz |

The buffer's own noise bench (inbuf_noise) reads 1.77 pA/rtHz and 589 nV/rtHz at tt, the same.

### Count noise and count error

The count noise over 64 periods, from the model's noise estimate with these figures and with the
same figures less the buffer:

| electrode | tt, with the buffer | tt, without | ss_cold, with the buffer | ss_cold, without |
|---|---|---|---|---|
| 200 kOhm | 1.87 | 2.37 | 1.81 | 2.35 |
| 300 MOhm (40 pA at 12 mV, ideal count 8.34) | 0.996 | 0.0018 | 0.951 | 0.0018 |

On 200 kOhm the buffer takes the OTA's voltage noise off the electrode, and its own amplifier's
noise (1.58 counts at tt) and output noise (1.00) take its place. At 40 pA the output noise
enters SUM undivided and is 12% of the reading.

count_error_ratio over the 12 mV sweep, with the buffer's DC at +-0.5 nA as a fourth sign
(model.sweep.count_error; the ss_cold figure is the model bench's own):

| case | tt | ss_cold |
|---|---|---|
| with the buffer | 1.519 (0.968 nA, 205 against 201.93) | 1.547 (0.872 nA, 185 against 181.91) |
| the buffer without its output current noise | 0.899 | 0.899 |
| the buffer without any noise | 0.969 | 0.982 |
| without the buffer | 0.802 | 0.802 |

The row's limit is 1 at ss_cold, so the buffer as drawn fails count_error by its output current
noise alone. Its DC, its gain and its input resistance (the trim on 200 kOhm takes 273 to 392 Ohm
in as gain, which lifts the count on 10 MOhm and more by 0.14 to 0.2%) cost 0.1 to 0.2 of the
ratio. With the output current noise scaled down by 3 the ratio at ss_cold is 1.044, and scaled
down by 10 it is 0.875, so the bias sources' noise must fall about tenfold.

### Capacitive electrodes with the buffer

One period at 12 mV with the excitation in steady state, tt. The transistors are the channel
with the buffer at commit 7b7b445 (`make convert ARGS="--transistors --corner tt --load LOAD
--amplitude 12m --steady"`). The model is noiseless with the tt figures above.

| load | ideal | transistors | model |
|---|---|---|---|
| 2.037 nF | 0 and 195.55 | 2 and 198 | -1 and 197 |
| 1 nF | 0 and 96.00 | 1 and 97 | 0 and 96 |
| 470 pF | 0 and 45.12 | 0 and 45 | 0 and 45 |
| 10 kOhm + 2.037 nF | 9.75 and 195.06 | 13 and 199 | 9 and 196 |
| 10 MOhm \|\| 2 nF | 3.91 and 192.00 | 6 and 195 | 3 and 193 |

OVR is low in every window on both sides, and every count is within 4 of ideal. The model is
within 2 counts of the transistors on 470 pF and 1 nF, and up to 4 counts low on the
electrodes of about 2 nF. Two runs of 2.037 nF printed clock by clock (the conv_load deck with
IN, SUM, OUT, the phases and the packets printed, both modes, 2 and 198 again) show why. The buffer
joins IN at phase 253, while the electrode's current is near its 60 nA peak. IN then settles
from VCM to 0.97 mV below it with a time constant of about 2 clocks, and stays there through the
window. It is still 0.47 mV above that level at phase 0, so the 2.037 nF hands about 1 pC into
the window at phi = +1, and the electrode's phi-weighted charge reads 2.33 and 197.99 counts. The
same buffer with the same capacitor and no current settles at +0.13 mV (the inbuf_offset deck with
2.037 nF in place of 200 kOhm, tt, 28 clocks after the buffer joins IN). That deck started from an
operating point, though, and the channel from power-down: the 0.97 mV was the offset that the
amplifier stored while its compensation capacitor still charged through the zero resistor after
the wake-up (R-10 in doc/design_review.rst), and it went away when that resistor was shorted in
the offset phase. The model holds IN at VCM + Zin I from steady state, as the channel now does.

## Capacitive electrodes on the finished buffer

The buffer as it stands after the noise, wake-up and input-impedance work (commit 55b46c4, whose
cells are those of the final commit). The tt electrodes are the model bench's own transients in a
whole sign-off run (`signoff run signoff/noniq.toml`); the others are `signoff run
sweeps/capacitive.toml` (part of `make sweeps`, SIGNOFF PASS). One period at 12 mV with the
excitation in steady state, extracted core with the other blocks schematic. The model column is
the model bench's own noiseless conversion for the tt electrodes, and for the others the model
with the corner's block figures of the same run and its noise estimate (seed 1).

| electrode | corner | ideal | transistors | OVR | model |
|---|---|---|---|---|---|
| pure 2.037 nF | tt | 0 and 195.55 | 1 and 196 | low | -1 and 197 |
| pure 1 nF | tt | 0 and 96.00 | 0 and 96 | low | 0 and 96 |
| pure 2.037 nF | ss_cold | 0 and 195.55 | 0 and 197 | low | 0 and 195 |
| pure 2.037 nF | ff_hot | 0 and 195.55 | 1 and 196 | low | 0 and 197 |
| pure 470 pF | tt | 0 and 45.12 | 0 and 45 | low | -1 and 46 |
| pure 470 pF, four periods | tt | 180.48 in quadrature | 180 | low | 180 |
| 10 kOhm + 2.037 nF | tt | 9.75 and 195.06 | 10 and 195 | low | 9 and 196 |
| 100 kOhm + 2.037 nF | tt | 78.22 and 156.45 | 78 and 157 | low | 78 and 157 |

Every count lies within 2 of its ideal with OVR low, on the transistors and in the model, and the
model lies within 2 counts of the transistors on every window (row cap_model_agreement, the four
tt windows, 2 counts, at its limit).

In the same sign-off run the count error over the 12 mV sweep is 0.899, 0.875 and 0.899 at tt,
ss_cold and ff_hot (limit 1 at ss_cold), worst at 1.221 nA (257 against 254.71) at tt and ff_hot
and at 0.912 nA (192 against 190.25) at ss_cold. The count noise over 64 periods is 0.70, 0.68
and 0.71 counts rms on 200 kOhm and 0.35, 0.35 and 0.36 at 40 pA, against 0.0018 at 40 pA
without the buffer. The buffer's figures in that run were Zin = 143 + j184, 213 + j178 and
142 + j199 Ohm at 390.625 Hz and an output current noise of 0.25, 0.23 and 0.27 pA/rtHz at
390 Hz (inbuf_loop, inbuf_noise).

## Input buffer at the crossings

The buffer's short benches at the crossings of the specification's ranges, schematic, `signoff
sim sweeps/long.toml BENCH --corner C` on commit de67e23 (the buffer's rows in sweeps/long.toml).

| figure | limit | ss_cold_hv | ss_hot | ff_cold | ff_hot_lv |
|---|---|---|---|---|---|
| loop margin, bare pin, deg | 60 or more | 68.9 | 64.7 | 70.1 | 65.3 |
| loop margin, 47 pF, deg | 60 or more | 73.6 | 70.1 | 74.4 | 70.2 |
| loop margin, 2.04 nF and 2 pF, deg | 60 or more | 65.7 | 69.7 | 66.7 | 67.4 |
| \|Zin\| at 390.625 Hz, Ohm | 300 or less | 229 | 299 | 204 | 234 |
| drift of the held gates over 164 ms, nA | -0.16 to 0.16 | 0.002 | 0.032 | 0.002 | 0.032 |
| output DC with 60 nA through AZ, nA | -0.5 to 0.5 | 0.36 | 0.34 | 0.36 | 0.39 |

Every figure is met. |Zin| at ss_hot sits at its limit (299 Ohm), where a 200 kOhm electrode's
imaginary count carries about -0.3 count; conv_q was not run at the crossings.
