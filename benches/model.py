#!/usr/bin/env python3
# Block figures and the model at one corner

import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

_SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(trim)

IREF = 50e-9
TCLK = 10e-6
F_EXC = 1 / (256 * TCLK)
BOLTZMANN = 1.380649e-23
FAILED = 1e30
LIBRARY_CELLS = {"bias", "ota", "integrator", "comparator", "refsrc", "clkgen", "inbuf"}
COSIM = ROOT / "build" / "cosim" / "noniq_cosim.vvp"

# Largest believable switching charge against a packet, beyond which the transient is broken
SWITCHING_LIMIT = 0.05

# Packet of the integrate deck, into SUM from a bench source
PACKET_CURRENT = 50e-9
UP_START = 110e-6
DN_START = 140e-6

# Window over which the stored offset drifts
HOLD_TIME = 164e-3

# Flip edges of the flip deck, two on a positive charge on Cf and two on a negative one
FLIP_RESISTOR = 200e3
FLIP_AZ_END = 40e-6
FLIP_CHARGES = ((50e-6, 60e-6, 1), (88e-6, 98e-6, -2))
FLIP_EDGES = (70e-6, 80e-6, 105e-6, 115e-6)
FLIP_STOP = 125e-6
FLIP_SETTLED = (5e-6, 8e-6)
FLIP_BEFORE = 3e-6
FLIP_WEIGHTS = {"p0": 1, "p1": -1}

# OUT levels of the gain sweep, 0.2 to 1.5 V
GAIN_LEVELS = [round(0.2 + 0.1 * k, 2) for k in range(14)]

# Comparator ramp, 16 uV a clock each way
RAMP_SPAN = 0.4e-3
RAMP_CLOCKS = 50

NOISE_POINTS = 10

# Input buffer: output capacitance read at 10 kHz, the trim point at 27 C and 1.8 V
BUFFER_CAP_FREQ = 10e3
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# Pure capacitive electrodes of the tt rows, 12 mV with the excitation in steady state
CAPACITIVE_CORNER = "tt"
CAPACITIVE = (("cap2n", 2.037e-9), ("cap1n", 1e-9))
CAPACITIVE_MODES = (("i", 0), ("q", 1))
CAPACITIVE_AT_ONCE = 2
EXCITATION = 12e-3

HEAD = """\
{title}
.include {header}
.include {netlist}
.option num_threads=1
"""

# Static gates of the integrating connection, p0 on: Cf top plate on SUM, bottom on OUT.
# The ports are p0 p0b p1 p1b aze azeb az azb in inb.
INTEGRATING_GATES = "vdd 0 0 vdd 0 vdd 0 vdd vdd 0"

BIAS_AND_SUPPLIES = """\
* supplies and bench currents
VDDA vdd 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VSS vss 0 0
VCMS vcms 0 {{vcm}}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g
VPD pd 0 0
XBIAS ibias icmp ptail nbias ncas pcas pd vdd 0 bias
"""

CAPS_DECK = HEAD + BIAS_AND_SUPPLIES + """
* integrator with SUM, OUT and the held node on sources at VCM, comparator as the load
XI sum out out vcm {gates} pd pd ptail nbias ncas pcas vdd 0 integrator
XCMP out vcm 0 pd icmp cmp vdd 0 comparator
VSUMD sum vcm dc 0 ac 0
VOUTD out vcm dc 0 ac 0
VPOSD xi.pos vcm dc 0 ac 0

.control
let w = 2*pi*{freq}
let ysum = 1e30
let ytrans = 1e30
let gtrans = 1e30
let yout = 1e30
let ypos = 1e30

* drive SUM
alter vsumd acmag = 1
ac lin 1 {freq} {freq}
let const.ysum = imag(-i(vsumd))/const.w
let const.gtrans = real(i(voutd))
destroy all

* drive OUT, and take Cf from the current into SUM
* Driving SUM instead would add the phase lag of the OTA's Gm to the current into OUT,
* which reads about 2% of Cf at any frequency.
alter vsumd acmag = 0
alter voutd acmag = 1
ac lin 1 {freq} {freq}
let const.yout = imag(-i(voutd))/const.w
let const.ytrans = imag(i(vsumd))/const.w
destroy all

* drive the held node
alter voutd acmag = 0
alter vposd acmag = 1
ac lin 1 {freq} {freq}
let const.ypos = imag(-i(vposd))/const.w
destroy all

echo "cap_sum_total = $&ysum"
echo "cap_feedback = $&ytrans"
echo "ota_gm = $&gtrans"
echo "cap_out_total = $&yout"
echo "cap_pos_total = $&ypos"
.endc
.end
"""

# The inductors hold the operating point that the switching would set and open above a few hertz.
LOOP_DECK = HEAD + """\
* Sparse in place of KLU, because KLU breaks .noise
.option sparse
""" + BIAS_AND_SUPPLIES + """
* integrator integrating, SUM open
XI sum out out vcm {gates} pd pd ptail nbias ncas pcas vdd 0 integrator
XCMP out vcm 0 pd icmp cmp vdd 0 comparator
LDC out sum 1e9
LPOS vcm xi.pos 1e9
IIN 0 sum dc 0 ac 1

.control
let input_re = 1e30
let input_im = 1e30
ac lin 1 {fexc} {fexc}
let const.input_re = real(v(sum) - v(vcm))
let const.input_im = imag(v(sum) - v(vcm))
destroy all
echo "input_re = $&input_re"
echo "input_im = $&input_im"

noise v(sum, vcm) iin dec {points} 10 10meg
setplot noise1
wrdata {noise_file} onoise_spectrum
.endc
.end
"""

# Supplies, control inverters and blocks of the decks that run the integrator from its clock generator
PHASED_SUPPLIES = """\
* supplies
VDDA vdda 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VSS vss 0 0
VCMS vcms 0 {{vcm}}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g
"""

PHASED_CONTROLS = """\
XIAZ az azin vddb vss model_inv
XIFL flip flin vddb vss model_inv
XIPD pd pdin vddb vss model_inv

.subckt model_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends model_inv
"""

