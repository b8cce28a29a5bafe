* conv_rc_second: two real windows in a row on the series-parallel load, in steady state
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 12u

* electrode, excitation running since long before power-down release
VEXC exc 0 SIN({vcm} 12m 390.625 0 0 {-360*390.625*t0})
RS exc xe 500k
RP xe in 10meg
CP xe in 2n
.include $ROOT/benches/rc_ic.inc

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc

* figures, first window and the window after one idle period
.param tread2 = {tread + 2*twin}
.meas tran valid1_v find v(valid) at={tread}
.meas tran valid2_v find v(valid) at={tread2}
.meas tran f15 find v(c15) at={tread}
.meas tran f14 find v(c14) at={tread}
.meas tran f13 find v(c13) at={tread}
.meas tran f12 find v(c12) at={tread}
.meas tran f11 find v(c11) at={tread}
.meas tran f10 find v(c10) at={tread}
.meas tran f9 find v(c9) at={tread}
.meas tran f8 find v(c8) at={tread}
.meas tran f7 find v(c7) at={tread}
.meas tran f6 find v(c6) at={tread}
.meas tran f5 find v(c5) at={tread}
.meas tran f4 find v(c4) at={tread}
.meas tran f3 find v(c3) at={tread}
.meas tran f2 find v(c2) at={tread}
.meas tran f1 find v(c1) at={tread}
.meas tran f0 find v(c0) at={tread}
.meas tran s15 find v(c15) at={tread2}
.meas tran s14 find v(c14) at={tread2}
.meas tran s13 find v(c13) at={tread2}
.meas tran s12 find v(c12) at={tread2}
.meas tran s11 find v(c11) at={tread2}
.meas tran s10 find v(c10) at={tread2}
.meas tran s9 find v(c9) at={tread2}
.meas tran s8 find v(c8) at={tread2}
.meas tran s7 find v(c7) at={tread2}
.meas tran s6 find v(c6) at={tread2}
.meas tran s5 find v(c5) at={tread2}
.meas tran s4 find v(c4) at={tread2}
.meas tran s3 find v(c3) at={tread2}
.meas tran s2 find v(c2) at={tread2}
.meas tran s1 find v(c1) at={tread2}
.meas tran s0 find v(c0) at={tread2}
.meas tran first_count param='(1*f0 + 2*f1 + 4*f2 + 8*f3 + 16*f4 + 32*f5 + 64*f6 + 128*f7 + 256*f8 + 512*f9 + 1024*f10 + 2048*f11 + 4096*f12 + 8192*f13 + 16384*f14 - 32768*f15)/vdd + 1e6*(1 - valid1_v/vdd)'
.meas tran second_count param='(1*s0 + 2*s1 + 4*s2 + 8*s3 + 16*s4 + 32*s5 + 64*s6 + 128*s7 + 256*s8 + 512*s9 + 1024*s10 + 2048*s11 + 4096*s12 + 8192*s13 + 16384*s14 - 32768*s15)/vdd + 1e6*(1 - valid2_v/vdd)'
.meas tran out_min min v(xdut.out) from={t0} to={tread2}
.meas tran out_max max v(xdut.out) from={t0} to={tread2}

.tran 20n {tread2 + tclk/2} 0 1u
.save v(valid) v(xdut.out)
+ v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.end
