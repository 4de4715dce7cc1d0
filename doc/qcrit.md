# Critical charge

The critical charge of a node is the least charge that, collected at that node, upsets a stored bit. It is measured by the qcrit command bench (benches/qcrit.tcl) at every corner on the netlists that `signoff extract` writes. One entry covers spire_pl1_1, spire_pl2_1, their full-swing twins spire_plf1_1 and spire_plf2_1, and the kit's sg13g2_dfrbp_1, so each table has the kit's figures beside the library's. Every register is built from the latch core spire_dcvspg, one a bit. The low-swing generators spire_pg1 and spire_pg2 hold C2 after the window with a keeper MK (Generator node x2_c2). The full-swing generators spire_pgf1 and spire_pgf2 run their last stage from VDD with no header, no reservoir and no keeper, and hold C1 with the feedback PMOS MF, gated by C2 (Pulse generator, Full-swing twin and Two-bit generators).

## Method

Every node with a source or drain is struck, except the supplies and the ports that the bench drives (D, CLK, and RESET_B of the kit flip-flop, which is tied high). The strike follows the node's diffusion. An n+ diffusion is discharged into its substrate and a p+ diffusion is charged from its NWell, and a node with both kinds is struck both ways. The current is ngspice's exp source with both delays equal, a rise of 5 ps and a fall of 50 ps, so the injected charge is the peak current times 45 ps. The source is placed inside a copy of the cell's netlist, between the node and the bulk net of its devices.

| class | nodes | CLK during the strike | stored states |
| --- | --- | --- | --- |
| storage | x1_qq, x1_qb, and x3_qq, x3_qb in a two-bit register | stopped low, and high after the window | 0 and 1 |
| output | Q, or Q0 and Q1 | stopped low, and high after the window | 0 and 1 |
| pass | x1_n1, x1_n2 (and x3_) | high after the window | 0 and 1 |
| buffer | x1_db, x1_dt (and x3_) | high after the window | 0 and 1 |
| generator | x2_c1, x2_c2, x2_vv and x2_pu (low-swing registers only), clkb | high after the window | 0 and 1 |

The full-swing generators have no virtual rail and no power-up header, so the twins have no nodes x2_vv and x2_pu and their generator class leaves out the patterns x*_vv and x*_pu. PU has a p+ drain alone (MS) and is struck from its NWell only. The classes are given as name patterns in the bench's entry in signoff/spire.toml ([[bench]] qcrit). The entry names each register with its classes, then the kit's netlist, cell and classes:

```
tclsh benches/qcrit.tcl spire_pl1_1 'CLASSES' spire_plf1_1 'CLASSES' build/extracted/sg13g2_dfrbp_1.spice sg13g2_dfrbp_1 'KIT_CLASSES'
```

A register of two or four bits is added to the same entry with classes of its own, whose output class names every Q (output=Q*). Every node with a drain must fall in exactly one class, and a pattern that names no such node stops the bench. In a register of several bits, state 0 stores 0101 and state 1 its complement. D is held at the complement of every stored bit in every strike, so a false window writes the wrong value into some bit and shows as an upset. The kit flip-flop's storage nodes are the master latch's net6 and net4 and the slave latch's net5 and net2, read from the kit's schematic netlist. Its other nodes are struck in both states at both clock levels, and Q_N is left open as on the compare bench.

The states are reached once a corner by a preset run of 5.3 ns. CLK rises at 0.3 ns and falls at 2.3 ns, and the CLK-high states see a second rise at 3.3 ns. D changes to the complement 1 ns after the edge that stored the bit, beyond every window and hold time of the datasheet. CLK-low states are taken 3 ns after the fall and CLK-high states 2 ns after the rise, and the preset run fails if any node still moves by more than 5% of the supply in its last 0.3 ns. Every strike run starts from that state by `.ic` on every net, with CLK and D held, 2 fF on each Q, and the strike at 0.1 ns. It lasts 1.1 ns with a largest step of 10 ps.

Each strike run is classed as a flip, a glitch or neither. A run flips when some Q ends more than 10% of the supply away from its stored bit, or when a storage node of the struck cell ends beyond half the supply from the level it started at. A Q that has not settled by the end of the run therefore counts as a flip, never as a glitch, while a latch left unresolved with its storage nodes near half the supply is judged by the side on which each node ends. A run that does not flip glitches when some Q crosses half the supply away from its stored bit. Every storage node must start within 10% of the supply of a rail, or the bench stops. A run that glitches or flips is an upset. The search is a bisection of 8 steps on a logarithmic bracket from 0.5 fC to 100 fC. The upper end runs first, and a strike that does not upset there is reported as above 100 fC, not as a number. The lower end runs next, and an upset there stops the bench with the deck's name. The figure reported is the least charge that upset, the upper end of the last bracket, which is at most 2.1% above the true critical charge. The charge is changed by `alter`, and each state and clock level of a cell runs in one ngspice process, so a strike costs one 1.1 ns run after the process has started.

