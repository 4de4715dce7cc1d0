sg13g2_dfrbp_1 clock to q table, 3 by 3 points of 4 ns in one process
.lib budget.lib typ
.lib budget.lib extracted

.param tslew=50p cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+tslew} {vdd} 1.25n {vdd} {1.25n+tslew} 0 2.5n 0 {2.5n+tslew} {vdd})
vd d 0 pwl(0 0 1.5n 0 1.55n {vdd})
xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 {cload}

.control
shell date +loaded=%s.%N

* points by alterparam and reset, as the characteriser does
foreach slew 20p 100p 400p
  foreach load 2f 8f 32f
    alterparam tslew = $slew
    alterparam cload = $load
    reset
    tran 10p 4n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
    shell date +reset=%s.%N
  end
end

* the same points by alter, which skips the re-expansion of the model cards
foreach slew 20e-12 100e-12 400e-12
  foreach load 2e-15 8e-15 32e-15
    let supply = v(vdd)[0]
    let rise1 = 0.5e-9 + $slew
    let fall1 = 1.25e-9 + $slew
    let rise2 = 2.5e-9 + $slew
    alter @vclk[pwl] = [ 0 0 0.5e-9 0 $&rise1 $&supply 1.25e-9 $&supply $&fall1 0 2.5e-9 0 $&rise2 $&supply ]
    alter cq = $load
    tran 10p 4n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
    shell date +alter=%s.%N
  end
end
.endc

.end
