OTA loop gain in offset sampling and integration
.option num_threads=1

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vcm vcm 0 {vcm}
Rcm vcm vcmr 100
Vpd pd 0 0

* IBIAS from a pfet mirror on the bench supply
.subckt bench_ibias out vbench
Iref ref 0 1u
XMref ref ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMout out ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias

* Each loop is the integrator itself, opened between its amplifier output oa
* and out by a 0 V source and a current source, driven in turn (Middlebrook's
* double injection). The switch gates sit at DC, and the comparator, idle with
* its clock low, loads out. SUM carries 0.5 pF for the reference switches and wires, and the
* input buffer's output. The buffer sits in its sampling state (bz and ba high), where its output
* switch is open and SUM sees the switch alone, as in AZ; in the
* window the connected output adds a current source of a few tens of femtofarads. The top cell's
* snubber is on SUM in the offset-sampling loop, as during AZ, and off in the integrating loops.

* loop a: unity feedback during offset sampling, p0 on
XIa ibias_a vbench bench_ibias
Xbias_a ibias_a icmp_a ptail_a nbias_a ncas_a pcas_a pd vdd 0 bias
Xi_a sum_a out_a oa_a vcmr vdd 0 0 vdd vdd 0 vdd 0 0 vdd pd pd ptail_a nbias_a ncas_a pcas_a vdd 0 integrator
Xcmp_a out_a vcmr 0 pd icmp_a cmp_a vdd 0 comparator
Via out_a oa_a dc 0 ac 0
Iia 0 oa_a dc 0 ac 0
Csum_a sum_a 0 0.5p
Xbuf_a in_a sum_a vcmr ptail_a vdd vdd pd vdd 0 inbuf
Rel_a in_a vcmr 200k
Xsnb_a sum_a vdd vdd 0 noniq_snubber

* Loops b1 and b2 integrate, with p0 on (Cf bottom plate at OUT) and with p1 on
* (bottom plate at SUM). The inductors hold the DC operating point that the
* switching would set, and are open at the loop frequencies.
XIb1 ibias_b1 vbench bench_ibias
Xbias_b1 ibias_b1 icmp_b1 ptail_b1 nbias_b1 ncas_b1 pcas_b1 pd vdd 0 bias
Xi_b1 sum_b1 out_b1 oa_b1 vcmr vdd 0 0 vdd 0 vdd 0 vdd vdd 0 pd pd ptail_b1 nbias_b1 ncas_b1 pcas_b1 vdd 0 integrator
Xcmp_b1 out_b1 vcmr 0 pd icmp_b1 cmp_b1 vdd 0 comparator
Vib1 out_b1 oa_b1 dc 0 ac 0
Iib1 0 oa_b1 dc 0 ac 0
Csum_b1 sum_b1 0 0.5p
Xbuf_b1 in_b1 sum_b1 vcmr ptail_b1 vdd vdd pd vdd 0 inbuf
Rel_b1 in_b1 vcmr 200k
Xsnb_b1 sum_b1 0 vdd 0 noniq_snubber
Ldc_b1 out_b1 sum_b1 1e9
Lcm_b1 vcmr xi_b1.pos 1e9

XIb2 ibias_b2 vbench bench_ibias
Xbias_b2 ibias_b2 icmp_b2 ptail_b2 nbias_b2 ncas_b2 pcas_b2 pd vdd 0 bias
Xi_b2 sum_b2 out_b2 oa_b2 vcmr 0 vdd vdd 0 0 vdd 0 vdd vdd 0 pd pd ptail_b2 nbias_b2 ncas_b2 pcas_b2 vdd 0 integrator
Xcmp_b2 out_b2 vcmr 0 pd icmp_b2 cmp_b2 vdd 0 comparator
Vib2 out_b2 oa_b2 dc 0 ac 0
Iib2 0 oa_b2 dc 0 ac 0
Csum_b2 sum_b2 0 0.5p
Xbuf_b2 in_b2 sum_b2 vcmr ptail_b2 vdd vdd pd vdd 0 inbuf
Rel_b2 in_b2 vcmr 200k
Xsnb_b2 sum_b2 0 vdd 0 noniq_snubber
Ldc_b2 out_b2 sum_b2 1e9
Lcm_b2 vcmr xi_b2.pos 1e9

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice

