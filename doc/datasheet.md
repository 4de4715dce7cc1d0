# Registers

spire_pl1_1, spire_plf1_1, spire_pl2_1 and spire_plf2_1 are positive-edge registers of one and two bits for the IHP SG13G2 process at 1.2 V. Each bit is one DCVSPG latch (spire_dcvspg), and each register has one pulse generator, which opens its latches for a short window after each rising edge of CLK. In spire_pl1_1 and spire_pl2_1 the generators spire_pg1 and spire_pg2 give the window clock CLKB a reduced high level, about 0.2 V below VDD at the typical corner, hold their middle node with a keeper, and charge their virtual rail from power-up until the first clock edge with a power-up header. spire_plf1_1 and spire_plf2_1 are their full-swing twins. spire_pgf1 and spire_pgf2 run their last stage from VDD and have no header, no reservoir and no keeper, so CLKB swings rail to rail and the chain can be short. In each, the feedback PMOS MF from VDD to C1, gated by C2, holds C1 high until CLK is near the top of its rising edge, so the window opens only once the CLK-gated pass devices conduct (doc/pulse-generator.md, Full-swing twin and Two-bit generators). In a two-bit register both latches share the generator. To static timing every register is an ordinary flip-flop of one or two bits, and the window clock never leaves the cell.

## Pins

| pin | direction | function | limit |
| --- | --- | --- | --- |
| D (one bit), D0 and D1 (two bits) | input | data, taken on the rising edge of CLK | transition at most 0.8 ns |
| CLK | input | clock, rising edge | transition at most 0.4 ns |
| Q (one bit), Q0 and Q1 (two bits) | output | stored bits | load at most 0.3 pF |
| VDD | supply | 1.2 V, on the upper Metal1 rail | |
| VSS | ground | on the lower Metal1 rail | |

The Liberty function of a one-bit register is `ff (IQ, IQN)` with `clocked_on : "CLK"` and `next_state : "D"`, and Q is IQ. A two-bit register has `ff (IQ0, IQN0)` with `next_state : "D0"` and `ff (IQ1, IQN1)` with `next_state : "D1"`, both clocked on CLK. The registers power up unknown, and the first rising edge of CLK writes D, even when CLK has been low since VDD rose (power-up bench, Pulse generator page, Limits). The Verilog models (verilog/CELL.v) are written by char/verilog.tcl from the typical Liberty file and carry its specify delays and checks, one state a bit.

| cell | width x height | area | area a bit |
| --- | --- | --- | --- |
| spire_pl1_1 | 26.88 um x 5.04 um (56 sites) | 135.48 um2 | 135.48 um2 |
| spire_plf1_1 | 13.92 um x 5.04 um (29 sites) | 70.16 um2 | 70.16 um2 |
| spire_pl2_1 | 44.64 um x 5.04 um (93 sites) | 224.99 um2 | 112.49 um2 |
| spire_plf2_1 | 22.56 um x 5.04 um (47 sites) | 113.70 um2 | 56.85 um2 |

Every cell sits on the site spire_core, with its rails on the cell edges. The low-swing registers are wider by their thick-oxide reservoir, header, keeper, power-up header and longer MPB.

The clock transition is limited to 0.4 ns because the window narrows as the clock edge slows. On the extracted netlist of spire_pl1_1 at typ_1p20V_25C, the register still captured a 0 with a 1.0 ns clock slew and failed to capture it with 1.263 ns (probe runs during the first characterisation, before the keeper, not repeated in CI). The slow-clock bench (benches/slow_clock.tcl) drives CLK with a 0.4 ns ramp (20% to 80%) through 100 ohm and D from sg13g2_buf_1, and loads every Q with sg13g2_inv_1 and 2 fF. In the CI run at commit 39d7ea6 every register captured every bit on nominal devices at the three corners, and the twins did so in each of 20 mismatch samples at every corner. At fast_1p32V_m40C, run apart from CI with `signoff sim signoff/fast.toml` on the netlists of commit 39d7ea6, no register lost a write on nominal devices, and neither twin did in 20 samples. In the twins MF makes the chain wait for the top of a slow edge (doc/pulse-generator.md, Full-swing twin).

## Timing and power views

