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

The published count follows the logic's planned rule, which lives in `model.logic.publish`:
COUNT = round((2 counter + e) (4096 + TRIM) / 8192), half away from zero, saturated to 16 bits
with OVR set.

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
