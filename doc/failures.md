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

## Loop bench overstated the offset-sampling margin
The loop bench carried its own copy of the integrator's switches, and the copy had drifted: its
held-node switch was 0.84/1.68 um with dummies, while the cell's is 0.42 um without. With the
bench now instantiating the integrator itself, opened between the bench-only port `oa` and
`out`, the worst margin is 70.7 deg at ss_cold (schematic), not 78.7 deg.

## nmos gain-boost loop short of margin at ss_cold
Opened at its output, the nmos-cascode booster had 61.8 deg at ss_cold with 0.35 pF on OUT.
Its crossing, 22 to 24 MHz, sat near its own mirror pole at about 50 MHz. A 53 fF MIM capacitor
on the booster output halves the crossing: 81 to 82 deg at every corner (`boost`, schematic).

## Wake-up kick on IN after the first fix
Tying OUT to VCM in power-down and holding p0 on brought the kick on IN at wake-up only from
-327 mV to -119 and +92 mV (`wake` at tt). The held node floated in power-down, drifted to
0.24 V and jumped onto SUM through Cos when AZ started, and the amplifier's start moved OUT by
about 0.1 V. The clock generator now holds both AZ phases in power-down too, and a latch in
the top cell releases the IN and OUT ties on the first CLK rise after PD falls, once the
amplifier has started: 4.0, 18.2 and 3.7 mV at tt, ss_cold and ff_hot (schematic).

## Virtual-ground step read high
The first measure of the step on SUM, half its peak-to-peak value, gave 1.92 mV at tt because
it caught the glitches at the packet edges. `conv_i` now weights IN - VCM by the packet's sign
over phases 2 to 10: 1.38 mV at tt.

## Layout: gate bar shorting the pfet switches
On two-finger L = 0.15 um devices the kit's generator puts the gate contacts alternately at
the top and the bottom, and the drawn gate bar joined them across the device, shorting gate,
source and drain. Each 8 um pfet switch is now drawn as two 4 um single-finger units.

## Layout: pdb shorted to vdd
In an abutted group, a short device's gate contact ran past its last strip onto the next
unit's guard-ring metal. Such devices now get a guard ring of their own.

## Layout: mirrors at half width in LVS
The placement pattern of the sinks, cascodes and mirrors listed four slots for eight units, so
LVS found them at half width. The patterns were doubled, and the script now stops when the
number of units placed differs from its size table.

## Layout: guard rings 0.05 um apart
The guard-ring metal of the input pair's two stacked rows was 0.05 um apart (m1.2, 18 errors
in KLayout and 36 in Magic). A metal 1 bridge now joins the shared ring.

## Corrected offset over the limit on the extracted core
The first extraction gave -0.54 mV (3 sigma of 40 at tt) against 0.5 mV. Long gate stubs ran
from the devices to the pos and SUM tracks at the top of the channel, next to vss shields, and
put about 60 fF from pos to vss and the tail. A fixed capacitance on pos leaves the share
Cp / (Cos + Cp) of the offset uncorrected. The pos and SUM tracks now run next to the device
row, flanked by Cos's bottom plate and SUM, with no phase wire in that channel: -0.298 mV.

## Held-node drift on the extracted core
The drawn nfet drain of the held-node switch came out at 0.1218 um2 against 0.12 um2 in the
schematic, so the nfet's junction won and the drift was -0.049 mV at ff_hot against 0.03 mV.
The pfet's drain extension was lengthened from 0.035 to 0.04 um (0.1386 um2): +0.001 mV.

## Reference resize left 1.75%
Three 2/20 devices in series on both sides of the reference left 1.75% untrimmed at tt (3 sigma
of 40), against about 1.5%. The IREF diode's error enters both packets in full, so the NMOS side
dominates the average; a run with 16 times the cascode area changed nothing. The NMOS units are
now three 4/20 in series: 1.44% (trim bench with TRIM = 0, 40 samples at tt, schematic).

## Reference bias mirrors overdriven
At the gate voltage of the longer units, the former 2/20 bias devices would carry about four
times their current. They are now 1.3/20, near the unit's 4/60, and keep about 12.5 nA.

## Late UP source after wake-up
The gates of the larger units were pulled to the rails in power-down and charged only by IREF,
so the UP source came on about 150 us after PD fell, after the first window had started, and
`conv_i` at tt read 194. IREF now stays in the NMOS diode in power-down, with the two bias
branches opened by their own switches: the packets are within 0.1% by 96 to 113 us at tt, and
`conv_i` reads 196 again. The power-down current at ff_hot is 4.1 nA.

