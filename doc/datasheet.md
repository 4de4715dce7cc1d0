# spire_pl1_1

spire_pl1_1 is a one-bit positive-edge register for the IHP SG13G2 process at 1.2 V. It holds one DCVSPG latch and its own low-swing pulse generator, spire_pg1, which opens the latch for a short window after each rising edge of CLK. To static timing the cell is an ordinary flip-flop, and the low-swing clock never leaves it.

## Pins

| pin | direction | function | capacitance, typ_1p20V_25C | limit |
| --- | --- | --- | --- | --- |
| D | input | data, taken on the rising edge of CLK | 4.00 fF | transition at most 0.8 ns |
| CLK | input | clock, rising edge | 6.56 fF | transition at most 0.4 ns |
| Q | output | stored bit | | load at most 0.3 pF |
| VDD | supply | 1.2 V, on the upper Metal1 rail | | |
| VSS | ground | on the lower Metal1 rail | | |

The Liberty function is `ff (IQ, IQN)` with `clocked_on : "CLK"` and `next_state : "D"`, and Q is IQ. The register powers up unknown. The Verilog model (verilog/spire_pl1_1.v) is written by char/verilog.tcl from the typical Liberty file and carries its specify delays and checks.

The cell is 16.32 um by 5.04 um (82.25 um2) on the site spire_core, with its rails on the cell edges.

The clock transition is limited to 0.4 ns because the window narrows as the clock edge slows. On the extracted netlist at typ_1p20V_25C, the register still captured a 0 with a 1.0 ns clock slew and failed to capture it with 1.263 ns. These were probe runs during characterisation and are not repeated in CI.

## Timing and power views

lib/spire_typ_1p20V_25C.lib, lib/spire_slow_1p08V_125C.lib and lib/spire_slow_1p08V_m40C.lib are written by char/char.tcl from the netlist that `signoff extract` writes, with the models and corners of the locked limits. `make char` rebuilds them into build/lib, and signoff's rebuilt check holds the committed files to the rebuilt ones.

| table | index 1 | index 2 |
| --- | --- | --- |
| clock-to-Q delay and transition, Q's internal energy (7 by 7) | CLK transition 0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4 ns | load 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF |
| setup and hold on D (3 by 3) | D transition 0.0186, 0.25, 0.8 ns | CLK transition 0.0186, 0.15, 0.4 ns |
| minimum pulse width on CLK, high and low (3) | CLK transition 0.0186, 0.15, 0.4 ns | |
| CLK internal energy (7), and D internal energy with CLK low and high (3) | that pin's transition | |

Delays are taken from 50% to 50% and transitions from 20% to 80%, with inputs driven by straight ramps. Every measured clock edge follows a sharp rising edge 4 ns earlier, so that the generator is at its clocked levels. Each run starts from the state that one reference run of its corner reaches 2.6 ns into that sequence, set by `.ic` on every net, and the measured edge starts 1.7 ns later. In a probe run at typ_1p20V_25C with a 5 fF load, clock-to-Q from the preset state matched that of the whole sequence to 0.002 ps.

Setup is the latest D change for which clock-to-Q stays within 10% of its value with D long settled. Hold is the earliest D change after the edge for which Q reaches the captured value, never again crosses half swing towards the new one, and ends within 10% of the captured rail. The minimum pulse widths are the shortest high pulse, and the shortest low pulse before the next rising edge, after which the register captures within the same 10% push-out. A trial in which Q does not switch is a failed trial. Every search simulates both ends of its bracket first and stops with the deck's name unless exactly the upper end passes, then halves the bracket 8 times and reports its passing end. The brackets are -0.8 ns to 0.8 ns for setup and -0.3 ns to 1.0 ns for hold, which gives steps of 6.3 ps and 5.1 ps.

Setup is positive by this definition. D must cross the cell's two-inverter input buffer before the pass devices open, or clock-to-Q grows by more than 10%. The latch would still capture D later than that, inside the window, but with a longer clock-to-Q.

Internal energy is the energy from VDD less the static current and, for a rising Q, less the load's C·V². The CLK tables hold the energy of clock edges that leave Q alone (`when : "(D&Q)|(!D&!Q)"`), and Q's tables hold that of a rising clock edge that switches Q. Leakage is the operating point of each of the eight states of CLK, D and Q, each started from a run that reached that state.

The searches run with ngspice's default trtol, and the delay, energy and capacitance runs with the tolerances of signoff's own arcs runs (trtol 0.15). The setup, hold and width searches were run once with the tighter tolerances too, at typ_1p20V_25C and slow_1p08V_m40C (42 table points, with the earlier setup bracket of -0.9 ns to 0.5 ns). 7 points moved by one search step, 4 ps to 9 ps, some each way, and the rest matched.

### Characterisation runs

