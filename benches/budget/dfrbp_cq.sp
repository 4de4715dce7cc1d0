sg13g2_dfrbp_1 clock to q, one 4 ns run from a dc start
.lib budget.lib typ
.lib budget.lib extracted

.param tslew=50p cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+tslew} {vdd} 1.25n {vdd} {1.25n+tslew} 0 2.5n 0 {2.5n+tslew} {vdd})
vd d 0 pwl(0 0 1.5n 0 1.55n {vdd})
xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 {cload}

.control
tran 10p 4n 0 10p
let half = 0.5*v(vdd)[0]
meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
rusage time tranpoints
.endc

.end
