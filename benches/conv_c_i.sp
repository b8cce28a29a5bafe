* conv_c_i: one real window, 4.7 kOhm + 47 pF at 0.4 V, from power-down
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 12u

* capacitive electrode, excitation following SYNC from the first window on
* The 0.4 V amplitude gives 46 nA through 8.7 MOhm of reactance, inside the 50 nA range.
VEXC exc 0 SIN({vcm} 0.4 390.625 {t0})
RE exc xe 4.7k
CE xe in 47p

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc
.include $ROOT/benches/conv.inc

* figures
.meas tran real_count param='count + 1e6*(1 - valid)'

.end
