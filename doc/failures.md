# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Offset-sampling loop short of phase margin at ss_cold
The unity-feedback loop during AZ had 64 deg in the worst of 10 mismatch samples at ss_cold,
below the plan's 65 deg. The cause was the feedback switch from OUT to SUM (nfet 1 um, pfet
2 um), which is 61 kOhm at ss_cold with 0.85 V on both sides and adds a pole with the 2 pF of Cos.
The AZ switches were widened to 4 and 8 um (15 kOhm), and the flip switches likewise. The
worst corner is now 78.7 deg (`loop` at ss_cold, schematic).

## Reactive-load bench started from the wrong state
`conv_rc_i` read 58 counts against 66.70, the figure of a fresh start. The generated `.ic` set
only the node between the series resistor and the 2 nF capacitor. At the operating point the
logic's outputs read 0, so the channel was awake and IN sat 4 mV away from where power-down
holds it, and the capacitor started near 0 V. The generator now sets both ends of the
capacitor (benches/rc_ic.inc, from model/ideal.py).

## Power-down current of 15 uA, then 150 nA
The first `pd` run at ff_hot drew 15 uA. The bench's clock inverter had its nfet body on the
bench supply, so the clock pin never went fully low and the channel's clock buffer conducted
through. With the body on vss the figure fell to 150 nA, of which 130 nA was the top cell's
minimum-length logic buffers (about 9 nA each at ff_hot) and the comparator clock, which still
toggled in power-down. The buffers now use L = 0.5 um and a NOR gate stops the comparator clock
in power-down: 3.9 nA at ff_hot.

## Stored offset drifting through its switch's junctions
The `hold` bench pins the held amplifier input 15 mV below VCM and reads the current that
would move it. The first reading, 0.68 pA at ff_hot, was mostly the simulator's 1 pS gmin
across each junction; the bench now sets gmin to 1e-18 S. The real leakage was then 80 fA at
ff_hot, or 6 mV of drift over a 64-period window, against a budget of 0.1 mV (0.64 count on
200 kOhm). Tying the switch bodies to VCM made it worse (17 mV), because a junction near
zero bias passes Is times the stored offset over the thermal voltage. The fix keeps the bodies
at the rails, drops the half-size dummies, and draws the pfet drain 0.03 um longer so that its
junction leakage matches the nfet's at 70 C: -0.02 mV at ff_hot. The corrected offset stays at
0.17 mV (3 sigma, tt) without the dummies.

## Real count 2.8% low at ss_cold
`conv_i` read 190, 194 and 192 at ss_cold, tt and ff_hot against 195.57. The bench's IREF was
an ideal 50 nA source with 1 GOhm across it from the bench supply, so about 1 nA more than
50 nA reached the reference (2%). With the output resistance of a cascode (1 TOhm) both tt
and ss_cold read 196.

## Planted fault no longer applied
After comments were added beside the integrator's switch sizes, the planted offset fault's
context lines no longer matched, and the faults check failed with a rejected hunk (CI run of
e1abb7d). The patch was made again from the current netlist.
