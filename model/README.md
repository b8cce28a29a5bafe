# Channel model

The model converts one window of the channel and its residue extension clock by clock, in numpy,
from the block figures of one corner. It covers what no transistor run can: the count error from
40 pA to 60 nA over 64 periods, the magnitude error of the series-parallel electrode, the first
window after wake-up and the noise. Every figure it prints is a model figure.

## How a clock is modelled

The integrator holds the charge q on the Cf plate that FLIP = 0 puts on SUM, so that
dq/dt = phi (I_in + I_packet) and OUT = SUM - phi q / Cf. The comparator compares OUT with the VCM
node half a clock into each clock, and its decision steers the packet of the next clock. Inside
the window the counter adds +phi for a DN packet and -phi for an UP packet.

SUM leaves the ideal VCM by these terms:

| term | value | source figure |
|---|---|---|
| VCM source | Rvcm x I_dump, the reference current that goes to the dump node | `rvcm` argument, 100 Ohm by default |
| stored offset | vos_residual plus a ramp of `drift` over 164 ms | `vos_residual`, `drift` |
| OUT through the OTA | -(OUT - VCM) / A(OUT), or the measured ratio of each flip phase at mid-range | `gain_out`, `sum_per_out` |
| packet step | r_packet x I_packet | `r_packet` |
| input step | r_input x I_in, its in-phase part | `r_input`, `r_input_phase_deg` |
| flip recovery | an excursion of area flip_area x q after every flip edge | `flip_area` |
| noise | seeded samples shaped to the density at SUM | `noise`, `ktc` |

The electrode current is the excitation less SUM across the load. A resistor is integrated in
closed form over two half clocks. A reactive load (Rs + (Rp || Cp), or Rs + Cp) is integrated
exactly over 20 sub-steps a clock, with the excitation at each sub-step's middle. With
`excitation="sync"` the load starts from rest at the window start, as after wake-up with the
excitation following SYNC. With `"steady"` it starts from the steady-state phasor of the bare
load 12 clocks before the window and runs through them with the OTA in unity feedback, as after
wake-up in the benches, where the reset's 4 clocks precede AZ's 8 (`az_clocks=8` gives the AZ
of a later window). In AZ the OTA sinks the electrode's current, so SUM stands I_in / gm off VCM
behind the load's time constant, and Cos stores that with the offset. SUM then sits as far below
VCM through the window. A resistor's current crosses zero at phase 0 and leaves nothing, while a
pure 2.037 nF carries its 60 nA peak and stores 1.41 mV (1.48 mV on the extracted core), so SUM
falls by about 2.8 mV at the window's start and the electrode adds about 11 counts at phi = +1
in both modes.

A flip edge swaps the plates of Cf between SUM and OUT. SUM is kicked in proportion to q and
recovers with the OTA within a fraction of a microsecond. The excursion is measured on 200 kOhm,
behind the OTA's r_input, so its open-circuit area is flip_area x q x (1 + r_input / 200 kOhm).
The model puts that area on SUM's source in the first sub-step after the edge, and it drives the
electrode through the load's own R and C and r_input, as every other term on SUM does. A resistor
takes flip_area x q / Rs, and a capacitor no more than C times the excursion, which it hands back
over C (Rs + r_input). The charge is continuous in Rs from 0 up. On a bare 2 nF the kick takes
7.7% of q, against the 8.4% that the charge sharing between Cf (8.43 pF) and OUT's 0.37 pF gives
by hand. The plate that arrives on SUM also brings the charge of its own parasitic capacitance,
which changes q by flip_gain x q with no electrode current. The model applies both at every flip
edge, in the window and in the extension. At tt
the excursion drains 0.98% of q per edge through 200 kOhm, and the plates add 0.46% at an edge
into p0 and 1.43% at an edge into p1 (the model bench's flip deck on the extracted core, run on
7d4c9eb). The difference between the two matches the 0.08 pF more on SUM that the caps deck
finds with p1 on than with p0 on, while Cf itself differs by 0.06% between the phases. On 200 kOhm the two nearly cancel, and on a high-impedance electrode only the plates'
share remains.

## Residue extension

