# OTA low-frequency noise

The OTA's input-referred noise at SUM drives a current through the electrode, and the channel
demodulates that current like the signal. On a 200 kOhm electrode the flicker noise of the
folded cascode sets the count noise at small currents. Its folding sinks carry about three times
the current of the folding half of each input device, and at their weak-inversion gm/Id they
refer their flicker noise to SUM with a gain of about (gm_sink / Gm)^2, or 18 in power.

This note records three attempts to lower the density on the schematic OTA, with the figures of
every attempt and the change that the next OTA revision should carry. The committed cell
(cells/ota.spice) is unchanged. Every attempt is a copy of it under sweeps/noise/.

## Running the figures

You run every figure with one script from the root of the clone:

```
sweeps/noise/run_all.sh            # first cut and every attempt, about 15 minutes
sweeps/noise/run_all.sh 3b         # one attempt
```

For each attempt it calls two scripts:

| script | what it runs | prints |
|---|---|---|
| sweeps/noise/ota_noise.py | .noise at tt in the integrating connection of the model bench (p0 on, IN open with 0.5 pF, DC feedback through 1 GH), then Gm from SUM to OUT at 390.625 Hz with SUM, OUT and the held node on sources | density at 390.6 Hz and 1.17 kHz, each device's share of the power, Gm, 50 nA / Gm, and the model's count noise and count-error ratio with that density |
| sweeps/noise/benches.sh | ota_gain, loop and boost through `signoff sim ... --schematic` at tt, ss_cold and ff_hot, with the attempt copied over cells/ota.spice in a worktree on the branch noise-scratch | gain from 0.3 to 1.4 V and from 0.27 to 1.43 V, OTA current, loop and booster phase margins |

The noise deck uses ngspice's default sparse solver, because KLU breaks .noise. The model
figures take the nominal block figures and replace only the density table, so they are model
figures built on schematic densities. Note that the nominal table came from the extracted core
and reads 1.0 uV/rtHz at 390 Hz, while the schematic run of the same cell gives 1.10 uV/rtHz,
so the first cut's count noise here is 2.58 counts rms and not the model's published 2.37.

## Contributors of the first cut

At 390.6 Hz the two folding sinks (XMsinkl, XMsinkr, nfet_01v8 W=33.6 L=2) carry 80% of the
noise power. The top mirror carries 10%, the input devices 4%, and the booster loads and level
shifters the rest. Every large share is flicker noise.

| device | first cut, share of power | first cut, uV^2/Hz | attempt 3b, share of power | attempt 3b, uV^2/Hz |
|---|---|---|---|---|
| folding sinks (XMsinkl, XMsinkr) | 80.1% | 0.969 | 56.1% | 0.153 |
| top mirror (XMmirl, XMmirr) | 10.4% | 0.126 | 20.4% | 0.056 |
| input devices (XMinp, XMinn) | 3.6% | 0.044 | 10.5% | 0.029 |
| pmos-booster loads (XMpbo, XMpbd) | 2.2% | 0.027 | 4.5% | 0.012 |
| total | | 1.210 | | 0.273 |

## Attempts

Each attempt keeps the tail, the cascodes, the boosters and the bias cell of the first cut. The
sink gate comes from the bias cell's L=2 replica. At L=4 a sink square carries 1.4 times the
replica's current, and at L=6 1.6 times, so the sink widths below were set from the operating
point and not from the W/L ratio.

| attempt | change from the first cut |
|---|---|
| first cut | 4 of 16 input fingers fold (Gm 35 uS), sinks W=33.6 L=2, top mirror W=36 L=1 |
| 1 | sinks W=50.4 L=4 (three times the area), top mirror W=72 L=2 (four times) |
| 2 | attempt 1 with 8 of 16 fingers folding (Gm 71 uS) and sinks W=68.4 L=4 for the larger fold current |
| 3 | attempt 2 with the first-cut mirror and a 1.0 pF MIM capacitor from OUT to vss |
| 3b | 6 of 16 fingers fold (Gm 53 uS), sinks W=59.4 L=4, first-cut mirror |
| 3c | attempt 3b with sinks W=76.8 L=6 and the mirror W=72 L=1 |
| 3d | attempt 3b with sinks W=76.8 L=6 |

Attempts 3b to 3d are retunes of attempt 3 after it missed the AZ loop's margin at ss_cold.

### Noise and step

