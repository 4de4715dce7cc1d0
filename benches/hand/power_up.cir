* CLKB before the first clock edge after power-up, and that edge's clock-to-Q, by ngspice's own measures
* benches/hand/power_up.tcl adds the models and the netlist. VDD ramps from 0 V in 50 ps (vf) and in
* 100 us (vs), both reaching vdd at 100.001 us, with no initial condition. CLK stays low through
* sg13g2_buf_4 on each supply until its first rising ramp at 100.201 us. On each supply copy a has D
* at 1 and copy b at 0, both from sg13g2_buf_1, and every Q drives sg13g2_inv_1 and 2 fF. Every Q
* powers up at 0, so only copy a's first edge writes.
Vf vf 0 PWL(0 0 100000.95n 0 100001n {vdd})
Vs vs 0 PWL(0 0 1n 0 100001n {vdd})
Vck ck 0 PULSE(0 {vdd} 100201n 20p 20p 1.98n 4n)
Xckf clkf ck vf 0 sg13g2_buf_4
Xcks clks ck vs 0 sg13g2_buf_4
Xdfa dfa vf vf 0 sg13g2_buf_1
Xdfb dfb 0 vf 0 sg13g2_buf_1
Xdsa dsa vs vs 0 sg13g2_buf_1
Xdsb dsb 0 vs 0 sg13g2_buf_1
Xfa dfa clkf qfa vf 0 spire_pl1_1
Xfb dfb clkf qfb vf 0 spire_pl1_1
Xsa dsa clks qsa vs 0 spire_pl1_1
Xsb dsb clks qsb vs 0 spire_pl1_1
Xifa nfa qfa vf 0 sg13g2_inv_1
Xifb nfb qfb vf 0 sg13g2_inv_1
Xisa nsa qsa vs 0 sg13g2_inv_1
Xisb nsb qsb vs 0 sg13g2_inv_1
Cfa qfa 0 2f
Cfb qfb 0 2f
Csa qsa 0 2f
Csb qsb 0 2f
.tran 5p 100205n 99999n 10n
.meas tran clkb_fa find v(xfa.clkb) at=100201n
.meas tran clkb_fb find v(xfb.clkb) at=100201n
.meas tran clkb_sa find v(xsa.clkb) at=100201n
.meas tran clkb_sb find v(xsb.clkb) at=100201n
.meas tran cq_fa trig v(clkf) val='vdd/2' rise=1 targ v(qfa) val='vdd/2' rise=1
.meas tran cq_sa trig v(clks) val='vdd/2' rise=1 targ v(qsa) val='vdd/2' rise=1
.end