Two figures are kept for each strike. The upset figure is the least charge that glitches or flips, and every `PREFIX_*_min_fc` figure, ratio and row reads it. The flip figure is the least charge that flips a stored bit, and it is taken from the runs of the upset search wherever they decide it. If the run at the upset figure flipped, the two figures are equal, and if the run at 100 fC did not flip, the flip figure is reported as above 100 fC. Otherwise a seeded flip search is run above the upset figure, from the greatest charge that did not flip up to the least charge that flipped. Both ends of this bracket are checked first, from the runs already made, and it is then bisected on the same logarithmic scale until it is as narrow as the last step of the upset search, so both figures fall on the same grid of charges. If the upper end does not flip or the lower end does, the flip is searched over the whole bracket from 0.5 fC to 100 fC instead. A charge that has run once for a strike is never run again. The tables give, for each stored state and clock level, the least charge that only glitches Q (none where the upset figure already flips) and the least charge that flips a bit.

### Registers, folders and figures

The kit flip-flop is struck once a corner, however many registers the entry names. The strike jobs of every register and of the kit go into one schedule. Each register runs in a folder named by its prefix (pl1, plf1) and the kit in the folder kit. Each of these folders holds the cell's preset run and a strike folder for each clock level, stored state and worker's share (h00 holds the first share of the CLK-high strikes with 0 stored).

| figure | printed | meaning |
| --- | --- | --- |
| `PREFIX_storage_min_fc` | once for each register and for the kit (prefix dfrbp) | lowest critical charge of a storage node |
| `PREFIX_output_min_fc` | once for each register and for the kit | lowest critical charge of an output node |
| `PREFIX_generator_min_fc` | once for each register | lowest critical charge of a generator or pass-stack node |
| `generator_to_storage` | once for each register, unprefixed | the generator figure over the storage figure, read by the row qcrit_generator |
| `storage_vs_kit` | once for each register, unprefixed | the storage figure over the kit's, read by the row qcrit_vs_kit |
| `PREFIX_storage_flip_min_fc`, `PREFIX_output_flip_min_fc`, `PREFIX_generator_flip_min_fc` | beside the figure of the same class, when some node of the class flips a bit within the bracket | lowest charge that flips a stored bit |
| `PREFIX_ngspice_runs` | once for each register and for the kit | ngspice runs of that cell |
| `PREFIX_flip_search_runs` | once for each register and for the kit | runs of the seeded flip searches, included in `PREFIX_ngspice_runs` |
| `ngspice_runs` | once | all ngspice runs of the corner |

The rows qcrit_generator and qcrit_vs_kit therefore judge every register. The seegen search and the charge deck below run once a corner, on the first register of the entry. The first register's run count includes its seegen search, and the charge deck is counted only in `ngspice_runs`.

The strikes are spread over as many workers as GNU nproc reports. signoff sets OMP_NUM_THREADS=1, which nproc honours, so under signoff the bench has one worker a corner and the strikes run one after another.

### Second simulation

The lowest storage strike of the first register, spire_pl1_1, is searched again with ngspice's own single event effect generator (the XSPICE model seegen) in place of the exp source, with the same rise, fall and start, and its charge set by the linear energy transfer (LET) over a collection depth of 1 um. seegen injects nothing with its default tperiod of zero, so tperiod is set to 100 ns, one pulse in the run. The conversion from LET to charge is 10.36 fC for 1 MeV cm2/mg over 1 um of silicon (0.2329 MeV/um at 2.329 g/cm3, 3.6 eV a pair). Before the comparison the bench measures, through a 0 V source in a deck of its own, the charge that seegen and the exp source inject at the critical charge found. Both must match the intended charge within 1%, and the two critical charges must agree within 10%.

| corner | intended, fC | seegen injects, fC | exp source injects, fC | critical charge with exp, fC | with seegen, fC |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 10.48 | 10.46 | 10.48 | 10.48 | 10.48 |
| slow_1p08V_125C | 8.879 | 8.867 | 8.879 | 8.879 | 8.879 |
| slow_1p08V_m40C | 10.48 | 10.46 | 10.48 | 10.48 | 10.48 |

seegen uses 10.35 fC a unit of LET, 0.13% below the bench's figure, which the 1% bound covers. The two searches meet the same grid points, so they agree exactly at every corner. The second simulation therefore checks the bench's charge scaling, the polarity of the strike and the upset rule against an independent source, not a different pulse shape.

## Results

The figures and tables of spire_plf1_1 and spire_plf2_1 are those of the CI run at commit 33e2704, and those of sg13g2_dfrbp_1 of the CI run at commit a5ef619, which the run at commit 33e2704 repeated to the printed digit. Those of spire_pl1_1 and spire_pl2_1, with the power-up header, are from the signoff run at commit ae50401 (build/signoff/spire/spec/qcrit), which repeated the twins' and the kit's figures to the printed digit. Each figure is the least critical charge over the nodes of its class, its strikes, states and clock levels. The upset figure counts a glitch or a flip and the flip figure a flip alone. The ratios are taken from the unrounded upset figures. No output strike flipped a bit within the bracket, so the output's flip figure is above 100 fC everywhere and is left out.

