four sg13g2_dfrbp_1, critical charge of one slave node, nine 1 ns runs in one process
.lib budget.lib typ
.lib budget.lib extracted

.param qstrike=100f

vdd vdd 0 {vdd}
vclk clk 0 0
vd d 0 0
xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
xbit1 q1 qn1 clk d vdd vdd 0 sg13g2_dfrbp_1
xbit2 q2 qn2 clk d vdd vdd 0 sg13g2_dfrbp_1
xbit3 q3 qn3 clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

istrike xdut.net5 0 exp(0 {qstrike/45p} 100p 5p 100p 50p)

.ic v(xdut.net5)={vdd} v(xdut.net2)=0 v(xdut.net1)=0 v(q)={vdd} v(qn)=0
.ic v(xdut.net6)={vdd} v(xdut.net4)=0
.ic v(xbit1.net5)={vdd} v(xbit1.net2)=0 v(xbit1.net6)={vdd} v(xbit1.net4)=0
.ic v(xbit2.net5)={vdd} v(xbit2.net2)=0 v(xbit2.net6)={vdd} v(xbit2.net4)=0
.ic v(xbit3.net5)={vdd} v(xbit3.net2)=0 v(xbit3.net6)={vdd} v(xbit3.net4)=0

.control
* made before the first run, so they live in the const plot and outlast every tran
let method = 0
let step = 0
let low = 0
let high = 0
let charge = 0
let peak = 0
let half = 0
shell date +loaded=%s.%N

* search once by alterparam and reset, then again by alter
while method < 2
  let low = 0.5e-15
  let high = 100e-15
  let charge = high
  let step = 0
  while step < 9
    if method = 0
      alterparam qstrike = $&charge
      reset
    else
      let peak = charge/45e-12
      alter @istrike[exp] = [ 0 $&peak 100p 5p 100p 50p ]
    end
    tran 10p 1n 0 10p
    let half = 0.5*v(vdd)[0]
    meas tran qend find v(q) at=1n
    if step = 0
      if qend >= half
        echo qcrit above the bound
        break
      end
    else
      if qend < half
        let high = charge
      else
        let low = charge
      end
    end
    if method = 0
      shell date +reset=%s.%N
    else
      shell date +alter=%s.%N
    end
    let charge = sqrt(low*high)
    let step = step + 1
  end
  echo qcrit = $&high
  let method = method + 1
end
.endc

.end
