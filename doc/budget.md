# CI budget

CI runs `make test` on 2 cores and must end within 60 minutes, which gives 120 core-minutes. `make test` is held to 100 of them. The ngspice stages are budgeted from run counts. A stage costs its number of transient runs times the measured cost of one run of its deck, plus one process start for each table or search that is swept inside one ngspice process. The unit costs below were measured on the kit's sg13g2_dfrbp_1 and sg13g2_a21oi_1 before the spire registers were drawn.

## Timing decks

The decks are in benches/budget. Each holds its circuit, stimulus and control loop, and takes its corner and netlist from budget.lib.

| deck | circuit | runs in one process |
| --- | --- | --- |
| dfrbp_cq.sp | sg13g2_dfrbp_1, 5 fF on Q | one 4 ns run from a DC start, with one clock edge to write a 0 and one to capture a 1 |
| dfrbp_strike.sp | sg13g2_dfrbp_1, 5 fF on Q | one 1 ns run from a preset state (.ic), 100 fC discharging the slave node net5 |
| dfrbp_table.sp | sg13g2_dfrbp_1 | 3 by 3 points of 4 ns (clock slew 20, 100 and 400 ps by load 2, 8 and 32 fF), first by alterparam and reset, then by alter |
| dfrbp_setup.sp | sg13g2_dfrbp_1 | 15 setup trials of 2 ns from a preset state by alter: a reference, 8 steps on a 1 ns bracket, then a seeded search of 2 end checks and 4 steps |
| dfrbp_qcrit.sp | sg13g2_dfrbp_1 | a critical charge search of 9 runs of 1 ns from a preset state (upper bound, then 8 steps between 0.5 fC and 100 fC), first by alterparam and reset, then by alter |
| dfrbp_four.sp | four sg13g2_dfrbp_1 on one clock, each D on its own offset | 3 points of 4 ns, by alterparam and reset, then by alter |
| dfrbp_four_setup.sp | four sg13g2_dfrbp_1 on one clock and one D | as dfrbp_setup.sp |
| dfrbp_four_qcrit.sp | four sg13g2_dfrbp_1 on one clock | as dfrbp_qcrit.sp, striking one of the four |
| a21oi_table.sp | sg13g2_a21oi_1, A1 switching | 3 by 3 points of 2 ns, by alterparam and reset, then by alter |

budget.lib loads the models as signoff does (the MOSlv, MOShv, RES, CAP, HBT and DIO corner sections and the bondpad library) with the corner's temperature and vdd. Its netlist sections are `extracted`, the files that `signoff extract benches/budget/kit.toml` writes into build/extracted with the default capacitance-only parasitics, and `schematic`, the kit's sg13g2_stdcell.spice.

`benches/budget/time.sh` is run from the project root. It extracts both kit cells, copies the kit's .spiceinit into build/budget with `set num_threads=1` and the project root added to the source path, writes a copy of each deck for each corner and netlist, and runs every copy twice with ngspice-45 in batch mode, OMP_NUM_THREADS=1 and PDK=ihp-sg13g2. Every transient uses the default tolerances and a maximum step of 10 ps. The sweep decks print a `date` mark after each run, from which the script takes the cost of a point. The start cost is the time from launch to the first mark, which covers loading the OSDI models, the model cards and the netlist. The table of results is build/budget/times.txt. Last, two copies of dfrbp_table.sp run at once on cores 0 and 1 under `taskset`, as the two CI workers would.

The figures below come from one run of time.sh on an 8-core AMD EPYC machine that was shared with other jobs. Repeated wall times differ by as much as a factor of 1.6, so each cell gives both tries.

## Measured costs

Whole-process runs, try 1 / try 2:

| deck | corner | netlist | timepoints | wall, s | user, s | analysis, s |
| --- | --- | --- | --- | --- | --- | --- |
| dfrbp_cq | typ | extracted | 432 | 0.63 / 0.58 | 0.61 / 0.55 | 0.291 / 0.201 |
| dfrbp_cq | typ | schematic | 432 | 0.51 / 0.82 | 0.49 / 0.79 | 0.179 / 0.380 |
| dfrbp_cq | slow | extracted | 432 | 0.70 / 0.80 | 0.63 / 0.77 | 0.306 / 0.368 |
| dfrbp_cq | slow | schematic | 432 | 0.55 / 0.69 | 0.53 / 0.66 | 0.213 / 0.299 |
| dfrbp_strike | typ | extracted | 108 | 0.27 / 0.32 | 0.25 / 0.29 | 0.048 / 0.068 |
| dfrbp_strike | typ | schematic | 108 | 0.40 / 0.42 | 0.38 / 0.40 | 0.068 / 0.056 |
| dfrbp_strike | slow | extracted | 108 | 0.50 / 0.54 | 0.45 / 0.49 | 0.103 / 0.113 |
| dfrbp_strike | slow | schematic | 108 | 0.49 / 0.39 | 0.47 / 0.35 | 0.089 / 0.047 |

