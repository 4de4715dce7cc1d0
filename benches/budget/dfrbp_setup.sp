sg13g2_dfrbp_1 setup search on a rising d, 2 ns runs from a preset state in one process
.lib budget.lib typ
.lib budget.lib extracted

.param tslew=50p cload=5f

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 {1n+tslew} {vdd})
vd d 0 pwl(0 0 0.2n 0 0.25n {vdd})
xdut q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 {cload}

* q = 0 stored, clk and d low
.ic v(xdut.net5)=0 v(xdut.net2)={vdd} v(xdut.net1)={vdd} v(q)=0 v(qn)={vdd}
.ic v(xdut.net6)={vdd} v(xdut.net4)=0

.control
let supply = 0
let half = 0
let limit = 0
let early = 0
let late = 0
let start = 0
let check = 0
let step = 0
let found = 0
let passed = 0
shell date +loaded=%s.%N

* reference with d well ahead of the edge
tran 10p 2n 0 10p
let supply = v(vdd)[0]
let half = 0.5*supply
meas tran tref trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
let limit = 1.025e-9 + 1.1*tref
shell date +alter=%s.%N

* a trial passes when q is past half swing within 110% of the reference clock to q.
* the measure is a find at a fixed time, so a trial where q never rises is a plain fail.
let early = 0.2e-9
let late = 1.2e-9
let step = 0
while step < 8
  let start = (early + late)/2
  let check = start + 50e-12
  alter @vd[pwl] = [ 0 0 $&start 0 $&check $&supply ]
  tran 10p 2n 0 10p
  meas tran qlate find v(q) at=$&limit
  if qlate > half
    let early = start
  else
    let late = start
  end
  shell date +alter=%s.%N
  let step = step + 1
end
let found = early
echo setup_full = $&found

* seeded search as a neighbouring table point would run it, with a bracket of 1/16 of
* the full one around the found value, both ends checked, then 4 steps to the same resolution
let early = found - 1e-9/32
let late = found + 1e-9/32
let passed = 1
foreach side 0 1
  if $side = 0
    let start = early
  else
    let start = late
  end
  let check = start + 50e-12
  alter @vd[pwl] = [ 0 0 $&start 0 $&check $&supply ]
  tran 10p 2n 0 10p
  meas tran qlate find v(q) at=$&limit
  if $side = 0
    if qlate <= half
      let passed = 0
    end
  else
    if qlate > half
      let passed = 0
    end
  end
  shell date +alter=%s.%N
end
echo bracket_checked = $&passed
let step = 0
while step < 4
  let start = (early + late)/2
  let check = start + 50e-12
  alter @vd[pwl] = [ 0 0 $&start 0 $&check $&supply ]
  tran 10p 2n 0 10p
  meas tran qlate find v(q) at=$&limit
  if qlate > half
    let early = start
  else
    let late = start
  end
  shell date +alter=%s.%N
  let step = step + 1
end
echo setup_seeded = $&early
.endc

.end
