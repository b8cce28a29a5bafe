ref: packet charge of the reference sources
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 vntol=1e-7

* supply the cell and hold sum and dump at VCM
* IREF comes from its own supply, so that the vdd current leaves it out.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vlogic 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 50n
Vsum vsum 0 {vcm}
Rsum vsum sum 100
Csum sum 0 1p
Vdump vdump 0 {vcm}
Rdump vdump dump 100
Cdump dump 0 1p

* drive logic pins through kit inverters
.subckt benchinv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends benchinv

* step the inputs
* UP packets start at 20 us and DN packets at 40 us, one of each every 40 us. RNG changes in idle
* clocks at 170 us and 330 us, and PD rises at 500 us. Each source is the inverse of its pin.
Vupb upb 0 pulse({vdd} 0 20u 1n 1n 10u 40u)
Vdnb dnb 0 pulse({vdd} 0 40u 1n 1n 10u 40u)
Vrngb rngb 0 pwl(0 {vdd} 170u {vdd} 170.001u 0 330u 0 330.001u {vdd})
Vpdb pdb 0 pwl(0 {vdd} 500u {vdd} 500.001u 0)
Xbup upb up vlogic 0 benchinv
Xbdn dnb dn vlogic 0 benchinv
Xbrng rngb rng vlogic 0 benchinv
Xbpd pdb pd vlogic 0 benchinv

Xdut iref sum dump up dn rng pd vdd vss refsrc

.control
save i(vsum) i(vdd) v(iref) v(sum)
tran 5n 560u 0 50n

* integrate each packet, less the idle current over the same window
let npk = 24
let charge = vector(npk)
let k = 0
while k < npk
  let start = 20e-6 + k*20e-6
  let t1 = start - 1e-6
  let t2 = start + 11e-6
  let t3 = start + 13e-6
  let t4 = start + 19e-6
  let qpk = 1e30
  let ibase = 1e30
  meas tran qpk integ i(vsum) from=$&t1 to=$&t2
  meas tran ibase avg i(vsum) from=$&t3 to=$&t4
  if qpk gt 1e20
    echo "ERROR: packet measure failed at k = $&k"
    quit 1
  end
  if ibase gt 1e20
    echo "ERROR: idle measure failed at k = $&k"
    quit 1
  end
  let charge[k] = qpk - ibase*12e-6
  let k = k + 1
end

* compare each packet with IREF x 10 us (even k are UP, odd k are DN)
let qref = 50e-9*10e-6
let err = vector(npk)
let k = 0
while k < npk
  let scale = 1
  if k ge 8
    if k lt 16
      let scale = 0.25
    end
  end
  let sign = 1
  if k % 2
    let sign = -1
  end
  let err[k] = 100*(sign*charge[k]/(scale*qref) - 1)
  let k = k + 1
end
print err

* average three pairs of each range
* The DN packets that end on a range change (k = 7 and 15) are left out, because the
* range switches move while their sum switch is still on.
let up_err_pct = (err[2] + err[4] + err[6])/3
let dn_err_pct = (err[1] + err[3] + err[5])/3
let up12_err_pct = (err[10] + err[12] + err[14])/3
let dn12_err_pct = (err[9] + err[11] + err[13])/3
let avg50 = (up_err_pct + dn_err_pct)/2
let avg12 = (up12_err_pct + dn12_err_pct)/2
let avg_err_pct = avg50
if abs(avg12) gt abs(avg50)
  let avg_err_pct = avg12
end

* time the settling after each range change, against the mean of three later packets of each kind
let range_settle_us = 0
let change = vector(2)
let change[0] = 170
let change[1] = 330
let j = 0
while j lt 2
  let kfirst = 8 + 8*j
  let klast = kfirst + 7
  let steadyup = (charge[kfirst + 2] + charge[kfirst + 4] + charge[kfirst + 6])/3
  let steadydn = (charge[kfirst + 1] + charge[kfirst + 3] + charge[kfirst + 5])/3
  let first = klast + 1
  let k = klast
  while k ge kfirst
    let steady = steadyup
    if k % 2
      let steady = steadydn
    end
    if abs(100*(charge[k]/steady - 1)) gt 0.3
      break
    end
    let first = k
    let k = k - 1
  end
  let settle = 20 + 20*first - change[j]
  if settle gt range_settle_us
    let range_settle_us = settle
  end
  let j = j + 1
end

* average the supply current while running, and in power-down between logic edges
let iop = 1e30
let ipd = 1e30
meas tran iop avg i(vdd) from=20e-6 to=180e-6
meas tran ipd avg i(vdd) from=532e-6 to=539e-6
if iop gt 1e20
  echo "ERROR: supply measure failed"
  quit 1
end
if ipd gt 1e20
  echo "ERROR: power-down measure failed"
  quit 1
end
let idd_na = -1e9*iop
let idd_pd_na = -1e9*ipd

echo "up_err_pct = $&up_err_pct"
echo "dn_err_pct = $&dn_err_pct"
echo "up12_err_pct = $&up12_err_pct"
echo "dn12_err_pct = $&dn12_err_pct"
echo "avg_err_pct = $&avg_err_pct"
echo "range_settle_us = $&range_settle_us"
echo "idd_na = $&idd_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