Sweeps in one process, try 1 / try 2. A point is one transient with its measures, including the change of point.

| deck | corner | netlist | wall, s | user, s | start, s | point by reset, s | point by alter, s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfrbp_table | typ | extracted | 5.78 / 6.50 | 5.66 / 6.39 | 0.27 / 0.36 | 0.339 / 0.396 | 0.273 / 0.287 |
| dfrbp_table | typ | schematic | 6.34 / 6.50 | 6.20 / 6.36 | 0.45 / 0.42 | 0.385 / 0.351 | 0.269 / 0.325 |
| dfrbp_table | slow | extracted | 6.90 / 6.56 | 6.74 / 6.42 | 0.43 / 0.39 | 0.384 / 0.378 | 0.334 / 0.308 |
| dfrbp_table | slow | schematic | 4.78 / 5.77 | 4.68 / 5.69 | 0.39 / 0.41 | 0.289 / 0.328 | 0.198 / 0.268 |
| dfrbp_four | typ | extracted | 10.52 / 10.50 | 10.37 / 10.34 | 0.56 / 0.63 | 1.809 / 1.860 | 1.511 / 1.431 |
| dfrbp_four | typ | schematic | 8.90 / 10.19 | 8.80 / 10.05 | 0.72 / 0.67 | 1.565 / 2.139 | 1.164 / 1.037 |
| dfrbp_four | slow | extracted | 10.45 / 9.94 | 10.33 / 9.81 | 0.51 / 0.71 | 1.893 / 1.709 | 1.418 / 1.370 |
| dfrbp_four | slow | schematic | 6.29 / 7.52 | 6.21 / 7.46 | 0.44 / 0.46 | 1.138 / 1.457 | 0.813 / 0.898 |
| dfrbp_setup | typ | extracted | 2.74 / 2.58 | 2.65 / 2.48 | 0.44 / 0.38 | | 0.153 / 0.147 |
| dfrbp_setup | typ | schematic | 2.60 / 2.77 | 2.51 / 2.71 | 0.43 / 0.41 | | 0.145 / 0.158 |
| dfrbp_setup | slow | extracted | 3.24 / 2.65 | 3.13 / 2.56 | 0.30 / 0.40 | | 0.196 / 0.150 |
| dfrbp_setup | slow | schematic | 1.81 / 2.09 | 1.75 / 1.99 | 0.25 / 0.29 | | 0.104 / 0.120 |
| dfrbp_four_setup | typ | extracted | 10.97 / 10.91 | 10.72 / 10.71 | 0.65 / 0.59 | | 0.688 / 0.688 |
| dfrbp_four_setup | typ | schematic | 8.20 / 7.50 | 8.12 / 7.39 | 0.68 / 0.45 | | 0.501 / 0.469 |
| dfrbp_four_setup | slow | extracted | 10.81 / 9.74 | 10.61 / 9.55 | 0.60 / 0.55 | | 0.681 / 0.612 |
| dfrbp_four_setup | slow | schematic | 6.59 / 7.91 | 6.50 / 7.81 | 0.57 / 0.59 | | 0.401 / 0.488 |
| dfrbp_qcrit | typ | extracted | 2.67 / 2.72 | 2.60 / 2.64 | 0.35 / 0.27 | 0.171 / 0.171 | 0.087 / 0.101 |
| dfrbp_qcrit | typ | schematic | 2.56 / 2.76 | 2.46 / 2.68 | 0.37 / 0.34 | 0.170 / 0.182 | 0.074 / 0.087 |
| dfrbp_qcrit | slow | extracted | 2.83 / 2.79 | 2.72 / 2.68 | 0.40 / 0.36 | 0.186 / 0.182 | 0.085 / 0.088 |
| dfrbp_qcrit | slow | schematic | 2.33 / 2.02 | 2.28 / 1.97 | 0.34 / 0.26 | 0.145 / 0.142 | 0.076 / 0.055 |
| dfrbp_four_qcrit | typ | extracted | 10.35 / 10.59 | 10.17 / 10.36 | 0.70 / 0.68 | 0.705 / 0.709 | 0.367 / 0.391 |
| dfrbp_four_qcrit | typ | schematic | 8.92 / 7.32 | 8.79 / 7.23 | 0.70 / 0.52 | 0.584 / 0.477 | 0.329 / 0.279 |
| dfrbp_four_qcrit | slow | extracted | 10.30 / 8.37 | 10.12 / 8.26 | 0.67 / 0.63 | 0.725 / 0.521 | 0.345 / 0.339 |
| dfrbp_four_qcrit | slow | schematic | 7.42 / 6.99 | 7.33 / 6.90 | 0.47 / 0.44 | 0.552 / 0.481 | 0.220 / 0.246 |
| a21oi_table | typ | extracted | 1.12 / 1.23 | 1.01 / 1.10 | 0.30 / 0.31 | 0.056 / 0.063 | 0.036 / 0.040 |
| a21oi_table | typ | schematic | 1.18 / 1.27 | 1.12 / 1.19 | 0.32 / 0.35 | 0.060 / 0.071 | 0.037 / 0.033 |
| a21oi_table | slow | extracted | 1.05 / 1.12 | 0.96 / 1.04 | 0.32 / 0.31 | 0.051 / 0.058 | 0.030 / 0.033 |
| a21oi_table | slow | schematic | 0.78 / 1.10 | 0.71 / 1.03 | 0.22 / 0.31 | 0.040 / 0.053 | 0.024 / 0.035 |

