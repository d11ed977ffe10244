* offset.sp   input-referred offset of the sense amplifier

* ------------------------------------------------------------------------------
* Supplies, inputs and sense enable
* ------------------------------------------------------------------------------
* Both inputs sit near VDD, as the bitlines do after precharge. The input
* differential is split evenly about a common mode common_drop below VDD,
* 50 mV unless a row sets it, so that both inputs stay within 100 mV of VDD
* over the whole search. A row that sets common_drop places the common mode
* where the slice bench measured the data lines at the SAE edge.

.param common_drop=0.05
.csparam drop=common_drop

VSUP  vpwr  0  {vdd}
VINP  inp   0  {vdd-common_drop}
VINN  inn   0  {vdd-common_drop}
VSAE  sae   0  PULSE(0 {vdd} 1n 50p 50p 10n 20n)

XDUT  inp inn sae out outb vpwr 0 senseamp
CL0   out   0  5f
CL1   outb  0  5f

.control
op
let supply_now = v(vpwr)
set supply = "$&supply_now"
destroy all

* ------------------------------------------------------------------------------
* Decision at one input differential
* ------------------------------------------------------------------------------
* OUT above OUTB at the end of the run means that INP was taken as the higher
* input. The run ends 5 ns after sense enable rises. Each run's plot is
* dropped, so the search's own vectors stay in the constants plot.

let common   = $supply - drop
let span     = 0.1
let low      = -span
let high     = span
let verdicts = vector(2)
let trial    = low
let count    = 0
while count lt 2
  let plus  = common + trial/2
  let minus = common - trial/2
  alter @vinp[dc] = $&plus
  alter @vinn[dc] = $&minus
  tran 10p 6n
  let last     = length(time) - 1
  let decision = v(out)[last] gt v(outb)[last]
  set decision = "$&decision"
  destroy all
  let verdicts[count] = $decision
  let trial = high
  let count = count + 1
end

* ------------------------------------------------------------------------------
* Bisection to 0.1 mV
* ------------------------------------------------------------------------------
* The flip must lie between both ends of the span: INN taken as higher at the
* low end and INP at the high end. Otherwise no figure is printed, so that the
* row fails rather than passes. offset_mv is INP less INN at the flip.

if verdicts[0] eq 0 and verdicts[1] eq 1
  while high - low gt 1e-4
    let trial = (low + high)/2
    let plus  = common + trial/2
    let minus = common - trial/2
    alter @vinp[dc] = $&plus
    alter @vinn[dc] = $&minus
    tran 10p 6n
    let last     = length(time) - 1
    let decision = v(out)[last] gt v(outb)[last]
    set decision = "$&decision"
    destroy all
    if $decision eq 1
      let high = trial
    else
      let low = trial
    end
  end
  let offset_mv = 1000*(low + high)/2
  print offset_mv
else
  echo "offset search: the decision does not flip within 100 mV"
end
.endc

.end