PHASED_CHANNEL = """\
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
XCLK flip az pd p0 p0b p1 p1b aze azeb azs azsb ins insb vdda vss clkgen
XI sum out out vcm p0 p0b p1 p1b aze azeb azs azsb ins insb pd pd ptail nbias ncas pcas vdda vss integrator
XCMP out vcm vss pd icmp cmp vdda vss comparator
"""

INTEGRATE_DECK = HEAD + """\
.param tclk = {tclk}
.param taz = {{8*tclk}}
.param ipk = {ipk}

""" + PHASED_SUPPLIES + """
* controls through kit inverters, AZ for 8 clocks, then integrating
VAZI azin 0 PULSE(0 {{vdd}} {{taz}} 2n 2n 1 2)
VFLI flin 0 {{vdd}}
VPDI pdin 0 {{vdd}}
""" + PHASED_CONTROLS + """
* integrator with its phases, the comparator input as the output load
""" + PHASED_CHANNEL + """
* one UP and one DN packet of one clock each, 1 ns edges
IPK 0 sum PWL(0 0 {up0} 0 {up1} {{ipk}} {up2} {{ipk}} {up3} 0 {dn0} 0 {dn1} {{-ipk}} {dn2} {{-ipk}} {dn3} 0)
RPK sum 0 1t

.control
tran 10n {stop} 0 50n
let dsum = v(sum) - v(vcm)
{measures}
.endc
.end
"""

HOLD_DECK = HEAD + """\
* The default gmin puts 1 pS across every junction, about 1 pA here, which
* would hide the femtoamp leakage this run is for.
.option gmin=1e-18

""" + PHASED_SUPPLIES + """
* controls through kit inverters, integrating with FLIP low
VAZI azin 0 {{vdd}}
VFLI flin 0 {{vdd}}
VPDI pdin 0 {{vdd}}
""" + PHASED_CONTROLS + """
* integrator, electrode at rest
""" + PHASED_CHANNEL + """RE sum vcm 200k

* Pin the held node 15 mV below VCM, a 3-sigma stored offset, so that the
* source carries the current that would move it.
VHOLD xi.pos vcm -15m

.control
tran 100n 100u 0 1u
let ileak = 1e30
meas tran ileak avg i(vhold) from=50u to=100u
echo "hold_current = $&ileak"
.endc
.end
"""

FLIP_DECK = HEAD + """\
.param tclk = {tclk}
.param ipk = {ipk}

""" + PHASED_SUPPLIES + """
* controls through kit inverters, AZ for 4 clocks, then integrating with FLIP toggled at each edge
VAZI azin 0 PULSE(0 {{vdd}} {az_end} 2n 2n 1 2)
VFLI flin 0 PWL({flips})
VPDI pdin 0 {{vdd}}
""" + PHASED_CONTROLS + """
* integrator with its phases and the electrode's resistor on SUM
""" + PHASED_CHANNEL + """RE sum vcm {resistor}

* charge Cf from the bench, positive before the first two edges and negative before the last two
IPK 0 sum PWL({charges})

.control
tran 10n {stop} 0 50n
let dsum = v(sum) - v(vcm)
let dout = v(out) - v(sum)
{measures}
.endc
.end
"""

# The 1 GH inductors hold the levels that the buffer's own sampling would leave and open above a few hertz.
BUFFER_DECK = HEAD + """\
* Sparse in place of KLU, because KLU breaks .noise
.option sparse
""" + BIAS_AND_SUPPLIES + """
* buffer controls: copy s samples its compensating source, the others are connected
VBZS bzs 0 {{vdd}}
VBZ bz 0 0
VBA ba 0 0

* Copy s gives the held gate level of the compensating source, which copies z and n
* then hold through 1 GH. The 1 GH from g to xa stands for the charge that offset
* sampling leaves on the series capacitor, and those from the references to nbh, pbh
* and nrh for the bias gates held since ba fell.
Xs ins outs vcm ptail bzs ba pd vdd 0 inbuf
CINS ins 0 5p
VOS outs 0 {{vcm}}
LS xs.g xs.xa 1g
LSNS xs.ns xs.nbh 1g
LSPB xs.pb xs.pbh 1g
LSNR xs.nb xs.nrh 1g
VHOLD hset 0 {{vcm}}

* copy z: IN driven through 1 F for the input impedance and the current gain, OUT on VCM
Xz inz outz vcm ptail bz ba pd vdd 0 inbuf
VZ az 0 dc 0 ac 1
CZ az inz 1
LZ xz.g xz.xa 1g
LZNS xz.ns xz.nbh 1g
LZPB xz.pb xz.pbh 1g
LZNR xz.nb xz.nrh 1g
LHZ hset xz.h 1g
VOZ outz 0 {{vcm}}

* copy n: a bare pin of 5 pF, OUT on VCM through a source whose current HOUT reads as a voltage
Xn inn outn vcm ptail bz ba pd vdd 0 inbuf
CINN inn 0 5p
LN xn.g xn.xa 1g
LNNS xn.ns xn.nbh 1g
LNPB xn.pb xn.pbh 1g
LNNR xn.nb xn.nrh 1g
LHN hset xn.h 1g
VON outn 0 dc {{vcm}} ac 0
HOUT iout 0 VON 1

.control
let held = 1e30
let zin_re = 1e30
let zin_im = 1e30
let gain_re = 1e30
let gain_im = 1e30
let cap_out = 1e30
let gain_trim = 1e30

* held level of the compensating source
op
let const.held = v(xs.h)
alter vhold dc = $&held
destroy all

* input impedance and current gain at the excitation frequency
ac lin 1 {fexc} {fexc}
let yin = -vz#branch
let zin = 1 / yin
let gain = voz#branch / yin
let const.zin_re = real(zin)
let const.zin_im = imag(zin)
let const.gain_re = real(gain)
let const.gain_im = imag(gain)
destroy all

* output capacitance
alter von acmag = 1
ac lin 1 {cap_freq} {cap_freq}
let const.cap_out = imag(-von#branch) / (2 * pi * {cap_freq})
destroy all
alter von acmag = 0

* output current noise, and the amplifier's voltage noise at a bare IN
noise v(iout) vz dec {points} 10 10meg
setplot previous
wrdata {out_file} onoise_spectrum
destroy all
noise v(inn) vz dec {points} 10 10meg
setplot previous
wrdata {in_file} onoise_spectrum
destroy all

echo "buffer_held = $&held"
echo "buffer_zin_re = $&zin_re"
echo "buffer_zin_im = $&zin_im"
echo "buffer_gain_re = $&gain_re"
echo "buffer_gain_im = $&gain_im"
echo "buffer_cap_out = $&cap_out"

* current gain at the trim point, with the held level found again there
option temp={trim_temp}
alter vdda dc={trim_vdd}
alter vddb dc={trim_vdd}
alter vbzs dc={trim_vdd}
op
let const.held = v(xs.h)
alter vhold dc = $&held
destroy all
ac lin 1 {fexc} {fexc}
let yin = -vz#branch
let gain = voz#branch / yin
let const.gain_trim = real(gain)
destroy all
echo "buffer_gain_trim = $&gain_trim"
.endc
.end
"""

