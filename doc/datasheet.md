# spire_pl1_1 and spire_plf1_1

spire_pl1_1 and spire_plf1_1 are one-bit positive-edge registers for the IHP SG13G2 process at 1.2 V. Each holds one DCVSPG latch (spire_dcvspg) and a pulse generator of its own, which opens the latch for a short window after each rising edge of CLK. In spire_pl1_1 the generator spire_pg1 gives the window clock CLKB a reduced high level, about 0.19 V below VDD at the typical corner. spire_plf1_1 is its full-swing twin: spire_pgf1 runs its last stage from VDD and has no header and no reservoir, so CLKB swings rail to rail and the chain can be short (doc/pulse-generator.md, Full-swing twin). To static timing both cells are ordinary flip-flops, and the window clock never leaves them.

## Pins

Both registers have the same pins.

| pin | direction | function | capacitance, typ_1p20V_25C (spire_pl1_1, spire_plf1_1) | limit |
| --- | --- | --- | --- | --- |
| D | input | data, taken on the rising edge of CLK | 4.00 fF, 4.00 fF | transition at most 0.8 ns |
| CLK | input | clock, rising edge | 6.56 fF, 6.61 fF | transition at most 0.4 ns |
| Q | output | stored bit | | load at most 0.3 pF |
| VDD | supply | 1.2 V, on the upper Metal1 rail | | |
| VSS | ground | on the lower Metal1 rail | | |

The Liberty function is `ff (IQ, IQN)` with `clocked_on : "CLK"` and `next_state : "D"`, and Q is IQ. The registers power up unknown. The Verilog models (verilog/spire_pl1_1.v, verilog/spire_plf1_1.v) are written by char/verilog.tcl from the typical Liberty file and carry its specify delays and checks.

| cell | width x height | area |
| --- | --- | --- |
| spire_pl1_1 | 25.92 um x 5.04 um (54 sites) | 130.64 um2 |
| spire_plf1_1 | 13.44 um x 5.04 um (28 sites) | 67.74 um2 |

Both cells sit on the site spire_core, with their rails on the cell edges. spire_pl1_1 is wider by its thick-oxide reservoir (10.6 um), its header and its longer MPB.

The clock transition is limited to 0.4 ns because the window narrows as the clock edge slows. On the extracted netlist of spire_pl1_1 at typ_1p20V_25C, the register still captured a 0 with a 1.0 ns clock slew and failed to capture it with 1.263 ns (probe runs during the first characterisation, not repeated in CI). spire_plf1_1's chain is the shortest that the characteriser can tabulate at a 0.4 ns clock transition, so it has no such reserve: with MPB at 0.36/0.27 the characteriser finds no capture at that transition at typ_1p20V_25C.

## Timing and power views

lib/spire_typ_1p20V_25C.lib, lib/spire_slow_1p08V_125C.lib and lib/spire_slow_1p08V_m40C.lib are written by char/char.tcl from the netlist that `signoff extract` writes, with the models and corners of the locked limits. `make char` rebuilds them into build/lib, and signoff's rebuilt check holds the committed files to the rebuilt ones.

| table | index 1 | index 2 |
| --- | --- | --- |
| clock-to-Q delay and transition, Q's internal energy (7 by 7) | CLK transition 0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4 ns | load 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| setup and hold on D (3 by 3) | D transition 0.0186, 0.25, 0.8 ns | CLK transition 0.0186, 0.15, 0.4 ns |
| minimum pulse width on CLK, high and low (3) | CLK transition 0.0186, 0.15, 0.4 ns | |
| CLK internal energy (7), and D internal energy with CLK low and high (3) | that pin's transition | |

Delays are taken from 50% to 50% and transitions from 20% to 80%, with inputs driven by straight ramps. Every measured clock edge follows a sharp rising edge 4 ns earlier, so that the generator is at its clocked levels. Each run starts from the state that one reference run of its corner reaches 2.6 ns into that sequence, set by `.ic` on every net, and the measured edge starts 1.7 ns later. In a probe run of spire_pl1_1 at typ_1p20V_25C with a 5 fF load, clock-to-Q from the preset state matched that of the whole sequence to 0.002 ps.