| corner | cell | storage upset, fC | storage flip, fC | storage over sg13g2_dfrbp_1 | output upset, fC | generator or pass stack upset, fC | its flip, fC | generator over storage |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | spire_pl1_1 | 10.48 | 12.62 | 1.04 | 18.32 | 10.70 | 13.43 | 1.02 |
| typ_1p20V_25C | spire_plf1_1 | 10.48 | 12.62 | 1.04 | 18.32 | 10.70 | 12.11 | 1.02 |
| typ_1p20V_25C | spire_pl2_1 | 10.48 | 12.62 | 1.04 | 17.95 | 10.92 | 13.71 | 1.04 |
| typ_1p20V_25C | spire_plf2_1 | 10.48 | 12.36 | 1.04 | 17.95 | 10.70 | 13.43 | 1.02 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | 10.05 | 10.05 | | 17.22 | | | |
| slow_1p08V_125C | spire_pl1_1 | 8.88 | 10.92 | 1.11 | 12.36 | 9.06 | 10.26 | 1.02 |
| slow_1p08V_125C | spire_plf1_1 | 8.88 | 10.92 | 1.11 | 12.36 | 9.06 | 9.45 | 1.02 |
| slow_1p08V_125C | spire_pl2_1 | 8.88 | 10.70 | 1.11 | 12.11 | 9.06 | 11.62 | 1.02 |
| slow_1p08V_125C | spire_plf2_1 | 8.88 | 10.70 | 1.11 | 12.36 | 9.25 | 11.62 | 1.04 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | 8.01 | 8.01 | | 11.62 | | | |
| slow_1p08V_m40C | spire_pl1_1 | 10.48 | 11.38 | 1.34 | 12.89 | 10.70 | 10.92 | 1.02 |
| slow_1p08V_m40C | spire_plf1_1 | 10.48 | 11.38 | 1.34 | 12.89 | 9.45 | 9.45 | 0.90 |
| slow_1p08V_m40C | spire_pl2_1 | 10.26 | 11.15 | 1.31 | 12.62 | 10.70 | 11.86 | 1.04 |
| slow_1p08V_m40C | spire_plf2_1 | 10.48 | 11.15 | 1.34 | 12.62 | 10.48 | 12.11 | 1.00 |
| slow_1p08V_m40C | sg13g2_dfrbp_1 | 7.84 | 7.84 | | 12.11 | | | |

| row | figure | limit | result |
| --- | --- | --- | --- |
| qcrit_vs_kit (stretch) | lowest storage-node critical charge of the register over that of sg13g2_dfrbp_1 | at least 2 | 1.04 to 1.34, missed |
| qcrit_generator | lowest generator or pass-stack node over lowest storage node, each register | at least 1 | 1.00 to 1.04 for spire_pl1_1, spire_pl2_1 and spire_plf2_1, and for spire_plf1_1 1.02 at typ_1p20V_25C and slow_1p08V_125C and 0.90 at slow_1p08V_m40C, where it stays open in signoff/pending |
| qcrit_seegen | agreement of the two critical charges | within 10% | 0% |
| qcrit_seegen_charge, qcrit_exp_charge | injected charge against intended | within 1% | 0.13% and 0.003% |

### Storage nodes

The four registers share the latch core, so their storage figures agree within a search step. The lowest storage upset is x1_qb discharged while it is high (0 stored), and at that charge it only glitches Q: the bit itself needs 12.4 fC to 12.6 fC to flip at the typical corner (x1_qq or x3_qq), 18% to 20% more. A high storage node is held only by its load PMOS (M1 or M2, 0.36/0.50), which is narrow and long so that the pass stack can write against it, while the NMOS keepers hold the low node. The latch is therefore no harder than the kit flip-flop, whose weakest storage strike is the master node net6 with CLK high, and the goal of twice the kit's critical charge is missed at every corner. Raising it needs more capacitance on QQ and QB or a stronger pull-up after the window, and both cost write margin or energy.

At slow_1p08V_m40C the kit's storage figure is 7.84 fC, one search step below the 8.01 fC of the run at commit 1ef2d43. The strike on net6 with CLK high leaves the master latch unresolved at the end of the run (net6 at 0.51 V and net4 at 0.55 V against half the supply at 0.54 V, Q unmoved), and the flip rule counts a storage node that ends past half the supply as flipped, where the earlier rule looked at Q alone.

### Generator node x2_c2

A false window opens when x2_c2 is discharged with CLK high after the window. C2 then falls, MPC pulls CLKB up, both pass devices conduct, and the pass stack writes the complement of the stored bit from D. Without a keeper C2 is held high after the window only by MPB, the device whose slow rise sets the window, so in spire_pl1_1 as drawn at commit 1ef2d43 the strike needed 6.12 fC at the typical corner, 5.18 fC at 125 C and 5.87 fC at -40 C, 0.56 to 0.58 times the lowest storage node. A false window upsets every bit on the generator, so this node decides the hardness of a register of several bits.

spire_pg1 and spire_pg2 now have the keeper MK, a PMOS from VDD to C2 with its gate on CLKB (0.36/0.13 and 0.72/0.13). It is off while CLKB is high, so the window opens as before, and it holds C2 once CLKB has fallen. The generator nodes of spire_pl1_1 and spire_pl2_1 are then harder than the storage nodes, and the pass-stack node x1_n2 sets the ratio, one or two search steps above 1. The keeper's price, with the keeper's figures taken from the CI run at commit a5ef619:

| | spire_pl1_1 without the keeper (CI run at commit 1ef2d43) | spire_pl1_1 with it |
| --- | --- | --- |
| generator over storage, typ / 125 C / -40 C | 0.58 / 0.58 / 0.56 | 1.02 / 1.02 / 1.02 |
| clocked window, ps | 396.8 / 649.4 / 542.3 | 437.1 / 716.5 / 597.8 |
| race margin, ps | -230.0 / -385.7 / -125.0 | -275.2 / -462.0 / -176.5 |
| energy a cycle at typ, fJ | 43.22 | 53.63, of which the keeper's branch 10.24 |
| width, um | 25.92 | 26.88 |