lib/spire_typ_1p20V_25C.lib, lib/spire_slow_1p08V_125C.lib and lib/spire_slow_1p08V_m40C.lib are written by char/char.tcl from the netlist that `signoff extract` writes, with the models and corners of the locked limits. `make char` rebuilds them into build/lib, and signoff's rebuilt check holds the committed files to the rebuilt ones.

| table | index 1 | index 2 |
| --- | --- | --- |
| clock-to-Q delay and transition, Q's internal energy (7 by 7) | CLK transition 0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4 ns | load 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| setup and hold on D (3 by 3) | D transition 0.0186, 0.25, 0.8 ns | CLK transition 0.0186, 0.15, 0.4 ns |
| minimum pulse width on CLK, high and low (3) | CLK transition 0.0186, 0.15, 0.4 ns | |
| CLK internal energy (7), and D internal energy with CLK low and high (3) | that pin's transition | |

Delays are taken from 50% to 50% and transitions from 20% to 80%, with inputs driven by straight ramps. Every measured clock edge follows a sharp rising edge 4 ns earlier, so that the generator is at its clocked levels. Each run starts from the state that one reference run of its corner reaches 2.6 ns into that sequence, set by `.ic` on every net, and the measured edge starts 1.7 ns later. In a probe run of spire_pl1_1 at typ_1p20V_25C with a 5 fF load, clock-to-Q from the preset state matched that of the whole sequence to 0.002 ps.

Setup, hold and the minimum pulse widths are searched with 1 fF on every Q. Setup is the latest D change for which clock-to-Q stays within 10% of its value with D long settled. Hold is the earliest D change after the edge for which Q reaches the captured value, never again crosses half swing towards the new one, and ends within 10% of the captured rail. The minimum pulse widths are the shortest high pulse, and the shortest low pulse before the next rising edge, after which every bit captures a 0 and a 1 within the same 10% push-out. Each width trial runs two copies of the register on the same clock, one writing a 0 and the other a 1. A trial in which Q does not switch is a failed trial. Every search simulates both ends of its bracket first and stops with the deck's name unless exactly the upper end passes, then halves the bracket 8 times and reports its passing end. The brackets are -0.8 ns to 0.8 ns for setup and -0.3 ns to 1.0 ns for hold, which gives steps of 6.3 ps and 5.1 ps.

Setup is positive by this definition. D must cross the cell's two-inverter input buffer before the pass devices open, or clock-to-Q grows by more than 10%. The latch would still capture D later than that, inside the window, but with a longer clock-to-Q.

Internal energy is the energy from VDD less the static current and, for a rising Q, less the load's C·V², taken over at least 2 ns from 50 ps before the edge because the generator is still settling 1 ns after it. The CLK tables hold the energy of clock edges that leave Q alone, whatever D and Q are. Q's tables hold what a rising clock edge that switches Q adds to that edge's own energy, so a tool that adds up the pins that switch gets the whole edge. Leakage is the operating point of each of the eight states of CLK, D and Q, each started from a run that reached that state.

A register of several bits has an ff group, pins and tables of its own for each bit, numbered as its pins are (`ff (IQ0, IQN0)` with `next_state : "D0"`, and Q0 is IQ0). Every bit is simulated in one deck, each D on its own offset in the setup and hold searches. The delay runs switch every bit at once, and each Q's energy is an equal share of what the switching adds. D's energy is likewise an equal share of the energy of every D moving at once. Leakage is given for the eight states in which every bit has the same D and Q, and the cell's leakage is their mean.

The searches run with ngspice's default trtol, and the delay, energy and capacitance runs with the tolerances of signoff's own arcs runs (trtol 0.15). The setup, hold and width searches of spire_pl1_1 were run once with the tighter tolerances too, at typ_1p20V_25C and slow_1p08V_m40C (42 table points, with the earlier setup bracket of -0.9 ns to 0.5 ns). 7 points moved by one search step, 4 ps to 9 ps, some each way, and the rest matched.

### Characterisation runs

`make char` characterises the four registers at the three corners in one run. In the characterisation stage of the CI run at commit a5ef619 it made 5964 ngspice runs in 108 processes, 1491 and 27 for each register, the same for one bit as for two, because every bit of a register is simulated in one deck.

