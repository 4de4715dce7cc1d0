# Retention and disturb

The DCVSPG latch of the reference article (section DCVSPG Latch) drives its storage nodes only inside the window. Outside it the low node floats, and leakage of its pass stack raises it until the cross-coupled loads flip. spire_dcvspg adds the keeper pair K1 and K2, NMOS from QQ and QB to VSS with cross-coupled gates, so that with the loads M1 and M2 the core is a pair of cross-coupled inverters. Both storage nodes are then driven at every clock level, and the register holds its bit with the clock stopped for as long as the decoder idles.

Two benches hold spire_pl1_1 to this on its extracted netlist at every corner. Retention stops the clock for 1 ms with D at the complement of the stored bit. Disturb toggles D at the block's period while the clock is stopped. The complement matters because a latch without its keeper keeps its state while the pass stack ties the low node to a matching DT or DB. With K1 removed and D equal to the stored bit, QQ stayed at 26 mV for 1 ms (design review, R12).

## Benches

Both benches are Tcl command benches (benches/retention.tcl and benches/disturb.tcl, with benches/register.tcl). Each runs one ngspice deck a corner, in which four cases follow one another.

| case | clock during the hold | stored bit of bit 0 |
| --- | --- | --- |
| 1 | stopped low | 0 |
| 2 | stopped low | 1 |
| 3 | stopped high | 0 |
| 4 | stopped high | 1 |

The order differs between the two benches (disturb runs the CLK-high cases first). Each case writes its value with six clock edges at 4 ns, the block's period, so that the generator is at its clocked levels when the clock stops. With CLK stopped low, D first changes 1 ns after CLK's last fall. With CLK stopped high, it changes 1 ns after the last rising edge, which is past the longest window of any corner (391 ps at slow_1p08V_125C, doc/pulse-generator.md). In a register of several bits, even bits store the case's value and odd bits its complement, so that neighbours hold opposite bits. Q of every bit is loaded with 2 fF.

| bench | during the hold | hold | figures |
| --- | --- | --- | --- |
| retention | D at the complement of the stored bit | 1 ms | `upsets`, `q_excursion_pct` |
| disturb | D changes every 4 ns, ten times, first to the complement | 40 ns | `upsets`, `q_excursion_pct` |

Q must be within 10% of VDD of the stored level when D first changes, or the bench stops, because a value that was never written makes the hold meaningless. An upset is a hold in which Q crosses VDD/2. `q_excursion_pct` is the largest distance of Q from its stored level in any hold, in percent of VDD. A note names the hold with the largest excursion and gives the time from D's change to each upset.

The locked retention row reads `retention.upsets`, which must be 0. The project's disturb row reads `disturb.q_excursion_pct`, which must stay at or below 50%, so Q never crosses half swing.

A 1 ms hold at a 10 ps step would take 10^8 time points. The decks place breakpoints every 20 ps only for 0.3 ns from each D change, where Q's excursion peaks, and let ngspice choose the step elsewhere, up to 2 us. A scratch run of the disturb deck without these breakpoints, not kept, read the excursions about a quarter low (0.12% against 0.15% at typ_1p20V_25C). The retention deck covers 4 ms of simulated time and runs in a few seconds a corner, the disturb deck in about 10 s.

## Results

From `signoff sim signoff/spire.toml retention` and `signoff sim signoff/spire.toml disturb` on the extracted netlist of spire_pl1_1 (runs in build/signoff/spire.sim.BENCH/spec/BENCH/CORNER). `make test` runs the same benches under `signoff run`.

| corner | retention upsets | retention excursion of Q | disturb upsets | disturb excursion of Q |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 0 | 0.15% | 0 | 0.15% |
| slow_1p08V_125C | 0 | 0.14% | 0 | 0.14% |
| slow_1p08V_m40C | 0 | 0.13% | 0 | 0.13% |

In every case the largest excursion is the coupling kick at D's change. Nothing drifts over the millisecond.

