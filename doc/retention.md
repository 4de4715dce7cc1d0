# Retention and disturb

The DCVSPG latch of the reference article (section DCVSPG Latch) drives its storage nodes only inside the window. Outside it the low node floats, and leakage of its pass stack raises it until the cross-coupled loads flip. spire_dcvspg adds the keeper pair K1 and K2, NMOS from QQ and QB to VSS with cross-coupled gates, so that with the loads M1 and M2 the core is a pair of cross-coupled inverters. Both storage nodes are then driven at every clock level, and the register holds its bit with the clock stopped for as long as the decoder idles.

Two benches hold spire_pl1_1 and its full-swing twin spire_plf1_1 to this on their extracted netlists at every corner. Both registers are built on spire_dcvspg. Retention stops the clock for 1 ms with D at the complement of the stored bit. Disturb toggles D at the block's period while the clock is stopped. The complement matters because a latch without its keeper keeps its state while the pass stack ties the low node to a matching DT or DB. With K1 removed and D equal to the stored bit, QQ stayed at 26 mV for 1 ms (Design review, R12).

## Benches

Both benches are Tcl command benches (benches/retention.tcl and benches/disturb.tcl, with benches/register.tcl). One entry of each in signoff/spire.toml takes every register, for example `tclsh benches/retention.tcl spire_pl1_1 spire_plf1_1:clocked spire_pl2_1 spire_plf2_1:clocked`. The first register is simulated on the netlist that signoff extracts for the entry's cell. Every other register is read from build/extracted, which `make extract` writes. Each register has a folder named by its prefix (pl1, plf1), and all its bits and its four cases run in one deck.

| case | clock during the hold | stored bit of bit 0 |
| --- | --- | --- |
| 1 | stopped low | 0 |
| 2 | stopped low | 1 |
| 3 | stopped high | 0 |
| 4 | stopped high | 1 |

The retention bench reads the holds of a low-swing register from the clock and data history that the swing and window benches share (Pulse generator, Benches). Its four stops of 1 ms are these four cases, D changes to the complement 1 ns after the last edge before each stop and stays there for exactly 1 ms, and each hold ends at the next rising edge or, with CLK stopped high, where CLK falls. Before each stop the register has been clocked for tens of nanoseconds at 4 ns or has just come out of another stop. The history is run once for the three benches, by whichever comes first, so the retention bench usually costs no run of its own for these registers.

A register tagged :clocked, as the twins are on the window bench, keeps no history that another bench runs, and its 4 ms history costs about ten times its own retention deck (26.5 s against 2.7 s for spire_plf1_1 at typ_1p20V_25C, in scratch runs of the retention bench on a working tree based on commit 4097d1b). Such a register holds the same four cases in the bench's own deck, as the disturb bench does for every register. There each case writes its value with six clock edges at 4 ns, the block's period, so that the generator is at its clocked levels when the clock stops. The order differs between the two benches (disturb runs the CLK-high cases first).

In both decks, with CLK stopped low D first changes 1 ns after CLK's last fall. With CLK stopped high, it changes 1 ns after the last rising edge, which is past the longest window that the window bench measures (683 ps, spire_pl1_1 at slow_1p08V_125C after a stop with CLK low, Pulse generator, Results). In a register of several bits, even bits store the case's value and odd bits its complement, so that neighbours hold opposite bits. Q of every bit is loaded with 2 fF.

| bench | during the hold | hold |
| --- | --- | --- |
| retention | D at the complement of the stored bit | 1 ms |
| disturb | D changes every 4 ns, ten times, first to the complement | 40 ns |

Q must be within 10% of VDD of the stored level when D first changes, or the register fails, because a value that was never written makes the hold meaningless. An upset is a hold in which Q crosses VDD/2.

| figure | printed | meaning |
| --- | --- | --- |
| `upsets` | once for each register | holds in which Q crossed VDD/2 |
| `q_excursion_pct` | once for each register | largest distance of Q from its stored level, towards the other rail, in any hold, in percent of VDD |
| `PREFIX_ngspice_runs` | once for each register | ngspice runs of that register: 1 for its own deck or for its history, 0 when another bench ran the history |
| `ngspice_runs` | once | all ngspice runs of the corner |

A note before each register's figures names the register. Further notes name the hold with the largest excursion and give the time from D's change to each upset. A register that fails does not stop the next one, and the bench then fails, naming every register that failed.

The locked retention row reads `retention.upsets`, which must be 0 for every register. The project's disturb row reads `disturb.q_excursion_pct`, which must stay at or below 50% for every register, so Q never crosses half swing.

### Time step