Densities are schematic .noise at tt. Count noise and count-error ratio are model figures on
200 kOhm over 64 periods (the ratio with seed 1, as in the specification's count_error row).
The step is 50 nA / Gm from the schematic Gm at tt, and the `conv_i` bench's step_mv
(schematic, tt) where it was run.

| attempt | 390.6 Hz, uV/rtHz | 1.17 kHz, uV/rtHz | count noise, counts rms | count-error ratio | Gm, uS | step 50 nA / Gm, mV | step_mv of conv_i, mV |
|---|---|---|---|---|---|---|---|
| first cut | 1.100 | 0.691 | 2.58 | 3.88 | 35.0 | 1.43 | 1.34 |
| 1 | 0.660 | 0.419 | 1.55 | 2.72 | 35.0 | 1.43 | |
| 2 | 0.389 | 0.247 | 0.91 | 2.02 | 70.8 | 0.71 | |
| 3 | 0.419 | 0.263 | 0.98 | 2.12 | 70.8 | 0.71 | |
| 3b | 0.523 | 0.328 | 1.23 | 2.38 | 52.8 | 0.95 | 0.93 |
| 3c | 0.410 | 0.259 | 0.96 | 2.05 | 52.8 | 0.95 | |
| 3d | 0.443 | 0.277 | 1.04 | 2.12 | 52.8 | 0.95 | |

The count_error row is judged at ss_cold. There the schematic density at 390.6 Hz is 1.10 uV/rtHz
for the first cut and 0.55 uV/rtHz for attempt 3b, and the model's count noise with otherwise
nominal figures is 2.57 and 1.30 counts rms.

### Other rows of the OTA

Schematic, worst of tt, ss_cold and ff_hot, with the corner of a miss. The limits are 80 dB
from 0.3 to 1.4 V, 70 dB from 0.27 to 1.43 V, 60 deg for every loop, and 45 uA for the OTA at tt.

| attempt | gain 0.3 to 1.4 V, dB | gain 0.27 to 1.43 V, dB | loop margin, deg | nmos booster, deg | pmos booster, deg | OTA current at tt, uA | rows |
|---|---|---|---|---|---|---|---|
| first cut | 88.3 | 82.3 | 78.7 | 81.3 | 77.5 | 32.5 | met |
| 1 | 88.1 | 83.8 | 70.5 | 67.8 | 70.7 | 32.5 | met |
| 2 | 92.8 | 86.6 | **46.4** (ss_cold) | **51.0** (ff_hot) | 71.1 | 32.7 | missed |
| 3 | 92.2 | 86.5 | **48.4** (ss_cold) | 69.2 | 78.1 | 32.7 | missed |
| 3b | 90.3 | 85.5 | 65.4 | 76.0 | 78.0 | 32.6 | met |
| 3c | 92.1 | 86.1 | **55.0** (ss_cold) | **40.6** (ff_hot) | 75.4 | 32.7 | missed |
| 3d | 89.9 | 86.1 | **58.7** (ss_cold) | **49.4** (ff_hot) | 78.1 | 32.7 | missed |

The OTA's supply current does not change, because the extra sink current comes out of the
dumped input current.

## What limits each change

- Sink area. Attempt 1 cut the sinks' noise power by 3.3, close to the factor of three in
  area. Sinks of 238 to 274 um^2 kept every margin, but at 461 um^2 (attempts 3c and 3d) the
  nmos booster fell to 41 to 49 deg at ff_hot and the integrating loop to 55 to 59 deg at
  ss_cold. The likely cause is that a sink sits at a Vds of only twice its Vdsat, so its gate
  area loads the fold node.
- Top mirror area. Attempt 1 lost 10 deg of loop margin and 11 deg of nmos booster margin at tt.
  Attempt 3b, with larger sinks but the first-cut mirror, lost 2 deg on that booster, so most
  of the loss is the mirror's, for a mirror share of only 10% of the power. The first-cut
  mirror stays.
- Gm. Doubling it (attempt 2) halves every referred contributor and the step, but the
  integrating loop then crosses at 11 to 14 MHz and keeps 46 deg at ss_cold. A capacitor on
  OUT (attempt 3) brings that loop back to 72 deg or more, but leaves the AZ loop at 48 deg at
  ss_cold. Half again as much Gm (attempt 3b) keeps 65 deg.

## Recommendation

The next OTA revision should take attempt 3b: six of sixteen input fingers fold (XMinp and
XMinn W=21, XMdumpp and XMdumpn W=35) and the sinks are W=59.4 L=4. It halves the density at
390.6 Hz (1.10 to 0.52 uV/rtHz on the schematic) and the model's count noise (2.58 to 1.23 counts
rms), lowers the step on SUM from 1.34 to 0.93 mV, and meets every OTA row at the three corners.
It must land with the drawn core, whose sinks grow from 67 to 238 um^2 each, and the model's
noise table and Gm must then be taken again from the extraction.

Attempt 3b does not bring the count_error row within its limit. The model gives 2.38 with its
density, and a flat 0.1 uV/rtHz (the first cut's white floor, with no flicker noise) still gives
0.25 counts rms and a ratio of 1.28, against 1.02 with no noise at all (model, nominal
figures). The row therefore needs the flicker noise removed rather than scaled, and a lower
white floor as well. The changes that can do this are larger than a resize:

- Chop the folding sinks and the top mirror, swapping each pair between its two sides at the
  clock rate. Their flicker noise then moves to the 255th and 257th harmonics of the
  excitation, where the window's weight is about 1/256 of the fundamental's. The swap's charge
  injection and the ripple it leaves at the clock rate must then be checked in the conversion
  benches.
- Raise the fold node so that the sinks can run at a lower gm/Id, or with source
  degeneration, which lowers gm_sink / Gm for both the flicker and the white noise. This needs
  new cascode and sink bias from the bias cell and costs the low end of the output swing.

Neither was tried here.