Setup is the latest D change for which clock-to-Q stays within 10% of its value with D long settled. Hold is the earliest D change after the edge for which Q reaches the captured value, never again crosses half swing towards the new one, and ends within 10% of the captured rail. The minimum pulse widths are the shortest high pulse, and the shortest low pulse before the next rising edge, after which the register captures within the same 10% push-out. A trial in which Q does not switch is a failed trial. Every search simulates both ends of its bracket first and stops with the deck's name unless exactly the upper end passes, then halves the bracket 8 times and reports its passing end. The brackets are -0.8 ns to 0.8 ns for setup and -0.3 ns to 1.0 ns for hold, which gives steps of 6.3 ps and 5.1 ps.

Setup is positive by this definition. D must cross the cell's two-inverter input buffer before the pass devices open, or clock-to-Q grows by more than 10%. The latch would still capture D later than that, inside the window, but with a longer clock-to-Q.

Internal energy is the energy from VDD less the static current and, for a rising Q, less the load's C·V², taken over at least 2 ns from 50 ps before the edge because the generator is still settling 1 ns after it. The CLK tables hold the energy of clock edges that leave Q alone, whatever D and Q are. Q's tables hold what a rising clock edge that switches Q adds to that edge's own energy, so a tool that adds up the pins that switch gets the whole edge. Leakage is the operating point of each of the eight states of CLK, D and Q, each started from a run that reached that state.

A register of several bits has an ff group, pins and tables of its own for each bit, numbered as its pins are (`ff (IQ0, IQN0)` with `next_state : "D0"`, and Q0 is IQ0). Every bit is simulated in one deck, each D on its own offset in the setup and hold searches. The delay runs switch every bit at once, and each Q's energy is an equal share of what the switching adds. D's energy is likewise an equal share of the energy of every D moving at once. Leakage is given for the eight states in which every bit has the same D and Q, and the cell's leakage is their mean.

The searches run with ngspice's default trtol, and the delay, energy and capacitance runs with the tolerances of signoff's own arcs runs (trtol 0.15). The setup, hold and width searches of spire_pl1_1 were run once with the tighter tolerances too, at typ_1p20V_25C and slow_1p08V_m40C (42 table points, with the earlier setup bracket of -0.9 ns to 0.5 ns). 7 points moved by one search step, 4 ps to 9 ps, some each way, and the rest matched.

### Characterisation runs

`make char` characterises both registers at the three corners in one run. In the characterisation stage of the CI run at commit 1ef2d43 it made 2982 ngspice runs in 54 processes, 1491 and 27 for each register.

| job, per register and corner | runs |
| --- | --- |
| preset state | 1 |
| delay, transition and Q energy | 49 |
| setup, D rising and falling | 93 each |
| hold, D rising and falling | 90 each |
| pulse widths | 66 |
| pins, energy and leakage | 15 |

### Figures from the Liberty files

At a CLK transition of 18.6 ps and, for delays, a load of 23.4 fF, from the committed Liberty files:

| figure | spire_pl1_1 typ | spire_plf1_1 typ | spire_pl1_1 slow 125 C | spire_plf1_1 slow 125 C | spire_pl1_1 slow -40 C | spire_plf1_1 slow -40 C |
| --- | --- | --- | --- | --- | --- | --- |
| clock-to-Q, Q rising / falling (ps) | 261.2 / 550.7 | 221.3 / 506.9 | 435.9 / 911.1 | 357.8 / 830.4 | 488.0 / 911.6 | 388.3 / 802.4 |
| Q transition, rising / falling (ps) | 128.8 / 186.7 | 145.0 / 179.9 | 203.6 / 300.2 | 237.3 / 291.7 | 203.2 / 227.6 | 319.4 / 231.6 |
| setup, D rising / falling, D 18.6 ps (ps) | 37.5 / 43.8 | 31.3 / 62.5 | 50.0 / 62.5 | 50.0 / 93.8 | 37.5 / 56.2 | 50.0 / 93.8 |
| hold, D rising / falling, D 18.6 ps (ps) | 248.4 / 243.4 | 101.2 / 111.3 | 410.9 / 405.9 | 162.1 / 177.3 | 344.9 / 360.2 | 152.0 / 172.3 |
| minimum pulse width, high / low (ps) | 182.8 / 201.5 | 127.3 / 156.6 | 301.8 / 321.2 | 198.7 / 253.9 | 349.4 / 321.2 | 198.7 / 261.4 |
| CLK / D capacitance (fF) | 6.56 / 4.00 | 6.61 / 4.00 | 6.44 / 3.88 | 6.49 / 3.88 | 6.46 / 3.90 | 6.51 / 3.89 |
| leakage, mean of eight states (nW) | 0.346 | 0.338 | 1.533 | 1.552 | 0.016 | 0.015 |