| job, per register and corner | runs |
| --- | --- |
| preset state | 1 |
| delay, transition and Q energy | 49 |
| setup, D rising and falling | 93 each |
| hold, D rising and falling | 90 each |
| pulse widths | 66 |
| pins, energy and leakage | 15 |

### Figures from the Liberty files

At a CLK transition of 18.6 ps, a D transition of 18.6 ps and, for delays, a load of 23.4 fF, from the committed Liberty files. For a two-bit register each figure is that of its slower bit, and the CLK capacitance and leakage are those of the whole cell.

At typ_1p20V_25C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 |
| --- | --- | --- | --- | --- |
| clock-to-Q, Q rising / falling (ps) | 267.7 / 556.8 | 226.5 / 518.4 | 248.2 / 529.3 | 240.4 / 545.1 |
| Q transition, rising / falling (ps) | 130.1 / 188.2 | 159.7 / 181.3 | 128.3 / 188.6 | 194.3 / 184.1 |
| setup, D rising / falling (ps) | 31.2 / 37.5 | 31.2 / 62.5 | 37.5 / 43.8 | 31.2 / 68.8 |
| hold, D rising / falling (ps) | 284.0 / 268.8 | 96.1 / 111.3 | 284.0 / 263.7 | 91.0 / 111.3 |
| minimum pulse width, high / low (ps) | 206.6 / 313.7 | 131.3 / 179.0 | 194.7 / 343.7 | 127.3 / 171.6 |
| CLK / D capacitance (fF) | 6.59 / 4.00 | 6.81 / 4.00 | 14.02 / 4.00 | 11.07 / 4.00 |
| leakage, mean of eight states (nW) | 0.388 | 0.352 | 0.777 | 0.673 |

At slow_1p08V_125C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 |
| --- | --- | --- | --- | --- |
| clock-to-Q, Q rising / falling (ps) | 450.1 / 924.2 | 365.6 / 846.4 | 411.6 / 875.4 | 398.7 / 905.3 |
| Q transition, rising / falling (ps) | 205.7 / 302.7 | 259.1 / 293.6 | 202.6 / 303.8 | 341.6 / 300.4 |
| setup, D rising / falling (ps) | 50.0 / 56.2 | 50.0 / 100.0 | 56.2 / 62.5 | 56.2 / 106.2 |
| hold, D rising / falling (ps) | 466.8 / 451.6 | 157.0 / 177.3 | 456.6 / 431.2 | 141.8 / 172.3 |
| minimum pulse width, high / low (ps) | 345.5 / 523.2 | 210.6 / 283.8 | 313.7 / 545.7 | 198.7 / 268.8 |
| CLK / D capacitance (fF) | 6.47 / 3.88 | 6.68 / 3.88 | 13.82 / 3.88 | 10.86 / 3.88 |
| leakage, mean of eight states (nW) | 1.627 | 1.641 | 3.225 | 3.124 |

At slow_1p08V_m40C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 |
| --- | --- | --- | --- | --- |
| clock-to-Q, Q rising / falling (ps) | 510.5 / 930.0 | 368.7 / 778.7 | 459.4 / 870.5 | 433.8 / 849.1 |
| Q transition, rising / falling (ps) | 196.1 / 228.9 | 267.9 / 229.9 | 191.8 / 232.1 | 424.8 / 235.9 |
| setup, D rising / falling (ps) | 31.2 / 43.8 | 43.8 / 100.0 | 50.0 / 62.5 | 56.2 / 106.2 |
| hold, D rising / falling (ps) | 390.6 / 400.8 | 157.0 / 177.3 | 380.5 / 385.5 | 141.8 / 172.3 |
| minimum pulse width, high / low (ps) | 385.1 / 530.7 | 214.6 / 291.3 | 337.5 / 553.2 | 202.7 / 268.8 |
| CLK / D capacitance (fF) | 6.49 / 3.89 | 6.70 / 3.89 | 13.85 / 3.89 | 10.89 / 3.89 |
| leakage, mean of eight states (nW) | 0.0180 | 0.0152 | 0.0365 | 0.0298 |