GAIN_DECK = HEAD + """\
* supplies, one for each cell
Vddb vddb 0 {{vdd}}
Vddo vddo 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Vpd pd 0 0

* IBIAS from a pfet mirror on the bench supply
Iref ibref 0 1u
XMbref ibref ibref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbout ibias ibref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcmp icmp icmp vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xbias ibias icmp ptail nbias ncas pcas pd vddb 0 bias
Xota inp inn out ncas_r ncas_r pcas_r pcas_r ptail nbias ncas pcas pd vddo 0 ota
Rinp vcm inp 100
Cout out 0 0.35p

* Servo OUT to vset at DC, while the capacitor drives inn from the AC probe.
* The servo is clamped, because an unclamped one can hold inn below ground,
* where the tail collapses and a false operating point exists.
Vset vset 0 0.85
Eservo servo vcm out vset 100
Bservo fb 0 v = max(0.3, min(1.5, v(servo)))
Lservo fb inn 1e9
Cservo inn probe 1e9
Vprobe probe 0 dc 0 ac 1

.control
set levels = {levels}
foreach level $levels
  alter vset dc = $level
  let reached = 1e30
  let gain = 1e30
  op
  let const.reached = v(out)
  destroy all
  ac lin 1 0.1 0.1
  let const.gain = mag(v(out)/v(inn))
  destroy all
  echo "gain_point $level $&reached $&gain"
end
.endc
.end
"""

# Tight tolerances, because the default reltol leaves the inputs about 1 mV uncertain
COMPARATOR_DECK = HEAD + """\
.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.param tclk = {tclk}
.param span = {span}

* supplies and the bias cell
VDDA vdd 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VSS vss 0 0
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g
VPD pd 0 0
XBIAS ibias icmp ptail nbias ncas pcas pd vdd 0 bias

* inm on VCM and inp on a slow ramp up and back, each through a source impedance
VCMS vcms 0 {{vcm}}
RCM vcms inm 100
VRAMP ramp 0 PWL(0 {{vcm-span}} {{tclk}} {{vcm-span}} {{tclk*(1+{clocks})}} {{vcm+span}} {{tclk*(1+2*{clocks})}} {{vcm-span}})
RIN ramp inp 1k
CIN inp 0 1p

* clock rising at 5 us and every clock after, through a kit inverter
VCKB ckb 0 PULSE({{vdd}} 0 {{tclk/2}} 2n 2n {{tclk/2}} {{tclk}})
XCKN clk ckb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP clk ckb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XDUT inp inm clk pd icmp out vdd vss comparator
COUT out 0 15f

.control
tran 20n {stop} 0 100n
let count = {decisions}
let decisions = vector(count)
let inputs = vector(count)
let k = 0
while k lt count
  let strobe = {tclk}*(k + 0.5)
  let sample = strobe + {tclk}/2 - 0.1e-6
  let before = strobe - 10e-9
  let vout = 1e30
  let vin = 1e30
  meas tran vout find v(out) at=$&sample
  meas tran vin find v(inp) at=$&before
  let decisions[k] = vout
  let inputs[k] = vin
  echo "decision $&k $&vin $&vout"
  let k = k + 1
end
.endc
.end
"""


def write_deck(folder, name, template, **fields):
    deck = folder / f"{name}.sp"
    deck.write_text(template.format(**fields))
    return deck


def expand(path, root):
    """Deck text with its includes inlined, $ROOT resolved and the library cells dropped.

    The library cells come from $SIGNOFF_NETLIST, which holds the corner's extraction of
    the drawn ones.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if target.parent.name == "cells" and target.stem in LIBRARY_CELLS:
                continue
            lines += expand(target, root).splitlines()
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def conv_i_deck(folder, header, netlist):
    body = expand(ROOT / "benches" / "conv_i.sp", ROOT).splitlines()
    title, rest = body[0], body[1:]
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"
    deck = folder / "conv_i.sp"
    deck.write_text(text)
    return deck


def capacitive_deck(folder, header, netlist, name, capacitance, mode):
    """The conv_load deck set to a pure capacitor, one window of one period in steady state."""
    body = expand(ROOT / "benches" / "conv_load.sp", ROOT)
    settings = {"mode": mode, "rs": "1e-3", "rp": "1e15", "cp": f"{capacitance:.6g}",
                "amp": f"{EXCITATION:g}", "steady": 1, "nper": 0}
    for key, value in settings.items():
        body, found = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", body, flags=re.MULTILINE)
        if found != 1:
            raise RuntimeError(f"benches/conv_load.sp has no single .param {key} line")
    lines = body.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def start(folder, deck):
    log = open(folder / f"{deck.stem}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return process, log


def finish(folder, deck, process, log):
    returncode = process.wait()
    log.close()
    text = (folder / f"{deck.stem}.log").read_text()
    errors = [line for line in text.splitlines() if line.strip().lower().startswith("error")]
    if returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {returncode}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({detail}), see {deck.stem}.log")
    return text


def finish_quietly(process, log):
    process.wait()
    log.close()


def simulate(folder, deck):
    return finish(folder, deck, *start(folder, deck))


def read_values(text, names):
    """Values printed as `name = number`, each one present, finite and measured."""
    values = {}
    garbled = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            garbled[match.group(1)] = match.group(2)
    result = {}
    for name in names:
        if name not in values:
            reason = f"printed {garbled[name]!r}" if name in garbled else "was not printed"
            raise ValueError(f"{name} {reason}")
        value = values[name]
        if not math.isfinite(value) or abs(value) >= FAILED / 10:
            raise ValueError(f"{name} failed ({value:g})")
        result[name] = value
    return result


def read_rows(text, tag, width):
    """Rows printed as `tag v1 v2 ...`, each of `width` finite numbers below the failure mark."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise ValueError(f"garbled {tag} line: {line.strip()}")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"garbled {tag} line: {line.strip()}") from None
        if any(not math.isfinite(value) or abs(value) >= FAILED / 10 for value in row):
            raise ValueError(f"failed measure in {tag} line: {line.strip()}")
        rows.append(row)
    return rows