Q falls much later than it rises in both registers because the new value reaches QB through the 0.36/0.50 load PMOS when a 0 is written, and through the NMOS pass stack when a 1 is written. The long load halves the write need of a single pass stack at a CLKB of 0.90 V, which spire_pl1_1 needs, and the twin shares the core. The twin's hold is 137 ps to 234 ps shorter, because its window is 179 ps to 285 ps long where spire_pl1_1's is 397 ps to 649 ps (window bench).

### Agreement with signoff

signoff's arcs check simulates each table again at its own grid points. In `signoff run signoff/spire.toml --only logic,liberty,arcs` on the committed Liberty files of the design with the MIM capacitor, every delay and transition that arcs chose lay within 0.7% of ngspice (1.3 ps at most), pin capacitance within 0.8%, the CLK and Q energies within 0.6%, D's within 1.1% and the leakage states to the printed digits. Each setup, hold and pulse width worked 5% past its table value and was disturbed 30% short of it, at the grid point that arcs chose for it. D's rise plus fall energy came within 1.1%. D's energy depends on the clock level, because with CLK low the CLKB-gated pass devices are on and D's buffer also drives the middle of the pass stack, so D's tables are given for CLK low and CLK high (20.4 fJ for a rise and a fall at typ_1p20V_25C with CLK high, 24.3 fJ with CLK low). A first version with CLK low alone read 18% above signoff's run, which had taken CLK high. On the redesigned register the whole run (`signoff run signoff/spire.toml`) passed liberty (37 items) and arcs (57 items), and with spire_plf1_1 added, in the CI run at commit 1ef2d43, liberty (53 items) and arcs (126 items). The per-arc deviations above were not tabulated again.

## Comparison with the kit's flip-flops

The compare bench (benches/compare.tcl) runs spire_pl1_1, spire_plf1_1, sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 from their own extracted netlists on the same stimulus, with RESET_B tied high and sg13g2_dfrbp_1's Q_N open. Each kit cell is run once a corner. The critical charge bench (benches/qcrit.tcl) strikes every node with a drain of the two registers and of sg13g2_dfrbp_1. Every figure below is from the compare and critical charge benches of the CI run at commit 1ef2d43, except where a cell says otherwise.

Clock-to-Q is taken at 18.6 ps and 23.4 fF. Setup and hold come from the characteriser's searches at 18.6 ps on both pins, the larger of D rising and falling, and D-to-Q is clock-to-Q plus setup. Energy per cycle is at 250 MHz with a 2 fF load, counted as the energy bench counts it (VDD plus the charge that CLK and D deliver, static current included), with D changing in the stated share of cycles. Clock pin capacitance is the charge drawn over each clock edge and the 0.4 ns after it, over the swing. A register of several bits is run with every D on the same stimulus and each Q on its own load. Its clock-to-Q, setup and hold are those of its slowest bit and its energy is given per bit, while clock pin capacitance, leakage and area are those of the whole cell and are divided by the bits for the ratios to sg13g2_dfrbp_1. Leakage is the mean of CLK low and high with Q at 0 and 1 and D equal to Q, after 1 ms held. The critical charge is that of the lowest storage node, struck by its diffusion in both states and at both clock levels (doc/qcrit.md).

At typ_1p20V_25C:

| figure | spire_pl1_1 | spire_plf1_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- |
| area (um2) | 130.64 | 67.74 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 261.3 / 544.4 | 221.2 / 507.9 | 225.3 / 213.8 | 199.1 / 199.4 |
| setup (ps) | 43.8 | 62.5 | 168.8 | 175.0 |
| hold (ps) | 248.4 | 111.3 | -81.6 | -86.7 |
| D-to-Q (ps) | 588.1 | 570.4 | 394.1 | 374.4 |
| energy at D activity 0 (fJ a cycle) | 32.91 | 28.51 | 26.76 | 26.76 |
| energy at D activity 0.25 (fJ a cycle) | 43.10 | 38.53 | 35.36 | 34.55 |
| energy at D activity 0.5 (fJ a cycle) | 53.29 | 48.53 | 43.93 | 42.28 |
| energy at D activity 1 (fJ a cycle) | 73.62 | 68.50 | 61.04 | 57.72 |
| clock pin capacitance (fF) | 6.52 | 6.57 | 3.28 | 3.29 |
| leakage (nW) | 0.328 | 0.320 | 0.520 | 0.463 |
| lowest storage-node critical charge (fC) | 10.48 | 10.48 | 10.05 | not run |

