* leakage into QQ of spire_dcvspg with its keeper K1 cut, CLK stopped low, D at the complement
* The two pass stacks of QQ (M3 and M4, M3B and M4B) run from DT at VDD with CLK at 0 and CLKB at
* its level after a stop; the load M1, off while QB is high, leaks from VDD too. QQ is forced and
* swept; the current that the source sinks is what charges QQ. M2 and K2 drive QB from QQ, and QB
* drives M1's gate, so the current grows as QB falls, as it does in the cell before it flips.
* Sizes are those of cells/spire_dcvspg/spire_dcvspg.sch. benches/hand/keeper_leak.tcl runs it
* after the corner's model lines and vdd; CLKB is taken at VDD, as after a stop with CLK low.
.param clkb_level={vdd}
Vvdd vdd 0 {vdd}
Vclk clk 0 0
Vclkb clkb 0 {clkb_level}
Vdt dt 0 {vdd}
Vqq qq 0 0
XM3 qq clk n1 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4 n1 clkb dt 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM3B qq clk n1b 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4B n1b clkb dt 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM1 qq qb vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
* QB's inverter, driven by QQ: the node flips once QQ passes its trip point
XM2 qb qq vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
XK2 qb qq 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.control
dc Vqq 0 0.6 0.005
let leak_na = i(vqq) * 1e9
* time to charge 1 fF from 0 V to the sweep's voltage, in us: the integral of dV over the leakage in nA
let us_per_ff = integ(1 / leak_na)
let qb_share = v(qb) / v(vdd)
meas dc trip_v when qb_share=0.5 fall=1
meas dc leak_0_na find leak_na at=0
meas dc leak_100mv_na find leak_na at=0.1
meas dc leak_200mv_na find leak_na at=0.2
meas dc leak_300mv_na find leak_na at=0.3
meas dc us_per_ff_to_trip find us_per_ff when qb_share=0.5 fall=1
.endc
.end