The window grows by about 10% at every corner. The breakdown bench puts 10.24 fJ a cycle in the keeper's branch, the current it draws from VDD, and the register's total rose by 10.4 fJ. That this current flows while MNB pulls C2 down against the fully-on keeper after CLK falls is a reading that was not checked with a separate run. MPB was left at 0.36/1.00 in spire_pg1, because at 0.36/0.90 the window at slow_1p08V_m40C fell short of its write need by up to 19.1 ps (scratch run of the window bench, 548.1 ps against 551.2 ps clocked). spire_pg2's MPB is 0.72/1.05 for the same reason (Pulse generator, Two-bit generators).

Two cheaper holds were probed on the extracted spire_pl1_1 with its keeper replaced in the netlist (`signoff sim` on a scratch configuration, not kept). A keeper of two PMOS in series, gated by C1 and by CLKB, is off before MNB turns on, and took 46.0 fJ a cycle (0.36/0.13 each) or 48.0 fJ (0.72/0.13 each) at the typical corner against 53.6 fJ. The narrow pair reached only 0.98 and 0.87 at the slow corners, and both lowered CLKB's level at slow_1p08V_m40C (0.874 V and 0.862 V against 0.884 V), where the write need then exceeded the bench's 600 ps bracket. A series keeper therefore needs a larger reservoir and was not drawn. MNB widened to 0.72 in the same way took 52.1 fJ, 1.5 fJ less, and lengthened the window.

spire_plf2_1 meets the row without a keeper (1.02, 1.04 and 1.00). Its C2 carries the doubled last stage and is restored by an MPB of 0.72/0.17. Its lowest generator or pass node is a pass-stack node (x1_n2, or x3_n2 at slow_1p08V_m40C), as in the keeper-held registers, and its x2_c2 needs 18.7, 14.9 and 15.5 fC. spire_plf1_1 meets the row at typ_1p20V_25C and slow_1p08V_125C, where x1_n2 sets the ratio at 1.02 and x2_c2 upsets at 11.9 fC and 9.25 fC. At slow_1p08V_m40C x2_c2, struck n+ with CLK high after the window, flips the bit at 9.45 fC against 10.48 fC for the lowest storage node, a ratio of 0.90, and the row stays open for it in signoff/pending. Its chain is the shortest that meets the sizing rules (Pulse generator, Full-swing twin) and is not loaded for another aim.

The earlier study of hardenings on schematic netlists of spire_pl1_1 (benches/redesign/candidates.tcl, `make redesign-netlists`, then `signoff sim signoff/redesign.toml qcrit_NAME --schematic` and `window_NAME --schematic`, drawn design of commit f7dcc84) gave these figures. Its keeper hk1_1 is the one now drawn.

| candidate | change | generator over storage, typ / 125 C / -40 C | lowest generator or pass node | write margin, ps | clocked window, ps |
| --- | --- | --- | --- | --- | --- |
| chosen_1 | none (the drawn design) | 0.54 / 0.54 / 0.52 | x2_c2 | 131 / 203 / 44 | 287 / 457 / 387 |
| hk1_1 | keeper 0.36/0.13 | 1.06 / 1.06 / 1.04 | x1_n2 | 155 / 239 / 69 | 315 / 504 / 426 |
| hk2_1 | keeper 0.36/0.25 | 1.02 / 0.96 / 0.92 | x2_c2 | 147 / 224 / 45 | 316 / 506 / 426 |
| hk3_1 | keeper 0.50/0.13 | 1.06 / 1.06 / 1.04 | x1_n2 | 163 / 254 / 83 | 325 / 522 / 440 |
| hk4_1 | keeper 0.36/0.13, MPB 0.36/0.90 | 1.06 / 1.06 / 1.06 | x1_n2 | 128 / 195 / 33 | 288 / 460 / 389 |
| hc1_1 | load on C2 | 1.06 / not run / 1.06 | x1_n2 | 427 / 713 / 421 | 580 / 962 / 764 |
| hc2_1 | load on C2, MPB 0.36/0.40 | 1.06 / 1.13 / 1.04 | x1_n2 | 144 / 231 / 66 | 297 / 481 / 405 |

The thick-oxide load on C2 (hc2_1, two sg13_hv_nmos 0.545/2.00) was not drawn. Its gate is switched every cycle, and at 10.6 fF of gate (4.85 fF/um2) it would draw up to about 15 fJ a cycle by hand (C V squared at 1.2 V, less below threshold), more than the keeper. This estimate was not checked with a run.

The pass-stack nodes x1_n1 and x1_n2 are joined to the storage nodes through the CLK-gated device while CLK is high, so their figures follow the storage node's. Strikes on VV and on the data buffer upset, if at all, only near the upper end of the bracket (100 fC).

## Run cost

At each corner the bench starts one preset process for each register and for the kit, one strike process for each state and clock level of each, one seegen process and one charge deck. The run counts are the bench's `PREFIX_ngspice_runs` figures, flip searches included. The spire_pl1_1 column includes its seegen search, and the total adds the charge deck. The figures are those of the signoff run at commit ae50401, in which PU added one strike at each state of spire_pl1_1 and spire_pl2_1. Under signoff the strikes of a corner run one after another, so wall time and processor time are about equal.

