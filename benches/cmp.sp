cmp: clocked comparator decisions, delay and supply current
.option num_threads=1
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

* supply the cell and load its pins
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vlogic 0 {vdd}
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc inm 100
Rin insrc inp 1k
Cin inp 0 1p
Cload out 0 15f

* drive logic pins through kit inverters
.subckt benchinv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends benchinv

* clock the cell
* CLK rises at 5 us and every 10 us after, inp steps on each falling edge, and PD rises at 130 us.
* Each logic source is the inverse of its pin.
Vclkb clkb 0 pulse({vdd} 0 5u 2n 2n 5u 10u)
Vpdb pdb 0 pwl(0 {vdd} 130u {vdd} 130.002u 0)
Xbclk clkb clk vlogic 0 benchinv
Xbpd pdb pd vlogic 0 benchinv

* sink 1 uA from icmp, as the bias cell does while running
Bbias icmp 0 I = 1u*(v(pdb) > {vdd/2} ? 1 : 0)

* step the input
* Against VCM: +1 mV, -1 mV, +0.5 V, -1 mV, -0.5 V, +1 mV, then 1.43 V, -1 mV, 0.27 V, +1 mV, -1 mV, +1 mV.
Vin insrc 0 pwl(0 0.851 10u 0.851 10.1u 0.849 20u 0.849 20.1u 1.35 30u 1.35 30.1u 0.849
+ 40u 0.849 40.1u 0.35 50u 0.35 50.1u 0.851 60u 0.851 60.1u 1.43 70u 1.43 70.1u 0.849
+ 80u 0.849 80.1u 0.27 90u 0.27 90.1u 0.851 100u 0.851 100.1u 0.849 110u 0.849 110.1u 0.851)

Xdut inp inm clk pd icmp out vdd vss comparator

.control
save v(out) v(clk) v(vdd) v(inp) i(vdd)
tran 1n 150u 0 20n

* take the logic threshold from the supply
let vsupply = 1e30
meas tran vsupply find v(vdd) at=1e-6
if vsupply gt 1e20
  echo "ERROR: supply measure failed"
  quit 1
end
let half = vsupply/2

* check each decision just before the next falling edge
let expect = vector(12)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
let expect[7] = 0
let expect[8] = 0
let expect[9] = 1
let expect[10] = 0
let expect[11] = 1
let errors = 0
let k = 0
while k < 12
  let tcheck = 10e-6*(k + 1) - 0.1e-6
  let vo = 1e30
  meas tran vo find v(out) at=$&tcheck
  if vo gt 1e20
    echo "ERROR: output measure failed at k = $&k"
    quit 1
  end
  let bit = 0
  if vo gt half
    let bit = 1
  end
  if bit ne expect[k]
    let errors = errors + 1
    echo "wrong decision at k = $&k: out = $&vo"
  end
  let k = k + 1
end

* check that out stays low in power-down
let vo = 1e30
meas tran vo max v(out) from=131e-6 to=150e-6
if vo gt 1e20
  echo "ERROR: power-down output measure failed"
  quit 1
end
if vo gt half
  let errors = errors + 1
  echo "out high in power-down: $&vo"
end

* time the 1 mV cases that change the output, and the kickback onto inp at their strobes
let delay_ns = 0
let kickback_uv = 0
let cases = vector(7)
let cases[0] = 1
let cases[1] = 3
let cases[2] = 5
let cases[3] = 7
let cases[4] = 9
let cases[5] = 10
let cases[6] = 11
let j = 0
while j < 7
  let k = cases[j]
  let tstart = 10e-6*k + 4e-6
  let tclk = 1e30
  let tout = 1e30
  meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
  meas tran tout when v(out)=$&half cross=1 td=$&tstart
  if tclk gt 1e20
    echo "ERROR: clock edge not found at k = $&k"
    quit 1
  end
  if tout gt 1e20
    echo "ERROR: output edge not found at k = $&k"
    quit 1
  end
  let tbefore = tclk - 10e-9
  let tafter = tclk + 200e-9
  let vbefore = 1e30
  let vhigh = 1e30
  let vlow = 1e30
  meas tran vbefore find v(inp) at=$&tbefore
  meas tran vhigh max v(inp) from=$&tbefore to=$&tafter
  meas tran vlow min v(inp) from=$&tbefore to=$&tafter
  if vbefore gt 1e20
    echo "ERROR: input measure failed at k = $&k"
    quit 1
  end
  if vhigh gt 1e20
    echo "ERROR: input measure failed at k = $&k"
    quit 1
  end
  if vlow gt 1e20
    echo "ERROR: input measure failed at k = $&k"
    quit 1
  end
  let kick = 1e6*max(vhigh - vbefore, vbefore - vlow)
  if kick gt kickback_uv
    let kickback_uv = kick
  end
  let d = 1e9*(tout - tclk)
  if d lt 0
    echo "ERROR: output moved before the strobe at k = $&k"
    quit 1
  end
  if d gt delay_ns
    let delay_ns = d
  end
  let j = j + 1
end

* average the supply current while clocked and in power-down
let iop = 1e30
let ipd = 1e30
meas tran iop avg i(vdd) from=10e-6 to=130e-6
meas tran ipd avg i(vdd) from=140e-6 to=150e-6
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

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "iavg_ua = $&iavg_ua"
echo "kickback_uv = $&kickback_uv"
echo "pd_iq_na = $&pd_iq_na"
.endc
.end
