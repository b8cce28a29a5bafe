* conv_rc_q: one quadrature window, 500 kOhm + (10 MOhm || 2 nF) at 12 mV, in steady state
.option num_threads=1
.param mode = 1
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
.include $ROOT/benches/conv.inc

* figures
.meas tran imag_count param='count + 1e6*(1 - valid)'
.end