| corner | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 | sg13g2_dfrbp_1 | ngspice runs in all | wall, s | processor time, s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 260 | 263 | 447 | 447 | 417 | 1835 | 269.8 | 269.0 |
| slow_1p08V_125C | 262 | 249 | 433 | 431 | 393 | 1769 | 266.8 | 265.8 |
| slow_1p08V_m40C | 267 | 253 | 443 | 440 | 419 | 1823 | 295.3 | 295.3 |

The three corners take 5427 runs and 830 s of processor time, about 13.8 core-minutes. The two-bit registers cost about 1.7 times the one-bit ones in runs.

## Tables

The bench prints these tables as notes. They come from the runs named under Results, in fC. For each stored state and clock level the first column is the least charge that only glitches Q (none where the upset is already a flip) and the second the least charge that flips a bit. A dash marks a clock level at which the node is not struck.

### spire_pl1_1 at typ_1p20V_25C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 27.1 | 30.1 | none | 28.3 |
| Q | output | n+ into substrate | above 100 | above 100 | 18.3 | above 100 | above 100 | above 100 | 18.3 | above 100 |
| Q | output | p+ from NWell | 24 | above 100 | above 100 | above 100 | 24 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 13.7 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 17.2 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 16.2 | above 100 | above 100 | 10.9 | 17.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 40.2 | above 100 | above 100 | none | 41.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 12.6 | above 100 | above 100 | none | 14 |
| x1_qq | storage | p+ from NWell | none | 34.8 | above 100 | above 100 | none | 36.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 26.6 | none | 26.6 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 13.4 | none | 13.4 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_pl1_1 at slow_1p08V_125C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 21.6 | 23 | none | 23 |
| Q | output | n+ into substrate | above 100 | above 100 | 12.4 | above 100 | above 100 | above 100 | 12.4 | above 100 |
| Q | output | p+ from NWell | 15.2 | above 100 | above 100 | above 100 | 15.2 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 11.6 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 9.06 | 14 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 8.88 | 13.4 | above 100 | above 100 | 9.06 | 14 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 28.3 | above 100 | above 100 | 28.9 | 29.5 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 10.9 | above 100 | above 100 | none | 11.9 |
| x1_qq | storage | p+ from NWell | none | 24 | above 100 | above 100 | none | 25 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 20.3 | none | 20.3 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 10.3 | none | 10.3 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_pl1_1 at slow_1p08V_m40C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | none | 24 | none | 25 |
| Q | output | n+ into substrate | above 100 | above 100 | 12.9 | above 100 | above 100 | above 100 | 12.9 | above 100 |
| Q | output | p+ from NWell | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 12.1 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 14.9 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 14.3 | above 100 | above 100 | 10.7 | 15.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 33.4 | above 100 | above 100 | none | 34.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 11.4 | above 100 | above 100 | none | 12.4 |
| x1_qq | storage | p+ from NWell | none | 27.1 | above 100 | above 100 | none | 28.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 23.5 | none | 23 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 10.9 | none | 10.9 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_plf1_1 at typ_1p20V_25C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 22.1 | 24 | none | 23.5 |
| Q | output | n+ into substrate | above 100 | above 100 | 18.3 | above 100 | above 100 | above 100 | 18.3 | above 100 |
| Q | output | p+ from NWell | 24 | above 100 | above 100 | above 100 | 24 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 14 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 17.2 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 16.2 | above 100 | above 100 | 10.9 | 17.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 40.2 | above 100 | above 100 | none | 41.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 12.6 | above 100 | above 100 | none | 14.3 |
| x1_qq | storage | p+ from NWell | none | 34.8 | above 100 | above 100 | none | 36.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | 25 | 28.3 | none | 26 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | 11.9 | 12.4 | none | 12.1 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_plf1_1 at slow_1p08V_125C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 16.9 | 17.9 | none | 17.6 |
| Q | output | n+ into substrate | above 100 | above 100 | 12.4 | above 100 | above 100 | above 100 | 12.4 | above 100 |
| Q | output | p+ from NWell | 15.2 | above 100 | above 100 | above 100 | 15.2 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 11.6 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 9.06 | 14 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 8.88 | 13.4 | above 100 | above 100 | 9.25 | 14 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 28.3 | above 100 | above 100 | 28.9 | 29.5 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 10.9 | above 100 | above 100 | none | 11.9 |
| x1_qq | storage | p+ from NWell | none | 24 | above 100 | above 100 | none | 25 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | 19.9 | 21.2 | none | 20.3 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | 9.25 | 9.45 | none | 9.45 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_plf1_1 at slow_1p08V_m40C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 17.9 | 18.3 | none | 19.1 |
| Q | output | n+ into substrate | above 100 | above 100 | 12.9 | above 100 | above 100 | above 100 | 12.9 | above 100 |
| Q | output | p+ from NWell | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 98 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 12.4 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.5 | 14.9 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 14.3 | above 100 | above 100 | 10.7 | 14.9 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 33.4 | above 100 | above 100 | none | 34.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 11.4 | above 100 | above 100 | none | 12.4 |
| x1_qq | storage | p+ from NWell | none | 27.1 | above 100 | above 100 | none | 28.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 21.2 | none | 21.6 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 9.45 | none | 9.45 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |

