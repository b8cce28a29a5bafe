* conv_load: one window of a chosen electrode, from power-down
.option num_threads=1
.param mode = 0
.param range = 0
.param nper = 0
.param rvcm = 100
.param tpd = 12u

* electrode, rs in series with (rp || cp), 200 kOhm at 12 mV unless set
.param rs = 200k
.param rp = 1m
.param cp = 0
.param amp = 12m
.param steady = 0

* excitation following SYNC from the first window, or running since long before (steady = 1)
VEXC exc 0 SIN({vcm} {amp} 390.625 {t0*(1 - steady)} 0 {-360*390.625*t0*steady})
RS exc xe {rs}
RP xe in {rp}
CP xe in {max(cp, 1e-18)}

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice
.include $ROOT/benches/channel.inc

* Start cp at its steady-state voltage, or at rest when the excitation follows SYNC.
* vc0 is the phasor's value at t = 0 for a sine whose phase 0 falls at t0.
.param wexc = {2*3.14159265358979*390.625}
.param sum_r = {rs + rp}
.param cross = {wexc*rs*rp*cp}
.param theta = {-wexc*t0}
.param vc0 = {steady*amp*rp*(sum_r*sin(theta) - cross*cos(theta))/(sum_r*sum_r + cross*cross)}
.ic v(xe) = {vcm + vc0} v(in) = {vcm}

* window of 1, 4, 16 or 64 periods
.param periods = {pow(4, nper)}
.param twin = {256*tclk*periods}
.param tread = {t0 + twin + tvalid + tclk/2}
.param tstop = {tread + tclk/2}

.include $ROOT/benches/conv.inc

* figures
.meas tran window_count param='count + 1e6*(1 - valid)'
.end
