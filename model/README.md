# Channel model

The model converts one window of the channel clock by clock, in numpy, from the block figures of
one corner. It covers what no transistor run can: the count error from 40 pA to 60 nA over 64
periods, the magnitude error of the series-parallel electrode, the first window after wake-up
and the noise. Every figure it prints is a model figure.

## How a clock is modelled

The integrator holds the charge q on the Cf plate that FLIP = 0 puts on SUM, so that
dq/dt = phi (I_in + I_packet) and OUT = SUM - phi q / Cf. The comparator compares OUT with the VCM
node half a clock into each clock, and its decision steers the packet of the next clock. The
counter adds +phi for a DN packet and -phi for an UP packet over the window's packets. One clock
after the window carries no packet, and the decision at its middle gives the end weight e.

SUM leaves the ideal VCM by these terms:

| term | value | source figure |
|---|---|---|
| VCM source | Rvcm x I_dump, the reference current that goes to the dump node | `rvcm` argument, 100 Ohm by default |
| stored offset | vos_residual plus a ramp of `drift` over 164 ms | `vos_residual`, `drift` |
| OUT through the OTA | -(OUT - VCM) / A(OUT), or the measured ratio of each flip phase at mid-range | `gain_out`, `sum_per_out` |
| packet step | r_packet x I_packet | `r_packet` |
| input step | r_input x I_in, its in-phase part | `r_input`, `r_input_phase_deg` |
| noise | seeded samples shaped to the density at SUM | `noise`, `ktc` |

The electrode current is the excitation less SUM across the load. A resistor is integrated in
closed form over two half clocks. A reactive load (Rs + (Rp || Cp), or Rs + Cp) is integrated
exactly over 20 sub-steps a clock, with the excitation at each sub-step's middle. With
`excitation="sync"` the load starts from rest at the window start, as after wake-up with the
excitation following SYNC. With `"steady"` it starts from the steady-state phasor of the bare
load, as the conv_rc benches do.

The published count follows the logic's rule (rtl/noniq_ctrl.sv), which lives in
`model.logic.publish`: COUNT = round((2 counter + e) (4096 + TRIM) / 8192), an exact half toward
the sign of e. The model saturates it to 16 bits with OVR set, which the logic never needs,
because its largest result is 17405.

## Using it

```
python3 -m model.report                     # the nominal figures
python3 -m model.report blocks.json         # the figures of one corner
```

```python
from model import blocks, channel, sweep
from model.loads import Load

figures = blocks.nominal()
result = channel.convert(figures, Load.resistor(200e3), 12e-3)
ratio, worst_current, table = sweep.count_error(figures)
```

`channel.convert` takes a sequence of loads or amplitudes and converts them side by side, which is
how the sweeps stay within a minute. `adverse` puts the trim residual, the drift, the comparator
offset or the stored offset at a chosen value, one value or one per lane.

## Block figures

`model.blocks.load(path)` reads the JSON object that the model bench writes at each corner, and
refuses a file with a field missing or garbled. `model.blocks.nominal()` reads
`model/blocks/tt.json` when `make model-blocks` has written it, and `model/blocks/nominal.json`
otherwise. The nominal file names the source of every figure in its `sources` object.

## Results

The model bench (`benches/model.py`) simulates the block figures at its corner, writes them to
blocks.json, runs its own conv_i transient and prints the model's rows: count_error_ratio,
agree_counts and rc_mag_err_pct. Its figures at each corner, and the model's first-window and
noise tables, are in doc/datasheet.md with the run that made them; `make agreement` compares
the model with the transistors on five more loads (doc/sweeps.md).

The channel benches once ran with ngspice's default gmin, whose 1 pS across the two junctions of
the held node's switches leaked 0.1 pA into that node at 1.8 V and ramped the stored offset by
0.47 uV a clock. Over one period on 200 kOhm that added 0.77 count of electrode charge (+0.40%),
which was the +0.33% that the phi-weighted electrode charge of conv_i showed (196.22 against
195.57); the model, given `gmin=1e-12`, gives 196.29. The channel benches now set gmin to 1e-18,
as the hold bench does, and `convert` keeps the `gmin` argument only to reproduce that record.

## Count error

The input current is made by the 200 kOhm electrode with an excitation of current x 200 kOhm, so
40 pA comes from 8 uV. The sweep takes 61 currents on a log grid from 40 pA to 60 nA and every
1 pA from 0.1 to 3 nA, where one count is 4.8 pA and the floor of 2 counts binds. Each current is
converted with all eight sign sets of the trim residual (0.25%, the trim row's limit), the stored
offset's drift (0.03 mV over 164 ms, the hold row's limit) and the comparator offset (6 mV,
three sigma of its preamplifier pair). The noise comes from seed 1, with one draw for all sign sets of a current, and TRIM is found as at test.

The floor binds. The loop decides half a clock ahead of its packet, so the integrator's limit
cycle spans two packets and the window leaves a residue of up to 1.5 counts, not 1. The end
weight and the rounding then leave up to 1.48 counts with an ideal loop, and the trim residual,
the drift and the comparator offset take the floor to 2.08 counts at ss_cold figures without
noise. The noise estimate alone is 2.37 counts rms over 64 periods.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate. The OTA's input-referred density at SUM comes from .noise in the integrating
connection. A voltage at SUM drives a current through the electrode, which the channel weights
by phi like the signal. The estimate is (1/Q) sqrt(integral of S(f) |Y(f)|^2 |PHI(f)|^2 df), with
PHI the spectrum of the window's phi and Y the electrode's admittance with r_input in series.
The kT/C of the Cf reset adds its charge to the first clock. The kT/C of Cos is a constant on SUM,
which whole periods cancel. The sweeps draw samples of the same density from a seeded generator
(numpy's default generator), shaped up to the Nyquist frequency of the model's sub-step.

At tt the density at SUM is 1.0 uV/rtHz at 390 Hz, mostly 1/f noise, and 0.1 uV/rtHz white. On
200 kOhm that is 5 pA/rtHz at the excitation frequency, so one window of 64 periods has
2.37 counts rms (0.36 count over one period). The noise does not depend on the amplitude, so it is
28% of the reading at 40 pA.

## First window after wake-up

When the excitation follows SYNC, a load with a time constant starts from rest and carries its
start transient into the first window. The table gives the error of the first real window's
electrode charge against the ideal count, for 500 kOhm + (10 MOhm || Cp) at 12 mV, with Cp set by
the time constant.

| time constant, ms | NPER 1 | NPER 4 |
|---|---|---|
| 0.1 | -14.8% | -3.6% |
| 0.3 | -20.5% | -4.8% |
| 0.952 (2 nF) | -12.7% | -3.3% |
| 2 | -5.2% | -1.8% |
| 5 | -1.1% | -0.7% |

For the specification's electrode (2 nF) the review's hand calculation gave -12.9% and -3.5%.
Use NPER of 4 or more, or discard the first window, or keep the excitation running and release
PD 14 clocks before its phase 0.