Q falls much later than it rises in every register because the new value reaches QB through the 0.36/0.50 load PMOS when a 0 is written, and through the NMOS pass stack when a 1 is written. The long load halves the write need of a single pass stack at the reduced CLKB level, which the low-swing registers need, and the twins share the core. The twins' hold is about 170 ps to 290 ps shorter, because their windows are 155 ps to 274 ps long where the low-swing registers' are 442 ps to 725 ps (window bench, clocked mode, signoff run at commit ae50401). A two-bit register loads CLK 1.6 to 2.1 times as much as a one-bit one, because each bit's CLK-gated pass devices hang on CLK.

### Agreement with signoff

signoff's arcs check simulates each table again at its own grid points. In `signoff run signoff/spire.toml --only logic,liberty,arcs` on the committed Liberty files of the design with the MIM capacitor, every delay and transition that arcs chose lay within 0.7% of ngspice (1.3 ps at most), pin capacitance within 0.8%, the CLK and Q energies within 0.6%, D's within 1.1% and the leakage states to the printed digits. Each setup, hold and pulse width worked 5% past its table value and was disturbed 30% short of it, at the grid point that arcs chose for it. D's rise plus fall energy came within 1.1%. D's energy depends on the clock level, because with CLK low the CLKB-gated pass devices are on and D's buffer also drives the middle of the pass stack, so D's tables are given for CLK low and CLK high (20.4 fJ for a rise and a fall at typ_1p20V_25C with CLK high, 24.3 fJ with CLK low). A first version with CLK low alone read 18% above signoff's run, which had taken CLK high. On the redesigned register the whole run (`signoff run signoff/spire.toml`) passed liberty (37 items) and arcs (57 items), with spire_plf1_1 added, in the CI run at commit 1ef2d43, liberty (53 items) and arcs (126 items), and with the two-bit registers, in the CI run at commit a5ef619, liberty (85 items) and arcs (329 items). With MF in the twins it passed liberty (85 items) and arcs (335 items) in the CI run at commit 33e2704. With the power-up header in spire_pl1_1 and spire_pl2_1 it passed liberty (85 items) and arcs (335 items) in the signoff run at commit ae50401. With the minimum pulse widths searched over both data values it passed liberty (85 items) and arcs (335 items) in the signoff run at commit e2e7184. The per-arc deviations above were not tabulated again.

## Comparison with the kit's flip-flops

The compare bench (benches/compare.tcl) runs the four registers, sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 from their own extracted netlists on the same stimulus, with RESET_B tied high and sg13g2_dfrbp_1's Q_N open. Each kit cell is run once a corner. The critical charge bench (benches/qcrit.tcl) strikes every node with a drain of the four registers and of sg13g2_dfrbp_1. Every figure below is from the compare and critical charge benches of the signoff run at commit ae50401.

Clock-to-Q is taken at 18.6 ps and 23.4 fF. Setup and hold come from the characteriser's searches at 18.6 ps on both pins, the larger of D rising and falling, and D-to-Q is clock-to-Q plus setup. Energy per cycle is at 250 MHz with a 2 fF load, counted as the energy bench counts it (VDD plus the charge that CLK and D deliver, static current included), with D changing in the stated share of cycles. Clock pin capacitance is the charge drawn over each clock edge and the 0.4 ns after it, over the swing. A register of several bits is run with every D on the same stimulus and each Q on its own load. Its clock-to-Q, setup and hold are those of its slowest bit and its energy is given a bit, while clock pin capacitance, leakage and area are those of the whole cell and are divided by the bits for the ratios to sg13g2_dfrbp_1. Leakage is the mean of CLK low and high with Q at 0 and 1 and D equal to Q, after 1 ms held. The critical charge is that of the lowest storage node, struck by its diffusion in both states and at both clock levels (doc/qcrit.md).

