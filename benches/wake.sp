* wake: IN from power-down release to the first window, 200 kOhm at 12 mV
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 12u

* electrode, excitation running with its current at a peak when PD falls
VEXC exc 0 SIN({vcm} 12m 390.625 0 0 {90 - 360*390.625*tpd})
RE exc in 200k

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc

* figures
* READY must be high half a clock after phase 0, or the figure is voided.
.meas tran ready_level find v(ready) at={t0 + tclk/2}
.meas tran in_high max par('v(in)-v(vcm)') from={tpd} to={t0}
.meas tran in_low min par('v(in)-v(vcm)') from={tpd} to={t0}
.meas tran in_high_mv param='in_high*1e3'
.meas tran in_low_mv param='in_low*1e3'
.meas tran wake_in_mv param='max(abs(in_high), abs(in_low))*1e3 + 1e6*(1 - ready_level/vdd)'
.meas tran ibias_wake_v find v(ibias) at={t0}

.tran 20n {t0 + tclk} 0 100n
.save v(ready) v(in) v(vcm) v(ibias) v(xdut.out) v(xdut.xint.pos)
.end