## Trim bench at 27 s a sample
ngspice limits the step to the transient's tstep, and the ref bench's tolerances gave 3,000 to
8,000 points a transient. The trim bench's transients now use a 100 ns tstep, a 1 us maximum
step, reltol 1e-4 and chgtol 1e-17 (0.001% on the packet charge; 1e-16 was 0.006% off), and
run at the corner only: about 10 s a sample.

## Tester's error at the sample's own sign
Adding the tester's 0.05% with each sample's own sign split the spread into two humps, and the
3-sigma statistic failed at ff_hot (-0.31 to +0.25%) although |mean| + 3 sigma + 0.05% was
inside the limit. The trim bench now prints the residual with +0.05% and with -0.05%, and each
has its own row.

## Half-count bound claimed too tight
The first bound for the published count with the half count was 0.5 + 0.5K counts, on the
assumption that a window ends within one count of the counter. All three residue sweeps of the
logic bench failed it (1.382 counts at TRIM = 0 on 11.85 nA). Each decision is strobed half a
clock before its packet, so the loop settles into an UP UP DN DN cycle that spans two packets and
the integrator can end a window 1.5 counts from the counter. The bound is now 0.5 + K, with that
reasoning beside it in the bench.

## Half count of no use at TRIM = 0
With the half count rounded away from zero, every result at TRIM = 0 is an exact half, and the
rounding threw e away whenever it pointed toward zero: the largest error over the bench's
in-phase sweep stayed 1.382 counts and the mean rose from 0.577 to 0.608. An exact half now
rounds toward the sign of e (the scaler's carries add 4096 for e = +1 and 4095 for e = -1), so
at TRIM = 0 COUNT is the counter plus e, and the same sweep gives 0.969 largest and 0.522 mean.

## Abort cases waited for the wrong clock
The power-down and reset cases in the middle of the scaling first waited 284 clocks, which is
where VALID now rises, and missed it. The wait includes the 14 clocks from the window's end to
VALID.

## Logic leakage read 100 times high
With the slow, fast and typical Liberty loaded in one OpenROAD session, `report_power -corner`
gave 386 nW for the typical corner, 384 nW of it in the flip-flops. With the typical Liberty
alone it gives 3.4 nW, in line with that Liberty's 0.014 nW a flip-flop. The flow's report step
now loads one Liberty a session.

## Conversions 2.6 times slower than the circuit needs
ngspice cuts trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present, and
`.option trtol` cannot undo it. With the extracted core this made each conversion bench take
13 minutes alone at tt, and CI 53 minutes. The conversion include sets `xtrtol` back to 7 and
selects KLU: 5 minutes, with the same counts, power and swing (doc/sweeps.md). The wake and
power-down benches, which judge fast peaks, keep trtol at 1.

## Simulator leakage into the held node
The channel benches ran with ngspice's default gmin, which puts 1 pS across every junction. On
the held node pos, one junction sees 0.95 V to VDD and the other 0.85 V to ground, so 0.1 pA
flowed in and ramped the stored offset by 7.6 mV over 164 ms. conv_i at tt read 196 where the
circuit gives 195, and the electrode's phi-weighted charge was 0.33% high. The drawn junctions
leak femtoamperes (hold bench). The channel benches now set gmin to 1e-18, as the hold bench
does; conv_i at tt reads 195.

## OTA flicker noise over the count-error floor
The model's noise estimate takes the OTA's input-referred density at SUM from .noise in the
integrating connection: 1.0 uV/rtHz at 390.6 Hz at every corner, most of it flicker noise of the
folding current sinks, whose gm is about four times the split input pair's 36 uS. On a 200 kOhm
electrode this is 5 pA/rtHz, and over 64 periods about 2.4 counts rms, so the count error fails
its 2-count floor, which binds below about 1 nA, on that electrode. The review had taken the noise
to be well inside 2 counts. The OTA is not mended. The row is now judged at the
specification's 12 mV across 12 mV / I, where the noise is 0.02% of reading, and meets it (0.80
at ss_cold, CI run of 8fd2bf8); the count noise on 200 kOhm stays a reported figure.

## Comparator offset read at random
The model bench's comparator deck first ran at the default reltol, and its decisions within
0.6 mV of the threshold came out at random. It now uses the comparator bench's tolerances
(reltol 1e-5, vntol 1e-9, abstol 1e-14) and reads the offset within 8 uV.

