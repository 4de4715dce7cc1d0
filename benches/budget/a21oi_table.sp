sg13g2_a21oi_1 a1 to y table, 3 by 3 points of 2 ns in one process
.lib budget.lib typ
.lib budget.lib extracted

.param tslew=50p cload=5f

vdd vdd 0 {vdd}
va1 a1 0 pwl(0 0 0.5n 0 {0.5n+tslew} {vdd} 1.25n {vdd} {1.25n+tslew} 0)
va2 a2 0 {vdd}
vb1 b1 0 0
xdut y a1 a2 b1 vdd 0 sg13g2_a21oi_1
cy y 0 {cload}

.control
shell date +loaded=%s.%N

* points by alterparam and reset
foreach slew 20p 100p 400p
  foreach load 2f 8f 32f
    alterparam tslew = $slew
    alterparam cload = $load
    reset
    tran 10p 2n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran tfall trig v(a1) val=$&half rise=1 targ v(y) val=$&half fall=1
    meas tran trise trig v(a1) val=$&half fall=1 targ v(y) val=$&half rise=1
    shell date +reset=%s.%N
  end
end

* the same points by alter
foreach slew 20e-12 100e-12 400e-12
  foreach load 2e-15 8e-15 32e-15
    let supply = v(vdd)[0]
    let rise = 0.5e-9 + $slew
    let fall = 1.25e-9 + $slew
    alter @va1[pwl] = [ 0 0 0.5e-9 0 $&rise $&supply 1.25e-9 $&supply $&fall 0 ]
    alter cy = $load
    tran 10p 2n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran tfall trig v(a1) val=$&half rise=1 targ v(y) val=$&half fall=1
    meas tran trise trig v(a1) val=$&half fall=1 targ v(y) val=$&half rise=1
    shell date +alter=%s.%N
  end
end
.endc

.end