At typ_1p20V_25C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- | --- | --- |
| area, cell (um2) | 135.50 | 70.16 | 225.00 | 113.70 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 269.2 / 553.1 | 226.6 / 519.5 | 249.2 / 526.2 | 240.8 / 546.0 | 225.3 / 213.8 | 199.1 / 199.4 |
| setup (ps) | 37.5 | 62.5 | 43.8 | 68.8 | 168.8 | 175.0 |
| hold (ps) | 284.0 | 111.3 | 284.0 | 111.3 | -81.6 | -86.7 |
| D-to-Q (ps) | 590.6 | 582.0 | 569.9 | 614.7 | 394.1 | 374.4 |
| energy a bit at D activity 0 (fJ a cycle) | 44.06 | 35.18 | 39.37 | 24.95 | 26.76 | 26.76 |
| energy a bit at D activity 0.25 (fJ a cycle) | 54.33 | 45.23 | 49.47 | 35.08 | 35.36 | 34.55 |
| energy a bit at D activity 0.5 (fJ a cycle) | 64.57 | 55.26 | 59.50 | 45.18 | 43.92 | 42.28 |
| energy a bit at D activity 1 (fJ a cycle) | 85.02 | 75.30 | 79.55 | 65.40 | 61.04 | 57.72 |
| clock pin capacitance, cell (fF) | 6.51 | 6.80 | 13.43 | 11.02 | 3.28 | 3.29 |
| leakage, cell (nW) | 0.371 | 0.334 | 0.743 | 0.638 | 0.520 | 0.463 |
| lowest storage-node critical charge (fC) | 10.48 | 10.48 | 10.48 | 10.48 | 10.05 | not run |

At slow_1p08V_125C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- | --- | --- |
| area, cell (um2) | 135.50 | 70.16 | 225.00 | 113.70 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 454.1 / 918.1 | 365.9 / 849.6 | 414.3 / 870.9 | 399.7 / 908.2 | 354.7 / 345.6 | 313.9 / 322.3 |
| setup (ps) | 56.2 | 100.0 | 62.5 | 106.3 | 287.5 | 293.8 |
| hold (ps) | 466.8 | 177.3 | 456.6 | 172.3 | -132.4 | -137.5 |
| D-to-Q (ps) | 974.3 | 949.6 | 933.4 | 1014 | 642.2 | 616.0 |
| energy a bit at D activity 0 (fJ a cycle) | 35.99 | 28.62 | 31.91 | 20.14 | 21.52 | 21.52 |
| energy a bit at D activity 0.25 (fJ a cycle) | 44.27 | 36.65 | 40.00 | 28.26 | 28.48 | 27.83 |
| energy a bit at D activity 0.5 (fJ a cycle) | 52.53 | 44.66 | 48.06 | 36.34 | 35.40 | 34.09 |
| energy a bit at D activity 1 (fJ a cycle) | 68.99 | 60.67 | 64.14 | 52.49 | 49.22 | 46.59 |
| clock pin capacitance, cell (fF) | 6.29 | 6.61 | 12.54 | 10.79 | 3.17 | 3.17 |
| leakage, cell (nW) | 1.508 | 1.522 | 2.988 | 2.885 | 2.628 | 2.324 |
| lowest storage-node critical charge (fC) | 8.88 | 8.88 | 8.88 | 8.88 | 8.01 | not run |

At slow_1p08V_m40C:

| figure | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- | --- | --- |
| area, cell (um2) | 135.50 | 70.16 | 225.00 | 113.70 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 512.6 / 914.6 | 370.1 / 781.1 | 461.2 / 861.5 | 440.7 / 852.7 | 361.7 / 347.5 | 316.2 / 321.9 |
| setup (ps) | 43.8 | 100.0 | 62.5 | 106.3 | 287.5 | 293.8 |
| hold (ps) | 400.8 | 177.3 | 385.5 | 172.3 | -142.6 | -147.7 |
| D-to-Q (ps) | 958.4 | 881.1 | 924.0 | 958.9 | 649.2 | 615.7 |
| energy a bit at D activity 0 (fJ a cycle) | 36.65 | 29.33 | 31.85 | 20.42 | 21.65 | 21.65 |
| energy a bit at D activity 0.25 (fJ a cycle) | 44.94 | 37.05 | 39.86 | 28.20 | 28.54 | 27.90 |
| energy a bit at D activity 0.5 (fJ a cycle) | 53.18 | 44.74 | 47.81 | 35.96 | 35.38 | 34.12 |
| energy a bit at D activity 1 (fJ a cycle) | 69.65 | 60.14 | 63.71 | 51.43 | 49.07 | 46.51 |
| clock pin capacitance, cell (fF) | 6.29 | 6.67 | 12.51 | 10.82 | 3.20 | 3.20 |
| leakage, cell (nW) | 0.0183 | 0.0152 | 0.0370 | 0.0298 | 0.0208 | 0.0186 |
| lowest storage-node critical charge (fC) | 10.48 | 10.48 | 10.26 | 10.48 | 7.84 | not run |