The window leaves a residue on Cf of up to 1.5 counts on a resistor and up to about 4.7 counts
when a 60 nA capacitive current peaks at the window's end. The logic measures it in the 25
clocks after the window's last clock, and the model runs the same schedule per lane
(`model.logic.Extension`):

| clock n | flip | packet |
|---|---|---|
| 0, the tail | that of the window's last clock | none |
| 1, 3, 5, ... | toggled at every edge from n = 1 | full packet of the window's range, steered by the last quiet decision |
| 2, 4, ... | | none; the phase ends at the first decision whose residue sign differs from the tail's, or at n = 12 |
| the next odd n, the switch clock | | none; RNG goes to 1 so that the 12.5 nA source settles |
| even n up to 24 | | small packet, steered by the quiet decision before it |
| odd n between them | | none |

Each extension packet flows with dn = cmp, because the flip at its edge mirrors OUT about VCM,
and its counter weight is the residue sign of the decision that steered it. The small packet
is the 12.5 nA range's measured packet with the trim residual, a quarter count on the 50 nA
range. On the 12.5 nA range there is no smaller unit and every extension packet counts one. When
every steering decision of the small phase has one sign, the residue was beyond reach (about
7 counts) and OVR is set. OVR's run of 112 equal decisions is counted as the logic counts it
(`model.logic.DecisionRun`): the AZ decision, which steers the window's first packet, starts
the run, and the window's last decision is never counted.

The published count follows the logic's rule, in `model.logic.sixteenths` and
`model.logic.publish`. In sixteenths of a count, V = 16 x counter + 16 x (full-packet weights) +
u x (small-packet weights) + (u / 4)(m - 2 s), with u = 4 on the 50 nA range and 16 on the
12.5 nA range, s the weight of the last small packet and m the residue sign of the decision at
the middle of clock 24. Then COUNT = floor((V g + 32768) / 65536) with g = 4096 + TRIM, which
rounds half up. At TRIM = 0 no value is an exact half. With an ideal loop the estimate lies within
1/16 count of the residue on the 50 nA range and 1/4 count on the 12.5 nA range.

What the extension leaves is carried by the model and not corrected by the logic:

- The electrode's current flows on through the 25 clocks. The flip every clock cancels its
  constant part pairwise, and its slope s moves q by s T^2 every two clocks (0.35 count by
  clock 23 on 200 kOhm at 60 nA). The last half clock up to the final strobe takes that back,
  so what is left is I(end) x T/2 with the window's last flip, plus s T^2 / 8. That is zero
  on a resistor, whose current crosses zero at phase 0, and 0.60 count at 60 nA where the
  current peaks at the window's end, of which the slope's part is 0.004 at most
  (`sweep.extension_leftover`). No order of the flips removes the half clock, because the
  last strobe falls half a clock after a flip edge and 24 whole clocks of weight +-1 never
  sum to a half.
- The flip recovery changes the residue at every edge, uncounted (see above).
- The comparator offset theta shifts the estimate by up to theta x Cf, 0.1 count at 6 mV.

A bare capacitor on SUM takes a packet's charge itself at the clock's frequencies, because SUM's
time constant with 2 nF is several clocks, so the extension cannot walk the residue and OVR is
raised. On a pure 2.037 nF electrode at 12 mV, steady, one period at tt, the model reads 12 and
212 (ideal 0 and 195.55) and the extracted core 14 and 214, both with OVR. doc/sweeps.md has
these and the other capacitive electrodes, with the runs that made them.

## Input buffer

The channel with its input buffer (cells/inbuf.spice) holds IN at VCM and hands the electrode's
current to SUM with a gain of about 1. When the block figures carry a `front_end` object, the
model puts the buffer between the electrode and SUM. Without it the model converts the channel
before the buffer, with the electrode on SUM as described above.