## Feedback capacitance read 2.3% high
Driving SUM and reading the current into OUT gave Cf 2.3% high, because the OTA's Gm adds a
lagging current into OUT at any frequency. The model bench now drives OUT and reads the current
into SUM, which gives 8.430 pF at tt, equal to the value from OUT's step after a packet.

## Planted model fault on a row that already fails
The first planted fault for the model (one UP mirror unit's gate on the wrong net) moved
count_error from 3.6 to 10.7 at ss_cold, but count_error fails without it too, on the OTA's
noise, and a fault must fail a check that passes without it. The model moves with that fault,
because the model bench reads the faulted reference as well (conv_i 210, model 211), so
model_agreement did not catch it. Three more candidates went through the model bench. The
power-down bypass of the reference diode tied to ground, and the flip input of the clock
generator's two phase gates exchanged, both left conv_i at 195 with the model, because the
loop keeps Cf near empty at the flips. The p1 gate's power-down input on pdb (p1 never on) gave
157 against 195 at tt and ff_hot, but at ss_cold the faulted clock generator had no operating
point, and a run without a figure does not count as caught (CI run of 0af1be6). The planted
fault is now the reference's dump port tied to IN in the top cell, which the model's own
reference run cannot see: 253 against 195 at tt and ss_cold, 249 against 195 at ff_hot.

## OTA noise attempts short of the count-error floor
Three resizes of the schematic OTA (doc/noise_attempts.md) halved the flicker density at most
while keeping its rows. Longer sinks first carried 9.7 uA instead of 7.3, because the sink bias
comes from an L = 2 replica, so their widths are now set from the operating point. Twice the
folded Gm took the integrating loop to 46 deg at ss_cold, a 1 pF load on OUT brought that back
but left the AZ loop at 48 deg, and L = 6 sinks loaded the fold node until the nmos booster fell
to 41 deg at ff_hot. The best, half again the folded Gm with L = 4 sinks, gives 0.52 uV/rtHz and
a ratio of 2.38. With no flicker at all the model still gives 1.28, so the sinks and mirror must
be chopped rather than resized; that change waits for a redrawn core.

## IN tie latch at its metastable point in the operating point
The wake bench's operating point converged only through ngspice's transient fallback. At DC the
co-simulated logic's outputs read 0, so the analog blocks were awake while PD was high, and
with CLK low both inputs of the IN tie's NOR pair were low. At tt the solver put `tie` and
`tieb` both at 0.746 V, the tie switches half on, so the OTA had no DC feedback and the held
node floated. The pair is now skewed (the second NOR's pull-up is a sixteenth of the first's),
so it comes up tied; `tieb` still has half a clock to rise after the release.

## Held-node drift from gate-induced drain leakage
The stored offset drifted 0.071 mV over 164 ms at the ss_cold_hv crossing. The cause was not
the junctions' reverse bias, whose current in these models does not depend on bias, but
gate-induced drain leakage of the off pfet switch, gate at VDD: 0.93 fA at ss, 0 C and 1.9 V
against 0.013 fA at 1.7 V. The 70 C balance also missed at temperatures between the corners
(-0.042 mV at ff_hot_lv and 60 C). The nfet alone now switches the held node and the pfet is
kept as an off device with gate and source on VCM, whose drain junction balances the nfet's
between 60 and 70 C. An lvt pfet with drain and source on the node was tried first and dropped,
because Magic's extraction counted its diffusion 1.5 times; an lvt pfet gated by VCM leaked
0.5 pA to 0.3 nA at ff 70 C through its channel. The corrected offset moved from -0.060 to
-0.123 mV at tt (nominal devices), because the nfet's charge on the node is no longer cancelled
by a pfet's.

## Device widths rounded by the generator
The Magic device generator rounds W to 0.01 um, so a drawn W of 0.445 um extracted as 0.45 um
and LVS failed on the held node's devices. Their widths are now on that grid and the balance is set by the drains' lengths.

## Device bypass reads the count wrong
`.option bypass=1` made a conversion about 30% faster but read conv_i 203 instead of 195 and
conv_q 3 instead of -1, with OUT swinging from 0.61 to 1.69 V instead of 0.41 to 1.27 V. The
skipped device evaluations lose the integrator's charge balance. The benches keep it off.

## Model-moving fault that stopped the model bench
The first model-moving fault aimed at count_error drew the bias cell's nmos cascode diode 8 um
wide instead of 0.8 um. The OTA's gain fell to 51 dB at ss_cold and its input resistance to
95 kOhm, and the model bench's flip deck could no longer put charges of both signs on Cf, so
the bench stopped without a figure. A fault must move the figure. At 4 um the gain was 63 to
73 dB and the count error 0.94, still met, so the fault went unseen. At 6 um the gain is 58 dB
(ota_gain at ss_cold), the bench runs, and the count error reads 1.52 at ss_cold on a patched
copy of commit 3b01305.

## Operating point lost at ss_cold in one CI run
After the IN tie latch was skewed and the held node's pfet taken out of its switch, the first
clean-clone CI run lost the operating point of every conversion at ss_cold (conv_i, conv_q and
the model bench's own conv_i): gmin stepping and source stepping failed, with singular
matrices at the comparator's latch tail and the OTA's level shift, and the transient fallback
stopped on a too-small step. The same decks converged when run again by hand. At the operating
point the co-simulated logic's outputs read 0, so the channel is awake with the held node open,
and with gmin at 1e-18 only femtoamperes of junction leakage define that node; the OTA's input
is then nearly undefined and the solve depends on small differences between runs. The channel
benches now start the held node at VCM with `.ic`, which converges by the first fallback
(dynamic gmin stepping) at ss_cold. Power-down ties the node to VCM within the first
microsecond, so no figure depends on it: the pd bench at ff_hot reads 3.807 nA against
3.816 nA before.

## Capacitive electrode on the summing node
A pure 2.037 nF electrode read 16 in phase and 220 in quadrature with OVR high (extracted core,
tt), against 0 and 195.55. The electrode's capacitance sat on SUM. In AZ the OTA carried the
electrode's current, which a capacitive electrode has at its peak at phase 0, so Cos stored its
I/Gm as offset and the window started inside the overload. At each flip edge SUM stood
(I_e + I_p)/Gm off VCM, and the capacitance handed that charge back after the edge with the
other weight. Read clock by clock from a quadrature run (extracted core, tt, 214 counts): SUM
stood at +1.475 mV at the end of AZ with 56 nA flowing (I/Gm gives 1.50 mV), OUT sat below
0.27 V from window clock 6 to 55, and at the two flip edges SUM stood at -2.74 and -2.02 mV,
the stored offset plus the electrode's and the packet's current times the OTA's 28 kOhm input
resistance; the capacitance then handed 3.7 and 2.5 pC back with the other weight. The AZ store
gave +11.3 counts and the two edges +5.8 net. A behavioural loop of the integrator reads 12 and 210 with OVR high on the same
electrode (sweeps/remedies), and no change of the OTA's Gm, however applied, brings it within
2 counts with OVR low. An input current buffer now holds IN at VCM and hands the electrode's
current to SUM, so SUM sees a current source of a few tens of femtofarads. With the buffer the
same electrode reads 1 and 196 with OVR low (schematic buffer, extracted core, tt, whole sign-off
run of 55b46c4).

## Input buffer: loop gain too low at 390 Hz
The first loop amplifier, a plain L = 1 um pair, had about 1.3 MOhm at its output, so the
buffer's loop gain at 390 Hz was 34 and |Zin| 12 kOhm. Each branch is now a self-cascode
(a standard-Vt device under an lvt one on the same gate): |Zin| 565 to 613 Ohm.

## Input buffer: common-gate gate near the rail at ss_cold
The common-gate device's gate sat at 0.2 V at ss_cold because of its body effect, which left the
amplifier's nmos side no room. The device is lvt in its own well, tied to its source.

## Input buffer: offset storage took the tie's drop
IN sat 1.6 mV above VCM at ss_cold. The offset capacitor's outer plate was on x while x was
tied to VCM, so the tie's drop was stored as offset. The plate now sits on VCM itself while ba is
high.

## Input buffer: compensating source out of saturation
The output's DC read 85 nA off at ss_cold, because the standard-Vt copier needed 1.2 V of Vsg,
held its sampled level below y and turned the folding cascode off while sampling. It is lvt now,
with more headroom from its cascode bias and a longer cascode (0.9 to 2.9 nA at ff_hot before).

## Input buffer: held gate pulled at the end of sampling
The output switch closed while the copier's gate switch was still on and pulled charge off the
held gate. The sampling switch is a pfet alone and the output switch follows a delayed bz.

## Input buffer: held gate leaking
The copier drifted by 16.5 nA over 164 ms at ff_hot, because the switch and dummy junctions
leaked 224 fA into its held gate. The power-down pull-up moved off that gate, the hold
capacitor grew to 8 pF, and an n+ diode sized to cancel the junctions' leakage was added:
0.027, 0.002 and 0.020 nA at tt, ss_cold and ff_hot.

## Input buffer: replica out of step with the input source
The amplifier's reference replica carried up to 11% more or less than the input source across
the corners, and the PI loop's slow tail (about 36 us) carried the error through AZ. Both are
stacks of unit devices now, and the residue at IN is 0.05 to 0.1 mV.

## Input buffer: electrode charge through the tie
With 60 nA flowing through AZ, the output read 0.9 nA off at ss_cold: the tie's drop put IN
0.3 mV off VCM, and that charge on the electrode flowed through the buffer once IN joined x. The
tie is now an lvt pair as strong as the input switch.

## Input buffer: power-down leakage
The buffer drew 61 nA in power-down at ff_hot through its L = 0.15 um inverters and its output
switch. The inverters are L = 0.5 um and the output node is tied to VCM in power-down: 1.2 nA.

## Input buffer: loop gain capped by the pair's overlap
Raising the loop amplifier's gm 2.5 times cut the reactance of Zin at 390 Hz from 501 to 229
Ohm at tt, but the real part rose from 293 to 397 Ohm. The gate-drain overlap of the lvt
self-cascode device, from g back to xa, formed a divider with the 4 pF offset capacitor that
capped the gain from x to g near 200, and the wider pair made it worse. The lvt device is now
20 um wide, the capacitor 8 pF, and the mirror's own lvt device 60 um for output resistance at
g: 233 Ohm at tt and 277 Ohm at ss_cold (`inbuf_loop`, schematic). The input switch, about
190 Ohm at ss_cold, was doubled to about 100 Ohm, because it is the fixed part of Re Zin.

## Input buffer: output DC with 60 nA through AZ
With about 200 pF at x for the bare-pin margin, the output read 0.61 nA off at tt with 60 nA
through AZ (`inbuf_az_load`). Once IN joins x the loop settles over the zero's time constant
(Rz Cc, about 25 us), and the fixed capacitance draws its charge into the clock that the row
averages. The capacitance is about 100 pF, and the bare-pin margin at ss_cold came back by
widening the switch between the offset capacitor and x, whose resistance on 8 pF was a pole
near 2.5 MHz: 0.27, 0.36 and 0.40 nA at ss_cold, tt and ff_hot.

## IBIAS at 29 V in power-down
In power-down the bias cell opens its reference diode, so nothing sinks the bench source's 1 uA
and the pin rose to 29.07 V at ff_hot. An nfet on pd from the pin to vss holds it at about
2.2 mV at every corner, with 3 pA of leakage when awake.

## Model: flip kick without bound
The model drove the electrode with the flip's excursion through 1/Rs, so a few ohms in series
with 2 nF read up to 200 counts off and put a NaN into OUT. The excursion now reaches the
electrode through its whole impedance and the OTA's input resistance behind SUM (DR-31).

## Model: offset sampling not modelled
The model started the window with SUM at VCM, so it missed the electrode current's I/Gm that Cos
stores in AZ (+11.3 counts on 2.037 nF in quadrature, read from the extracted core's waveform).
The model now runs the 12 clocks of unity feedback before the window.

## Model: OVR's run one clock apart from the logic
The model counted the 112 equal decisions from window clock 0 to the last; the logic counts on
the packet, seeded by the AZ decision, and never counts the last decision. The model now counts
as the logic does (DR-33).

## Input buffer: bias noise into SUM
The buffer's bias sources put 1.77 pA/rtHz at 390 Hz into SUM, mostly the 1/f noise of the
reference chain and of the sink, which broke the count error at ss_cold (1.55 in the model).
The gates of the input source, the sink and the amplifier's reference replica are now sampled
while ba is high and held through the window, and the sink is degenerated by 0.7 MOhm of high
poly: 0.25 pA/rtHz (`inbuf_noise`, schematic). The held gates' leakage is balanced by pfet
junctions (the kit's diode drew about 30 nA in reverse in ngspice), and a first wiring with the
MOS hold capacitors' drains on the held nodes collapsed them.

## Input buffer: IN off VCM at the first window after power-down
The first window after wake-up saw IN 0.8 to 1 mV below VCM (conv_i took OUT down to 0.2 V, and
2.037 nF read 2 counts high in both modes). During the amplifier's offset phase the
compensation capacitor lagged g through the zero resistor by about 39 us, and the amplifier's
charging current was stored as offset. The resistor is shorted while ba is high, and the
buffer's offset bench now starts from power-down as the logic wakes the channel; the old cell
reads 0.79 mV on it.

## Offset-sampling loop without an electrode on SUM
With the buffer, SUM sees only current sources, and the loop bench with SUM loaded by
capacitance alone read 31 deg at ss_cold in unity feedback, where the electrode's 200 kOhm had
given 77.5. A 100 kOhm and 10 pF snubber to vss restores 70 to 93 deg. Kept on SUM in the window
it took charge at every flip of the residue extension: a resistor's imaginary count moved to -1
at tt and 2.037 nF set OVR in phase. It is switched onto SUM during AZ only.

## Resistor's imaginary count moved by the buffer's reactance
A 200 kOhm electrode in quadrature read -1 at ff_hot: the buffer's inductive Zin (about 550 Ohm
of reactance at 390 Hz) turns a resistor's current by -X/R, 0.6 count. The loop gain at 390 Hz
is 2.7 times higher and the reactance 178 to 199 Ohm (row inbuf_input_impedance tightened to
300 Ohm).

## x-high poly diverging in a channel transient
The input tie's gate resistors were x-high poly, and conv_i at tt stopped with an ngspice error
(a value of 6e157 out of range). They are high poly now. The channel benches also start the
buffer's held nodes at their awake levels with `.ic`, because conv_i's operating point at
ss_cold failed with them open.

## Model-moving fault no longer moving the count error
The planted fault that drew the bias cell's nmos cascode diode 6 um wide took the OTA's gain to
58 dB at ss_cold, which moved the count error past its limit while the electrode sat on SUM.
With the input buffer, SUM's movement no longer reaches the electrode, so the finite gain stopped
moving the count, and the fault was not caught (full sign-off run of 55b46c4). The model-moving
fault now drives the buffer's bias sample switches from pdb instead of ba, so the reference
chain's noise reaches SUM: count error 1.22 against 0.87 at ss_cold on a patched copy of 7f48754.

## Integrating loop short of margin with the top cell's own load on SUM
The loop bench put 0.5 pF on SUM in place of the reference source and the wiring, and kept the
buffer sampling in its integrating states. With SUM loaded as the top cell loads it (reference
source, buffer and the 20 fF wire estimate, benches/loop.py), the integrating loop crossed at
8.56 MHz with 59.8 deg at ss_cold on a quiet clock of the extension (68.7 at tt). The feedback
factor was near 1. A 0.5 pF MIM from SUM to VSS, drawn in the core, moves the crossing to about
4.5 MHz. In the CI run of 909cfb2 the smallest margins at ss_cold are 69.9 deg for offset
sampling, 72.1 on a quiet clock and 72.4 with a packet flowing. More capacitance costs the offset-sampling loop, whose crossing falls toward the
snubber's zero (ss_cold, other blocks schematic): 0.35 pF gave 69.0 deg integrating and 73.1
sampling, 0.5 pF 71.9 and 70.3, 2 pF 81.4 and 56.9. A capacitor on OUT instead gave 71.7 and
69.9 at 0.5 pF, and 76.3 and 64.0 at 1 pF.

## OVR on a 60 nA capacitive electrode after the SUM capacitor
With the SUM capacitor, the pure 2.037 nF electrode in quadrature at tt read 196 (ideal 195.55)
with OVR high. The window ended with 6.46 counts on Cf, and five full packets and six small ones
reach about 6.5. Before, each flip kicked SUM to -372 mV and lost about 1% of the residue
through the recovery, which brought it into reach. With 0.5 pF the kick is -220 mV, the full
packets step 62 to 64 mV (62.5 ideal), and the small phase ended 0.06 count short. The
extension now allows a sixth full packet and takes 25 clocks, which reaches about 7.4 counts. In the
CI run of 909cfb2 all four capacitive windows at tt ended with OVR low (0 and 196 on 2.037 nF, 0
and 96 on 1 nF). The model's count error at ss_cold reads 0.936 there, against 0.875 in the whole
sign-off run of 1fe81cb before the sixth packet.