sg13g2_dfrbpq_1 has no critical charge figure, because the critical charge bench strikes sg13g2_dfrbp_1 alone. The ratios of each register to sg13g2_dfrbp_1 are printed by the same runs, and the stretch rows of signoff/spire.toml record them against a bound of 1.

| ratio to sg13g2_dfrbp_1, corner | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 |
| --- | --- | --- | --- | --- |
| clock-to-Q, typ | 2.45 | 2.31 | 2.34 | 2.42 |
| clock-to-Q, 125 C | 2.59 | 2.40 | 2.46 | 2.56 |
| clock-to-Q, -40 C | 2.53 | 2.16 | 2.38 | 2.36 |
| D-to-Q, typ | 1.50 | 1.48 | 1.45 | 1.56 |
| D-to-Q, 125 C | 1.52 | 1.48 | 1.45 | 1.58 |
| D-to-Q, -40 C | 1.48 | 1.36 | 1.42 | 1.48 |
| energy a bit at activity 0, typ | 1.65 | 1.31 | 1.47 | 0.93 |
| energy a bit at activity 0, 125 C | 1.67 | 1.33 | 1.48 | 0.94 |
| energy a bit at activity 0, -40 C | 1.69 | 1.35 | 1.47 | 0.94 |
| energy a bit at activity 0.25, typ | 1.54 | 1.28 | 1.40 | 0.99 |
| energy a bit at activity 0.25, 125 C | 1.55 | 1.29 | 1.40 | 0.99 |
| energy a bit at activity 0.25, -40 C | 1.57 | 1.30 | 1.40 | 0.99 |
| energy a bit at activity 0.5, typ | 1.47 | 1.26 | 1.35 | 1.03 |
| energy a bit at activity 0.5, 125 C | 1.48 | 1.26 | 1.36 | 1.03 |
| energy a bit at activity 0.5, -40 C | 1.50 | 1.26 | 1.35 | 1.02 |
| energy a bit at activity 1, typ | 1.39 | 1.23 | 1.30 | 1.07 |
| energy a bit at activity 1, 125 C | 1.40 | 1.23 | 1.30 | 1.07 |
| energy a bit at activity 1, -40 C | 1.42 | 1.23 | 1.30 | 1.05 |
| clock pin capacitance a bit, typ | 1.99 | 2.07 | 2.05 | 1.68 |
| clock pin capacitance a bit, 125 C | 1.98 | 2.08 | 1.98 | 1.70 |
| clock pin capacitance a bit, -40 C | 1.97 | 2.09 | 1.96 | 1.69 |
| leakage a bit, typ | 0.71 | 0.64 | 0.71 | 0.61 |
| leakage a bit, 125 C | 0.57 | 0.58 | 0.57 | 0.55 |
| leakage a bit, -40 C | 0.88 | 0.73 | 0.89 | 0.72 |
| area a bit, typ | 2.58 | 1.33 | 2.14 | 1.08 |
| area a bit, 125 C | 2.58 | 1.33 | 2.14 | 1.08 |
| area a bit, -40 C | 2.58 | 1.33 | 2.14 | 1.08 |
| hold added (ps), typ | 366 | 193 | 366 | 193 |
| hold added (ps), 125 C | 599 | 310 | 589 | 305 |
| hold added (ps), -40 C | 543 | 320 | 528 | 315 |
| lowest storage-node critical charge, typ | 1.04 | 1.04 | 1.04 | 1.04 |
| lowest storage-node critical charge, 125 C | 1.11 | 1.11 | 1.11 | 1.11 |
| lowest storage-node critical charge, -40 C | 1.34 | 1.34 | 1.31 | 1.34 |