Behind the buffer the electrode sees IN = VCM + Zin I + v_n, where Zin is the buffer's input
impedance at 390 Hz taken as a series R and L, and v_n the voltage noise of its amplifier. The
electrode's current no longer depends on SUM, so the flip's excursion, the packet steps and the
store of AZ no longer reach it. A resistor's current is its steady-state phasor through
R + Zin, because zin_l / R is a microsecond or less. A reactive load is integrated exactly over
each sub-step with its capacitor voltage and the current in zin_l as states, and it starts from
its steady state through Zin with `excitation="steady"`. SUM receives gain x I, the buffer's DC
left after its auto-zero (the adverse term `buffer_dc`, 0 unless set) and its output current
noise, and SUM drives c_out through r_input. The trim takes the gain at 27 C and 1.8 V, so what
remains at a corner is the gain's drift. The count-error sweep adds the DC at +-0.5 nA, the
limit of its row, as a fourth sign.

| field | meaning | from the model bench's buffer deck |
|---|---|---|
| `zin_r`, `zin_l` | input impedance at 390.625 Hz as R (Ohm) and L (H) | IN driven through 1 F |
| `gain`, `gain_trim` | in-phase current gain at 390.625 Hz, at the corner and at 27 C 1.8 V | the same, with OUT on VCM |
| `c_out` | capacitance that the buffer's output adds on SUM | OUT driven at 10 kHz |
| `noise_out` | output current noise density, `f` and `in` (A/rtHz) | .noise of OUT's current, bare 5 pF pin |
| `noise_in` | the amplifier's input voltage noise at IN, `f` and `vn` (V/rtHz) | .noise of the bare pin |

The deck holds the compensating source's gate at the level that a sampling copy of the buffer
finds, and the amplifier's offset capacitor through 1 GH, as the buffer's own noise and loop
benches do. The buffer's output current noise enters SUM undivided by the electrode, and the
amplifier's voltage noise drives the electrode through Z + Zin, so the noise estimate adds
(1/Q) sqrt(integral of S_i |PHI|^2 df) and (1/Q) sqrt(integral of S_v |gain / (Z + Zin)|^2
|PHI|^2 df). Its figures are in doc/sweeps.md with the runs that made them.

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
offset or the stored offset at a chosen value, one value or one per lane. The result holds the
COUNT, the window's counter, the value V in sixteenths, the electrode's phi-weighted charge over
the window, OVR and the unresolved flag.

## Block figures

`model.blocks.load(path)` reads the JSON object that the model bench writes at each corner, and
refuses a file with a field missing or garbled. `model.blocks.nominal()` reads
`model/blocks/tt.json` when `make model-blocks` has written it, and `model/blocks/nominal.json`
otherwise. The nominal file names the source of every figure in its `sources` object.

`flip_area` and `flip_gain` (one value for the edges into p0 and one for the edges into p1) come
from the bench's flip deck: the extracted integrator in the integrating connection with 200 kOhm
on SUM, a bench current that puts about 0.44 pC on Cf, two flip edges, then -0.43 pC and two more.
q is read from OUT - SUM before and after each edge, the area of SUM - VCM over the half clock
after the edge is taken above where SUM settles, and what q gains beyond the electrode's
phi-weighted charge is the plates' share. Each figure is the slope over the two edges of its
phase, one on either sign of q. A file without them (nominal.json) converts with no flip
recovery.

## Results

The model bench (`benches/model.py`) simulates the block figures at its corner, writes them to
blocks.json, runs its own conv_i transient and prints the model's rows: count_error_ratio,
agree_counts and rc_mag_err_pct, and the reported noise_200k_counts. Its figures at each corner,
and the model's first-window and noise tables, are in doc/datasheet.md with the run that made
them; `make agreement` compares the model with the transistors on five more loads
(doc/sweeps.md).

The channel benches once ran with ngspice's default gmin, whose 1 pS across the two junctions of
the held node's switches leaked 0.1 pA into that node at 1.8 V and ramped the stored offset by
0.47 uV a clock. Over one period on 200 kOhm that added 0.77 count of electrode charge (+0.40%),
which was the +0.33% that the phi-weighted electrode charge of conv_i showed (196.22 against
195.57); the model, given `gmin=1e-12`, gives 196.29. The channel benches now set gmin to 1e-18,
as the hold bench does, and `convert` keeps the `gmin` argument only to reproduce that record.

## Count error