`make char` on the redesigned register (8 workers) made 1491 ngspice runs in 27 processes in 29.0 s of wall time and 151.3 s of processor time, or 2.5 core-minutes for the three corners. The job counts per corner are those of the table below, which gives the seconds of the earlier two-worker CI run of the design with the MIM capacitor.

| job, per corner | runs | seconds, typ / slow 125 C / slow -40 C |
| --- | --- | --- |
| preset state | 1 | 3.4 / 2.3 / 2.3 |
| delay, transition and Q energy | 49 | 22.0 / 21.0 / 27.1 |
| setup, D rising and falling | 93 each | 8.8 and 10.1 / 8.4 and 9.9 / 11.3 and 12.4 |
| hold, D rising and falling | 90 each | 10.3 and 10.0 / 9.6 and 8.1 / 11.9 and 11.5 |
| pulse widths | 66 | 10.4 / 9.2 / 12.6 |
| pins, energy and leakage | 15 | 10.0 / 10.1 / 12.9 |

### Figures from the Liberty files

At a CLK transition of 18.6 ps and, for delays, a load of 23.4 fF, from the committed Liberty files:

| figure | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C |
| --- | --- | --- | --- |
| clock-to-Q, Q rising / falling | 261.2 / 550.7 ps | 435.9 / 911.1 ps | 488.0 / 911.6 ps |
| Q transition, rising / falling | 128.8 / 186.7 ps | 203.6 / 300.2 ps | 203.2 / 227.6 ps |
| setup, D rising / falling (D 18.6 ps) | 37.5 / 43.8 ps | 50.0 / 62.5 ps | 37.5 / 56.2 ps |
| hold, D rising / falling (D 18.6 ps) | 248.4 / 243.4 ps | 410.9 / 405.9 ps | 344.9 / 360.2 ps |
| minimum pulse width, high / low | 182.8 / 201.5 ps | 301.8 / 321.2 ps | 349.4 / 321.2 ps |
| CLK / D capacitance | 6.56 / 4.00 fF | 6.44 / 3.88 fF | 6.46 / 3.90 fF |
| leakage, mean of eight states | 0.346 nW | 1.533 nW | 0.016 nW |

Q falls much later than it rises because the new value reaches QB through the 0.36/0.50 load PMOS when a 0 is written, and through the NMOS pass stack when a 1 is written. The long load halves the write need of a single pass stack at a CLKB of 0.90 V, and its price is this clock-to-Q.

### Agreement with signoff

signoff's arcs check simulates each table again at its own grid points. In `signoff run signoff/spire.toml --only logic,liberty,arcs` on the committed Liberty files of the design with the MIM capacitor, every delay and transition that arcs chose lay within 0.7% of ngspice (1.3 ps at most), pin capacitance within 0.8%, the CLK and Q energies within 0.6%, D's within 1.1% and the leakage states to the printed digits. Each setup, hold and pulse width worked 5% past its table value and was disturbed 30% short of it, at the grid point that arcs chose for it. D's rise plus fall energy came within 1.1%. D's energy depends on the clock level, because with CLK low the CLKB-gated pass devices are on and D's buffer also drives the middle of the pass stack, so D's tables are given for CLK low and CLK high (20.4 fJ for a rise and a fall at typ_1p20V_25C with CLK high, 24.3 fJ with CLK low). A first version with CLK low alone read 18% above signoff's run, which had taken CLK high. On the redesigned register the whole run (`signoff run signoff/spire.toml`) passed liberty (37 items) and arcs (57 items); the per-arc deviations above were not tabulated again.

## Comparison with sg13g2_dfrbp_1

The compare bench (benches/compare.tcl) runs spire_pl1_1 and the kit's sg13g2_dfrbp_1 from their own extracted netlists on the same stimulus, with RESET_B tied high and Q_N open. The figures below are from the compare bench of one run of `signoff run signoff/spire.toml` on the redesigned register, after the Liberty files above were written.

Clock-to-Q is taken at 18.6 ps and 23.4 fF. Setup and hold come from the characteriser's searches at 18.6 ps on both pins, the larger of D rising and falling, and D-to-Q is clock-to-Q plus setup. Energy per cycle is at 250 MHz with a 2 fF load, counted as the energy bench counts it (VDD plus the charge that CLK and D deliver, static current included), with D changing in the stated share of cycles. Clock pin capacitance is the charge drawn over each clock edge and the 0.4 ns after it, over the swing. Leakage is the mean of CLK low and high with Q at 0 and 1 and D equal to Q, after 1 ms held.