At slow_1p08V_125C:

| figure | spire_pl1_1 | spire_plf1_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- |
| area (um2) | 130.64 | 67.74 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 438.1 / 902.2 | 358.0 / 832.9 | 354.7 / 345.6 | 313.9 / 322.3 |
| setup (ps) | 62.5 | 93.8 | 287.5 | 293.8 |
| hold (ps) | 410.9 | 177.3 | -132.4 | -137.5 |
| D-to-Q (ps) | 964.7 | 926.7 | 642.2 | 616.0 |
| energy at D activity 0 (fJ a cycle) | 26.31 | 23.01 | 21.52 | 21.52 |
| energy at D activity 0.25 (fJ a cycle) | 34.52 | 31.02 | 28.49 | 27.83 |
| energy at D activity 0.5 (fJ a cycle) | 42.71 | 39.01 | 35.40 | 34.09 |
| energy at D activity 1 (fJ a cycle) | 59.06 | 54.96 | 49.22 | 46.59 |
| clock pin capacitance (fF) | 6.28 | 6.44 | 3.17 | 3.16 |
| leakage (nW) | 1.41 | 1.43 | 2.63 | 2.32 |
| lowest storage-node critical charge (fC) | 8.88 | 8.88 | 8.01 | not run |

At slow_1p08V_m40C:

| figure | spire_pl1_1 | spire_plf1_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- |
| area (um2) | 130.64 | 67.74 | 52.62 | 48.99 |
| clock-to-Q, rising / falling (ps) | 487.2 / 892.2 | 387.9 / 801.8 | 361.7 / 347.4 | 316.2 / 321.9 |
| setup (ps) | 56.2 | 93.8 | 287.5 | 293.8 |
| hold (ps) | 360.2 | 172.3 | -142.6 | -147.7 |
| D-to-Q (ps) | 948.4 | 895.5 | 649.2 | 615.7 |
| energy at D activity 0 (fJ a cycle) | 26.12 | 23.05 | 21.65 | 21.64 |
| energy at D activity 0.25 (fJ a cycle) | 34.30 | 30.79 | 28.54 | 27.89 |
| energy at D activity 0.5 (fJ a cycle) | 42.43 | 38.51 | 35.39 | 34.10 |
| energy at D activity 1 (fJ a cycle) | 58.67 | 53.94 | 49.08 | 46.49 |
| clock pin capacitance (fF) | 6.33 | 6.49 | 3.20 | 3.20 |
| leakage (nW) | 0.0161 | 0.0148 | 0.0208 | 0.0186 |
| lowest storage-node critical charge (fC) | 10.48 | 10.48 | 8.01 | not run |

sg13g2_dfrbpq_1 has no critical charge figure, because the critical charge bench strikes sg13g2_dfrbp_1 alone.
The ratios of each register to sg13g2_dfrbp_1 are printed by the same runs, and the stretch rows of signoff/spire.toml record them against a bound of 1.