The disturb figure was checked once against a second simulation. The bench's deck at typ_1p20V_25C was run again up to 127 ns with a maximum step of 2 ps, and ngspice's own `meas` took the largest and least Q in the two CLK-high holds (a scratch run, not kept). It gave 0.1524% with 0 stored and 0.1398% with 1 stored, against 0.1522% and 0.1399% from the bench, and the peak came 86 ps after D's change, inside the span of fine breakpoints.

## Planted faults

Two faults of the architecture cut the wire from the keeper K1 to QQ. In the layout the cut removes the lower part of the Metal1 wire that joins K1's drain, M1's drain and QQ's via, so K1's drain is left on its own. signoff applies each patch to a copy of the project and rebuilds it.

| fault | patch | caught by | what was seen |
| --- | --- | --- | --- |
| keeper_node_cut | tests/faults/keeper_node_cut.patch, layout only | lvs | 18 nets in the layout against 17 in the schematic, K1's drain unmatched |
| keeper_node_cut_both_views | tests/faults/keeper_node_cut_both_views.patch, layout and schematic (K1's drain on the net K1_CUT) | spec:retention | 2 upsets at typ_1p20V_25C and at slow_1p08V_125C, none at slow_1p08V_m40C |

With both views cut, lvs passes and QQ holds a 0 by leakage alone. The retention runs of the faults check (`signoff run signoff/spire.toml --only faults`, runs in build/signoff/spire/faults/keeper_node_cut_both_views) flipped the bit in both CLK-low and CLK-high cases with 0 stored.

| corner | CLK stopped low | CLK stopped high |
| --- | --- | --- |
| typ_1p20V_25C | 131.8 us | 134.9 us |
| slow_1p08V_125C | 15.1 us | 26.1 us |
| slow_1p08V_m40C | no flip in 1 ms | no flip in 1 ms |

Disturb does not see the cut at any corner, because its holds last 40 ns. Cases with 1 stored are not touched, because K2 still holds QB.

## Hand check of the flip time

The flip time without K1 is the charge that QQ needs to reach the trip point of QB's inverter, divided by the current that leaks into QQ. At slow_1p08V_125C with CLK stopped low and D at 1, DT is at VDD, M4 and M4B are on (CLKB at 1.07 V after the stop), and M3 and M3B are off with their gates at 0. Their off current and that of the load M1 charge QQ.

The leakage comes from benches/hand/keeper_leak.cir, a DC sweep of QQ against the bare devices of the schematic, run with `tclsh benches/hand/keeper_leak.tcl ss 1.08 125` (folder build/hand/keeper_leak). M1's gate follows QB in the sweep, so the current grows as QB starts to fall, as it does in the cell.

| QQ | leakage into QQ |
| --- | --- |
| 0 V | 0.338 nA |
| 0.1 V | 0.133 nA |
| 0.2 V | 0.110 nA |
| 0.3 V | 0.103 nA |

QB crosses VDD/2 when QQ reaches 0.489 V. The integral of dV over the leakage from 0 V to that point is 3.54 us a femtofarad. The same sweep on the extracted netlist of the fault copy, with a source placed on x1_qq, gave 3.55 us a femtofarad in a scratch run that was not kept.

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

The flip time is then 5.3 fF x 3.54 us/fF = 18.8 us, against 15.1 us from the retention bench on the fault copy, a ratio of 1.24. With the leakage taken as constant at its value at 0.2 V, 5.3 fF x 0.489 V / 0.110 nA = 23.5 us, a ratio of 1.56, because the leakage is larger near 0 V and near the trip point. At typ_1p20V_25C the same sweep gives 26.0 us a femtofarad (trip point 0.543 V), so 138 us against 131.8 us from the bench. At slow_1p08V_m40C it gives 2207 us a femtofarad, about 12 ms, which agrees with the bench seeing no flip within 1 ms. A bench that was a factor of 2 off in either sense would show here.

## Limits of these benches

- Only Q is watched. A storage node that moves but does not flip Q is not counted.
- The runs use the corners' typical capacitors and no mismatch.
- Only the cut of K1 is planted. A cut of K2 would fail in the cases with 1 stored, by the same mechanism.
- Cases with D equal to the stored bit are not run, because R12 shows that they hide a missing keeper.
