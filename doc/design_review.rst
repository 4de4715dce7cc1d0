Design review
=============

The architecture was worked through concrete cases before any cell was drawn, at the worst corner and with real loads, and every budget in it was recomputed. Each row below is a case that broke the first plan, with its severity, the change made to the plan and the test or run that now covers it. Rows R1 to R13 come from that review. Rows C1 and C2 come from a second reading of the fixed plan, and C3 from the first sizing runs. Rows A1 to A13 come from the review of the plan as changed after the first cell, and rows B0 to B5 from the review of the register's redesign and the block's power grid, which followed a routed probe of spire_pl1_1 and its energy against sg13g2_dfrbp_1. Rows T1 to T4 are findings C1 to C4 of the review of the full-swing twins, renamed here because this table already has rows C1 to C3. Each names the bench, test or open entry that covers it now, or the issue that will.

Where the covering test is not built yet, the row gives the key of its entry in signoff/pending, which stays open until the test exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The block can race through its pulsed latches. A window of 2 ns is far longer than the shortest register-to-register path (clock-to-Q plus one spire_a222oi_1, about 0.25 ns to 0.3 ns at the typical corner), so a bit can move two stages on one clock edge. Edge-triggered Verilog models and the routed check of the cells cannot see this.
     - high
     - The window maximum is set to the shortest register-to-register path less the clock skew. The block flow repairs hold with spire_buf_4, and the block is signed off as a block of its own, which judges hold slack at both corners.
     - Window bench maximum (``bench:window``). Hold slack of signoff/smu.toml (``block:smu``).
   * - R2
     - Hold found from clock-to-Q push-out is far too short. With D returning 0.5 ns after the edge inside a 2 ns window, Q switches on time and then switches back, so push-out accepts 0.5 ns while the arcs check fails at that hold. A trial in which Q never switched failed its measurement and stopped the characteriser.
     - high
     - Hold is the earliest D change after which Q ends the cycle at the captured value and never crosses half swing towards the new one. A trial in which Q does not switch is a failed trial of the search, not an error.
     - signoff arcs on spire_pl1_1 at three corners, whose hold items run the cell 5% past and 30% short of the table. The characteriser's tests in tests/char.test: excursion-1 to excursion-5 (a dip to 50.1% and to 49.9% of the swing, a Q that never switches, one that ends off its rail) and pushout-3 (a trial that never switches fails without an error).
   * - R3
     - Tap legs cut in half at the cell edge are illegal. A 0.15 um half leg carries 0.08 um contacts and 0.08 um of Metal1, which breaks Cnt.a, M1.a and pSD.a at every row end and beside every cell in the tap placement of signoff.
     - high
     - Legs are drawn whole and centred on the cell edge, like the rails. spire_tap is the end cap and the tap of the library.
     - signoff drc and abutment on spire_pl1_1 and spire_tap. Routed DRC (``spire:routed``).
   * - R4
     - Fill placed after routing shorts wires to the rails. A Metal1 wire routed through a 0.96 um gap on the rail track is covered by spire_fill_2.
     - high
     - Fill is placed before global routing.
     - Routed DRC and LVS (``spire:routed``).
   * - R5
     - The block had no power grid. Ten flipped rows give five separate VDD rails, which routed LVS sees as five nets.
     - high
     - global_connect, then pdngen with Metal1 follow-pins, straps that join every rail, and VDD and VSS block pins.
     - Routed LVS (``spire:routed``).
   * - R6
     - The CI budget held only on 8 cores. Work of 45 minutes on 8 cores takes 150 to 170 minutes on 2 cores.
     - high
     - ``make test`` is held to 100 core-minutes, with a slot for each stage, and is timed with ``taskset -c 0,1 make test``.
     - Stage wall times printed by ``make test`` and the CI run. The characterisation stage prints its ngspice run count and each job's runs and seconds.
   * - R7
     - Characterisation needed too many runs. One deck per measurement and a bisection per bit gave about 9,600 register runs and 7,300 gate runs, or 157 core-minutes.
     - high
     - Each table is swept in one ngspice process with alterparam, all bits of a register are searched in one deck, constraint tables are 3 by 3 and every search has 8 steps. The estimate is 25 core-minutes.
     - The characterisation stage of ``make test``. char/char.tcl drives one ngspice process a job in pipe mode and changes points by alter, and every run starts from a state that one reference run a corner reaches 4 ns after a clock edge. spire_pl1_1 took 1491 runs in 27 processes at three corners, 134 s on two cores and 4.4 core-minutes of processor time, in the CI run of the datasheet (doc/datasheet.md).
   * - R8
     - Critical charge as one deck bench is too slow. 64 nodes in two states at two clock levels with 10 steps, run one after another, take 16 to 32 minutes a corner, close to the time-out of signoff.
     - medium
     - A command bench for each register and for sg13g2_dfrbp_1 spreads the nodes over the workers and searches 8 steps on a logarithmic bracket.
     - The qcrit bench (benches/qcrit.tcl) prints its run count and processor time. Under signoff it has one core a corner, and spire_pl1_1 with sg13g2_dfrbp_1 took 612 to 648 runs and 48 to 59 s a corner in the CI run of the critical charge page (doc/qcrit.md).
   * - R9
     - There is no room for the fast corner. A third corner multiplies characterisation and benches by 1.5.
     - medium
     - The fast corner joins CI only when its runs fit the budget.
     - Stage wall times. The corner stays open as ``corner:fast_1p32V_m40C``.
   * - R10
     - A change to the latch outgrows one issue. Characterising three registers again and a whole signoff run took about two hours on 2 cores.
     - medium
     - Per-cell make targets and ``signoff run --only`` are used while iterating, and the generator is studied on schematic netlists with ``signoff sim --schematic``.
     - ``make layout CELLS=...``. The per-cell characterisation target comes with the characteriser (``char:characteriser``).
   * - R11
     - The generator levels depend on history. The high level of CLKB was 1.14 V at the first edge after a stop against 0.87 V under 50 MHz clocking at the typical corner, and 1.06 V against 0.56 V at the slow corner, and the window moved with it.
     - high
     - Every generator limit must hold at the first edge after 1 ms stopped at each clock level and under clocking at the block's period, and the two modes must agree within the arcs tolerance.
     - Swing and window benches in both modes (``bench:swing``, ``bench:window``).
   * - R12
     - The retention test could not see a missing keeper. With K1 removed and D equal to the stored bit, QQ stayed at 26 mV for 1 ms. With D at the complement, the node flipped after 20 us to 60 us at the slow corner.
     - high
     - Retention holds D at the complement of the stored bit, at both clock levels, in both states and for every bit.
     - Retention bench (benches/retention.tcl) and its locked row, at every corner on the extracted netlist, with D at the complement in both states and at both clock levels. Planted faults keeper_node_cut, caught by lvs, and keeper_node_cut_both_views, caught by the retention row (doc/retention.md).
   * - R13
     - The critical charge search failed at its limits. With CLK low no strike on the generator can write, so a fixed bisection returned its upper bound as a figure. Choosing the strike polarity by logic level struck n+ only nodes from VDD. seegen with its default tperiod injected nothing and reported no error.
     - high
     - Each node is struck according to its diffusion type. Generator and pass-stack nodes are struck with CLK high after the window and D at the complement. The upper bound is simulated first and a node that survives it is reported as above the bound. The charge that seegen injects is measured before the two results are compared.
     - tests/qcrit.test (51 cases, in ``make check-benches``) covers a node that never upsets, an upset at the lower end, the lowest of unequal nodes in both orders, missing and unclassed nodes, an entry with no node list and a garbled table. The seegen search and the measured injected charges are rows qcrit_seegen, qcrit_seegen_charge and qcrit_exp_charge at every corner (doc/qcrit.md).
   * - C1
     - With a diode-connected header and footer the swing of the generator is reduced only while the clock runs. After a long stop the virtual rails recharge through leakage, so the first edge sees nearly full levels and a different window. The schematic run benches/first_sizing/pg1_stop_typ.cir (typical corner) shows it: after 1 ms stopped, the header drops 57 mV and the footer 94 mV, against 362 mV and 376 mV under 4 ns clocking.
     - high
     - The generator study (pulse generator page, Gating study) replaced the gated rails. Only the last stage is reduced, from a rail held by a MIM capacitor and recharged by a header gated by CLKB, so the level is set by charge sharing and the window by full-swing stages. On the extracted netlist a 50 ns gap moves the window by 0.2% to 0.4% and clock-to-Q by 0.7% to 1.3%. After 1 ms with CLK low the level rises by leakage, to 1.17 V at the typical corner and 0.94 V at the slow process at -40 C, and the first edge meets its write need with mismatch at every corner. A reservoir of MOS gate capacitors sank to 0.86 V there instead, because it leaks through its oxide.
     - Swing bench (first-edge levels recorded) and window bench rows ``window_write``, ``window_gap``, ``cq_gap`` and ``capture``.
   * - C2
     - The planned run counts exceed the CI budget of 60 minutes on 2 cores. Counted from runs timed on this machine (benches/budget, both corners), the plan as written needs 37.9 core-minutes of characterisation against its slot of 25 and 48.1 of critical charge against a benches slot of 25, mostly for spire_pl4_1 and the 7 by 7 tables and gates that the slots left out.
     - high
     - Each ngspice stage is budgeted from its run count and prints it. Points that change only element values are changed by alter, searches start from a neighbour's result in a narrow bracket whose ends are checked, and constraint and strike runs start from a preset state and last 2 ns and 1 ns. The recount needs 16.6 and 11.6 core-minutes. The figures and assumptions are in the CI budget page (doc/budget.md).
     - Stage wall times and run counts printed by ``make test`` and the CI run. Characterisation starts every run from a preset state and changes points by alter, but each search keeps both end checks and 8 steps over its whole bracket rather than a seeded one. The qcrit bench counts its runs, changes the charge by alter and starts every 1.1 ns strike run from a preset state. At three corners it took 1899 runs and 2.7 core-minutes for spire_pl1_1 and sg13g2_dfrbp_1 (doc/qcrit.md). spire_pl2_1 and spire_pl4_1 are not built, so their share is still the estimate of the CI budget page.
   * - C3
     - The article's gating leaves too little headroom at 1.2 V. With both header and footer diode-connected, the chain runs between virtual rails about 0.46 V apart under clocking, and in the first sizing of spire_pl1_1 CLKB never falls through VDD/2 while CLK is high at either corner (benches/first_sizing, both corners). The register then captures as a level latch with a 2 ns window.
     - high
     - The study ran the article's header and footer and four other gatings at four process and temperature points (benches/study). The diode footer holds CLKB's low level 0.36 V to 0.82 V above VSS at every point under clocking, and every diode-gated chain stalls or never closes the window at the slow process at 25 C or -40 C. The chosen generator closes the window at every corner: 245 ps typical, 391 ps slow at 125 C and 345 ps slow at -40 C under clocking, with CLKB's low level below 0.1 mV.
     - Window bench (``window_write``, ``window_race``, ``capture``) and swing bench (``clkb_low``). signoff logic stays open for want of Liberty (``spire:logic``).
   * - A1
     - A diode footer keeps the window open. With the header direct and a diode footer, CLKB's low level is 0.39 V typical and 0.49 V slow, so spire_pl1_1 is a level latch.
     - high
     - No footer. CLKB's low level is at most 0.05 V above VSS under clocking at every corner (locked row clkb_low), and the study shows the footer failing it at every point (variant a).
     - Swing bench, row ``clkb_low``.
   * - A2
     - The reason given for R11's agreement was wrong. signoff's arcs decks measure each clocked arc 4 ns after an earlier edge, so they see clocked levels, and agreement after a DC start could only be bought with a DC load.
     - medium
     - Window and clock-to-Q agree within 3% for gaps of 4 ns and 50 ns. The first edge after a stop must capture and meet its own write need and race bound. The swing limits apply under clocking and the first-edge levels are recorded.
     - Window bench rows ``window_gap``, ``cq_gap``, ``capture``, ``window_write`` and ``window_race`` in every mode. Swing bench first-edge figures. The 4 ns edge before each characterised edge comes with the characteriser (``char:characteriser``).
   * - A3
     - Reduced swing had no number, so a full-swing generator could pass.
     - medium
     - CLKB's high level is at least 0.15 V below VDD under clocking at the typical corner (locked row clkb_high). The chosen design gives 0.164 V on the extracted netlist.
     - Swing bench, row ``clkb_high``.
   * - A4
     - Metal2 inside the cells blocks vertical routing.
     - medium
     - The routed block and the pin access bench measure the cost.
     - ``bench:pin_access``, ``spire:spec:pin_access`` and ``spire:routed`` (open).
   * - A5
     - The slow corner at 125 C is not the generator's worst case, because thresholds rise as the die cools.
     - high
     - slow_1p08V_m40C is a locked corner. The study ran the slow process at 25 C too, where every diode-gated chain stalls or never closes.
     - Every bench and check runs at slow_1p08V_m40C. Its Liberty is open with the others (``spire:liberty``).
   * - A6
     - One window minimum and maximum cannot hold over every corner and mode.
     - high
     - Each corner and mode has its own minimum (write need with mismatch) and maximum (that mode's fastest clock-to-Q plus the a22oi estimate, less the skew budget), printed by the window bench.
     - Window bench rows ``window_write`` and ``window_race``.
   * - A7
     - A search whose bracket misses the answer reports the bracket's end.
     - medium
     - Both ends of every bracket are simulated first. A bracket that does not hold the answer gives no figure and fails the bench with the deck's name.
     - Window bench search and its tests (tests/benches.test, search-1 to search-4). The characteriser's search (char::search) and its tests in tests/char.test: search-3 and search-4 (both ends pass, both ends fail), search-5 (only the low end passes) and search-6 (one bit of two misses its bracket), each stopping with the deck's name.
   * - A8
     - The latch's write need was not in the plan, and neither the full-swing nor the first low-swing chain wrote.
     - high
     - The core has two pass stacks per side and 0.36/0.13 loads, and the chain and the 42 fF MIM reservoir were sized against the write need at every corner and mode. The least margin is 55.6 ps, at the slow process at -40 C.
     - Window bench row ``window_write``.
   * - A9
     - The window cannot meet its write need under clocking and its race bound at the first edge.
     - high
     - No new rule. The chosen window meets its write need in every clocked mode, but exceeds the race bound by 113 ps (typical), 180 ps (slow, 125 C) and 57 ps (slow, -40 C), because the chain's delay changes less between corners than the write need.
     - Window bench row ``window_race``, open as ``spire:spec:window_race``.
   * - A10
     - The slow cold corner had no budget.
     - high
     - Characterisation gets 30 core-minutes for three corners and signoff gives up 5.
     - Stage times of ``make test`` and the bench run counts (``ngspice_runs`` of each bench). spire_pl1_1 is characterised at all three corners in one stage, and its Liberty for slow_1p08V_m40C passes logic, liberty and arcs like the others.
   * - A11
     - The 3% rule for gaps of 4 ns to 50 ns may need a DC load.
     - high
     - The rule stands. The capacitor-held rail meets it without a DC load: 0.36% on the window and 1.30% on clock-to-Q at worst.
     - Window bench rows ``window_gap`` and ``cq_gap``.
   * - A12
     - The window's margin was left open.
     - medium
     - The minimum is the write need with the CLKB-gated devices 4.5 sigma weak and the load PMOS 4.5 sigma strong, by gate offset sources from the kit's mismatch model.
     - Window bench row ``window_write`` and its netlist test (tests/benches.test, cut-1).
   * - A13
     - Nothing checked that the low swing saves energy.
     - medium
     - A locked row: energy per bit per cycle at 250 MHz, D activity 0.25, static currents included, at least 5% below the full-swing reference. The chosen design misses it by far, because its second pass stack doubles the CLK and CLKB gate load.
     - Energy bench, row ``swing_saving``, open as ``spire:spec:swing_saving``.
   * - B0
     - The reservoir meets the block's power grid and signal layers. A probe of 16 spire_pl1_1 routed with the kit platform's TopMetal1 straps (2.2 um at a 75.6 um pitch) put two straps over the TopMetal1 plates of five registers, 29.6 um2 of overlap and each a short from a supply to VV. The VSS pin holds a 9.2 um by 4.8 um Metal5 plate over every register, and Metal5 is a signal layer of the platform.
     - high
     - No row cell draws above Metal2. The reservoir moves into the device layers or the mechanism changes.
     - The reservoir is a thick-oxide MOS capacitor in the NMOS row, and lef/spire_pl1_1.lef holds GatPoly, Metal1 and Metal2 only. template::finish refuses any layer above Metal2 in a row cell, with its test in tests/layout.test. The routed block with the platform's straps (``spire:routed``) is still to come.
   * - B1
     - The platform's Metal1 follow-pins are 0.44 um wide against the template's 0.26 um rails, so the input pin bars and the lower gate contacts sit 0.09 um from power Metal1 against M1.b's 0.18 um along every row.
     - high
     - The block's follow-pins are 0.26 um wide, the template's rail width. The TopMetal1 and TopMetal2 straps and their pitch stay as the platform sets them.
     - Routed DRC of the block (``spire:routed``, ``block:smu``), from the issue "A routed block of the registers, with fill and tie, and the pin-access bench".
   * - B2
     - The 5% saving cannot come from CLKB's swing. In the full-swing reference schematic CLKB takes 4.23 fJ of 28.96 fJ a cycle (typical, 250 MHz, D activity 0.25). An ideal free supply 0.164 V below VDD on its last stage saves 0.9%, and 5% would need CLKB 0.41 V lower, where single pass devices do not write at the slow corner.
     - high
     - The locked row stands, and the study reports the best saving it measures with the mechanism that gives it. The full-swing reference is drawn on the template and extracted like the register, so both sides carry their wiring.
     - The full-swing twin spire_plf1_1 has replaced the reference and is a library cell (row T1). Before that, spire_ref_pl1_1 passed drc, lvs and pex, and the energy bench compares both extracted registers: -26.2% at the typical corner, open as ``spire:spec:swing_saving``, where the schematic reference had given -80.9%. The breakdown bench gives CLKB's share as 6.85 fJ of the extracted reference's 41.02 fJ, and ``make check-breakdown`` holds the reference's last stage on the schematic netlists (4.21 fJ) against a supply of its own (4.23 fJ).
   * - B3
     - The benches' slot is spent by the one-bit register. signoff's spec check of spire_pl1_1 alone took 491 s at three corners, 8 to 16 core-minutes against a slot of 25 that must also hold critical charge. By transistor count spire_pl2_1 and spire_pl4_1 cost 1.7 and 3.2 times as much.
     - high
     - Each bench counts its runs per register and corner and is budgeted from them. The 1 ms stop histories are shared, write-need brackets are seeded from the neighbouring corner, all bits of a register run in one deck, and make test is timed on two cores before the slots are fixed.
     - Every own bench prints ``PREFIX_ngspice_runs`` for each register and ``ngspice_runs`` in all, ``benches/runs.sh`` lists them by bench, corner and register, and ``make test`` prints each stage's wall time and the benches' run count (doc/budget.md, Measured stages). The swing, window and retention benches share each low-swing register's history through build/history, the window bench seeds its write-need searches from the nearest corner that has run and prints its fall-backs, and every bench runs all bits of a register in one deck. In the CI run at commit a5ef619 the benches took 9.1 core-minutes a register against at most 10.4 for spire_pl1_1 at commit c9e7a8f, the seeds saved nothing, and the projection for six registers is 149.5 core-minutes of make test against 100, open in signoff/pending as ``budget:six_registers`` (doc/budget.md).
   * - B4
     - An energy breakdown by net counts CLKB's charge twice. The header refills VV from VDD and CLKB draws the same charge from VV, about 13.7 fC or 16 fJ a cycle, so a table with both CLKB and VV sums to about 68 fJ against a total of 51.7 fJ.
     - medium
     - The breakdown is taken by supply branch, each device or source that draws from VDD, CLK or D, which sums to the total, and CLKB's share is given inside its branch.
     - Breakdown bench (benches/breakdown.tcl) and its row ``breakdown_sum``, met at every corner. CLKB's share (12.30 fJ at the typical corner) lies inside the last stage (12.29 fJ, MH's current from VDD) and is not added to the sum. Tests breakdown-1 to breakdown-21 and groups-1 to groups-4 in tests/benches.test, among them branches 2.1% short of the total, which fail the row, and the groups of a two-bit register with a C2 keeper.
   * - B5
     - A reservoir in the device layers is costly. The thin-oxide one was refuted by the study. A thick-oxide sg13_hv_nmos gives about 4.85 fF/um2 typical, so 42 fF needs about 9.1 um2 of gate, and with the TGO spacing to the template's thin-oxide taps spire_pl1_1 grows from 16.32 um to about 22 um.
     - medium
     - The reservoir scales with CLKB's load, so single pass devices halve it. The study carries area beside energy for every candidate.
     - The redesign study (pulse generator page, Redesign within Metal2). The kit's rules leave the thick-oxide device 0.545 um of channel in the NMOS row, so its 21.5 fF take 10.6 um and spire_pl1_1 grew to 25.92 um, even with single pass devices. Larger reservoirs raised CLKB's typical level above the locked row's limit.
   * - T1
     - The twin's sizing rule leaves the reference free. If no chain meets both the write need and the race bound at some corner, the chain becomes a free choice, and the chain length alone moves the reference's energy by 7.5% (MPB 0.36/1.00 against 0.36/0.30), more than the 5% of the saving row.
     - high
     - The twin's chain is the shortest whose window covers its own write need with the mismatch offsets at every corner and mode and that still captures with a 0.4 ns clock edge. It is never lengthened for another aim, and a race miss stands in signoff/pending with its figures.
     - The sizing rule of the pulse generator page (Full-swing twin), where capture with a 0.4 ns clock edge is judged under mismatch since row T5. spire_pgf1 and spire_pgf2 take the shortest MPB that meets it, 0.36/0.15 and 0.72/0.17. The window bench (rows ``window_write``, ``window_race``, ``capture``) and the slow-clock bench (rows ``slow_clock_capture``, ``slow_clock_mismatch``) judge the twins in CI, and the saving row reads against them (``spire:spec:swing_saving``).
   * - T2
     - The swing and balance benches do not match their rows. A twin's CLKB reaches VDD, so a swing bench that measured every generator would put 0 V into the locked row ``clkb_high``, and a balance bench on spire_pl4_1 alone leaves the twin's H unmeasured.
     - medium
     - The swing bench measures the low-swing generators only, and the balance bench measures both four-bit registers.
     - The swing bench takes the low-swing registers only, spire_pl1_1 and spire_pl2_1. The balance bench comes with the issue "spire_pl4_1 and the equal-length H" (``bench:balance``, ``spire:spec:h_balance``).
   * - T3
     - The first edge after a stop races in the block. With CLK stopped low, VV and CLKB creep towards VDD, and at slow_1p08V_125C the fastest clock-to-Q is 236 ps against 300 ps clocked and the window 683 ps against 649 ps, so a register-to-register path loses about 98 ps of hold margin that the clocked Liberty and static timing do not see.
     - high
     - The window bench reports each corner's first-edge excess, the drop in fastest clock-to-Q plus the growth of the window against the clocked values, the larger over the stop modes. The block carries the largest excess of its registers as hold uncertainty.
     - The window bench prints ``first_edge_excess_ps`` for every register with stop modes (tests excess-1 to excess-4 in tests/benches.test, and excess-5, which holds the excess of a recorded run at typ_1p20V_25C against a hand calculation from that run's own window and clock-to-Q figures). The block's SDC and signoff/smu.toml come with the issue "A routed block of the registers, with fill and tie, and the pin-access bench" (``block:smu``).
   * - T4
     - Six registers overrun the benches' slot. spire_pl1_1's benches took 491 s of wall time on 2 cores and, with its reference and critical charge, the spec check took 625 s, so six registers would need about 120 core-minutes against 100.
     - high
     - Each bench prints its runs per register and corner, and its slot is set from the counts. The kit flip-flop's compare and critical-charge runs are made once a corner. The twins run the window bench under clocking only. Every bench of a register of several bits runs all its bits in one deck. Time moves only from slots that the counts show to be loose, and no bench or corner is dropped.
     - Every own bench prints ``PREFIX_ngspice_runs`` for each register and kit cell and ``ngspice_runs`` in all. The compare and qcrit benches take every register in one entry and run sg13g2_dfrbp_1 once a corner, and the window bench runs spire_plf1_1 on a 150 ns history (tests args-1 to args-8, registers-1 and registers-2 in tests/benches.test, arguments-1 to arguments-8 and run-1 to run-10 in tests/compare.test, arguments-1 to arguments-6 and run-1 to run-5 in tests/qcrit.test). The swing, energy and breakdown benches take several registers too, and every bench simulates all bits of a register in one deck (tests swing-5 to swing-8, pairs-1 to pairs-8, history-8 to history-11, trial-5 to trial-7 and cut-3 in tests/benches.test, bits-1, deck-5, cq-5 and ratios-1 in tests/compare.test). The stage times and run counts are in the CI budget page (Measured stages, Own benches by register).
   * - T5
     - Twins lost writes with a 0.4 ns clock edge: 7 of 20 mismatch samples each at typ_1p20V_25C, 20 of 21 edges at fast_1p32V_m40C.
     - high
     - MF, a C2-gated pull-up on C1, starts the chain near the ramp's top.
     - Rows ``slow_clock_capture``, ``slow_clock_mismatch``; signoff/fast.toml.
   * - T6
     - spire_pl1_1 and spire_pl2_1 missed the first edge after power-up with CLK low at slow_1p08V_m40C: MH, gated by CLKB, left CLKB near 0.67 V.
     - high
     - MU charges VV until the first edge sets PU.
     - Row ``power_up_capture``; ``make check-power-up``.
   * - T7
     - Minimum pulse widths held for one data value only. The other needs up to 60 ps more in spire_pl1_1 and spire_pl2_1.
     - high
     - Each width trial writes a 0 and a 1.
     - Tests width-1 to width-4.
   * - T8
     - Documents omitted the 1 fF load of the constraint searches, the window rows' 50 ps clock ramps and the fast corner's slow-clock results.
     - low
     - Each is stated where it is read.
     - Probe and fast.toml runs at 39d7ea6.