A 4 ns run of the extracted flip-flop took 0.58 to 0.80 s as its own process, of which 0.20 to 0.37 s was the transient over 432 timepoints (0.47 to 0.85 ms a timepoint). The figures of 1.6 s a run and 5 ms a step that the first budget used were not reproduced here. The extracted and schematic netlists cost the same within the spread, because the default extraction adds only 85 coupling capacitors to the 34 transistors.

A 1 ns strike run as its own process is mostly start-up (0.27 to 0.54 s, of which 0.05 to 0.11 s is analysis). Inside one process the same run costs 0.17 to 0.19 s by alterparam and reset and 0.085 to 0.101 s by alter. A 4 ns point costs 0.34 to 0.40 s by alterparam and reset and 0.27 to 0.33 s by alter. The difference is the re-expansion of the whole model deck that `reset` performs after alterparam, which alter does not need. Both methods printed the same clock-to-Q and critical charge to the last digit in every deck, and the seeded setup search ended on the same value as the full one at both corners and on both netlists.

Four flip-flops in one deck cost 2.9 to 5.5 times one, try by try, so the cost of a run follows the transistor count. The 17 ns capture deck of the first sizing (benches/first_sizing/pl1_capture_typ.cir and pl1_capture_slow.cir on the kept netlist spire_pl1_1_start.spice, with a `rusage` line added) gives the same picture for the pulsed latch. It took 1777 timepoints at both corners, 105 a nanosecond against 108 for the flip-flop, with 0.84 and 0.90 s of analysis at the typical corner and 0.63 and 0.84 s at the slow one, so the low-swing generator does not force shorter steps.

The two workers sharing cores 0 and 1 ran dfrbp_table at the typical corner on the extracted netlist at 0.373 and 0.262 s a point by reset and 0.192 and 0.269 s by alter, no slower than one alone.

## Recount

### Assumptions

