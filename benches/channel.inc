* channel bench body

* Drop gmin from 1 pS to 1e-18 S
* The default puts 1 pS across both junctions of the held node pos, whose net 0.1 pA ramps the
* stored offset by 7.6 mV over 164 ms and reads conv_i 0.4% high at tt. The drawn junctions
* themselves leak femtoamperes (hold bench).
.option gmin=1e-18

* Skip source stepping
* With gmin this low, gmin stepping can fail at ss_cold and the transient operating point takes
* over. Source stepping in between failed there too, and once drove a resistor model of the
* buffer out of range, which voids the run with an ngspice error.
.option srcsteps=0

* timing
* VALID rises 25 clocks after the window, at the end of the residue extension.
.param tclk = 10u
.param tfirst = {tpd + 3u}
.param t0 = {tfirst + 14*tclk}
.param twin = {256*tclk}
.param tvalid = {25*tclk}
.param tread = {t0 + twin + tvalid + tclk/2}
.param tstop = {tread + tclk/2}

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMS vcms 0 {vcm}
RVCM vcms vcm {rvcm}

* bias and reference currents, bench sources with the output resistance of a cascode
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g
IREF vddb iref 50n
RREF vddb iref 1t

* clock: rising edges at k*tclk, falling edges at k*tclk + tclk/2
VCKI cki 0 PULSE({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
XCKN clk cki vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP clk cki vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSS vss 0 0

* control inputs through kit inverters
VRSTI rsti 0 PULSE({vdd} 0 1u 2n 2n 1 2)
VPDI pdi 0 PULSE(0 {vdd} {tpd} 2n 2n 1 2)
VRNGI rngi 0 {vdd*(1-range)}
VMODI modi 0 {vdd*(1-mode)}
VNP1I np1i 0 {vdd*(1-floor(nper/2))}
VNP0I np0i 0 {vdd*(1-nper+2*floor(nper/2))}
XIRST rst_n rsti vddb vss bench_inv
XIPD pd pdi vddb vss bench_inv
XIRNG range rngi vddb vss bench_inv
XIMOD mode_in modi vddb vss bench_inv
XINP1 nper1 np1i vddb vss bench_inv
XINP0 nper0 np0i vddb vss bench_inv

.subckt bench_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends bench_inv

* conversion logic, co-simulated
* TRIM is a fuse word that never changes in a run, so its nine bits enter the logic as
* logic levels rather than through inverters. The transistor benches keep it at 0.
.param trim = 0
.param trimword = {trim - 512*floor(trim/512)}
VTR8 tr8 0 {vdd*(floor(trimword/256) - 2*floor(trimword/512))}
VTR7 tr7 0 {vdd*(floor(trimword/128) - 2*floor(trimword/256))}
VTR6 tr6 0 {vdd*(floor(trimword/64) - 2*floor(trimword/128))}
VTR5 tr5 0 {vdd*(floor(trimword/32) - 2*floor(trimword/64))}
VTR4 tr4 0 {vdd*(floor(trimword/16) - 2*floor(trimword/32))}
VTR3 tr3 0 {vdd*(floor(trimword/8) - 2*floor(trimword/16))}
VTR2 tr2 0 {vdd*(floor(trimword/4) - 2*floor(trimword/8))}
VTR1 tr1 0 {vdd*(floor(trimword/2) - 2*floor(trimword/4))}
VTR0 tr0 0 {vdd*(trimword - 2*floor(trimword/2))}
AIN [clk rst_n pd range mode_in nper1 nper0 cmp] [dclk drst dpd drng dmod dnp1 dnp0 dcmp] adcb
ATRIM [tr8 tr7 tr6 tr5 tr4 tr3 tr2 tr1 tr0] [dtr8 dtr7 dtr6 dtr5 dtr4 dtr3 dtr2 dtr1 dtr0] adcb
.model adcb adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
ALOGIC [dclk drst dpd drng dmod dnp1 dnp0 dtr8 dtr7 dtr6 dtr5 dtr4 dtr3 dtr2 dtr1 dtr0 dcmp]
+ [dpda daz dbz dba dflip dup ddn drngl dvalid dready dovr dsync
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/noniq_cosim.vvp"]
AOUT [dpda daz dbz dba dflip dup ddn drngl dvalid dready dovr dsync
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [pda az bz ba flip up dn rngl valid ready ovr sync c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the channel
XDUT vdda vss vcm in ibias iref clk pda az bz ba flip up dn rngl cmp noniq

* Start the held node at VCM
* At the operating point the co-simulated logic's outputs all read 0, so the channel is awake
* with the held node open, and with gmin at 1e-18 only femtoamperes define it. The operating
* point at ss_cold then failed in one CI run and not in its reruns. Power-down ties the node to
* VCM within the first microsecond, so this start changes no figure.
.ic v(xdut.xint.pos)={vcm}

* Start the input buffer's held nodes near their awake levels
* They too are open at the operating point, where bz and ba read 0, and conv_i's operating
* point at ss_cold failed without a start. Power-down samples them within microseconds.
.ic v(xdut.xbuf.h)=1.12 v(xdut.xbuf.nbh)=0.79 v(xdut.xbuf.pbh)=0.43 v(xdut.xbuf.nrh)=0.79
.ic v(xdut.xbuf.xa)=0.52
