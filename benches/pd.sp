* pd: the channel held in power-down, analog supply current
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 1

* electrode, excitation running
VEXC exc 0 SIN({vcm} 12m 390.625 0)
RE exc in 200k

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc

* figures
* The clock runs, so every latch in the channel has been clocked into its
* power-down state before the current is averaged.
.meas tran pda_level find v(pda) at=50u
.meas tran idd_avg avg i(VDDA) from=50u to=100u
.meas tran idd_na param='-idd_avg*1e9 + 1e6*(1 - pda_level/vdd)'
.meas tran in_low min par('v(in)-v(vcm)') from=50u to=100u
.meas tran in_high max par('v(in)-v(vcm)') from=50u to=100u
.meas tran in_hold_mv param='max(abs(in_low), abs(in_high))*1e3 + 1e6*(1 - pda_level/vdd)'
.meas tran ibias_high max v(ibias) from=50u to=100u
.meas tran ibias_pd_v param='ibias_high + 1e6*(1 - pda_level/vdd)'

.tran 20n 100u 0 100n
.save v(pda) i(VDDA) v(in) v(vcm) v(ibias)
.end
