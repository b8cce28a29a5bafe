OTA loop gain in offset sampling and integration
.option num_threads=1

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vcm vcm 0 {vcm}
Rcm vcm vcmr 100
Vpd pd 0 0

* bench parts: IBIAS mirror, comparator diode, switches
.subckt bench_ibias out vbench
Iref ref 0 1u
XMref ref ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMout out ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias

.subckt bench_cmp icmp vbench
XMdiode icmp icmp vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_cmp

* The switches copy the integrator's sizes and must follow them.
.subckt bench_tg a b ngate pgate vdd vss
XMn a ngate b vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp a pgate b vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_tg

.subckt bench_tgp a b ngate pgate vdd vss
XMn a ngate b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp a pgate b vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDn a pgate a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDp a ngate a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bench_tgp

.subckt bench_flip a b ngate pgate vdd vss
XMn a ngate b vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp a pgate b vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_flip

* Cf as four 2 pF units, bottom plate on b with its 10% parasitic
.subckt bench_cf top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cbottom bottom 0 0.8p
.ends bench_cf

* Each loop is broken at the OTA output by a 0 V source and a current source,
* driven in turn (Middlebrook's double injection). This keeps the operating
* point and the loading of both sides.

* loop a: unity feedback during offset sampling
XIa ibias_a vbench bench_ibias
XCa icmp_a vbench bench_cmp
Xbias_a ibias_a icmp_a ptail_a nbias_a ncas_a pcas_a pd vdd 0 bias
Xota_a inp_a sum_a out_a ptail_a nbias_a ncas_a pcas_a pd vdd 0 ota
Via load_a out_a dc 0 ac 0
Iia 0 out_a dc 0 ac 0
Cload_a load_a 0 0.35p
XSfb_a load_a sum_a vdd 0 vdd 0 bench_tg
Csum_a sum_a 0 0.5p
Rel_a sum_a vcm 200k
XCos_a sum_a inp_a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cosb_a inp_a 0 0.2p
XSaz_a inp_a vcmr vdd 0 vdd 0 bench_tgp

* Loops b1 and b2 integrate, with the Cf bottom plate on the OUT side and on the
* SUM side. The inductors hold the DC operating point that the switching would
* set, and are open at the loop frequencies.
XIb1 ibias_b1 vbench bench_ibias
XCb1 icmp_b1 vbench bench_cmp
Xbias_b1 ibias_b1 icmp_b1 ptail_b1 nbias_b1 ncas_b1 pcas_b1 pd vdd 0 bias
Xota_b1 inp_b1 sum_b1 out_b1 ptail_b1 nbias_b1 ncas_b1 pcas_b1 pd vdd 0 ota
Vib1 load_b1 out_b1 dc 0 ac 0
Iib1 0 out_b1 dc 0 ac 0
Cload_b1 load_b1 0 0.35p
XSo_b1 load_b1 plo_b1 vdd 0 vdd 0 bench_flip
XCf_b1 pls_b1 plo_b1 bench_cf
XSs_b1 pls_b1 sum_b1 vdd 0 vdd 0 bench_flip
Csum_b1 sum_b1 0 0.5p
Rel_b1 sum_b1 vcm 200k
XCos_b1 inp_b1 vcmr sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cosb_b1 vcmr 0 0.2p
XSaz_b1 inp_b1 vcmr 0 vdd vdd 0 bench_tgp
Ldc_b1 load_b1 sum_b1 1e9
Lcm_b1 vcmr inp_b1 1e9

XIb2 ibias_b2 vbench bench_ibias
XCb2 icmp_b2 vbench bench_cmp
Xbias_b2 ibias_b2 icmp_b2 ptail_b2 nbias_b2 ncas_b2 pcas_b2 pd vdd 0 bias
Xota_b2 inp_b2 sum_b2 out_b2 ptail_b2 nbias_b2 ncas_b2 pcas_b2 pd vdd 0 ota
Vib2 load_b2 out_b2 dc 0 ac 0
Iib2 0 out_b2 dc 0 ac 0
Cload_b2 load_b2 0 0.35p
XSo_b2 load_b2 plo_b2 vdd 0 vdd 0 bench_flip
XCf_b2 plo_b2 pls_b2 bench_cf
XSs_b2 pls_b2 sum_b2 vdd 0 vdd 0 bench_flip
Csum_b2 sum_b2 0 0.5p
Rel_b2 sum_b2 vcm 200k
XCos_b2 inp_b2 vcmr sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Cosb_b2 vcmr 0 0.2p
XSaz_b2 inp_b2 vcmr 0 vdd vdd 0 bench_tgp
Ldc_b2 load_b2 sum_b2 1e9
Lcm_b2 vcmr inp_b2 1e9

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
let outputs[0] = v(out_a) - v(vcm)
let outputs[1] = v(out_b1) - v(vcm)
let outputs[2] = v(out_b2) - v(vcm)
let const.worst_dc = vecmax(abs(outputs))
destroy all
echo progress: outputs within $&worst_dc V of VCM

* inject a voltage, then a current, at each OTA output
alter via acmag = 1
alter vib1 acmag = 1
alter vib2 acmag = 1
ac dec 40 10 1g
let const.vx_a = v(out_a)
let const.vy_a = v(load_a)
let const.vx_b1 = v(out_b1)
let const.vy_b1 = v(load_b1)
let const.vx_b2 = v(out_b2)
let const.vy_b2 = v(load_b2)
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
