sg13g2_dfrbp_1 slave node strike, one 1 ns run from a preset state
.lib budget.lib typ
.lib budget.lib extracted

.param qstrike=100f

vdd vdd 0 {vdd}
vclk clk 0 0
vd d 0 0
xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f

* 5 ps rise, 50 ps fall, so the charge is the peak times 45 ps
istrike xdut.net5 0 exp(0 {qstrike/45p} 100p 5p 100p 50p)

* q = 1 stored, clk stopped low, d at the complement
.ic v(xdut.net5)={vdd} v(xdut.net2)=0 v(xdut.net1)=0 v(q)={vdd} v(qn)=0
.ic v(xdut.net6)={vdd} v(xdut.net4)=0

.control
tran 10p 1n 0 10p
let half = 0.5*v(vdd)[0]
meas tran qend find v(q) at=1n
if qend < half
  echo upset = 1
else
  echo upset = 0
end
rusage time tranpoints
.endc

.end
