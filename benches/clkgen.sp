clkgen: non-overlap, aze lead and supply current of the clock generator
.option num_threads=1
.option reltol=1e-4

* supply the cell
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vlogic 0 {vdd}
Vcm vcm 0 {vcm}

* drive logic pins through kit inverters
.subckt benchinv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends benchinv

* load the outputs with switch gates
.subckt nload g vcm vss width=1
Xn vcm g vcm vss sky130_fd_pr__nfet_01v8 W={width} L=0.15 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
.ends nload
.subckt pload g vcm vdd width=1
Xp vcm g vcm vdd sky130_fd_pr__pfet_01v8 W={width} L=0.15 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
.ends pload

* step the inputs
* FLIP toggles every 10 us from 10 us, as on every falling CLK edge. AZ is high from 10 to 30 us,
* from 50 to 70 us and from 90 us, and PD rises at 100 us. Each source is the inverse of its pin.
Vflipb flipb 0 pulse({vdd} 0 10u 1n 1n 10u 20u)
Vaz azsrc 0 pulse({vdd} 0 10u 1n 1n 20u 40u)
Vpdb pdb 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
Xbflip flipb flip vlogic 0 benchinv
Xbaz azsrc az vlogic 0 benchinv
Xbpd pdb pd vlogic 0 benchinv

Xdut flip az pd p0 p0b p1 p1b aze azeb azs azsb int intb vdd vss clkgen

* load each phase with the integrator switches and dummies, and 10 fF of wire
Xl1 p0 vcm 0 nload width=4
Xl2 p0 vcm 0 nload width=4
Xl3 p0b vcm vdd pload width=8
Xl4 p0b vcm vdd pload width=8
Xl5 p1 vcm 0 nload width=4
Xl6 p1 vcm 0 nload width=4
Xl7 p1b vcm vdd pload width=8
Xl8 p1b vcm vdd pload width=8
Xl9 azs vcm 0 nload width=4
Xl10 azs vcm 0 nload width=4
Xl11 azsb vcm vdd pload width=8
Xl12 azsb vcm vdd pload width=8
Xl13 aze vcm 0 nload width=0.84
Xl14 aze vcm vdd pload width=0.84
Xl15 azeb vcm vdd pload width=1.68
Xl16 azeb vcm 0 nload width=0.42
Xl17 int vcm 0 nload width=4
Xl18 intb vcm vdd pload width=8
C1 p0 0 10f
C2 p0b 0 10f
C3 p1 0 10f
C4 p1b 0 10f
C5 azs 0 10f
C6 azsb 0 10f
C7 aze 0 10f
C8 azeb 0 10f
C9 int 0 10f
C10 intb 0 10f

.control
save v(vdd) v(p0) v(p0b) v(p1) v(p1b) v(azs) v(azsb) v(aze) v(azeb) v(int) v(intb) i(vdd)
tran 20p 120u 0 20n

let vsupply = 1e30
meas tran vsupply find v(vdd) at=1e-6
if vsupply gt 1e20
  echo "ERROR: supply measure failed"
  quit 1
end
let half = vsupply/2

* count a switch as on when its true output is high or its complement low
let on0 = (v(p0) gt half) or (v(p0b) lt half)
let on1 = (v(p1) gt half) or (v(p1b) lt half)
let onaz = (v(azs) gt half) or (v(azsb) lt half)
let onaze = (v(aze) gt half) or (v(azeb) lt half)
let onin = (v(int) gt half) or (v(intb) lt half)

* find any time at which two phases conduct together
let both = (on0 and on1) or (onaz and onin) or (onaze and onin)
let overlap = 1e30
meas tran overlap max both from=0.5e-6 to=100e-6
if overlap gt 1e20
  echo "ERROR: overlap measure failed"
  quit 1
end

* measure the gap at every FLIP edge, from the last edge of the phase that opens to the first edge of the one that closes
let nonoverlap_ns = 1e30
let k = 1
while k le 9
  let te = k*10e-6
  let ta = 1e30
  let tb = 1e30
  let tc = 1e30
  let td = 1e30
  if k % 2
    meas tran ta when v(p0)=$&half fall=1 td=$&te
    meas tran tb when v(p0b)=$&half rise=1 td=$&te
    meas tran tc when v(p1)=$&half rise=1 td=$&te
    meas tran td when v(p1b)=$&half fall=1 td=$&te
  else
    meas tran ta when v(p1)=$&half fall=1 td=$&te
    meas tran tb when v(p1b)=$&half rise=1 td=$&te
    meas tran tc when v(p0)=$&half rise=1 td=$&te
    meas tran td when v(p0b)=$&half fall=1 td=$&te
  end
  if ta gt 1e20
    echo "ERROR: flip edge not found at $&te"
    quit 1
  end
  if tb gt 1e20
    echo "ERROR: flip edge not found at $&te"
    quit 1
  end
  if tc gt 1e20
    echo "ERROR: flip edge not found at $&te"
    quit 1
  end
  if td gt 1e20
    echo "ERROR: flip edge not found at $&te"
    quit 1
  end
  let gap = 1e9*(min(tc, td) - max(ta, tb))
  if gap lt nonoverlap_ns
    let nonoverlap_ns = gap
  end
  let k = k + 1
