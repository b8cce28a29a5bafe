* conv_i: one real window, 200 kOhm at 12 mV, from power-down
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 12u

* electrode, excitation following SYNC from the first window on
VEXC exc 0 SIN({vcm} 12m 390.625 {t0})
RE exc in 200k

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc
.include $ROOT/benches/conv.inc

* figures
.meas tran real_count param='count + 1e6*(1 - valid)'

* virtual-ground step
* IN - VCM is (electrode current + packet)/Gm. Weighting it by the packet sign
* over phases 2 to 10, where the electrode carries only 3 to 15 nA, leaves
* Iref/Gm and averages out the switching glitches.
.meas tran step_avg avg par('(v(in)-v(vcm))*(v(up)-v(dn))/vdd') from={t0+2*tclk} to={t0+10*tclk}
.meas tran step_mv param='abs(step_avg)*1e3'
.save v(in) v(vcm) v(up) v(dn)
.end
