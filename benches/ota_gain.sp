OTA DC gain against output voltage
.option num_threads=1

* supplies, one for each cell
Vddb vddb 0 {vdd}
Vddo vddo 0 {vdd}
Vbench vbench 0 {vdd}
Vcm vcm 0 {vcm}

* power-down from 20 us to 80 us
Vpd pdsource 0 pulse(0 {vdd} 20u 10n 10n 60u 1)
Rpd pdsource pd 1k

* IBIAS from a pfet mirror on the bench supply
Iref ibref 0 1u
XMbref ibref ibref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbout ibias ibref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator bias diode on icmp
XMcmp icmp icmp vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xbias ibias icmp ptail nbias ncas pcas pd vddb 0 bias
Xota inp inn out ncas_r ncas_r pcas_r pcas_r ptail nbias ncas pcas pd vddo 0 ota

* loads
Rinp vcm inp 100
Cout out 0 0.35p

* Servo the output to vset. The inductor closes the loop at DC only, and the
* capacitor drives inn from the AC probe, so the AC ratio is the open-loop gain.
* The servo gain of 100 puts OUT within the offset/100 of vset. The servo is
* clamped, because an unclamped one can hold inn below ground, where the tail
* collapses and a false operating point exists.
Vset vset 0 0.85
Eservo servo vcm out vset 100
Bservo fb 0 v = max(0.3, min(1.5, v(servo)))
Lservo fb inn 1e9
Cservo inn probe 1e9
Vprobe probe 0 dc 0 ac 1

.control
set steps = ( 0.27 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.85 0.9 1.0 1.1 1.2 1.3 1.35 1.4 1.43 )
compose levels values $steps
let count = length(levels)
let gain = vector(count)*0 - 1000
let reached = vector(count)*0 - 1000
let index = 0

* step the output level
echo progress: gain at $&count output levels
foreach level $steps
  alter vset dc = $level
  op
  let const.reached[const.index] = v(out)
  destroy all
  ac lin 1 0.1 0.1
  let const.gain[const.index] = db(mag(v(out)/v(inn)))
  destroy all
  let now_reached = reached[index]
  let now_gain = gain[index]
  echo progress: out $level V, reached $&now_reached V, gain $&now_gain dB
  let index = index + 1
end

* pick the worst levels
let failures = 0
let gain_min = 1000
let gain_edge = 1000
let index = 0
while index lt count
  if abs(reached[index] - levels[index]) gt 0.001
    let failures = failures + 1
  end
  if gain[index] lt -900
    let failures = failures + 1
  end
  if gain[index] lt gain_edge
    let gain_edge = gain[index]
  end
  if levels[index] ge 0.2999 and levels[index] le 1.4001 and gain[index] lt gain_min
    let gain_min = gain[index]
  end
  let index = index + 1
end

* Close the servo at all frequencies and unity gain for the transient, so that
* the output must come back to the same level after a power-down.
alter lservo = 1n
alter cservo = 1f
alter eservo gain = 1
alter vset dc = 0.85

* supply currents, awake and in power-down, then the wake-up
let idd_bias = -1
let idd_ota = -1
let idd_pd = -1
let wake_error = 1000
let tran_end = 0
tran 0.1u 120u
let const.tran_end = time[length(time) - 1]
meas tran bias_awake avg i(vddb) from=10u to=20u
meas tran ota_awake avg i(vddo) from=10u to=20u
meas tran bias_asleep avg i(vddb) from=60u to=80u
meas tran ota_asleep avg i(vddo) from=60u to=80u
meas tran out_before find v(out) at=19u
meas tran out_after find v(out) at=120u
let const.idd_bias = -bias_awake * 1e6
let const.idd_ota = -ota_awake * 1e6
let const.idd_pd = -(bias_asleep + ota_asleep) * 1e9
let const.wake_error = abs(out_after - out_before) * 1000
destroy all
let idd = idd_bias + idd_ota
echo progress: bias $&idd_bias uA, ota $&idd_ota uA, power-down $&idd_pd nA, output moved $&wake_error mV over a power-down

if failures gt 0
  echo error: $&failures output levels not reached or not measured
else
  echo gain_min_db = $&gain_min
  echo gain_edge_db = $&gain_edge
end
if tran_end ge 119.9e-6 and idd_bias gt 0 and idd_ota gt 0 and idd_pd gt -1 and wake_error lt 5
  echo idd_ua = $&idd
  echo idd_bias_ua = $&idd_bias
  echo idd_ota_ua = $&idd_ota
  echo idd_pd_na = $&idd_pd
else
  echo error: supply currents not measured or no wake-up from power-down
end
.endc

.end
