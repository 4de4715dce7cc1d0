four sg13g2_dfrbp_1 on one clock, 3 points of 4 ns in one process, each d on its own offset
.lib budget.lib typ
.lib budget.lib extracted

.param tslew=50p cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+tslew} {vdd} 1.25n {vdd} {1.25n+tslew} 0 2.5n 0 {2.5n+tslew} {vdd})
vd0 d0 0 pwl(0 0 1.5n 0 1.55n {vdd})
vd1 d1 0 pwl(0 0 1.7n 0 1.75n {vdd})
vd2 d2 0 pwl(0 0 1.9n 0 1.95n {vdd})
vd3 d3 0 pwl(0 0 2.1n 0 2.15n {vdd})
xdut0 q0 qn0 clk d0 vdd vdd 0 sg13g2_dfrbp_1
xdut1 q1 qn1 clk d1 vdd vdd 0 sg13g2_dfrbp_1
xdut2 q2 qn2 clk d2 vdd vdd 0 sg13g2_dfrbp_1
xdut3 q3 qn3 clk d3 vdd vdd 0 sg13g2_dfrbp_1
cq0 q0 0 {cload}
cq1 q1 0 {cload}
cq2 q2 0 {cload}
cq3 q3 0 {cload}

.control
shell date +loaded=%s.%N

* points by alterparam and reset
foreach load 2f 8f 32f
  alterparam cload = $load
  reset
  tran 10p 4n 0 10p
  let half = 0.5*v(vdd)[0]
  meas tran tcq0 trig v(clk) val=$&half rise=2 targ v(q0) val=$&half rise=1
  meas tran tcq3 trig v(clk) val=$&half rise=2 targ v(q3) val=$&half rise=1
  shell date +reset=%s.%N
end

* the same points by alter
foreach load 2e-15 8e-15 32e-15
  alter cq0 = $load
  alter cq1 = $load
  alter cq2 = $load
  alter cq3 = $load
  tran 10p 4n 0 10p
  let half = 0.5*v(vdd)[0]
  meas tran tcq0 trig v(clk) val=$&half rise=2 targ v(q0) val=$&half rise=1
  meas tran tcq3 trig v(clk) val=$&half rise=2 targ v(q3) val=$&half rise=1
  shell date +alter=%s.%N
end
.endc

.end