.control
* results kept across analyses
let worst_dc = 1000
let vx_a = 0
let vy_a = 0
let vx_b1 = 0
let vy_b1 = 0
let vx_b2 = 0
let vy_b2 = 0
let pm_a = -1000
let pm_b1 = -1000
let pm_b2 = -1000
let fu_a = -1
let fu_b1 = -1
let fu_b2 = -1

* check the operating point
op
let outputs = vector(3)
let outputs[0] = v(oa_a) - v(vcm)
let outputs[1] = v(oa_b1) - v(vcm)
let outputs[2] = v(oa_b2) - v(vcm)
let const.worst_dc = vecmax(abs(outputs))
destroy all
echo progress: outputs within $&worst_dc V of VCM

* inject a voltage, then a current, at each OTA output
alter via acmag = 1
alter vib1 acmag = 1
alter vib2 acmag = 1
ac dec 40 10 1g
let const.vx_a = v(oa_a)
let const.vy_a = v(out_a)
let const.vx_b1 = v(oa_b1)
let const.vy_b1 = v(out_b1)
let const.vx_b2 = v(oa_b2)
let const.vy_b2 = v(out_b2)
destroy all
echo progress: voltage injection done

alter via acmag = 0
alter vib1 acmag = 0
alter vib2 acmag = 0
alter iia acmag = 1
alter iib1 acmag = 1
alter iib2 acmag = 1
ac dec 40 10 1g
echo progress: current injection done

* combine the two injections (Middlebrook)
let tv_a = -const.vx_a / const.vy_a
let iy_a = -i(via)
let ti_a = (1 - iy_a) / iy_a
let loop_a = (tv_a * ti_a - 1) / (tv_a + ti_a + 2)
let tv_b1 = -const.vx_b1 / const.vy_b1
let iy_b1 = -i(vib1)
let ti_b1 = (1 - iy_b1) / iy_b1
let loop_b1 = (tv_b1 * ti_b1 - 1) / (tv_b1 + ti_b1 + 2)
let tv_b2 = -const.vx_b2 / const.vy_b2
let iy_b2 = -i(vib2)
let ti_b2 = (1 - iy_b2) / iy_b2
let loop_b2 = (tv_b2 * ti_b2 - 1) / (tv_b2 + ti_b2 + 2)

* phase margin at the last unity crossing of each loop
let magnitude_a = mag(loop_a)
let magnitude_b1 = mag(loop_b1)
let magnitude_b2 = mag(loop_b2)
let margin_a = 180 + cph(loop_a) * 180 / pi
let margin_b1 = 180 + cph(loop_b1) * 180 / pi
let margin_b2 = 180 + cph(loop_b2) * 180 / pi
meas ac unity_a when magnitude_a=1 fall=last
meas ac unity_b1 when magnitude_b1=1 fall=last
meas ac unity_b2 when magnitude_b2=1 fall=last
meas ac phase_a find margin_a when magnitude_a=1 fall=last
meas ac phase_b1 find margin_b1 when magnitude_b1=1 fall=last
meas ac phase_b2 find margin_b2 when magnitude_b2=1 fall=last
let const.fu_a = unity_a / 1e6
let const.fu_b1 = unity_b1 / 1e6
let const.fu_b2 = unity_b2 / 1e6
let const.pm_a = phase_a
let const.pm_b1 = phase_b1
let const.pm_b2 = phase_b2
destroy all
echo progress: unity feedback, crossing $&fu_a MHz, margin $&pm_a deg
echo progress: integration, Cf bottom at OUT, crossing $&fu_b1 MHz, margin $&pm_b1 deg
echo progress: integration, Cf bottom at SUM, crossing $&fu_b2 MHz, margin $&pm_b2 deg

* report the smaller margin
let margins = vector(3)
let margins[0] = pm_a
let margins[1] = pm_b1
let margins[2] = pm_b2
let crossings = vector(3)
let crossings[0] = fu_a
let crossings[1] = fu_b1
let crossings[2] = fu_b2
if vecmin(crossings) le 0
  echo error: a loop gain never crossed unity
else
  if worst_dc gt 0.05
    echo error: an output sits $&worst_dc V away from VCM
  else
    let pm_deg = vecmin(margins)
    echo pm_deg = $&pm_deg
  end
end
.endc

.end