# ---- figures from the printed values ----

def packet_charges(values, points):
    """Charge of one UP and one DN packet per range, at the corner and at the trim point."""
    corner = trim.last_point(points)
    charges = {"q_up": {}, "q_dn": {}, "q_up_trim": {}, "q_dn_trim": {}}
    for range_name in trim.RANGES:
        nominal = {source: values[f"nom_{corner}_{range_name}_{source}"] for source in trim.SOURCES}
        switching_up = trim.switching_error(values[f"nom_{range_name}_qup"], nominal["up"], nominal["idle"])
        switching_dn = trim.switching_error(values[f"nom_{range_name}_qdn"], nominal["dn"], nominal["idle"])
        if max(abs(switching_up), abs(switching_dn)) > SWITCHING_LIMIT:
            raise ValueError(f"the {range_name} nA range's transient charge is {100 * switching_up:.3g}% (UP) and "
                             f"{100 * switching_dn:.3g}% (DN) off its DC current")
        for suffix, point in (("", corner), ("_trim", "trim")):
            currents = {source: values[f"mm_{point}_{range_name}_{source}"] for source in trim.SOURCES}
            up = (currents["up"] - currents["idle"]) * trim.PACKET * (1 + switching_up)
            dn = (currents["idle"] - currents["dn"]) * trim.PACKET * (1 + switching_dn)
            if up <= 0 or dn <= 0:
                raise ValueError(f"a packet of the {range_name} nA range has the wrong sign")
            charges["q_up" + suffix][range_name] = up
            charges["q_dn" + suffix][range_name] = dn
    return charges


def integrate_figures(values, current):
    """Feedback capacitance from OUT's step, and the mean packet step on SUM per ampere."""
    charge = current * TCLK
    drop_up = values["out_before_up"] - values["out_after_up"]
    rise_dn = values["out_after_dn"] - values["out_after_up"]
    if drop_up <= 0 or rise_dn <= 0:
        raise ValueError("OUT moved the wrong way for a packet")
    step_up = values["sum_up"] - values["sum_before_up"]
    step_dn = values["sum_before_dn"] - values["sum_dn"]
    if step_up <= 0 or step_dn <= 0:
        raise ValueError("SUM moved the wrong way for a packet")
    return {
        "cf_step": charge / ((drop_up + rise_dn) / 2),
        "r_packet": (step_up + step_dn) / (2 * current),
        "vos_residual": values["offset_integrating"],
    }


def flip_windows():
    """Measures of the flip deck: name -> (start, end, kind, expression)."""
    windows = {}
    settled_start, settled_end = FLIP_SETTLED
    for index, edge in enumerate(FLIP_EDGES):
        windows[f"out_before_{index}"] = (edge - FLIP_BEFORE, edge, "avg", "dout")
        windows[f"out_after_{index}"] = (edge + settled_start, edge + settled_end, "avg", "dout")
        windows[f"sum_before_{index}"] = (edge - FLIP_BEFORE / 2, edge, "integ", "dsum")
        windows[f"sum_kick_{index}"] = (edge, edge + settled_start, "integ", "dsum")
        windows[f"sum_settled_{index}"] = (edge + settled_start, edge + settled_end, "avg", "dsum")
    return windows


def flip_figures(values, cf, resistor=FLIP_RESISTOR):
    """Excursion area per coulomb on Cf, and the share of q that no electrode carries, for each phase a flip lands in.

    q is the charge on the Cf plate that FLIP = 0 puts on SUM, read from
    OUT - SUM = -phi q / Cf before and after each edge. The area is that of
    SUM - VCM over the half clock after the edge, above where SUM settles.
    What q gains beyond the electrode's phi-weighted charge between the two
    readings is charge shared with the plates. Each figure is the slope over
    the two edges of one landing phase, one on either sign of q.
    """
    settled_start, settled_end = FLIP_SETTLED
    middle_before = FLIP_BEFORE / 2
    middle_after = (settled_start + settled_end) / 2
    edges = {"p0": [], "p1": []}
    weight = 1
    for index in range(len(FLIP_EDGES)):
        landing = -weight
        charge_before = -weight * cf * values[f"out_before_{index}"]
        charge_after = -landing * cf * values[f"out_after_{index}"]
        settled = values[f"sum_settled_{index}"]
        area = values[f"sum_kick_{index}"] - settled * settled_start
        after = values[f"sum_kick_{index}"] + settled * (middle_after - settled_start)
        electrode = -(weight * values[f"sum_before_{index}"] + landing * after) / resistor
        shared = charge_after - charge_before - electrode
        edges["p0" if landing > 0 else "p1"].append((charge_before, area, shared))
        weight = landing
    figures = {"flip_area": {}, "flip_gain": {}, "flip_charges": {}}
    for phase, rows in edges.items():
        (charge_a, area_a, shared_a), (charge_b, area_b, shared_b) = rows
        if charge_a * charge_b >= 0 or min(abs(charge_a), abs(charge_b)) < 0.1e-12:
            raise ValueError(f"the flip deck's charges before the edges into {phase} were "
                             f"{1e15 * charge_a:.1f} and {1e15 * charge_b:.1f} fC, not one of each sign")
        span = charge_a - charge_b
        figures["flip_area"][phase] = (area_a - area_b) / span
        figures["flip_gain"][phase] = (shared_a - shared_b) / span
        figures["flip_charges"][phase] = [charge_a, charge_b]
    figures["flip_net"] = {phase: figures["flip_gain"][phase] - FLIP_WEIGHTS[phase] * figures["flip_area"][phase] / resistor
                           for phase in edges}
    return figures