| figure | spire_pl1_1 typ | sg13g2_dfrbp_1 typ | spire_pl1_1 slow 125 C | sg13g2_dfrbp_1 slow 125 C | spire_pl1_1 slow -40 C | sg13g2_dfrbp_1 slow -40 C |
| --- | --- | --- | --- | --- | --- | --- |
| clock-to-Q, rising / falling (ps) | 261.3 / 544.4 | 225.3 / 213.8 | 438.1 / 902.2 | 354.7 / 345.6 | 487.2 / 892.2 | 361.7 / 347.4 |
| setup (ps) | 43.8 | 168.8 | 62.5 | 287.5 | 56.2 | 287.5 |
| hold (ps) | 248.4 | -81.6 | 410.9 | -132.4 | 360.2 | -142.6 |
| D-to-Q (ps) | 588.1 | 394.1 | 964.7 | 642.2 | 948.4 | 649.2 |
| energy at D activity 0 (fJ a cycle) | 32.91 | 26.76 | 26.31 | 21.52 | 26.12 | 21.65 |
| energy at D activity 0.25 (fJ a cycle) | 43.10 | 35.36 | 34.52 | 28.49 | 34.30 | 28.54 |
| energy at D activity 0.5 (fJ a cycle) | 53.29 | 43.93 | 42.71 | 35.40 | 42.43 | 35.39 |
| energy at D activity 1 (fJ a cycle) | 73.62 | 61.04 | 59.06 | 49.22 | 58.67 | 49.08 |
| clock pin capacitance (fF) | 6.52 | 3.28 | 6.28 | 3.17 | 6.33 | 3.20 |
| leakage (nW) | 0.328 | 0.521 | 1.414 | 2.628 | 0.0161 | 0.0208 |
| area (um2) | 130.64 | 52.62 | 130.64 | 52.62 | 130.64 | 52.62 |

The same runs print the ratios of spire_pl1_1 to sg13g2_dfrbp_1, which the stretch rows of signoff/spire.toml record against a bound of 1.

| ratio | typ | slow 125 C | slow -40 C |
| --- | --- | --- | --- |
| clock-to-Q | 2.42 | 2.54 | 2.47 |
| D-to-Q | 1.49 | 1.50 | 1.46 |
| energy at activity 0 / 0.25 / 0.5 / 1 | 1.23 / 1.22 / 1.21 / 1.21 | 1.22 / 1.21 / 1.21 / 1.20 | 1.21 / 1.20 / 1.20 / 1.20 |
| clock pin capacitance | 1.99 | 1.98 | 1.98 |
| leakage | 0.63 | 0.54 | 0.78 |
| area | 2.48 | 2.48 | 2.48 |
| hold added (ps) | 330 | 543 | 503 |

Against the design with the MIM capacitor (energy at activity 0.25 of 1.46, 1.45 and 1.44 times the kit's, clock pin 2.74 times, area 1.56 times, clock-to-Q 1.29 to 1.43 times), the redesigned register spends 16% to 17% less and loads the clock a quarter less, but it is 59% larger and much slower from the clock, and it holds D longer. The area is the thick-oxide reservoir's, and the clock-to-Q and hold are the price of single pass stacks at a CLKB of 0.90 V (Pulse generator, Redesign within Metal2). At activity 0.25 it still spends 1.20 to 1.22 times the kit flip-flop's energy, and its chain, last stage and clock pin take 33.2 fJ of its 43.2 fJ at the typical corner. spire_pl2_1 and spire_pl4_1, which share one generator among two and four latches, are where the saving is expected.

### Checks of the bench

These checks were made on the design with the MIM capacitor and not repeated on the redesign, except where a line says so.


- The kit's Liberty gives sg13g2_dfrbp_1 a clock-to-Q of 248.6 ps rising and 223.7 ps falling at this point at typ_1p20V_25C, and 385.3 ps and 354.3 ps at slow_1p08V_125C. The bench's larger value lies 9.4% and 7.9% below them, inside the 10% of the row kit_cq. The kit ships no Liberty for slow_1p08V_m40C.
- The characteriser's own clock-to-Q runs at the same point, which start from a preset state, gave 200.4 / 291.9 ps (spire_pl1_1) and 225.4 / 213.4 ps (sg13g2_dfrbp_1) at typ_1p20V_25C, against the bench's 200.7 / 291.0 ps and 225.3 / 213.8 ps. Over the three corners the two differ by 3.9 ps (0.8%) at most, for spire_pl1_1's falling Q at slow_1p08V_125C.
- The leakage of the four states after 1 ms held equals the characteriser's operating points of the same states (0.3742 nW at typ_1p20V_25C, both ways).
- The energy at activity 0.25 is 51.61 fJ against the energy bench's 51.74 fJ for the same register at typ_1p20V_25C. On the redesign it is 43.10 fJ against the energy bench's 43.22 fJ, in the same signoff run.
- Clock pin capacitance over the clock ramps alone was checked with a second simulation that drove CLK through 20 kOhm and 40 kOhm and took C from the delay to 50%: 7.92 fF and 7.94 fF against the bench's 7.66 fF (spire_pl1_1), and 2.36 fF and 2.37 fF against 2.38 fF (sg13g2_dfrbp_1). The figure in the table also counts the 0.4 ns after the ramp and agrees with the Liberty (8.98 fF against 9.03 fF).
