* conversion figures

* Restore the analog step control for the whole window
* Any XSPICE device makes ngspice cut trtol from 7 to 1, which makes a conversion 2.6 times
* slower on the extracted core and leaves its counts, power and swing unchanged (doc/sweeps.md).
* The wake and power-down benches, which judge fast edges, keep trtol at 1.
.option klu
.control
set xtrtol=7
.endc

.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran t_pdrel when v(pd)={vdd/2} fall=1
.meas tran wake_us param='(t_ready - t_pdrel)*1e6'
.meas tran align_ns param='(t_ready - t0)*1e9'
.meas tran valid_at_read find v(valid) at={tread}
.meas tran ovr_v find v(ovr) at={tread}
.meas tran b15 find v(c15) at={tread}
.meas tran b14 find v(c14) at={tread}
.meas tran b13 find v(c13) at={tread}
.meas tran b12 find v(c12) at={tread}
.meas tran b11 find v(c11) at={tread}
.meas tran b10 find v(c10) at={tread}
.meas tran b9 find v(c9) at={tread}
.meas tran b8 find v(c8) at={tread}
.meas tran b7 find v(c7) at={tread}
.meas tran b6 find v(c6) at={tread}
.meas tran b5 find v(c5) at={tread}
.meas tran b4 find v(c4) at={tread}
.meas tran b3 find v(c3) at={tread}
.meas tran b2 find v(c2) at={tread}
.meas tran b1 find v(c1) at={tread}
.meas tran b0 find v(c0) at={tread}
.meas tran count param='(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9 + 1024*b10 + 2048*b11 + 4096*b12 + 8192*b13 + 16384*b14 - 32768*b15)/vdd'
.meas tran valid param='valid_at_read/vdd'
.meas tran ovr param='ovr_v/vdd'
.meas tran out_min min v(xdut.out) from={t0} to={t0+twin}
.meas tran out_max max v(xdut.out) from={t0} to={t0+twin}
.meas tran idd_avg avg i(VDDA) from={t0} to={t0+twin}
.meas tran active_uw param='-idd_avg*vdd*1e6'

.tran 20n {tstop} 0 1u
.save v(ready) v(pd) v(valid) v(ovr) v(xdut.out) i(VDDA)
+ v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