spire_plf2_1 is the register to choose where the swing does not matter. It is the only one below the kit flip-flop in energy a bit, 0.93 to 0.94 times sg13g2_dfrbp_1's with D still and 0.99 times at D activity 0.25, because two bits share one chain, and it spends 1.02 to 1.03 times the kit's energy at D activity 0.5 and 1.05 to 1.07 times when D changes every cycle. It takes 56.85 um2 a bit, 1.08 times the kit's, and its generator node meets the critical-charge row without a keeper. spire_plf1_1 spends 1.23 to 1.35 times the kit's energy, and its chain alone takes 18.51 fJ of its 45.34 fJ a cycle at typ_1p20V_25C on the energy bench, because C1 falls against MF on every rising edge (doc/pulse-generator.md, Full-swing twin). The low-swing registers spend 1.30 to 1.69 times the kit's energy a bit, and the C2 keeper alone takes 10.4 fJ a cycle in spire_pl1_1 (doc/qcrit.md, Generator node x2_c2). They hold D about 170 ps to 290 ps longer than their twins. Against the kit's flip-flops every register is slower from the clock, because a 0 reaches Q through the long load, and loads the clock pin about twice as much a bit, because each bit's CLK-gated pass devices hang on CLK. The lowest storage node of every register takes 1.04 to 1.34 times the kit flip-flop's critical charge.

### Checks of the bench

These checks were made on the design with the MIM capacitor and not repeated on the redesign, except where a line says so. The first two lines are from the CI run at commit 33e2704 and the next two from the CI run at commit 1ef2d43.

- The two-bit registers' clock-to-Q on the bench, 249.1 / 526.2 ps (spire_pl2_1) and 240.8 / 546.0 ps (spire_plf2_1) at typ_1p20V_25C, lies within 0.7% of their Liberty (248.2 / 529.4 ps and 240.4 / 545.1 ps), and their energy a bit at activity 0.25, 48.85 fJ and 35.08 fJ, within 0.4% of the energy bench's 49.00 fJ and 35.15 fJ.
- spire_plf1_1's clock-to-Q on the bench, 226.6 / 519.5 ps at typ_1p20V_25C, lies within 0.3% of its Liberty (226.5 / 518.4 ps), and its energy at activity 0.25, 45.23 fJ, within 0.3% of the energy bench's 45.34 fJ.
- sg13g2_dfrbpq_1's larger clock-to-Q on the bench lies 10.2% (typ_1p20V_25C) and 8.7% (slow_1p08V_125C) below the kit's Liberty at the same point. The row kit_cq holds only sg13g2_dfrbp_1 to 10% (9.4% and 7.9% in the same run), so nothing judges sg13g2_dfrbpq_1's figure, and its typical clock-to-Q in the tables above may read about 10% fast.
- sg13g2_dfrbp_1's figures are the same to the printed digit as in the run before the twin, when the bench ran it beside spire_pl1_1 alone.
- The kit's Liberty gives sg13g2_dfrbp_1 a clock-to-Q of 248.6 ps rising and 223.7 ps falling at this point at typ_1p20V_25C, and 385.3 ps and 354.3 ps at slow_1p08V_125C. The bench's larger value lies 9.4% and 7.9% below them, inside the 10% of the row kit_cq. The kit ships no Liberty for slow_1p08V_m40C.
- The characteriser's own clock-to-Q runs at the same point, which start from a preset state, gave 200.4 / 291.9 ps (spire_pl1_1) and 225.4 / 213.4 ps (sg13g2_dfrbp_1) at typ_1p20V_25C, against the bench's 200.7 / 291.0 ps and 225.3 / 213.8 ps. Over the three corners the two differ by 3.9 ps (0.8%) at most, for spire_pl1_1's falling Q at slow_1p08V_125C.
- The leakage of the four states after 1 ms held equals the characteriser's operating points of the same states (0.3742 nW at typ_1p20V_25C, both ways).
- The energy at activity 0.25 is 51.61 fJ against the energy bench's 51.74 fJ for the same register at typ_1p20V_25C. On the redesign it is 43.10 fJ against the energy bench's 43.22 fJ, in the same signoff run.
- Clock pin capacitance over the clock ramps alone was checked with a second simulation that drove CLK through 20 kOhm and 40 kOhm and took C from the delay to 50%: 7.92 fF and 7.94 fF against the bench's 7.66 fF (spire_pl1_1), and 2.36 fF and 2.37 fF against 2.38 fF (sg13g2_dfrbp_1). The figure in the table also counts the 0.4 ns after the ramp and agrees with the Liberty (8.98 fF against 9.03 fF).