A 1 ms hold at a 10 ps step would take 10^8 time points. The own decks place breakpoints every 20 ps only for 0.3 ns from each D change, where Q's excursion peaks, and let ngspice choose the step elsewhere, up to 2 us. The shared history places them every 10 ps over a few nanoseconds around each D change before a stop. On the design before the redesign within Metal2 (commit cf45ee6), a scratch run of the disturb deck without these breakpoints read the excursions about a quarter low (0.12% against 0.15% at typ_1p20V_25C).

The own decks integrate with the gear method (`.option method=gear`). With ngspice's default trapezoidal rule, the twin's retention deck in the fault copy of keeper_node_cut_both_views stopped with "timestep too small" at node q, where the cut keeper node flipped during a stop. On the unfaulted spire_pl1_1 the change moved every excursion by less than 0.001% of VDD.

The shared history keeps the trapezoidal rule, because the window and swing figures were measured with it. To see that a flip during its stops does not stop it, the retention bench ran on a copy of the extracted spire_pl1_1 with K1's drain cut from QQ in the netlist (scratch runs at typ_1p20V_25C and slow_1p08V_125C, not kept). Both runs ended, and each found 2 upsets, with 0 stored at both clock levels, 354.6 us and 294.7 us after D changed at the typical corner and 29.1 us and 34.7 us at 125 C. The fault copy itself has not been run with the shared history.

| corner | spire_pl1_1 retention, trapezoidal | retention, gear | disturb, trapezoidal | disturb, gear |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 0.07648% | 0.07622% | 0.07758% | 0.07798% |
| slow_1p08V_125C | 0.07181% | 0.07120% | 0.08048% | 0.08068% |
| slow_1p08V_m40C | 0.06567% | 0.06562% | 0.07301% | 0.07321% |

The trapezoidal figures are from a spec run at commit c9e7a8f, on the same layout of spire_pl1_1, and the gear figures from the CI run at commit 1ef2d43. With the gear method the disturb figure reads slightly higher and the retention figure slightly lower.

## Results

From the CI run at commit 1ef2d43 (runs in build/signoff/spire/spec/BENCH/CORNER, one folder for each register).

| corner | register | retention upsets | retention excursion of Q | disturb upsets | disturb excursion of Q |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | spire_pl1_1 | 0 | 0.07622% | 0 | 0.07798% |
| typ_1p20V_25C | spire_plf1_1 | 0 | 0.07836% | 0 | 0.07853% |
| slow_1p08V_125C | spire_pl1_1 | 0 | 0.07120% | 0 | 0.08068% |
| slow_1p08V_125C | spire_plf1_1 | 0 | 0.06935% | 0 | 0.07887% |
| slow_1p08V_m40C | spire_pl1_1 | 0 | 0.06562% | 0 | 0.07321% |
| slow_1p08V_m40C | spire_plf1_1 | 0 | 0.06585% | 0 | 0.07257% |

In the output tables of these runs every hold has its largest excursion within 0.1 ns after D crosses half swing, inside the span of fine breakpoints. This is the coupling kick at D's change. Nothing drifts over the millisecond.

On the design before the redesign within Metal2 (commit 5750f4b), the disturb figure was checked once against a second simulation. The bench's deck at typ_1p20V_25C was run again up to 127 ns with a maximum step of 2 ps, and ngspice's own `meas` took the largest and least Q in the two CLK-high holds (a scratch run, not kept). It gave 0.1524% with 0 stored and 0.1398% with 1 stored, against 0.1522% and 0.1399% from the bench at that commit, and the peak came 86 ps after D's change. This check has not been repeated on the present design.

## Planted faults

Two faults of the architecture cut the wire from the keeper K1 to QQ in spire_dcvspg, the core of both registers. In the layout the cut removes the lower part of the Metal1 wire that joins K1's drain, M1's drain and QQ's via, so K1's drain is left on its own. signoff applies each patch to a copy of the project and rebuilds it with the fault's build command.

