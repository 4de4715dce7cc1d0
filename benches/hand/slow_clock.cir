* clock-to-Q of spire_plf1_1 with a 0.4 ns clock transition, taken by ngspice's own measures
* benches/hand/slow_clock.tcl adds the models and the netlist. CLK ramps over 0.6667 ns from rail
* to rail (0.4 ns from 20% to 80%) through 100 ohm, with rising ramps starting every 4 ns from 2 ns
* and 50% duty at the midpoints. D leaves sg13g2_buf_1 and changes 1.5 ns after each rising ramp
* starts, to 0 after the edges that wrote 1 and back, and Q drives sg13g2_inv_1 and 2 fF.
Vvdd vdd 0 {vdd}
Vclk clk_in 0 PULSE(0 {vdd} 2n 0.666667n 0.666667n 1.333333n 4n)
Rclk clk_in clk 100
Vd d_in 0 PULSE({vdd} 0 3.5n 20p 20p 3.98n 8n)
Xbuf d d_in vdd 0 sg13g2_buf_1
Xdut d clk q vdd 0 spire_plf1_1
Xinv qb q vdd 0 sg13g2_inv_1
Cq q 0 2f
.control
tran 5p 34n 0 10p
let half = v(vdd)[0] / 2
meas tran cq1 trig v(clk) val=$&half rise=1 td=6n targ v(q) val=$&half fall=1 td=6n
meas tran cq2 trig v(clk) val=$&half rise=1 td=10n targ v(q) val=$&half rise=1 td=10n
meas tran cq3 trig v(clk) val=$&half rise=1 td=14n targ v(q) val=$&half fall=1 td=14n
meas tran cq4 trig v(clk) val=$&half rise=1 td=18n targ v(q) val=$&half rise=1 td=18n
meas tran cq5 trig v(clk) val=$&half rise=1 td=22n targ v(q) val=$&half fall=1 td=22n
meas tran cq6 trig v(clk) val=$&half rise=1 td=26n targ v(q) val=$&half rise=1 td=26n
meas tran cq7 trig v(clk) val=$&half rise=1 td=30n targ v(q) val=$&half fall=1 td=30n
.endc
.end
