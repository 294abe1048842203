* eghv_dlhq_1: setup of D to GATE falling, one trial for each setup in a row
* The test puts the corner's header, the netlist and a .param line with before, after, first, step and count in
* front. GATE falls through its middle at 3 ns with 20 ps edges, D moves from before to after with its middle
* setup ns earlier, and a trial captures when Q ends within 10 % of VDD of after.
.csparam before={before} after={after} first={first} step={step} count={count} supply={vdd}
.param setup=1
X1 d gate q vdd 0 eghv_dlhq_1
Vvdd vdd 0 {vdd}
Vgate gate 0 pwl(0 {vdd} 2.983333n {vdd} 3.016667n 0)
Vd d 0 pwl(0 {before*vdd} {3n - setup*1n - 16.6667p} {before*vdd} {3n - setup*1n + 16.6667p} {after*vdd})
Cq q 0 1f
.control
let index = 0
let working = 0
let last = 0
let gaps = 0
while index lt count
  let trial = first + index * step
  alterparam setup = $&trial
  reset
  tran 10p 6n
  meas tran qend find v(q) at=5.9n
  let ok = abs(qend - const.after * const.supply) lt 0.1 * const.supply
  echo "setup trial $&const.trial $&ok"
  if ok
    if const.working lt const.index
      let const.gaps = const.gaps + 1
    end
    let const.working = const.working + 1
    let const.last = const.trial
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