### spire_pl2_1 at typ_1p20V_25C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 54.9 | 57.2 | 54.9 | 57.2 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 18.3 | above 100 | above 100 | above 100 | 18.3 | above 100 |
| Q0 | output | p+ from NWell | 24 | above 100 | above 100 | above 100 | 24 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 17.9 | above 100 | above 100 | above 100 | 17.9 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 24 | above 100 | above 100 | above 100 | 24 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 13.7 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.9 | 17.6 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 16.2 | above 100 | above 100 | 11.1 | 17.6 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 40.2 | above 100 | above 100 | none | 41.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 12.6 | above 100 | above 100 | none | 14 |
| x1_qq | storage | p+ from NWell | none | 34.8 | above 100 | above 100 | none | 36.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 31.4 | none | 31.4 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 23.5 | none | 23.5 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | 100 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 13.7 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 10.9 | 17.2 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 10.5 | 16.2 | above 100 | above 100 | 10.9 | 17.6 |
| x3_qb | storage | p+ from NWell | none | 40.2 | above 100 | above 100 | none | 41.1 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 12.6 | above 100 | above 100 | none | 13.7 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 34.8 | above 100 | above 100 | none | 35.5 |

### spire_pl2_1 at slow_1p08V_125C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 42.8 | 44.6 | 42.8 | 45.5 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 12.4 | above 100 | above 100 | above 100 | 12.4 | above 100 |
| Q0 | output | p+ from NWell | 15.2 | above 100 | above 100 | above 100 | 15.2 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 12.1 | above 100 | above 100 | above 100 | 12.1 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 14.9 | above 100 | above 100 | above 100 | 14.9 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 11.6 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 9.06 | 14 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 8.88 | 13.4 | above 100 | above 100 | 9.06 | 14 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 28.3 | above 100 | above 100 | 28.9 | 29.5 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 10.9 | above 100 | above 100 | none | 11.9 |
| x1_qq | storage | p+ from NWell | none | 24 | above 100 | above 100 | none | 25 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 23.5 | none | 23.5 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 17.9 | none | 17.9 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 11.6 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 9.06 | 14 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 8.88 | 13.4 | above 100 | above 100 | 9.06 | 14 |
| x3_qb | storage | p+ from NWell | none | 28.3 | above 100 | above 100 | 28.9 | 29.5 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 10.7 | above 100 | above 100 | none | 11.6 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 23.5 | above 100 | above 100 | none | 24.5 |

### spire_pl2_1 at slow_1p08V_m40C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | none | 47.5 | none | 47.5 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 12.9 | above 100 | above 100 | above 100 | 12.9 | above 100 |
| Q0 | output | p+ from NWell | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 12.6 | above 100 | above 100 | above 100 | 12.6 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 95.9 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 11.9 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 15.2 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 14.3 | above 100 | above 100 | 10.9 | 15.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 33.4 | above 100 | above 100 | none | 34.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 11.4 | above 100 | above 100 | none | 12.1 |
| x1_qq | storage | p+ from NWell | none | 27.1 | above 100 | above 100 | none | 28.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 24.5 | none | 24.5 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 19.1 | none | 19.1 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_pu | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_vv | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | 95.9 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 11.9 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 10.7 | 15.2 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 10.3 | 14.3 | above 100 | above 100 | 10.7 | 15.2 |
| x3_qb | storage | p+ from NWell | 33.4 | 34.1 | above 100 | above 100 | none | 34.8 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 11.1 | above 100 | above 100 | none | 12.1 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 27.1 | above 100 | above 100 | none | 28.3 |

### spire_plf2_1 at typ_1p20V_25C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 43.7 | 45.5 | 43.7 | 45.5 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 18.3 | above 100 | above 100 | above 100 | 18.3 | above 100 |
| Q0 | output | p+ from NWell | 24 | above 100 | above 100 | above 100 | 24 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 17.9 | above 100 | above 100 | above 100 | 17.9 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 24 | above 100 | above 100 | above 100 | 24 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 98 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 13.7 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 17.2 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 16.2 | above 100 | above 100 | 10.9 | 17.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 40.2 | above 100 | above 100 | none | 41.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 12.6 | above 100 | above 100 | none | 14 |
| x1_qq | storage | p+ from NWell | none | 34.8 | above 100 | above 100 | none | 36.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | 25.5 | 26 | 25.5 | 26 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | 18.7 | 19.1 | 18.7 | 19.1 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | 98 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 13.4 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 10.7 | 17.2 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 10.5 | 15.9 | above 100 | above 100 | 10.9 | 17.2 |
| x3_qb | storage | p+ from NWell | none | 40.2 | above 100 | above 100 | none | 41.1 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 12.4 | above 100 | above 100 | none | 13.7 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 34.8 | above 100 | above 100 | none | 35.5 |