def capacitances(values):
    cf = values["cap_feedback"]
    if cf <= 0:
        raise ValueError(f"feedback capacitance is not positive ({cf:g} F)")
    c_sum = values["cap_sum_total"] - cf
    c_out = values["cap_out_total"] - cf
    c_pos = values["cap_pos_total"]
    if min(c_sum, c_out, c_pos) <= 0:
        raise ValueError("a node capacitance is not positive")
    gm = abs(values["ota_gm"])
    if gm <= 0:
        raise ValueError("OTA transconductance is zero")
    return {"cf": cf, "c_sum": c_sum, "c_out": c_out, "c_pos": c_pos, "gm": gm}


def buffer_figures(values, out_noise, in_noise, frequency=F_EXC):
    """The model's front_end: Zin at the excitation frequency as R and L, gains, c_out and the noise tables."""
    omega = 2 * math.pi * frequency
    if values["buffer_zin_re"] < 0 or values["buffer_zin_im"] < 0:
        raise ValueError(f"the buffer's input impedance is {values['buffer_zin_re']:.4g} "
                         f"{values['buffer_zin_im']:+.4g}j Ohm, not resistive and inductive")
    for name in ("buffer_gain_re", "buffer_gain_trim"):
        if not 0.5 < values[name] < 1.5:
            raise ValueError(f"{name} is {values[name]:.4g}, no current buffer's gain")
    if values["buffer_cap_out"] < 0:
        raise ValueError(f"the buffer's output capacitance is negative ({values['buffer_cap_out']:g} F)")
    return {
        "zin_r": values["buffer_zin_re"], "zin_l": values["buffer_zin_im"] / omega,
        "gain": values["buffer_gain_re"], "gain_trim": values["buffer_gain_trim"],
        "c_out": values["buffer_cap_out"],
        "noise_out": {"f": out_noise["f"], "in": out_noise["vn"]},
        "noise_in": {"f": in_noise["f"], "vn": in_noise["vn"]},
    }


def noise_spectrum(path):
    """Frequencies and densities written by wrdata, two columns, every one finite."""
    frequencies = []
    densities = []
    if not Path(path).exists():
        raise ValueError("the noise run wrote no spectrum")
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise ValueError(f"garbled noise line: {line.strip()}")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"garbled noise line: {line.strip()}") from None
        if not (math.isfinite(density) and density > 0):
            raise ValueError(f"noise density {fields[1]} at {fields[0]} Hz")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise ValueError("the noise spectrum is empty")
    return {"f": frequencies, "vn": densities}


def gain_curve(rows, levels):
    if len(rows) != len(levels):
        raise ValueError(f"gain printed at {len(rows)} of {len(levels)} levels")
    for (level, reached, gain), expected in zip(rows, levels):
        if abs(level - expected) > 1e-6:
            raise ValueError(f"gain printed at {level} V where {expected} V was due")
        if gain <= 0:
            raise ValueError(f"gain at {level} V is not positive")
    return {"out": [row[1] for row in rows], "gain": [row[2] for row in rows]}


def comparator_offset(rows, clocks, vcm, vdd):
    """Mean of the input levels at which the decision flips on the rising and the falling ramp.

    Each row is (strobe index, input at the strobe, output after it), and strobe 0 precedes
    the ramps. The threshold on each ramp lies halfway between the last strobe of the old
    decision and the first of the new. Also returns the rising less the falling threshold.
    """
    if len(rows) != 2 * clocks + 1:
        raise ValueError(f"{len(rows)} decisions where {2 * clocks + 1} were due")
    inputs = [row[1] for row in rows]
    high = [row[2] > vdd / 2 for row in rows]
    thresholds = []
    for first, last, rising in ((1, clocks, True), (clocks + 1, 2 * clocks, False)):
        flip = next((k for k in range(first, last + 1) if high[k] == rising and high[k - 1] != rising), None)
        if flip is None:
            ramp = "rising" if rising else "falling"
            raise ValueError(f"the decision never flipped on the {ramp} ramp")
        thresholds.append((inputs[flip] + inputs[flip - 1]) / 2)
    return (thresholds[0] + thresholds[1]) / 2 - vcm, thresholds[0] - thresholds[1]


def read_out(text, vdd, names):
    """The named values and COUNT's bits of a channel run, with VALID high and every bit at a rail."""
    values = read_values(text, names + ["count", "valid", "ovr"] + [f"b{bit}" for bit in range(16)])
    if abs(values["valid"] - 1) > 0.1:
        raise ValueError("VALID was low at the read-out")
    for bit in range(16):
        if 0.1 < values[f"b{bit}"] / vdd < 0.9:
            raise ValueError(f"COUNT bit {bit} sat between the rails at the read-out")
    return values


def conv_i_figures(text, vdd):
    return read_out(text, vdd, ["real_count", "wake_us", "align_ns", "out_min", "out_max"])


def window_figures(text, vdd):
    """COUNT and OVR of a conv_load run, with VALID high and every bit at a rail."""
    values = read_out(text, vdd, ["window_count"])
    if 0.1 < values["ovr"] < 0.9:
        raise ValueError("OVR sat between the rails at the read-out")
    return values


def ktc(temp_c, capacitance):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def generated_by(corner):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside a git checkout"
    return f"signoff sim signoff/noniq.toml model --corner {corner} (benches/model.py), commit {commit}"


# ---- the run ----