- The latch core has 14 transistors and a generator 8, as in spire_pl1_1_start.spice, so spire_pl1_1, spire_pl2_1 and spire_pl4_1 have 22, 36 and 64. spire_pl1_1 and spire_pl2_1 are costed at the single flip-flop decks (34 transistors). spire_pl4_1 is costed at the four flip-flop decks (136 transistors), which is an upper bound.
- Each cost is the largest of the four extracted figures (two corners, two tries) of its deck.
- One 4 ns delay run measures both Q edges, delay, slew and internal energy for every bit. Minimum pulse width is a search of 9 runs, and pin capacitance and leakage take 2 runs, for each register and corner.
- Setup needs one reference run for each data edge and table point. Hold trials are as long as setup trials.
- Each register and corner starts 7 processes for characterisation (delay, four constraint tables, pulse width, pins). Each gate arc and corner starts one.
- The combinational cells have 22 arcs: a21oi 3, o21ai 3, a222oi 6, nand4 4, nor4 4, inv 1 and buf_4 1. spire_tie has none. One 2 ns run per point gives both output edges. A gate point is costed at twice the a21oi figure, because spire_a222oi_1 has twice its transistors.
- QQ, QB and Q of every bit have both n+ and p+ drains and are struck both ways, in both states, at both clock levels. The direction that cannot flip a node ends after the upper bound, so a node, state and level cost 9 + 1 runs. The pass-stack nodes (n1, n2) are n+ only and are struck with CLK high after the window, 10 runs for the two states. Each bit therefore takes 140 strike runs a corner. The input buffer nodes are not counted.
- A generator has C1, C2 and CLKB, struck both ways (10 runs each), and VVDD and VVSS (9 runs each), struck with CLK high after the window and one stored pattern of alternating bits, 48 runs a corner. Its strike runs are 2 ns long, to let a spurious window reach Q, and cost twice a 1 ns run.
- sg13g2_dfrbp_1 is struck on net6, net4, net5, net2 and Q, 40 runs each a corner.
- Strikes start 4 processes for each register (or the kit flip-flop) and corner, one per state and clock level.

### Unit costs

| run | one flip-flop, s | four flip-flops, s | decks |
| --- | --- | --- | --- |
| process start | 0.44 | 0.71 | all sweep decks (a21oi_table 0.32) |
| 4 ns point, alterparam and reset | 0.396 | 1.893 | dfrbp_table, dfrbp_four |
| 4 ns point, alter | 0.334 | 1.511 | dfrbp_table, dfrbp_four |
| 2 ns setup trial from a preset state, alter | 0.196 | 0.688 | dfrbp_setup, dfrbp_four_setup |
| 1 ns strike from a preset state, alterparam and reset | 0.186 | 0.725 | dfrbp_qcrit, dfrbp_four_qcrit |
| 1 ns strike from a preset state, alter | 0.101 | 0.391 | dfrbp_qcrit, dfrbp_four_qcrit |
| 2 ns gate point, alterparam and reset or alter | 0.063 or 0.040 | | a21oi_table |

### Run counts

Counts are for each register and corner unless stated.

| work | plan as written | seeded brackets and short runs |
| --- | --- | --- |
| delay and slew table | 49 runs of 4 ns | 49 runs of 4 ns |
| setup and hold | 4 searches of 8 steps at 9 points and 18 references, 306 runs of 4 ns | 8 steps at the first point, 2 end checks and 4 steps at the other 8, 242 runs of 2 ns |
| pulse width, pins, leakage | 11 runs of 4 ns | 11 runs of 4 ns |
| gates, each corner | 1078 points of 2 ns | 1078 points of 2 ns |
| latch nodes | 140 runs a bit of 4 ns | 140 runs a bit of 1 ns |
| generator nodes | 48 runs of 4 ns | 48 runs of 2 ns |
| sg13g2_dfrbp_1 nodes | 200 runs of 4 ns | 200 runs of 1 ns |

The plan as written changes every point by alterparam and reset and writes the state with a clock edge in each 4 ns strike run. The fixed schedule changes points by alter and starts constraint and strike runs from a preset state.

### Core-minutes at both corners

| work | runs, plan | core-min, plan | runs, fixed | core-min, fixed |
| --- | --- | --- | --- | --- |
| spire_pl1_1 and spire_pl2_1 | 1464 | 9.9 | 1208 | 4.7 |
| spire_pl4_1 | 732 | 23.3 | 604 | 8.7 |
| combinational cells | 2156 | 4.8 | 2156 | 3.1 |
| characterisation (slot 25) | 4352 | 37.9 | 3968 | 16.6 |
| latch nodes of the three registers | 1960 | 41.1 | 1960 | 8.9 |
| generator nodes | 288 | 4.3 | 288 | 1.9 |
| sg13g2_dfrbp_1 nodes | 400 | 2.7 | 400 | 0.7 |
| critical charge (inside the benches slot of 25) | 2648 | 48.1 | 2648 | 11.6 |

Without the seeded brackets the fixed characterisation needs 4352 runs and 18.9 core-minutes. With spire_pl4_1 costed by its own transistor count (64 of 136) instead of the upper bound, the fixed schedule needs 12.0 core-minutes for characterisation and 7.0 for critical charge. With the fast corner added, the fixed counts give 24.8 and 17.3 core-minutes.

## Measured stages