### spire_plf2_1 at slow_1p08V_125C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 33.4 | 35.5 | 33.4 | 35.5 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 12.4 | above 100 | above 100 | above 100 | 12.4 | above 100 |
| Q0 | output | p+ from NWell | 15.2 | above 100 | above 100 | above 100 | 15.2 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 12.4 | above 100 | above 100 | above 100 | 12.4 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 15.2 | above 100 | above 100 | above 100 | 15.2 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 11.9 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 9.25 | 14 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 8.88 | 13.4 | above 100 | above 100 | 9.45 | 14.3 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 28.3 | above 100 | above 100 | 28.9 | 29.5 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 10.9 | above 100 | above 100 | none | 12.1 |
| x1_qq | storage | p+ from NWell | none | 24 | above 100 | above 100 | none | 25 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | 20.3 | 20.7 | 20.3 | 21.2 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | 14.9 | 15.2 | 14.9 | 15.2 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 11.6 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 9.25 | 14 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 8.88 | 13.4 | above 100 | above 100 | 9.45 | 14.3 |
| x3_qb | storage | p+ from NWell | none | 28.3 | above 100 | above 100 | none | 29.5 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 10.7 | above 100 | above 100 | none | 11.9 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 23.5 | above 100 | above 100 | none | 24.5 |

### spire_plf2_1 at slow_1p08V_m40C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkb | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| clkb | generator | p+ from NWell | - | - | - | - | 35.5 | 36.3 | none | 35.5 |
| Q0 | output | n+ into substrate | above 100 | above 100 | 12.9 | above 100 | above 100 | above 100 | 12.9 | above 100 |
| Q0 | output | p+ from NWell | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 |
| Q1 | output | n+ into substrate | 12.9 | above 100 | above 100 | above 100 | 12.6 | above 100 | above 100 | above 100 |
| Q1 | output | p+ from NWell | above 100 | above 100 | 16.2 | above 100 | above 100 | above 100 | 16.2 | above 100 |
| x1_db | buffer | n+ into substrate | - | - | - | - | 95.9 | above 100 | above 100 | above 100 |
| x1_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x1_n1 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | none | 12.4 |
| x1_n2 | pass | n+ into substrate | - | - | - | - | 10.7 | 15.2 | above 100 | above 100 |
| x1_qb | storage | n+ into substrate | 10.5 | 14.3 | above 100 | above 100 | 10.9 | 15.2 | above 100 | above 100 |
| x1_qb | storage | p+ from NWell | above 100 | above 100 | none | 33.4 | above 100 | above 100 | none | 34.1 |
| x1_qq | storage | n+ into substrate | above 100 | above 100 | none | 11.4 | above 100 | above 100 | none | 12.4 |
| x1_qq | storage | p+ from NWell | none | 27.1 | above 100 | above 100 | none | 28.3 | above 100 | above 100 |
| x2_c1 | generator | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x2_c1 | generator | p+ from NWell | - | - | - | - | none | 22.1 | none | 21.6 |
| x2_c2 | generator | n+ into substrate | - | - | - | - | none | 15.5 | none | 15.5 |
| x2_c2 | generator | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_db | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | 94 | above 100 |
| x3_db | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | n+ into substrate | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_dt | buffer | p+ from NWell | - | - | - | - | above 100 | above 100 | above 100 | above 100 |
| x3_n1 | pass | n+ into substrate | - | - | - | - | none | 12.1 | above 100 | above 100 |
| x3_n2 | pass | n+ into substrate | - | - | - | - | above 100 | above 100 | 10.5 | 14.9 |
| x3_qb | storage | n+ into substrate | above 100 | above 100 | 10.5 | 14.3 | above 100 | above 100 | 10.7 | 14.9 |
| x3_qb | storage | p+ from NWell | none | 34.1 | above 100 | above 100 | none | 34.8 | above 100 | above 100 |
| x3_qq | storage | n+ into substrate | none | 11.1 | above 100 | above 100 | none | 12.4 | above 100 | above 100 |
| x3_qq | storage | p+ from NWell | above 100 | above 100 | none | 27.1 | above 100 | above 100 | none | 28.3 |

### sg13g2_dfrbp_1 at typ_1p20V_25C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkneg | other | n+ into substrate | none | 34.8 | 29.5 | 30.1 | above 100 | above 100 | above 100 | above 100 |
| clkneg | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | none | 40.2 | none | 41.9 |
| clkpos | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 37.8 |
| clkpos | other | p+ from NWell | 70.3 | 74.8 | 35.5 | 36.3 | above 100 | above 100 | above 100 | above 100 |
| db | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 53.7 | above 100 | above 100 |
| db | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net1 | other | n+ into substrate | 23.5 | above 100 | above 100 | above 100 | 22.5 | above 100 | above 100 | above 100 |
| net1 | other | p+ from NWell | above 100 | above 100 | 28.9 | above 100 | above 100 | above 100 | 28.3 | above 100 |
| net2 | storage | n+ into substrate | none | 12.9 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net2 | storage | p+ from NWell | above 100 | above 100 | none | 11.4 | above 100 | above 100 | above 100 | above 100 |
| net3 | other | p+ from NWell | none | 16.2 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net4 | storage | n+ into substrate | above 100 | above 100 | 100 | above 100 | above 100 | above 100 | 41.1 | 45.5 |
| net4 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | 52.6 | 53.7 | above 100 | above 100 |
| net5 | storage | n+ into substrate | above 100 | above 100 | 12.4 | 12.6 | above 100 | above 100 | 21.2 | 47.5 |
| net5 | storage | p+ from NWell | none | 16.2 | above 100 | above 100 | 26.6 | 60.9 | above 100 | above 100 |
| net6 | storage | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 10.1 | above 100 | above 100 |
| net6 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 11.1 |
| net7 | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 11.1 |
| net8 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 76.4 | above 100 | above 100 |
| net9 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 10.1 | above 100 | above 100 |
| net10 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net11 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net12 | other | n+ into substrate | above 100 | above 100 | 12.4 | 12.6 | above 100 | above 100 | above 100 | above 100 |
| Q | output | n+ into substrate | above 100 | above 100 | 17.2 | above 100 | above 100 | above 100 | 17.2 | above 100 |
| Q | output | p+ from NWell | 22.5 | above 100 | above 100 | above 100 | 22.5 | above 100 | above 100 | above 100 |
| Q_N | output | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| Q_N | output | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |

### sg13g2_dfrbp_1 at slow_1p08V_125C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkneg | other | n+ into substrate | 25.5 | 26 | none | 22.1 | above 100 | above 100 | above 100 | above 100 |
| clkneg | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | none | 29.5 | none | 30.7 |
| clkpos | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 34.1 |
| clkpos | other | p+ from NWell | 81.3 | 92.1 | 25 | 25.5 | above 100 | above 100 | above 100 | above 100 |
| db | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| db | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net1 | other | n+ into substrate | 16.5 | above 100 | above 100 | above 100 | 15.9 | above 100 | above 100 | above 100 |
| net1 | other | p+ from NWell | above 100 | above 100 | 19.1 | above 100 | above 100 | above 100 | 18.7 | above 100 |
| net2 | storage | n+ into substrate | none | 10.5 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net2 | storage | p+ from NWell | above 100 | above 100 | none | 8.17 | above 100 | above 100 | above 100 | above 100 |
| net3 | other | p+ from NWell | none | 12.6 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net4 | storage | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | 33.4 | 38.6 |
| net4 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | 39.4 | 41.1 | above 100 | above 100 |
| net5 | storage | n+ into substrate | above 100 | above 100 | 10.1 | 10.5 | above 100 | above 100 | 16.5 | 40.2 |
| net5 | storage | p+ from NWell | none | 12.6 | above 100 | above 100 | 19.5 | 47.5 | above 100 | above 100 |
| net6 | storage | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 8.01 | above 100 | above 100 |
| net6 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 8.52 |
| net7 | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 8.52 |
| net8 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net9 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 8.01 | above 100 | above 100 |
| net10 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net11 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net12 | other | n+ into substrate | above 100 | above 100 | 10.1 | 10.3 | above 100 | above 100 | above 100 | above 100 |
| Q | output | n+ into substrate | above 100 | above 100 | 11.6 | above 100 | above 100 | above 100 | 11.6 | above 100 |
| Q | output | p+ from NWell | 14 | above 100 | above 100 | above 100 | 14 | above 100 | above 100 | above 100 |
| Q_N | output | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| Q_N | output | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |

### sg13g2_dfrbp_1 at slow_1p08V_m40C

| node | class | strike | stored 0, CLK low, glitch | stored 0, CLK low, flip | stored 1, CLK low, glitch | stored 1, CLK low, flip | stored 0, CLK high, glitch | stored 0, CLK high, flip | stored 1, CLK high, glitch | stored 1, CLK high, flip |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clkneg | other | n+ into substrate | none | 27.1 | none | 23 | above 100 | above 100 | above 100 | above 100 |
| clkneg | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | none | 30.1 | none | 32 |
| clkpos | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 32 |
| clkpos | other | p+ from NWell | above 100 | above 100 | none | 26.6 | above 100 | above 100 | above 100 | above 100 |
| db | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 43.7 | above 100 | above 100 |
| db | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net1 | other | n+ into substrate | 17.6 | above 100 | above 100 | above 100 | 16.9 | above 100 | above 100 | above 100 |
| net1 | other | p+ from NWell | above 100 | above 100 | 21.2 | above 100 | above 100 | above 100 | 20.3 | above 100 |
| net2 | storage | n+ into substrate | none | 10.5 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net2 | storage | p+ from NWell | above 100 | above 100 | none | 8.34 | above 100 | above 100 | above 100 | above 100 |
| net3 | other | p+ from NWell | none | 13.2 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net4 | storage | n+ into substrate | above 100 | above 100 | 84.7 | 86.5 | above 100 | above 100 | 37 | 41.1 |
| net4 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | 43.7 | 44.6 | above 100 | above 100 |
| net5 | storage | n+ into substrate | above 100 | above 100 | 10.5 | 10.7 | above 100 | above 100 | 17.2 | 41.9 |
| net5 | storage | p+ from NWell | none | 13.4 | above 100 | above 100 | 20.7 | 51.6 | above 100 | above 100 |
| net6 | storage | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 7.84 | above 100 | above 100 |
| net6 | storage | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 8.7 |
| net7 | other | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | none | 8.7 |
| net8 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 64.8 | above 100 | above 100 |
| net9 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 7.84 | above 100 | above 100 |
| net10 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | none | 76.4 | above 100 | above 100 |
| net11 | other | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| net12 | other | n+ into substrate | above 100 | above 100 | none | 10.5 | above 100 | above 100 | above 100 | above 100 |
| Q | output | n+ into substrate | above 100 | above 100 | 12.1 | above 100 | above 100 | above 100 | 12.1 | above 100 |
| Q | output | p+ from NWell | 14.9 | above 100 | above 100 | above 100 | 14.9 | above 100 | above 100 | above 100 |
| Q_N | output | n+ into substrate | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
| Q_N | output | p+ from NWell | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 | above 100 |
