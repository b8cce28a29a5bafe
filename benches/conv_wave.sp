* conv_wave: conv_i with OUT, IN and VCM printed for the datasheet's plot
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

* Print the run every 20 ns into its log, which tools/plots.py reads
.print tran v(xdut.out) v(in,vcm) v(flip)
.end