end

* measure the gaps at the AZ edges, rising at 10, 50 and 90 us and falling at 30 and 70 us
let aze_lead_ns = 1e30
let edges = vector(5)
let edges[0] = 10e-6
let edges[1] = 30e-6
let edges[2] = 50e-6
let edges[3] = 70e-6
let edges[4] = 90e-6
let k = 0
while k lt 5
  let te = edges[k]
  let ta = 1e30
  let tb = 1e30
  let tc = 1e30
  let td = 1e30
  let tf = 1e30
  let tg = 1e30
  if k % 2
    meas tran ta when v(aze)=$&half fall=1 td=$&te
    meas tran tb when v(azeb)=$&half rise=1 td=$&te
    meas tran tc when v(azs)=$&half fall=1 td=$&te
    meas tran td when v(azsb)=$&half rise=1 td=$&te
    meas tran tf when v(int)=$&half rise=1 td=$&te
    meas tran tg when v(intb)=$&half fall=1 td=$&te
  else
    meas tran ta when v(int)=$&half fall=1 td=$&te
    meas tran tb when v(intb)=$&half rise=1 td=$&te
    meas tran tc when v(azs)=$&half rise=1 td=$&te
    meas tran td when v(azsb)=$&half fall=1 td=$&te
    meas tran tf when v(aze)=$&half rise=1 td=$&te
    meas tran tg when v(azeb)=$&half fall=1 td=$&te
  end
  if ta gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if tb gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if tc gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if td gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if tf gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if tg gt 1e20
    echo "ERROR: az edge not found at $&te"
    quit 1
  end
  if k % 2
    let offaze = max(ta, tb)
    let offaz = max(tc, td)
    let onin = min(tf, tg)
    let gap = 1e9*min(onin - offaze, onin - offaz)
    let lead = 1e9*(offaz - offaze)
    if lead lt aze_lead_ns
      let aze_lead_ns = lead
    end
  else
    let offin = max(ta, tb)
    let onaz = min(tc, td)
    let onaze = min(tf, tg)
    let gap = 1e9*min(onaz - offin, onaze - offin)
  end
  if gap lt nonoverlap_ns
    let nonoverlap_ns = gap
  end
  let k = k + 1
end
if overlap gt 0.5
  echo "two phases conducted together"
  let nonoverlap_ns = -1
end

* check the power-down state: p0 and both AZ phases on through a FLIP edge, p1 and int off
let pd_errors = 0
let vlow = -1e30
meas tran vlow min v(p0) from=101e-6 to=120e-6
if vlow lt half
  let pd_errors = pd_errors + 1
end
let vhigh = 1e30
meas tran vhigh max v(p1) from=101e-6 to=120e-6
if vhigh gt half
  let pd_errors = pd_errors + 1
end
let vlow = -1e30
meas tran vlow min v(azs) from=101e-6 to=120e-6
if vlow lt half
  let pd_errors = pd_errors + 1
end
let vlow = -1e30
meas tran vlow min v(aze) from=101e-6 to=120e-6
if vlow lt half
  let pd_errors = pd_errors + 1
end
let vhigh = 1e30
meas tran vhigh max v(int) from=101e-6 to=120e-6
if vhigh gt half
  let pd_errors = pd_errors + 1
end
let vhigh = 1e30
meas tran vhigh max v(p0b) from=101e-6 to=120e-6
if vhigh gt half
  let pd_errors = pd_errors + 1
end
let vlow = 1e30
meas tran vlow min v(p1b) from=101e-6 to=120e-6
if vlow lt half
  let pd_errors = pd_errors + 1
end
let vhigh = 1e30
meas tran vhigh max v(azsb) from=101e-6 to=120e-6
if vhigh gt half
  let pd_errors = pd_errors + 1
end
let vhigh = 1e30
meas tran vhigh max v(azeb) from=101e-6 to=120e-6
if vhigh gt half
  let pd_errors = pd_errors + 1
end
let vlow = 1e30
meas tran vlow min v(intb) from=101e-6 to=120e-6
if vlow lt half
  let pd_errors = pd_errors + 1
end

* average the supply current while switching, and in power-down between input edges
let iop = 1e30
let ipd = 1e30
meas tran iop avg i(vdd) from=5e-6 to=95e-6
meas tran ipd avg i(vdd) from=101e-6 to=109e-6
if iop gt 1e20
  echo "ERROR: supply measure failed"
  quit 1
end
if ipd gt 1e20
  echo "ERROR: power-down measure failed"
  quit 1
end
let iavg_ua = -1e6*iop
let pd_iq_na = -1e9*ipd

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "aze_lead_ns = $&aze_lead_ns"
echo "iavg_ua = $&iavg_ua"
echo "pd_iq_na = $&pd_iq_na"
echo "pd_errors = $&pd_errors"
.endc
.end