| fault | patch | build | caught by | what was seen |
| --- | --- | --- | --- | --- |
| keeper_node_cut | tests/faults/keeper_node_cut.patch, layout only | `make layout` | lvs | one net more in the layout than in the schematic of each register (16 against 15 in spire_pl1_1, 15 against 14 in spire_plf1_1), K1's lone drain among the unmatched nets |
| keeper_node_cut_both_views | tests/faults/keeper_node_cut_both_views.patch, layout and schematic (K1's drain on the net K1_CUT) | `make extract` | spec:retention | 2 upsets in each register at typ_1p20V_25C and at slow_1p08V_125C, none at slow_1p08V_m40C |

With both views cut, lvs passes and QQ holds a 0 by leakage alone. keeper_node_cut_both_views is built with `make extract` so that the twin, which the retention bench reads from build/extracted, carries the cut as well. The faults check at commit 1ef2d43 (`signoff run signoff/spire.toml --only faults`, runs in build/signoff/spire/faults) caught all three faults. In the copy with both views cut, the bit flipped in the CLK-low and CLK-high cases with 0 stored, in both registers. Each time below runs from D's change to Q crossing half swing.

| corner | register | CLK stopped low | CLK stopped high |
| --- | --- | --- | --- |
| typ_1p20V_25C | spire_pl1_1 | 341.2 us | 279.0 us |
| typ_1p20V_25C | spire_plf1_1 | 339.7 us | 278.4 us |
| slow_1p08V_125C | spire_pl1_1 | 26.0 us | 32.6 us |
| slow_1p08V_125C | spire_plf1_1 | 26.8 us | 33.7 us |
| slow_1p08V_m40C | both | no flip in 1 ms | no flip in 1 ms |

The faults check runs only the retention row for this fault. Disturb could not see the cut, because its holds last 40 ns against flip times of 26 us or more. Cases with 1 stored are not touched, because K2 still holds QB.

## Hand check of the flip time

This check was made on the design before the redesign within Metal2 (commit cf45ee6), which had two pass stacks a side (M3 and M3B, M4 and M4B) and loads of 0.36/0.13. benches/hand/keeper_leak.cir still holds those devices. The check has not been repeated on the present layout, whose fault copy flips later at slow_1p08V_125C (26.0 us against the 15.1 us below).

The flip time without K1 is the charge that QQ needs to reach the trip point of QB's inverter, divided by the current that leaks into QQ. At slow_1p08V_125C with CLK stopped low and D at 1, DT is at VDD, M4 and M4B are on (CLKB at 1.07 V after the stop), and M3 and M3B are off with their gates at 0. Their off current and that of the load M1 charge QQ.

The leakage comes from benches/hand/keeper_leak.cir, a DC sweep of QQ against the bare devices of the schematic, run with `tclsh benches/hand/keeper_leak.tcl ss 1.08 125` (folder build/hand/keeper_leak). M1's gate follows QB in the sweep, so the current grows as QB starts to fall, as it does in the cell.

| QQ | leakage into QQ |
| --- | --- |
| 0 V | 0.338 nA |
| 0.1 V | 0.133 nA |
| 0.2 V | 0.110 nA |
| 0.3 V | 0.103 nA |

QB crosses VDD/2 when QQ reaches 0.489 V. The integral of dV over the leakage from 0 V to that point is 3.54 us a femtofarad. The same sweep on the extracted netlist of that design's fault copy, with a source placed on x1_qq, gave 3.55 us a femtofarad in a scratch run that was not kept.

QQ's capacitance is estimated by hand from the extracted coupling capacitors and the kit's model parameters (oxide thickness toxo of 2.24 nm for sg13_lv_nmos and 1.97 nm for sg13_lv_pmos, overlap length lov less the 9 nm and 8.85 nm that pre_layout=0 removes, and the junction terms cjorbot, cjorsti and cjorgat).

| part | estimate |
| --- | --- |
| coupling capacitors on x1_qq in the fault copy's extracted netlist | 2.19 fF |
| gate of M2 (sg13_lv_pmos 0.36/0.13, on): 17.5 fF/um2 x W x L and two overlaps | 1.03 fF |
| gate of K2 (sg13_lv_nmos 0.74/0.13, below threshold): two overlaps and half of 15.4 fF/um2 x W x L | 1.21 fF |
| overlaps of M3 and M3B to CLK | 0.47 fF |
| overlap of M1 to QB | 0.10 fF |
| drain junctions of M3 and M3B (0.141 um2) and of M1 (0.068 um2) | 0.30 fF |
| total | 5.3 fF |

The half of K2's channel capacitance is a guess for a gate between depletion and weak inversion, and is the least certain part.

The flip time is then 5.3 fF x 3.54 us/fF = 18.8 us, against 15.1 us from the retention bench on that fault copy, a ratio of 1.24. With the leakage taken as constant at its value at 0.2 V, 5.3 fF x 0.489 V / 0.110 nA = 23.5 us, a ratio of 1.56, because the leakage is larger near 0 V and near the trip point. At typ_1p20V_25C the same sweep gives 26.0 us a femtofarad (trip point 0.543 V), so 138 us against 131.8 us from the bench. At slow_1p08V_m40C it gives 2207 us a femtofarad, about 12 ms, which agrees with the bench seeing no flip within 1 ms. A bench that was a factor of 2 off in either sense would have shown here.

## Limits of these benches

- Only Q is watched. A storage node that moves but does not flip Q is not counted.
- The runs use the corners' typical capacitors and no mismatch.
- Only the cut of K1 is planted. A cut of K2 would fail in the cases with 1 stored, by the same mechanism.
- Cases with D equal to the stored bit are not run, because R12 shows that they hide a missing keeper.