class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = float(os.environ.get("SIGNOFF_VCM", "0.85"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.process = os.environ.get("SIGNOFF_PROCESS", "?")
        self.started = time.monotonic()

    def say(self, text):
        elapsed = time.monotonic() - self.started
        print(f"model at {self.corner}, {elapsed:5.0f} s: {text}", flush=True)

    def head(self, title):
        return {"title": title, "header": self.header, "netlist": self.netlist}

    def refsrc(self):
        points = trim.conditions(self.temp, self.vdd)
        deck = trim.write_deck(self.folder, self.header, self.netlist, points)
        deck = deck.rename(self.folder / "refsrc.sp")
        text = simulate(self.folder, deck)
        return packet_charges(trim.read_values(text, trim.expected_names(points)), points)

    def integrate(self):
        edge = 1e-9
        up = [UP_START, UP_START + edge, UP_START + TCLK, UP_START + TCLK + edge]
        dn = [DN_START, DN_START + edge, DN_START + TCLK, DN_START + TCLK + edge]
        windows = {
            "offset_integrating": (80.2e-6, 110e-6, "dsum"),
            "sum_before_up": (UP_START - 10e-6, UP_START, "dsum"),
            "sum_up": (UP_START, UP_START + TCLK, "dsum"),
            "out_before_up": (UP_START - 5e-6, UP_START, "v(out)"),
            "out_after_up": (UP_START + 15e-6, DN_START, "v(out)"),
            "sum_before_dn": (DN_START - 10e-6, DN_START, "dsum"),
            "sum_dn": (DN_START, DN_START + TCLK, "dsum"),
            "out_after_dn": (DN_START + 15e-6, DN_START + 30e-6, "v(out)"),
        }
        measures = []
        for name, (begin, end, expression) in windows.items():
            measures += [
                f"let {name} = {FAILED:g}",
                f"meas tran {name} avg {expression} from={begin:g} to={end:g}",
                f'echo "{name} = $&{name}"',
            ]
        deck = write_deck(
            self.folder, "integrate", INTEGRATE_DECK, **self.head("integrate: stored offset, packet step and Cf"),
            tclk=f"{TCLK:g}", ipk=f"{PACKET_CURRENT:g}",
            up0=f"{up[0]:g}", up1=f"{up[1]:g}", up2=f"{up[2]:g}", up3=f"{up[3]:g}",
            dn0=f"{dn[0]:g}", dn1=f"{dn[1]:g}", dn2=f"{dn[2]:g}", dn3=f"{dn[3]:g}",
            stop=f"{DN_START + 30e-6:g}", measures="\n".join(measures),
        )
        values = read_values(simulate(self.folder, deck), list(windows))
        return integrate_figures(values, PACKET_CURRENT)

    def caps(self):
        deck = write_deck(self.folder, "caps", CAPS_DECK, **self.head("caps: node capacitances and Gm of the integrator"),
                          gates=INTEGRATING_GATES, freq="10k")
        names = ["cap_sum_total", "cap_feedback", "ota_gm", "cap_out_total", "cap_pos_total"]
        return capacitances(read_values(simulate(self.folder, deck), names))

    def loop(self):
        noise_file = self.folder / "noise.txt"
        if noise_file.exists():
            noise_file.unlink()
        deck = write_deck(self.folder, "loop", LOOP_DECK, **self.head("loop: input impedance and noise while integrating"),
                          gates=INTEGRATING_GATES, fexc=f"{F_EXC:.6f}", points=NOISE_POINTS,
                          noise_file=noise_file.name)
        values = read_values(simulate(self.folder, deck), ["input_re", "input_im"])
        r_input = math.hypot(values["input_re"], values["input_im"])
        if r_input <= 0:
            raise ValueError("SUM did not move for an input current")
        return {"r_input": r_input,
                "r_input_phase_deg": math.degrees(math.atan2(values["input_im"], values["input_re"])),
                "noise": noise_spectrum(noise_file)}

    def buffer(self):
        out_file = self.folder / "buffer_out_noise.txt"
        in_file = self.folder / "buffer_in_noise.txt"
        for path in (out_file, in_file):
            if path.exists():
                path.unlink()
        deck = write_deck(self.folder, "buffer", BUFFER_DECK,
                          **self.head("buffer: input impedance, current gain, output capacitance and noise"),
                          fexc=f"{F_EXC:.6f}", cap_freq=f"{BUFFER_CAP_FREQ:g}", points=NOISE_POINTS,
                          out_file=out_file.name, in_file=in_file.name, trim_temp=f"{TRIM_TEMP:g}",
                          trim_vdd=f"{TRIM_VDD:g}")
        names = ["buffer_held", "buffer_zin_re", "buffer_zin_im", "buffer_gain_re", "buffer_gain_im",
                 "buffer_cap_out", "buffer_gain_trim"]
        values = read_values(simulate(self.folder, deck), names)
        figures = buffer_figures(values, noise_spectrum(out_file), noise_spectrum(in_file))
        return figures, values

    def hold(self, c_pos):
        deck = write_deck(self.folder, "hold", HOLD_DECK, **self.head("hold: leakage of the held node"))
        current = read_values(simulate(self.folder, deck), ["hold_current"])["hold_current"]
        return {"drift": current * HOLD_TIME / c_pos, "hold_current": current}

    def gain(self):
        levels = "( " + " ".join(f"{level:g}" for level in GAIN_LEVELS) + " )"
        deck = write_deck(self.folder, "gain", GAIN_DECK, **self.head("gain: OTA DC gain against OUT"), levels=levels)
        rows = read_rows(simulate(self.folder, deck), "gain_point", 3)
        return gain_curve(rows, GAIN_LEVELS)

    def flip(self, cf):
        edge = 2e-9
        level = "{vdd}"
        flips = [f"0 {level}"]
        for edge_time in FLIP_EDGES:
            following = "0" if level == "{vdd}" else "{vdd}"
            flips += [f"{edge_time:g} {level}", f"{edge_time + edge:g} {following}"]
            level = following
        charges = ["0 0"]
        for begin, end, scale in FLIP_CHARGES:
            charges += [f"{begin:g} 0", f"{begin + 1e-9:g} {{{scale}*ipk}}", f"{end:g} {{{scale}*ipk}}",
                        f"{end + 1e-9:g} 0"]
        measures = []
        for name, (begin, end, kind, expression) in flip_windows().items():
            measures += [
                f"let {name} = {FAILED:g}",
                f"meas tran {name} {kind} {expression} from={begin:g} to={end:g}",
                f'echo "{name} = $&{name}"',
            ]
        deck = write_deck(
            self.folder, "flip", FLIP_DECK, **self.head("flip: SUM's excursion at flip edges with charge on Cf"),
            tclk=f"{TCLK:g}", ipk=f"{PACKET_CURRENT:g}", az_end=f"{FLIP_AZ_END:g}",
            flips=" ".join(flips),
            charges=" ".join(charges), resistor=f"{FLIP_RESISTOR:g}", stop=f"{FLIP_STOP:g}",
            measures="\n".join(measures),
        )
        values = read_values(simulate(self.folder, deck), list(flip_windows()))
        return flip_figures(values, cf)

    def comparator(self):
        clocks = RAMP_CLOCKS
        deck = write_deck(
            self.folder, "comparator", COMPARATOR_DECK, **self.head("comparator: input offset on a slow ramp"),
            tclk=f"{TCLK:g}", span=f"{RAMP_SPAN:g}", clocks=clocks, decisions=2 * clocks + 1,
            stop=f"{TCLK * (2 * clocks + 2):g}",
        )
        rows = read_rows(simulate(self.folder, deck), "decision", 3)
        offset, hysteresis = comparator_offset(rows, clocks, self.vcm, self.vdd)
        return {"cmp_offset": offset, "cmp_hysteresis": hysteresis, "cmp_offset_step": 2 * RAMP_SPAN / clocks}


def simulate_blocks(bench):
    blocks = {
        "corner": bench.corner, "process": bench.process, "temp": bench.temp, "vdd": bench.vdd,
        "vcm": bench.vcm, "generated_by": generated_by(bench.corner), "iref": IREF, "tclk": TCLK,
    }

    # Measure the packets
    blocks.update(bench.refsrc())
    bench.say("packets {}".format(", ".join(
        f"{name}[{key}] {1e15 * value:.2f} fC" for name in ("q_up", "q_dn") for key, value in blocks[name].items())))

    # Take the node capacitances and Gm
    caps = bench.caps()
    blocks.update({key: caps[key] for key in ("cf", "c_sum", "c_out", "gm")})
    bench.say(f"Cf {1e12 * caps['cf']:.3f} pF, SUM {1e12 * caps['c_sum']:.3f} pF, OUT {1e12 * caps['c_out']:.3f} pF, "
              f"held node {1e12 * caps['c_pos']:.3f} pF, Gm {1e6 * caps['gm']:.2f} uS")

    # Step packets into the integrator
    integrated = bench.integrate()
    blocks.update({"r_packet": integrated["r_packet"], "vos_residual": integrated["vos_residual"],
                   "cf_step": integrated["cf_step"]})
    bench.say(f"packet step {1e-3 * integrated['r_packet']:.2f} kOhm, stored offset left "
              f"{1e3 * integrated['vos_residual']:.4f} mV, Cf from the step {1e12 * integrated['cf_step']:.3f} pF")

    # Drive the integrating loop slowly, then take its noise
    looped = bench.loop()
    blocks.update(looped)
    bench.say(f"input {1e-3 * looped['r_input']:.3f} kOhm at {F_EXC:.1f} Hz, noise at "
              f"{looped['noise']['f'][0]:g} Hz {1e9 * looped['noise']['vn'][0]:.1f} nV/rtHz")

    # Measure the held node's leakage
    held = bench.hold(caps["c_pos"])
    blocks.update({"drift": held["drift"], "c_pos": caps["c_pos"]})
    bench.say(f"held node leaks {1e15 * held['hold_current']:.3f} fA, {1e3 * held['drift']:.5f} mV over 164 ms")

    # Flip with charge on Cf
    flipped = bench.flip(caps["cf"])
    blocks.update({"flip_area": flipped["flip_area"], "flip_gain": flipped["flip_gain"]})
    bench.say("flip into p0: area {:+.0f} V s/C, shared {:+.3f}%; into p1: area {:+.0f} V s/C, shared {:+.3f}%; "
              "net on {:g} kOhm {:+.3f}% and {:+.3f}% of q".format(
                  flipped["flip_area"]["p0"], 100 * flipped["flip_gain"]["p0"],
                  flipped["flip_area"]["p1"], 100 * flipped["flip_gain"]["p1"], FLIP_RESISTOR / 1e3,
                  100 * flipped["flip_net"]["p0"], 100 * flipped["flip_net"]["p1"]))

    # Sweep the OTA gain against OUT
    blocks["gain_out"] = bench.gain()
    bench.say("gain {:.1f} to {:.1f} dB over OUT {:.2f} to {:.2f} V".format(
        20 * math.log10(min(blocks["gain_out"]["gain"])), 20 * math.log10(max(blocks["gain_out"]["gain"])),
        min(blocks["gain_out"]["out"]), max(blocks["gain_out"]["out"])))

    # Ramp the comparator input
    compared = bench.comparator()
    blocks.update(compared)
    bench.say(f"comparator offset {1e6 * compared['cmp_offset']:.1f} uV and hysteresis "
              f"{1e6 * compared['cmp_hysteresis']:.1f} uV, read in steps of {1e6 * compared['cmp_offset_step']:.0f} uV")

    # Drive the input buffer
    front_end, raw = bench.buffer()
    blocks["front_end"] = front_end
    bench.say("buffer: Zin {:.0f} Ohm + {:.4g} H at {:.1f} Hz, gain {:.5f} {:+.5f}j and {:.5f} at 27 C 1.8 V, "
              "output {:.3f} pF, output noise at {:g} Hz {:.1f} fA/rtHz, input noise {:.1f} nV/rtHz".format(
                  front_end["zin_r"], front_end["zin_l"], F_EXC, front_end["gain"], raw["buffer_gain_im"],
                  front_end["gain_trim"], 1e12 * front_end["c_out"], front_end["noise_out"]["f"][0],
                  1e15 * front_end["noise_out"]["in"][0], 1e9 * front_end["noise_in"]["vn"][0]))

    blocks["ktc"] = {"cos": ktc(bench.temp, caps["c_pos"]), "cf_reset": ktc(bench.temp, caps["cf"])}
    return blocks


def run(bench):
    if not COSIM.exists():
        raise RuntimeError(f"{COSIM} is missing; run make cosim")

    # Start conv_i in the background
    conv_deck = conv_i_deck(bench.folder, bench.header, bench.netlist)
    conv = start(bench.folder, conv_deck)
    bench.say("conv_i transient started in the background (1 to 20 minutes)")

    # Simulate the blocks one after another
    # A failed block stops conv_i too, so that no orphan run is left behind.
    try:
        blocks = simulate_blocks(bench)
    except BaseException:
        conv[0].terminate()
        finish_quietly(*conv)
        raise

    # Collect conv_i
    bench.say("block simulations done, waiting for conv_i")
    conv_values = conv_i_figures(finish(bench.folder, conv_deck, *conv), bench.vdd)
    blocks["conv_i"] = {"real_count": conv_values["real_count"], "wake_us": conv_values["wake_us"],
                        "out_min": conv_values["out_min"], "out_max": conv_values["out_max"]}
    bench.say(f"conv_i real count {conv_values['real_count']:.0f}, wake-up {conv_values['wake_us']:.1f} us")
    (bench.folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    bench.say("wrote blocks.json")
    capacitive = capacitive_transients(bench) if bench.corner == CAPACITIVE_CORNER else {}
    return blocks, capacitive


def capacitive_transients(bench):
    """COUNT and OVR of the capacitive electrodes on the transistors, two transients at a time.

    More at once slowed every transient of a CI run several times over, because the channel's
    transients are limited by memory.
    """
    decks = [capacitive_deck(bench.folder, bench.header, bench.netlist, f"{name}_{suffix}", capacitance, mode)
             for name, capacitance in CAPACITIVE for suffix, mode in CAPACITIVE_MODES]
    capacitive = {}
    for pair in (decks[index:index + CAPACITIVE_AT_ONCE] for index in range(0, len(decks), CAPACITIVE_AT_ONCE)):
        bench.say(f"capacitive transients {', '.join(deck.stem for deck in pair)} started")
        running = [(deck, start(bench.folder, deck)) for deck in pair]
        try:
            for deck, process in running:
                values = window_figures(finish(bench.folder, deck, *process), bench.vdd)
                capacitive[deck.stem] = {"count": values["window_count"], "ovr": values["ovr"]}
                bench.say(f"{deck.stem} count {values['window_count']:.0f}, OVR {values['ovr']:.0f}")
        except BaseException:
            for _, (process, log) in running:
                if process.poll() is None:
                    process.terminate()
                    finish_quietly(process, log)
            raise
    return capacitive


def capacitive_figures(bench, path, transistors):
    """Model counts of the capacitive electrodes, beside the transistors' counts and OVR."""
    from model import blocks as model_blocks, channel, loads

    figures = model_blocks.load(path)
    rows = {}
    for name, capacitance in CAPACITIVE:
        for suffix, mode in CAPACITIVE_MODES:
            key = f"{name}_{suffix}"
            bench.say(f"model: {key}, {1e9 * capacitance:g} nF in mode {mode}, steady excitation")
            converted = channel.convert(figures, loads.Load.capacitor(capacitance), EXCITATION, nper=1, mode=mode,
                                        excitation="steady")
            rows[key] = {"count": transistors[key]["count"], "ovr": transistors[key]["ovr"],
                         "model": float(converted.count), "model_ovr": float(converted.ovr),
                         "ideal": float(converted.ideal.imag if mode else converted.ideal.real)}
    return rows


def model_figures(bench, path):
    from model import blocks as model_blocks, channel, loads, sweep

    figures = model_blocks.load(path)
    bench.say("model: real count of the conv_i load")
    converted = channel.convert(figures, loads.Load.resistor(200e3), 12e-3, nper=1, mode=0, range_=0, trim=0,
                                excitation="sync")
    bench.say("model: count-error sweep, 40 pA to 60 nA over 64 periods, each current 12 mV across 12 mV / I")
    ratio, worst_current, table = sweep.count_error(figures, progress=bench.say)
    row = next(entry for entry in table if entry["current"] == worst_current)
    bench.say(f"model: worst count error at {1e9 * worst_current:.4g} nA on {row['resistance'] / 1e6:.4g} MOhm, "
              f"count {row['count']} against {row['ideal']:.2f}")
    bench.say("model: magnitude of the series-parallel load")
    magnitude = sweep.rc_magnitude_error(figures)
    noise = {}
    for name, resistance in (("noise_200k", sweep.ELECTRODE), ("noise_40pa", sweep.EXCITATION / sweep.LOWEST)):
        for suffix, chosen in (("", figures), ("_bare", figures.replace(front_end=None))):
            noise[name + suffix] = float(sweep.count_noise(chosen, [resistance])[0])
        bench.say(f"model: count noise over 64 periods on {resistance / 1e3:g} kOhm, {noise[name]:.3f} counts rms "
                  f"with the buffer and {noise[name + '_bare']:.3f} without it")
    return converted.count, ratio, magnitude, noise


def main():
    try:
        bench = Bench()
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1

    try:
        blocks, transistors = run(bench)
        model_count, ratio, magnitude, noise = model_figures(bench, bench.folder / "blocks.json")
        capacitive = capacitive_figures(bench, bench.folder / "blocks.json", transistors) if transistors else {}
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    transistor_count = blocks["conv_i"]["real_count"]
    for name, value in (("ratio", ratio), ("model count", model_count), ("magnitude error", magnitude),
                        *((f"{name} count noise", value) for name, value in noise.items())):
        if not math.isfinite(value):
            print(f"error: the model's {name} is not a number", file=sys.stderr)
            return 1
    print(f"transistor_real_count = {transistor_count:.0f}")
    print(f"model_real_count = {model_count:.0f}")
    print(f"agree_counts = {abs(model_count - transistor_count):.4g}")
    print(f"count_error_ratio = {ratio:.4g}")
    print(f"rc_mag_err_pct = {abs(magnitude):.4g}")
    for name, value in noise.items():
        print(f"{name}_counts = {value:.4g}")
    for key, row in capacitive.items():
        print(f"{key}_count = {row['count']:.0f}")
        print(f"{key}_error = {row['count'] - row['ideal']:.4g}")
        print(f"{key}_ovr = {row['ovr']:.0f}")
        print(f"{key}_model = {row['model']:.0f}")
        print(f"{key}_agree = {abs(row['model'] - row['count']):.4g}")
    if capacitive:
        print(f"cap_ovr = {sum(row['ovr'] for row in capacitive.values()):.0f}")
        print(f"cap_agree_counts = {max(abs(row['model'] - row['count']) for row in capacitive.values()):.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    bench.say(f"ngspice took {children.ru_utime + children.ru_stime:.0f} s of CPU and the model "
              f"{own.ru_utime + own.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
