* eghv_lgcp_1: setup of GATE to CLK rising, one trial for each setup in a row
* The test puts the corner's header, the netlist and a .param line with before, after, first, step and count in
* front. CLK rises through its middle at 4 ns with 20 ps edges and stays high, GATE moves from before to after with
* its middle setup ns earlier, and GCLK is judged over the high phase. With GATE rising a trial passes when GCLK
* ends within 10 % of VDD of VDD and its last rise through the middle is at most 10 % later than in a first trial
* with GATE 3 ns ahead. With GATE falling it passes when GCLK stays under 10 % of VDD.
.csparam before={before} after={after} first={first} step={step} count={count} supply={vdd} half={vdd/2}
.param setup=3
X1 clk gate gclk vdd 0 eghv_lgcp_1
Vvdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 3.983333n 0 4.016667n {vdd})
Vgate gate 0 pwl(0 {before*vdd} {4n - setup*1n - 16.6667p} {before*vdd} {4n - setup*1n + 16.6667p} {after*vdd})
Cgclk gclk 0 1f
Bseen seen 0 v=time < 6.9n ? v(gclk) : {vdd}
.control
let index = -1
let working = 0
let last = 0
let gaps = 0
let reference = 0
while index lt count
  let trial = 3
  if index ge 0
    let trial = first + index * step
  end
  alterparam setup = $&trial
  reset
  tran 10p 7n
  meas tran gend find v(gclk) at=6.9n
  meas tran gtop max v(gclk) from=0 to=6.9n
  meas tran gcross when v(seen)=$&const.half rise=last
  let ok = 0
  if const.after gt 0
    let late = gcross - 4e-9
    if const.index lt 0
      let const.reference = late
    end
    if abs(gend - const.supply) lt 0.1 * const.supply
      if late le 1.1 * const.reference
        let ok = 1
      end
    end
  else
    if gtop lt 0.1 * const.supply
      let ok = 1
    end
  end
  if const.index ge 0
    echo "setup trial $&const.trial $&ok"
    if ok
      if const.working lt const.index
        let const.gaps = const.gaps + 1
      end
      let const.working = const.working + 1
      let const.last = const.trial
    end
  end
  destroy all
  let index = index + 1
end
echo "sweep_trials = $&index"
echo "sweep_working = $&working"
echo "sweep_last = $&last"
echo "sweep_gaps = $&gaps"
.endc
.end