The stages of `make test`, from `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at commit a5ef619, with the four registers spire_pl1_1, spire_plf1_1, spire_pl2_1 and spire_plf2_1 and spire_tap built. Processor time is the characteriser's own count and, for the own benches, the sum of the wall times that each bench prints for each register, since every bench is one process with one ngspice at a time.

| stage | wall time (s) | ngspice runs | processor time (s) |
| --- | --- | --- | --- |
| bench-tests | 12 | none: recorded and synthetic waveforms, a stand-in for ngspice, and Magic on seven small cases | |
| schematics | 1 | none | |
| breakdown-check | 44 | 3 (the breakdown bench and its second simulation, schematic netlists, typ_1p20V_25C) | |
| layout | 1 | none | |
| characterisation | 555 | 5964 in 108 processes (four registers at three corners, 1491 and 27 each) | 1091 |
| signoff | 1610 | own benches 6398 in 24 bench runs at three corners, with signoff's logic, arcs and fault checks beside them in a pool of two workers | 2193 in the own benches |
| make test | 2223 | | |

The whole run took 2228 s with the install stage, 74.3 core-minutes on the two cores, against the 100 of the budget and the 60 minutes of CI. In the same kind of run at commit 1ef2d43, with the two one-bit registers, it took 980 s. Inside signoff the spec check, which holds the own benches, took 1402 s and signoff's own arcs check 1412 s, side by side. Repeated runs of the same stages differ by up to a fifth on this machine: the characterisation stage took 447 s and 890 s of processor time in the run at commit 1d33fb2, which had the same registers and characteriser.

### Own benches by register

Runs at three corners, and processor time in seconds, from the notes of the same run. The energy entry runs the breakdown bench on each register with its twin in one deck, and is counted under the low-swing register. The critical-charge bench prints one processor time for its corner, which is split here by run counts.

| bench | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
| --- | --- | --- | --- | --- | --- | --- |
| window | 37 / 135.3 | 34 / 74.0 | 37 / 201.2 | 34 / 124.3 | | |
| retention | 6 / 77.2 | 6 / 8.6 | 6 / 126.7 | 6 / 11.4 | | |
| swing | 0 / 5.4 | | 1 / 46.2 | | | |
| energy and breakdown | 3 / 132.2 | with spire_pl1_1 | 3 / 186.9 | with spire_pl2_1 | | |
| disturb | 3 / 24.4 | 3 / 18.2 | 3 / 33.5 | 3 / 27.4 | | |
| compare | 135 / 55.8 | 135 / 47.0 | 135 / 92.9 | 135 / 73.7 | 135 / 72.7 | 135 / 72.8 |
| qcrit | 784 / 79.2 | 763 / 77.1 | 1317 / 133.0 | 1307 / 132.0 | 1229 / 124.1 | |
| sum | 968 / 509.5 | 941 / 224.9 | 1502 / 820.4 | 1482 / 368.8 | 1364 / 196.8 | 135 / 72.8 |

The benches took 2193 s of processor time, 548 s a register with the kit's runs shared out, or 9.1 core-minutes. At commit c9e7a8f the spec check of spire_pl1_1 and its reference took 625 s of wall time on two cores, at most 10.4 core-minutes a register. A two-bit register costs 1.6 times a one-bit one in the low-swing pair and 1.6 times in the full-swing pair.

The slow-clock bench came after that run. In the CI run at commit 33e2704, on all eight cores, its entry on nominal devices made 12 ngspice runs at the three corners in 57.2 s, and its mismatch entry 120 runs, the two twins in each of 20 samples at each corner, in 560.9 s, by the wall times that it prints for each register. That is about 10.3 core-minutes more for the own benches, and the slow-clock check adds 8 s to make test. Neither is in the projection below.

The power-up bench came later still. In the signoff run at commit ae50401, on all eight cores, its entry made 12 ngspice runs at the three corners, one deck a register with both supply ramps, in 245.8 s by the wall times that it prints for each register (83.3, 80.0 and 82.5 s a corner). Almost all of it is the 100 us ramp, which the step limit of 20 ns cuts into about 5000 steps. That is about 4.1 core-minutes more for the own benches, and the power-up check adds two runs and 44 s to make test on two cores (CI run at commit ae50401). Neither is in the projection below.

The swing, window and retention benches share the 4 ms history of each low-swing register (Pulse generator, Benches). It ran once a corner in this run except once, when the swing and retention benches of spire_pl2_1 reached it at the same time and both ran it (the swing bench's single run). Before the histories were shared, the swing bench ran spire_pl1_1's history again at each corner, 21.5 s at the typical corner in a scratch run at commit 4097d1b.

The write-need seeds saved nothing in this run. signoff queued the window bench's corners in turn, the typical corner first, and at slow_1p08V_125C every seeded search of every register fell back to the full bracket (13 and 14 runs where 11 and 12 are the unseeded counts). At slow_1p08V_m40C the twins' seeds held (8 runs) and the low-swing registers' fell back again. The low-swing registers' write needs move by 40% or more between corners, more than the sixteenth of the bracket that a seed takes.

### Projection for six registers

spire_pl4_1 and spire_plf4_1 are not drawn. They are projected from the two-bit registers by device count: spire_pl2_1 extracts to 40 MOS devices and spire_plf2_1 to 34, and four cores on spire_pg4 and spire_pgf4, sized as the two-bit generators are scaled, come to about 76 and 64, 1.9 times as many. Each run costs in proportion to the devices, as the measured runs do (spire_pl2_1 over spire_pl1_1: 1.67 times the devices, 1.45 times the characterisation time and 1.6 times the bench time). The critical-charge runs grow with the bits as well, so they are taken at 3.8 times. The own benches' other run counts do not grow with the bits. signoff's own checks are taken to grow with the cells' arcs, by half again.

| stage | measured, four registers (core-minutes) | projected, six registers (core-minutes) | slot |
| --- | --- | --- | --- |
| tests, schematics, layout, breakdown check | 1.9 | 1.9 | 10 with extraction and own layout checks |
| characterisation | 18.2 | 39.3 | 30 |
| own benches | 36.6 | 82.6 | 25 |
| signoff's checks, the rest of the signoff stage | 17.1 | 25.7 | 25 |
| block flow | not built | | 10 |
| make test | 74.1 | 149.5 | 100 |

The projection does not stay within 100 core-minutes, and no slot is loose enough to carry it: every stage but the tests would exceed its slot with six registers. The largest parts are the critical-charge runs of spire_pl4_1 and spire_plf4_1 (about 17 core-minutes by this count), the window bench's trial decks, which hold a copy of the register for each generator mode, and the characterisation's delay tables. The overrun stands in signoff/pending (budget:six_registers). Cuts that would change what a bench measures, such as striking only one of the identical latch cores of a register, were not made.

## Review case C2

The case holds. The plan's per-run figure is pessimistic on this machine, but the plan's slots were never counted from runs. Counted with the measured costs, the plan as written needs 37.9 core-minutes of characterisation against 25 and 48.1 of critical charge against a benches slot of 25. Most of it is spire_pl4_1, whose four bits make every run 3.5 to 4.8 times as costly as a single flip-flop's, and the 7 by 7 tables and gates that the slots left out.

The fix is made at the cause and eases no limit. Each ngspice stage is budgeted from its run count and the measured cost of its register's run, and prints both. Points that change only element values or source waveforms (loads, slews, D offsets, strike charge) are changed by alter, and alterparam with reset is kept for changes of state, model parameters or temperature. Every constraint search after the first point of its table starts from a neighbour's result with a bracket of 1/16 of the full one, checks both ends and takes 4 steps to the same resolution. Constraint trials run 2 ns from a preset state, strike runs 1 ns from a preset state (2 ns for generator nodes), and every search of a state and clock level runs in one process. This needs 16.6 core-minutes of characterisation and 11.6 of critical charge, which leaves 13.4 core-minutes of the benches slot for the other benches.

## Hazards

- A preset state (.ic) starts the generator in its stopped mode. Tables from preset runs are valid because the stopped and clocked modes must already agree within the arcs tolerance.
- alter cannot change device sizes, .ic values or temperature. Those need alterparam and reset or a new process.
- A seeded bracket whose end check fails falls back to the full bracket at a cost of 8 more runs. The characteriser must print the number of fallbacks with its run count. The window bench prints its own as `write_need_fallbacks`, and there a fall-back costs 2 runs more than no seed, because the copies of the modes search in lock step.
- The 10 ps maximum step is for runs of a few nanoseconds. A 1 ms retention or stop run at that step would take 10^8 timepoints, 13 to 24 hours at the measured 0.47 to 0.85 ms a timepoint, so such runs must use breakpoints at the edges and a free step between them. The swing, window and retention benches do so.