Each input current is made by the specification's 12 mV excitation across a resistor of
12 mV / I, from 200 kOhm at 60 nA to 300 MOhm at 40 pA. The reference thesis, "CMOS Impedance
Measurement Array for Cell Sensing", measured its linearity the same way, with 10 mV or more
across a resistor chosen for each range (section 4.1.1). The sweep takes 61 currents on a log
grid from 40 pA to 60 nA and every 1 pA from 0.1 to 3 nA, where one count is 4.8 pA and the
floor of 2 counts binds. Each current is converted with all eight sign sets of the trim residual
(0.25%, the trim row's limit), the stored offset's drift (0.03 mV over 164 ms, the hold row's
limit) and the comparator offset (6 mV, three sigma of its preamplifier pair). The noise comes
from seed 1, with one draw for all sign sets of a current, and TRIM is found as at test.

The ratio is met with the model bench's block figures of commit 7d4c9eb (`signoff sim
signoff/noniq.toml model --corner X`, which builds blocks.json from its own simulations of the
extracted integrator and the schematic blocks):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| count error ratio, limit 1 at ss_cold | 0.753 | 0.724 | 0.857 |
| worst current and electrode | 1.061 nA on 11.31 MOhm, 223 against 221.33 | 0.947 nA on 12.67 MOhm, 199 against 197.55 | 1.212 nA on 9.90 MOhm, 255 against 252.83 |
| the same sweep without the noise estimate | 0.820 | 0.802 | 0.920 |
| without the flip recovery | 0.663 | 0.681 | 0.644 |
| TRIM found as at test | 6 | 5 | 6 |

The table is from the model before the flip's excursion drove the electrode through r_input.
With that change the same tt figures give 0.802 (worst 1.070 nA). With the input buffer the
model bench at ss_cold (commit 6b77d34) gives 0.802 without the buffer and 1.547 with it, the
buffer's output current noise taking most of it (doc/sweeps.md).

The error binds near 1 nA, where 200 counts meet the 2-count floor. There the packets 0.25% from
their trimmed value make half a count. TRIM is found on 200 kOhm, where the VCM source, the
finite gain and the packet step lower the count by about 0.15%, so on an electrode of 10 MOhm or
more it lifts the count by that much (0.24 count at ss_cold). The plates' share of q at the
window's 128 flip edges adds up to as much as 0.4 count at ss_cold and 1.3 counts at ff_hot, at
currents where the loop's pattern leaves q mostly on one side at the edges (0.7 count on average
at 1.216 nA at ff_hot). Whatever the plates add to q, the loop counts. The comparator offset
adds 0.1 count and the extension 1/16. The rounding to an integer takes the rest. The noise on
these electrodes is a few hundredths of a count rms, but a draw can push a count across a
rounding edge, so the worst point moves by up to 0.08 with the noise estimate on or off.

On the 200 kOhm electrode with the excitation scaled down (8 uV at 40 pA), the sweep that this
one replaced, the noise estimate alone is 2.35 counts rms over 64 periods at ss_cold, over the
floor below about 1 nA. The model bench prints it as noise_200k_counts.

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
2.37 counts rms at tt and 2.35 at ss_cold (noise_200k_counts of the runs above). The noise does not
depend on the amplitude and falls with the electrode's admittance: at 12 mV it is 0.02% of
reading, and 0.27 count rms on 2 MOhm at tt. It matters when you measure a small current on a
low-impedance electrode with a small excitation.

## First window after wake-up

When the excitation follows SYNC, a load with a time constant starts from rest and carries its
start transient into the first window. The table gives the error of the first real window's
electrode charge against the ideal count, for 500 kOhm + (10 MOhm || Cp) at 12 mV, with Cp set by
the time constant (`python3 -m model.report` on the tt block figures of commit 7d4c9eb).

| time constant, ms | NPER 1 | NPER 4 |
|---|---|---|
| 0.1 | -14.8% | -4.5% |
| 0.3 | -20.5% | -4.8% |
| 0.952 (2 nF) | -12.7% | -3.4% |
| 2 | -5.2% | -1.8% |
| 5 | -1.1% | -0.7% |

For the specification's electrode (2 nF) the review's hand calculation gave -12.9% and -3.5%.
Use NPER of 4 or more, or discard the first window, or keep the excitation running and release
PD 14 clocks before its phase 0.
