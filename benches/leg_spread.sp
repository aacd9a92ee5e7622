Untrimmed spread of the drawn legs against the standard leg
.param hirange=1
.param ileg={hirange > 0.5 ? 200u : 20u}
.param budget={hirange > 0.5 ? 0.25 : 0.5}

xarray vdd 0 g nin nout ncal calh stds stdd
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
+ calh calh calh calh calh calh calh calh calh calh calh calh
+ gin0 gin1 gin2 gin3 gin4 gin5 gin6 gin7 gin8 gin9 gin10 gin11
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ gout0 gout1 gout2 gout3 gout4 gout5 gout6 gout7 gout8 gout9 gout10 gout11
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 leg_array

* supply, and every drain node at V_DREF
vdd vdd 0 {vdd}
vnin nin 0 {vdd-0.9}
vnout nout 0 {vdd-0.9}
vncal ncal 0 {vdd-0.9}
vstd stdd 0 {vdd-0.9}
vcalh calh 0 1.2
vbudget budget 0 {budget}

* Bench servo on the common gate: it holds the standard leg at the leg current of the range.
bservo g 0 v = {vdd} - 1.5 + 1e6 * (i(vstd) - {ileg})
.nodeset v(g)={vdd-1.5}

* switch gates: leg 0 on IN, every other leg on OUT
vgin0 gin0 0 0
vgin1 gin1 0 {vdd}
vgin2 gin2 0 {vdd}
vgin3 gin3 0 {vdd}
vgin4 gin4 0 {vdd}
vgin5 gin5 0 {vdd}
vgin6 gin6 0 {vdd}
vgin7 gin7 0 {vdd}
vgin8 gin8 0 {vdd}
vgin9 gin9 0 {vdd}
vgin10 gin10 0 {vdd}
vgin11 gin11 0 {vdd}
vgout0 gout0 0 {vdd}
vgout1 gout1 0 0
vgout2 gout2 0 0
vgout3 gout3 0 0
vgout4 gout4 0 0
vgout5 gout5 0 0
vgout6 gout6 0 0
vgout7 gout7 0 0
vgout8 gout8 0 0
vgout9 gout9 0 0
vgout10 gout10 0 0
vgout11 gout11 0 0

.control
* each leg on IN in turn, against the standard leg at the same common gate
let leg = 0
let total = 0
let squares = 0
while leg < 12
  if leg > 0
    let previous = leg - 1
    let supply = v(vdd)
    alter vgin$&previous dc = $&supply
    alter vgout$&previous dc = 0
    alter vgin$&leg dc = 0
    alter vgout$&leg dc = $&supply
  end
  op
  let leg_dev_pct = (i(vnin) / i(vstd) - 1) * 100
  print leg_dev_pct
  let total = total + leg_dev_pct
  let squares = squares + leg_dev_pct * leg_dev_pct
  let leg = leg + 1
end
let std_ua = i(vstd) * 1e6
let mean_pct = total / 12
let sigma_pct = sqrt((squares - 12 * mean_pct * mean_pct) / 11)
let budget_share = sigma_pct / v(budget)
print std_ua
print mean_pct
print sigma_pct
print budget_share
.endc
.end