| ratio to sg13g2_dfrbp_1 | spire_pl1_1 typ | spire_plf1_1 typ | spire_pl1_1 slow 125 C | spire_plf1_1 slow 125 C | spire_pl1_1 slow -40 C | spire_plf1_1 slow -40 C |
| --- | --- | --- | --- | --- | --- | --- |
| clock-to-Q | 2.42 | 2.25 | 2.54 | 2.35 | 2.47 | 2.22 |
| D-to-Q | 1.49 | 1.45 | 1.50 | 1.44 | 1.46 | 1.38 |
| energy at activity 0 | 1.23 | 1.06 | 1.22 | 1.07 | 1.21 | 1.06 |
| energy at activity 0.25 | 1.22 | 1.09 | 1.21 | 1.09 | 1.20 | 1.08 |
| energy at activity 0.5 | 1.21 | 1.10 | 1.21 | 1.10 | 1.20 | 1.09 |
| energy at activity 1 | 1.21 | 1.12 | 1.20 | 1.12 | 1.20 | 1.10 |
| clock pin capacitance | 1.99 | 2.00 | 1.98 | 2.03 | 1.98 | 2.03 |
| leakage | 0.63 | 0.61 | 0.54 | 0.55 | 0.78 | 0.71 |
| area | 2.48 | 1.29 | 2.48 | 1.29 | 2.48 | 1.29 |
| hold added (ps) | 330 | 193 | 543 | 310 | 503 | 315 |
| lowest storage-node critical charge | 1.04 | 1.04 | 1.11 | 1.11 | 1.31 | 1.31 |
spire_plf1_1 is the register to choose where the swing does not matter. It spends 0.89 to 0.90 times spire_pl1_1's energy at D activity 0.25, takes half its area, holds D 137 ps to 234 ps less and is 36 ps to 90 ps faster from the clock. Against the kit's flip-flops both registers are slower from the clock, because a 0 reaches Q through the long load, and both load the clock pin twice as much, because the chain's first stage and both CLK-gated pass devices hang on CLK. spire_plf1_1 spends 1.08 to 1.09 times sg13g2_dfrbp_1's energy at activity 0.25, and 1.10 to 1.12 times sg13g2_dfrbpq_1's, which has no Q_N. Its lowest storage node takes the same critical charge as spire_pl1_1's, 1.04 to 1.31 times the kit flip-flop's. The generator's C2 node upsets at a lower charge in both registers (doc/qcrit.md). spire_pl2_1 and spire_pl4_1, which share one generator among two and four latches, are where the energy a bit is expected to fall below the kit's.

### Checks of the bench

These checks were made on the design with the MIM capacitor and not repeated on the redesign, except where a line says so. The first three lines are from the CI run at commit 1ef2d43.

- spire_plf1_1's clock-to-Q on the bench, 221.2 / 507.9 ps at typ_1p20V_25C, lies within 0.2% of its Liberty (221.3 / 506.9 ps), and its energy at activity 0.25, 38.53 fJ, within 0.2% of the energy bench's 38.60 fJ.
- sg13g2_dfrbpq_1's larger clock-to-Q on the bench lies 10.2% (typ_1p20V_25C) and 8.7% (slow_1p08V_125C) below the kit's Liberty at the same point. The row kit_cq holds only sg13g2_dfrbp_1 to 10% (9.4% and 7.9% in the same run), so nothing judges sg13g2_dfrbpq_1's figure, and its typical clock-to-Q in the tables above may read about 10% fast.
- sg13g2_dfrbp_1's figures are the same to the printed digit as in the run before the twin, when the bench ran it beside spire_pl1_1 alone.
- The kit's Liberty gives sg13g2_dfrbp_1 a clock-to-Q of 248.6 ps rising and 223.7 ps falling at this point at typ_1p20V_25C, and 385.3 ps and 354.3 ps at slow_1p08V_125C. The bench's larger value lies 9.4% and 7.9% below them, inside the 10% of the row kit_cq. The kit ships no Liberty for slow_1p08V_m40C.
- The characteriser's own clock-to-Q runs at the same point, which start from a preset state, gave 200.4 / 291.9 ps (spire_pl1_1) and 225.4 / 213.4 ps (sg13g2_dfrbp_1) at typ_1p20V_25C, against the bench's 200.7 / 291.0 ps and 225.3 / 213.8 ps. Over the three corners the two differ by 3.9 ps (0.8%) at most, for spire_pl1_1's falling Q at slow_1p08V_125C.
- The leakage of the four states after 1 ms held equals the characteriser's operating points of the same states (0.3742 nW at typ_1p20V_25C, both ways).
- The energy at activity 0.25 is 51.61 fJ against the energy bench's 51.74 fJ for the same register at typ_1p20V_25C. On the redesign it is 43.10 fJ against the energy bench's 43.22 fJ, in the same signoff run.
- Clock pin capacitance over the clock ramps alone was checked with a second simulation that drove CLK through 20 kOhm and 40 kOhm and took C from the delay to 50%: 7.92 fF and 7.94 fF against the bench's 7.66 fF (spire_pl1_1), and 2.36 fF and 2.37 fF against 2.38 fF (sg13g2_dfrbp_1). The figure in the table also counts the 0.4 ns after the ramp and agrees with the Liberty (8.98 fF against 9.03 fF).
