# Pulse generator

spire_pg1 makes CLKB, the delayed, inverted and reduced-swing clock that opens the window of the spire_dcvspg latch. The latch writes while CLK and CLKB are both high, which lasts from the rising clock edge until CLKB falls. Three inverters (CLK to C1, C1 to C2, C2 to CLKB) set the window. The first two run between VDD and VSS. The PMOS of the last stage (MPC) runs from a virtual rail VV, which is held by a thick-oxide MOS capacitor in the device layers and recharged by a header MH whose gate is CLKB. Nothing in the cell is drawn above Metal2. spire_pgf1, the generator of the full-swing twin spire_plf1_1, is the same chain with its last stage on VDD, a shorter middle stage and a feedback device on C1 that lets it capture with a slow clock edge (Full-swing twin).

| port | direction | function |
| --- | --- | --- |
| CLK | input | full-swing clock |
| CLKB | output | reduced-swing, delayed inverted clock to the CLKB-gated pass devices (M4, M6) |
| VDD, VSS | supply | |

## Operation

On the rising clock edge C1 falls, C2 rises through the long MPB and CLKB falls through MNC. Every stage of the chain switches rail to rail, so the window depends on the devices and their loads and not on the time since the last edge.

On the falling clock edge C2 falls and MPC joins CLKB to VV. While CLKB is low, MH is fully on and holds VV at VDD. As CLKB rises, MH turns off, and above about VDD less one PMOS threshold CLKB is charged only by the charge stored on VV. CLKB's high level is therefore set by charge sharing between the reservoir and the CLKB load, a ratio of capacitances that changes little with temperature (0.89 V at the slow process at both 125 C and -40 C). While CLK is high after the window, CLKB is low again and MH refills VV.

While CLK is stopped low, VV and CLKB float at the high level. The subthreshold current of MH raises them and the leakage of MNC and of the gates on CLKB lowers them. The thick-oxide capacitor draws no gate current in the kit's model, so after 1 ms the level has risen at every corner (see Results). A thin-oxide capacitor of the same area draws about 1.4 nA at -40 C and 1.2 V, which is why the first study's MOS reservoir lost its level during a stop.

There is no footer. MNC pulls CLKB to VSS, so the CLKB-gated pass devices are off when the window closes.

At power-up with CLK low, C2 is low and MPC joins CLKB to VV, so MH, whose gate is CLKB, charges both together and turns off about one PMOS threshold below VDD. At slow_1p08V_m40C that leaves CLKB near 0.67 V, where the pass stack does not write in the first window. The power-up header MU charges VV while PU is low. PU has no path to VDD until the first rising edge, when C1 falls and MS pulls it to VDD. CU holds PU low through a fast supply ramp, against the coupling of MU's gate. PU then stays at VDD, because nothing on it leaks to VSS (CU is a thick-oxide gate), and MU is off under clocking and through every stop. So MU charges VV and CLKB to VDD from power-up until the first edge, whose window sees CLKB at VDD, and the chain then runs as described above. During a slow ramp at the hot corner PU drifts up with leakage and turns MU off, but MH's own leakage then keeps CLKB at about 1.0 V.

## Devices

Every device has one finger per drawn gate. NMOS bulk is VSS and PMOS bulk is VDD.

spire_pg1:

| device | type | drain | gate | source | W/L (um) | m |
| --- | --- | --- | --- | --- | --- | --- |
| MPA | sg13_lv_pmos | C1 | CLK | VDD | 0.50/0.13 | 1 |
| MNA | sg13_lv_nmos | C1 | CLK | VSS | 0.36/0.13 | 1 |
| MPB | sg13_lv_pmos | C2 | C1 | VDD | 0.36/1.00 | 1 |
| MNB | sg13_lv_nmos | C2 | C1 | VSS | 0.36/0.13 | 1 |
| MPC | sg13_lv_pmos | CLKB | C2 | VV | 0.36/0.13 | 1 |
| MNC | sg13_lv_nmos | CLKB | C2 | VSS | 0.36/0.13 | 1 |
| MH | sg13_lv_pmos | VV | CLKB | VDD | 0.36/0.13 | 1 |
| CV | sg13_hv_nmos | VSS | VV | VSS | 0.545/4.20 | 2 |
| MK | sg13_lv_pmos | C2 | CLKB | VDD | 0.36/0.13 | 1 |
| MU | sg13_lv_pmos | VV | PU | VDD | 0.36/0.13 | 1 |
| MS | sg13_lv_pmos | PU | C1 | VDD | 0.36/0.13 | 1 |
| CU | sg13_hv_nmos | VSS | PU | VSS | 0.545/1.00 | 1 |

MK is the C2 keeper. It is off while CLKB is high, so the window opens as before, and it holds C2 high once CLKB has fallen, so a strike that discharges C2 after the window no longer opens a false one (doc/qcrit.md, Generator node x2_c2). MPB is long so that the window covers the write need at slow_1p08V_m40C. MPA is wider than MPB and has a strip of its own, because a 0.36 um PMOS lifts its drain contacts to within 0.14 um of the CLK pin bar above it (M1.b). CV is a MOS capacitor with its gate on VV and its source, drain and bulk on VSS, in the NMOS row under the header. The kit's model gives it about 4.7 fF/um2 of gate over the range of VV, so the two gates hold about 21.5 fF, and the wiring on VV adds 7.1 fF (extracted netlist). Its channel is 0.545 um wide, because the ThickGateOx that Magic grows 0.27 um around it must keep 0.27 um from the VSS strip and the ptap band (TGO.b) and 0.43 um from the cell edge, so that a flipped row stays 0.86 um away (TGO.e). doc/template.md gives these numbers once.

MU, MS and CU are the power-up header, which charges VV while no clock edge has yet come. MU shares MH's VDD contact in the PMOS row over the reservoir. MS shares MPB's source contact, which then straps to the rails, and lies over the first stage's C1 lane, so that C1 reaches its gate through one via and a short Metal1 riser. CU is the reservoir's first gate, with its contact on PU instead of the VV strap. PU runs from MS's drain along the top gap on Metal2, where it passes only the ends of the C1 and CLKB gates, and drops to MU's gate and CU's contact. The reservoir starts under the header, and the cell edge of spire_pl1_1 sits TGO.e past its oxide, so spire_pl1_1 keeps its 56 sites. In spire_pl2_1 bit 1's core comes as near the oxide as TGO.b allows, and MS's strip still adds one site.

spire_dcvspg has one pass stack a side, and loads of 0.36/0.50:

| device | type | drain | gate | source | W/L (um) |
| --- | --- | --- | --- | --- | --- |
| MP1, MN1 | sg13_lv_pmos, sg13_lv_nmos | DB | D | VDD, VSS | 1.12/0.13, 0.74/0.13 |
| MP2, MN2 | sg13_lv_pmos, sg13_lv_nmos | DT | DB | VDD, VSS | 1.12/0.13, 0.74/0.13 |
| M1 | sg13_lv_pmos | QQ | QB | VDD | 0.36/0.50 |
| M2 | sg13_lv_pmos | QB | QQ | VDD | 0.36/0.50 |
| M3 | sg13_lv_nmos | QQ | CLK | n1 | 0.74/0.13 |
| M4 | sg13_lv_nmos | n1 | CLKB | DT | 0.74/0.13 |
| M5 | sg13_lv_nmos | QB | CLK | n2 | 0.74/0.13 |
| M6 | sg13_lv_nmos | n2 | CLKB | DB | 0.74/0.13 |
| K1 | sg13_lv_nmos | QQ | QB | VSS | 0.74/0.13 |
| K2 | sg13_lv_nmos | QB | QQ | VSS | 0.74/0.13 |
| MP3, MN3 | sg13_lv_pmos, sg13_lv_nmos | Q | QB | VDD, VSS | 1.12/0.13, 0.74/0.13 |

spire_pl1_1 places X1 (spire_dcvspg) and X2 (spire_pg1) side by side, joined by CLK and CLKB. It is 26.88 um (56 sites) wide and 135.48 um2 in area, against 16.32 um and 82.25 um2 for the design with the MIM capacitor, which held its reservoir over the latch core between Metal5 and TopMetal1. The keeper added 0.96 um.

## Limits

The generator modes are: clocked (an edge 4 ns after the last one, at the block's period), gap (50 ns after the last edge), stop_low (the first edge after 1 ms with CLK low) and stop_high (the first edge after 1 ms with CLK high, then CLK falling and rising 2 ns later).

| limit | value | where it is judged |
| --- | --- | --- |
| CLKB's high level under clocking, typical corner | at least 0.15 V below VDD | swing bench, locked row clkb_high |
| CLKB's low level under clocking, every corner | within 0.05 V of VSS | swing bench, locked row clkb_low |
| energy per bit per cycle at 250 MHz, D activity 0.25, static currents included, typical corner | at least 5% below its full-swing twin, both extracted | the energy entry of signoff/spire.toml, locked row swing_saving |
| energy breakdown, every corner | the supply branches, pins and static part within 2% of the total from the top-level sources, for the register and for its twin | the energy entry, row breakdown_sum |
| window minimum, each corner and mode | the write need with M4 and M6 4.5 sigma weak and M1 and M2 4.5 sigma strong | window bench, row window_write |
| window maximum, each corner and mode | that mode's fastest clock-to-Q plus the delay of sg13g2_a22oi_1 into a register's D pin, less 20 ps of clock skew | window bench, row window_race |
| window and clock-to-Q after a 50 ns gap | within 3% of those after a 4 ns gap | window bench, rows window_gap and cq_gap |
| capture | both values at every measured edge in every mode | window bench, row capture |
| capture after power-up | both values at every edge from the first rising edge, 200 ns after VDD has ramped from 0 V in 50 ps or in 100 us with CLK low and no initial condition, every register | power-up bench, row power_up_capture |
| capture with a slow clock edge | both values at every edge after the first with a 0.4 ns (20% to 80%) clock transition, every register on nominal devices and the twins in every one of 20 mismatch samples at each corner | slow-clock bench, rows slow_clock_capture and slow_clock_mismatch |

The window rows are judged with CLK ramps of 50 ps from rail to rail. With a 0.4 ns (20% to 80%) clock transition and the offsets of the window_write row, every register, the twins included, wrote both values at every edge at the three corners and at fast_1p32V_m40C. That was a probe run at commit 39d7ea6, not kept and not in CI: the slow-clock bench's deck, with the window bench's gate offsets in every latch core and the generator left whole.

At the other corners CLKB's high level is recorded and the write need rules. The window rows hold for the twins too, in the clocked and gap modes only, because their generators keep no state through a stop. The swing rows judge the low-swing generators alone.

The write need is the least window with which the latch writes both values. The mismatch offsets come from the kit's mismatch model, where sigma(Vth) is delvto_mm divided by the square root of W L m in um2, with delvto_mm 0.0039 V um for sg13_lv_nmos and 0.0022 V um for sg13_lv_pmos. That gives 56.6 mV for a 0.74/0.13 pass device and 23.3 mV for a 0.36/0.50 load at 4.5 sigma.

The shortest register-to-register path is clock-to-Q plus one spire_a222oi_1. Until that cell exists its delay is estimated by the kit's sg13g2_a22oi_1, which has one PMOS fewer in series and is therefore faster, so the estimate errs towards a shorter bound. The 20 ps skew is the budget that the block's clock tree must meet.

CV is a MOS device, so its process spread follows the kit's MOS corners (cornerMOShv.lib, mos_ss at both slow corners), which the benches run.

## Results

The figures come from the swing, window, power-up and energy benches on the extracted netlists in the signoff run at commit ae50401 (`signoff run signoff/spire.toml` on all eight cores, runs in build/signoff/spire/spec/BENCH/CORNER). The twins' figures are in Full-swing twin and Two-bit generators.

CLKB levels (swing bench):

| corner | register | high level, clocked | high level, 50 ns gap | after stop low | after stop high | low level, clocked |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | spire_pl1_1 | 0.992 V (0.208 V below VDD) | 0.997 V | 1.146 V | 0.989 V | 16 uV |
| typ_1p20V_25C | spire_pl2_1 | 0.991 V (0.209 V below VDD) | 0.993 V | 1.138 V | 0.988 V | 15 uV |
| slow_1p08V_125C | spire_pl1_1 | 0.887 V (0.193 V below VDD) | 0.895 V | 1.060 V | 0.885 V | 56 uV |
| slow_1p08V_125C | spire_pl2_1 | 0.887 V (0.193 V below VDD) | 0.891 V | 1.052 V | 0.884 V | 45 uV |
| slow_1p08V_m40C | spire_pl1_1 | 0.887 V (0.193 V below VDD) | 0.891 V | 0.901 V | 0.883 V | 21 uV |
| slow_1p08V_m40C | spire_pl2_1 | 0.886 V (0.194 V below VDD) | 0.886 V | 0.901 V | 0.881 V | 19 uV |

Window and its bounds (window bench, ps):

| corner | register | mode | window | minimum (write need) | maximum (race bound) | fastest clock-to-Q | slowest clock-to-Q |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | spire_pl1_1 | clocked | 442.2 | 216.5 | 217.8 | 183.9 | 423.8 |
| typ_1p20V_25C | spire_pl1_1 | stop_low | 464.8 | 151.4 | 182.8 | 148.8 | 341.9 |
| typ_1p20V_25C | spire_pl1_1 | stop_high | 441.9 | 216.5 | 217.6 | 183.6 | 425.3 |
| typ_1p20V_25C | spire_pl2_1 | clocked | 446.8 | 216.5 | 196.2 | 162.3 | 399.2 |
| typ_1p20V_25C | spire_pl2_1 | stop_low | 468.1 | 151.4 | 174.3 | 140.4 | 332.0 |
| typ_1p20V_25C | spire_pl2_1 | stop_high | 446.8 | 216.5 | 196.7 | 162.8 | 400.5 |
| slow_1p08V_125C | spire_pl1_1 | clocked | 725.0 | 379.2 | 374.6 | 313.2 | 706.7 |
| slow_1p08V_125C | spire_pl1_1 | stop_low | 771.0 | 225.8 | 295.8 | 234.4 | 545.9 |
| slow_1p08V_125C | spire_pl1_1 | stop_high | 724.5 | 381.5 | 375.6 | 314.2 | 709.4 |
| slow_1p08V_125C | spire_pl2_1 | clocked | 714.0 | 381.5 | 333.5 | 272.2 | 662.0 |
| slow_1p08V_125C | spire_pl2_1 | stop_low | 755.6 | 230.4 | 282.6 | 221.3 | 531.8 |
| slow_1p08V_125C | spire_pl2_1 | stop_high | 713.7 | 383.8 | 334.7 | 273.3 | 664.3 |
| slow_1p08V_m40C | spire_pl1_1 | clocked | 606.1 | 546.5 | 439.1 | 379.5 | 753.5 |
| slow_1p08V_m40C | spire_pl1_1 | stop_low | 608.0 | 490.8 | 427.0 | 367.5 | 734.1 |
| slow_1p08V_m40C | spire_pl1_1 | stop_high | 605.5 | 560.5 | 442.7 | 383.2 | 759.2 |
| slow_1p08V_m40C | spire_pl2_1 | clocked | 613.1 | 558.2 | 382.5 | 322.9 | 699.5 |
| slow_1p08V_m40C | spire_pl2_1 | stop_low | 615.7 | 481.5 | 371.1 | 311.6 | 682.1 |
| slow_1p08V_m40C | spire_pl2_1 | stop_high | 612.8 | 565.1 | 386.0 | 326.4 | 704.3 |

The gap mode, an edge 50 ns after the last one, moves the window by at most 0.24% and clock-to-Q by at most 1.52%, so its rows are left out of the table. The a22oi estimate is 53.9 ps (typical), 81.4 ps (125 C) and 79.6 ps (-40 C). Every measured edge captured its value.

The first-edge excess is the drop of the fastest clock-to-Q plus the growth of the longest window at the first edge after a stop, against the clocked mode, the larger of the two stop modes. A block carries the largest excess of the registers it places as hold uncertainty.

| corner | spire_pl1_1 | spire_pl2_1 |
| --- | --- | --- |
| typ_1p20V_25C | 57.7 ps | 43.1 ps |
| slow_1p08V_125C | 124.8 ps | 92.5 ps |
| slow_1p08V_m40C | 14.0 ps | 13.9 ps |

At slow_1p08V_125C the bench's own table gives the hand sum for spire_pl1_1: the fastest clock-to-Q falls from 313.2 ps to 234.4 ps after a stop with CLK low and the window grows from 725.0 ps to 771.0 ps, so 78.8 ps plus 46.0 ps is 124.8 ps, the printed figure. tests/benches.test holds a recorded output of the bench to the same sum.

The power-up bench took every edge of every register at every corner, the first included. Before the first edge CLKB stood at 1.200 V (typical) and 1.080 V (-40 C) in spire_pl1_1 and spire_pl2_1, where the power-up header held VV at VDD, and at 0.997 V and 0.992 V at 125 C, where PU had drifted up during the slow ramp. The slowest first edge took 161.6, 297.2 and 283.0 ps in spire_pl1_1 and 164.7, 278.0 and 264.0 ps in spire_pl2_1 (typical, 125 C, -40 C), against 183.9, 313.2 and 379.5 ps for the fastest clocked edge of spire_pl1_1. The first edge after power-up is therefore a hold hazard like the first edge after a stop, and at -40 C it is the larger one, 96.5 ps faster than the fastest clocked edge of spire_pl1_1, against a first-edge excess of 14.0 ps. The window bench's excess does not cover it, and the bench reports the slowest first edge, not the fastest.

| row | typ_1p20V_25C | slow_1p08V_125C | slow_1p08V_m40C | verdict |
| --- | --- | --- | --- | --- |
| clkb_high (margin, V) | 0.208 | recorded: 0.193 | recorded: 0.193 | met |
| clkb_low (V) | 16 uV | 56 uV | 21 uV | met |
| window_write (ps), spire_pl1_1 / spire_pl2_1 | 224.6 / 228.9 | 342.1 / 327.7 | 43.8 / 45.4 | met |
| window_race (ps), spire_pl1_1 / spire_pl2_1 | -282.0 / -293.8 | -475.2 / -472.9 | -181.0 / -244.6 | missed at every corner |
| capture (edges) | 0 | 0 | 0 | met |
| power_up_capture (edges) | 0 | 0 | 0 | met |
| swing_saving (%), spire_pl1_1 / spire_pl2_1 | -20.6 / -41.2 | recorded: -21.3 / -41.9 | recorded: -22.3 / -41.8 | missed |
| breakdown_sum (%) | 4.3e-13 | 6.0e-13 | 6.1e-13 | met |

Energy a bit per cycle (energy bench, registers and twins extracted) is 54.65 fJ for spire_pl1_1 against 45.34 fJ for its twin at the typical corner, and 49.63 fJ for spire_pl2_1 against 35.16 fJ. At 125 C they are 44.57 against 36.75 fJ and 40.17 against 28.32 fJ, and at -40 C 45.45 against 37.18 fJ and 40.11 against 28.28 fJ.

The two missed rows stay open in signoff/pending with these values.

- The race bound is missed because the window follows the chain's delay, while the write need of a single pass stack at the reduced CLKB level grows much faster as the die cools. The chain is sized for the write need at slow_1p08V_m40C, so at the typical corner and at 125 C the window is 1.8 to 2.0 times its write need, the keeper lengthened it by about 10%, and MS, the power-up header's gate on C1, by 1% to 2%. The block must add the missing margin to its shortest register-to-register paths by hold repair with spire_buf_4.
- The energy saving is missed because the reduced swing saves about as much on CLKB as the header's gate adds to it, because the reduced level needs a long chain, and because the keeper that hardens C2 takes 10.4 fJ a cycle in spire_pl1_1 and 18.5 fJ in spire_pl2_1 (Energy breakdown).

## Slow corners compared

slow_1p08V_125C limits the race bound. The window is longest there (725 ps and 714 ps clocked for spire_pl1_1 and spire_pl2_1) while clock-to-Q is shorter than at -40 C, so the race margin is worst (-475 ps). Leakage also raises CLKB most during a stop there, to 1.06 V.

slow_1p08V_m40C limits everything that depends on writing. The write need under clocking is largest there (551 ps and 563 ps against 382 ps and 384 ps at 125 C), so the write margin is least (30.8 ps and 35.0 ps), and the slowest clock-to-Q is longest. Energy is almost the same at the two slow corners.

## Full-swing twin

spire_plf1_1 is spire_pl1_1 with a full-swing generator, spire_pgf1, and the reference of the energy saving row. Its core is spire_dcvspg itself, its generator is drawn by the procedure that draws spire_pg1's chain, with MPC on VDD and without the header and the reservoir, and it is placed by the procedure that places spire_pl1_1, so both registers carry wiring drawn the same way. It is a library cell of CLASS CORE, 13.92 um (29 sites) wide and 70.16 um2 in area, with Liberty at every corner and a Verilog model, and signoff judges it like spire_pl1_1.

spire_pgf1:

| device | type | drain | gate | source | W/L (um) |
| --- | --- | --- | --- | --- | --- |
| MPA | sg13_lv_pmos | C1 | CLK | VDD | 0.50/0.13 |
| MNA | sg13_lv_nmos | C1 | CLK | VSS | 0.50/0.13 |
| MF | sg13_lv_pmos | C1 | C2 | VDD | 0.36/0.20 |
| MPB | sg13_lv_pmos | C2 | C1 | VDD | 0.36/0.15 |
| MNB | sg13_lv_nmos | C2 | C1 | VSS | 0.36/0.13 |
| MPC | sg13_lv_pmos | CLKB | C2 | VDD | 0.36/0.13 |
| MNC | sg13_lv_nmos | CLKB | C2 | VSS | 0.36/0.13 |

MF shares MPB's source column in the second strip. Its drain joins the C1 lane on Metal2, and its gate is contacted in the pin row and wired to C2 on Metal1.

### Slow clock edge

The CLK-gated pass devices M3 and M5 conduct well only near the top of a clock ramp. A plain inverter as the first stage starts the chain when CLK crosses its threshold, near the middle of the ramp, and the window closes a few stage delays later, so a slow edge takes its lower part from the write. MF holds C1 high while C2 is low, so MNA must overcome both MPA and MF, and C1 falls only when CLK is near VDD. The window then opens when the pass devices conduct, whatever the edge's slope. Once C2 has risen MF is off, which speeds the rest of C1's fall, and it stays off while CLK is high. On the falling edge C1 rises through MPA alone. The slow-clock bench changes D before every falling edge and finds no write on it. MNA is 0.50 um wide so that it overcomes MF at every corner. With a sharp edge MF only slows the fall of C1, and a shorter MPB takes that delay back.

A longer chain cannot do the same job. The chain is fastest at fast_1p32V_m40C, where a 0.4 ns edge takes the largest share of the window, and a plain chain long enough to capture there under mismatch would exceed the race bound at slow_1p08V_125C (scratch runs of the extracted twin with its devices changed in the netlist, not kept).

### Sizing

The twin's chain is the shortest whose window covers its own write need, with the mismatch offsets of Limits, at every corner and mode, and whose register captures with the library's slowest clock edge, a 0.4 ns transition, in each of 20 samples of the kit's mismatch model at every corner of the project and at fast_1p32V_m40C. It is never lengthened for another aim, so the saving row reads against the cheapest full-swing register of the same core that meets these rules with this first stage. The twin keeps no state through a stop, so its modes are clocked and the 50 ns gap.

With MF and MNA as above, MPB alone was varied, because it alone sets the delay from C1 to C2 without adding load on CLK or CLKB. 0.36/0.13 lost a write in one of 40 mismatch samples at fast_1p32V_m40C with a 0.4 ns clock transition (scratch runs of the drawn twin's extracted netlist with MPB's length changed, not kept), so spire_pgf1 takes 0.36/0.15. The write need is the same at every length, because it is measured with an ideal CLKB. benches/redesign/twins.tcl writes such candidates, the extracted twin with MPB's length changed, and signoff/twin.toml runs the project's benches on them with `signoff sim signoff/twin.toml BENCH --schematic`. The runs quoted here were made with scratch scripts that change the netlist in the same way.

### Results

Window bench, CI run at commit 33e2704, clocked mode (ps):

| corner | window | write need | race bound | fastest clock-to-Q | slowest clock-to-Q | write margin | race margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 168.3 | 139.8 | 174.6 | 140.7 | 389.8 | 27.9 | 6.4 |
| slow_1p08V_125C | 269.9 | 218.8 | 287.6 | 226.2 | 635.3 | 50.5 | 17.7 |
| slow_1p08V_m40C | 273.8 | 228.1 | 294.5 | 234.9 | 611.0 | 45.2 | 20.7 |

After a 50 ns gap the window moves by at most 0.08% and clock-to-Q by at most 0.41%, and every measured edge captured its value. The race bound is met at every corner. It takes the kit's sg13g2_a22oi_1 for spire_a222oi_1, which has one more PMOS in series, so it will move when that cell is drawn. With MF the window is longer at slow_1p08V_m40C than at slow_1p08V_125C, the reverse of the plain chain, which suits the write need, largest at slow_1p08V_m40C.

Slow-clock bench, same run: CLK is a ramp of 0.4 ns from 20% to 80% through 100 ohm (Benches). No edge lost its write on nominal devices or in any of 20 mismatch samples at any corner. The slowest clock-to-Q on nominal devices is 546.1, 784.2 and 790.3 ps (typical, 125 C, -40 C) and over the samples 522.4 to 571.5, 749.8 to 823.0 and 757.7 to 827.1 ps. At fast_1p32V_m40C (`signoff sim signoff/fast.toml` on the netlists of the same commit, apart from CI) no write was lost either, with a slowest clock-to-Q of 404.0 ps on nominal devices and 385.9 to 425.5 ps over 20 samples.

The energy a cycle at 250 MHz and D activity 0.25 is 45.34 fJ at the typical corner in that run and in the signoff run at commit ae50401, where spire_pl1_1, with the power-up header, spends 54.65 fJ, so the saving row reads -20.6% (-21.3% and -22.3% at the slow corners). The chain takes 18.51 fJ of it, because C1 falls against MF on every rising edge (Energy breakdown).

## Two-bit generators

spire_pg2 and spire_pgf2 drive the two latches of spire_pl2_1 and spire_plf2_1. Both are drawn by spire_pg1's chain procedure with the second and last stages doubled, because CLKB now carries four pass devices and twice the wiring. The first stage and MF are not doubled, so CLK sees the same generator load as in a one-bit register and its share per bit halves. In spire_pg2 the header, the keeper and the reservoir are doubled too, so that CLKB's high level, which is set by the ratio of reservoir to load, stays where it is in spire_pg1.

| device | spire_pg1 | spire_pg2 | spire_pgf1 | spire_pgf2 |
| --- | --- | --- | --- | --- |
| MPA, MNA | 0.50/0.13, 0.36/0.13 | 0.50/0.13, 0.36/0.13 | 0.50/0.13, 0.50/0.13 | 0.50/0.13, 0.50/0.13 |
| MF (C1 feedback) | | | 0.36/0.20 | 0.36/0.20 |
| MPB | 0.36/1.00 | 0.72/1.05 | 0.36/0.15 | 0.72/0.17 |
| MNB | 0.36/0.13 | 0.72/0.13 | 0.36/0.13 | 0.72/0.13 |
| MPC, MNC | 0.36/0.13 each | 0.72/0.13 each | 0.36/0.13 each | 0.72/0.13 each |
| MH (header) | 0.36/0.13 | 0.72/0.13 | | |
| MK (C2 keeper) | 0.36/0.13 | 0.72/0.13 | | |
| CV (reservoir) | 0.545/4.20, m = 2 | 0.545/4.20, m = 4 | | |
| MU, MS (power-up header) | 0.36/0.13 each | 0.36/0.13 each | | |
| CU (power-up header) | 0.545/1.00 | 0.545/1.00 | | |

Every device fits its row as one finger, so neither two-bit generator uses the template's fingers. spire_pl2_1 places bit 0's latch core, the generator and a mirror image of bit 1's core from left to right, so both output sides face the generator. CLK reaches bit 0 and the generator on Metal1 and crosses the generator to bit 1 on a Metal2 lane. CLKB leaves the generator on the Metal2 lane of the CLKB-gated devices, which runs through both cores. spire_pl2_1 is 44.64 um (93 sites) wide and 224.99 um2 in area, 112.49 um2 a bit against spire_pl1_1's 135.48 um2. spire_plf2_1 is 22.56 um (47 sites) wide and 113.70 um2 in area, 56.85 um2 a bit against spire_plf1_1's 70.16 um2.

### Sizing

MPB was the only device of spire_pg2 varied. The window bench ran on the extracted register with both data inputs joined (both bits then store the same value, which leaves CLKB's load as drawn), through `signoff sim` on a scratch configuration. The low-swing chain is sized where the window is longest against its write need, at slow_1p08V_m40C. With MPB at 0.72/0.90 the window there was 530.5 ps against a write need of 553.5 ps. At 0.72/1.05 it is 604.5 ps, a write margin of 35.4 ps, about that of spire_pl1_1 (30.8 ps in the same runs).

The twin follows the rule of Full-swing twin, with spire_pgf1's first stage and MF. MPB was varied on the drawn twin's extracted netlist with its length changed (scratch runs, not kept). At 0.72/0.15 the window at slow_1p08V_m40C was 229.0 ps against a write need of 228.1 ps, and one of 40 mismatch samples lost a write at fast_1p32V_m40C with a 0.4 ns clock transition, so spire_pgf2 takes 0.72/0.17.

### Results

spire_pl2_1's figures are in Results above. spire_plf2_1's window bench, CI run at commit 33e2704, clocked mode (ps):

| corner | window | write need | race bound | fastest clock-to-Q | slowest clock-to-Q | write margin | race margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 154.6 | 139.8 | 173.4 | 139.4 | 409.8 | 13.0 | 18.7 |
| slow_1p08V_125C | 242.8 | 218.8 | 285.4 | 224.0 | 681.8 | 21.4 | 42.6 |
| slow_1p08V_m40C | 241.7 | 228.1 | 292.7 | 233.1 | 670.0 | 11.2 | 51.0 |

After a 50 ns gap the window moves by at most 0.10% and clock-to-Q by at most 0.49%, and every measured edge captured its value. Both bits are simulated in one deck, with bit 1 storing the complement of bit 0. On the slow-clock bench of the same run no write was lost on nominal devices or in any of 20 mismatch samples at any corner, and the slowest clock-to-Q on nominal devices is 551.3, 798.4 and 805.8 ps (typical, 125 C, -40 C). At fast_1p32V_m40C (signoff/fast.toml) it is 404.6 ps, with no write lost on nominal devices or in 20 samples.

## Energy breakdown

The breakdown bench takes the energy a cycle of each register and of its twin apart by supply branch, at 250 MHz with D changing in one cycle in four, on the energy bench's deck. signoff's energy entry runs the breakdown bench, which prints the energy bench's figures (energy a bit, saving and leakage) from the same run, so each pair is simulated once a corner. Every device that draws from VDD gets a 0 V source in series with its VDD terminals, the wiring capacitors on VDD get one more, and the CLK and D sources are branches of their own. The devices are grouped by their drain and source nets, and the static part of each branch (its mean current over the last 50 ns of each stop, times the period) is taken out of its group and given apart.

| group | devices (spire_pl1_1) | devices (spire_plf1_1) |
| --- | --- | --- |
| chain | MPA, MPB | MPA, MPB, MF |
| keeper | MK | none |
| last stage | MH, MU, MS, MPC's bulk | MPC |
| data buffer | MP1, MP2 | MP1, MP2 |
| latch core | M1, M2 | M1, M2 |
| output | MP3 | MP3 |

CLKB's share is the net charge that the last stage's pull-up (MPC) delivers into CLKB a cycle, times VDD. It is measured by a 0 V source between MPC's drain and CLKB and is part of the last stage, so it is not added again. In spire_pl1_1 that charge reaches CLKB from VV, which MH refills from VDD.

Energy a cycle of each whole register in fJ, typ_1p20V_25C (signoff run at commit ae50401, bench breakdown):

| branch | spire_pl1_1 | spire_plf1_1 | spire_pl2_1 | spire_plf2_1 |
| --- | --- | --- | --- | --- |
| chain | 16.47 | 18.51 | 26.11 | 22.56 |
| C2 keeper | 10.35 | 0.00 | 18.52 | 0.00 |
| last stage | 8.04 | 6.94 | 14.16 | 11.51 |
| of which CLKB | 8.04 | 6.94 | 14.17 | 11.51 |
| data buffer | 4.47 | 4.57 | 8.91 | 9.00 |
| latch core | 3.73 | 3.34 | 7.14 | 6.85 |
| output | 1.08 | 1.10 | 2.11 | 2.29 |
| clock pin | 9.68 | 10.01 | 20.63 | 16.39 |
| data pin | 0.83 | 0.86 | 1.68 | 1.73 |
| static | 0.010 | 0.002 | 0.021 | 0.003 |
| sum | 54.65 | 45.34 | 99.27 | 70.32 |

The sums at slow_1p08V_125C are 44.57, 36.75, 80.34 and 56.63 fJ and at slow_1p08V_m40C 45.45, 37.18, 80.23 and 56.56 fJ, in the same order, and the keeper's branch is 9.01 and 9.57 fJ in spire_pl1_1 and 15.78 and 15.37 fJ in spire_pl2_1. MU and MS draw nothing measurable under clocking, because PU stays at VDD. The wiring on VDD draws less than 0.001 fJ and is left out of the table. The total that the energy bench's procedure computes from the top-level sources of the same run meets the sum within 1e-12 %.

spire_pl1_1 spends 9.31 fJ more than its twin at the typical corner. The C2 keeper takes 10.35 fJ, current that MK draws from VDD, while the twin's chain takes 2.04 fJ more than the register's, whose C1 also carries MS's gate. In the twin C1 falls against MF on every rising edge, and the chain's branches are 7.66 fJ for MPA, 7.03 fJ for MPB and 3.82 fJ for MF. MPA charges C1, which carries the gate of MPB (0.36/1.00 in spire_pl1_1, 0.36/0.15 in the twin), and MPB charges C2. The long MPB is what the reduced CLKB level costs: it stretches the window over the write need of a single pass stack at the reduced level at slow_1p08V_m40C. The last stage saves nothing, because the header's gate adds to CLKB about what the 0.21 V lower level takes off (8.04 fJ against 6.94 fJ, with the keeper's gate on CLKB as well), and the latch core spends 0.39 fJ more, because at the lower level the pass stack fights the loads for longer.

spire_pl2_1 spends 99.27 fJ for two bits and its twin 70.32 fJ, 49.63 and 35.16 fJ a bit. Sharing the generator saves the twin 10.2 fJ a bit against spire_plf1_1, and the low-swing register 5.0 fJ a bit against spire_pl1_1, less because its doubled keeper takes 18.52 fJ.

Against sg13g2_dfrbp_1 (compare bench, same run, typical corner, D changing in one cycle in four) spire_pl1_1 spends 54.3 fJ, spire_plf1_1 45.2 fJ, spire_pl2_1 49.5 fJ a bit and spire_plf2_1 35.1 fJ a bit, against 35.4 fJ. doc/datasheet.md gives the whole comparison.

## Redesign within Metal2

The design with the MIM capacitor could not go into a block. Its reservoir lay between Metal5 and TopMetal1, where the kit platform's power straps run, and it spent 1.46 times the energy of sg13g2_dfrbp_1 (design review B0 and B2). The redesign keeps the charge-sharing generator, because it is the only mechanism of the first study that writes at every corner and holds its level through a stop, and it moves the reservoir into the device layers. The candidates were aimed at the largest branches of the breakdown: the doubled pass stacks on CLK and CLKB, the header's gate on CLKB and the long MPB on C1.

benches/redesign/candidates.tcl writes each candidate as a flat schematic-level netlist with the extracted register's net names, beside its own full-swing reference, into build/spice. The project's own swing, window and breakdown benches ran on them at the three corners and in the four generator modes, with `signoff sim signoff/redesign.toml BENCH_CANDIDATE --schematic`. Most candidates are named without a drive suffix (rd_mim, rd_chosen). The benches name each register's figures and folder by the part between library and drive, so they take such a name only as their one register, and then print its figures under the rows' names alone in a folder of its name. The thick-oxide reservoirs of the candidates are sg13_hv_nmos gate capacitors, VV on the gate and VSS on source, drain and bulk. Candidate p1 adds sg13_hv_pmos devices with their gate on VSS and their channel on VV in the PMOS row.

| candidate | pass stacks | loads M1, M2 | MH | reservoir | MPA, MPB, MPC |
| --- | --- | --- | --- | --- | --- |
| mim (before) | two a side | 0.36/0.13 | 2 x 1.00/0.13 | cap_cmim 7.55 x 3.63 | 0.50/0.13, 0.50/0.45, 0.50/0.13 |
| hv42 | two a side | 0.36/0.13 | 2 x 1.00/0.13 | hv 3 x 0.74/2.90 | as mim |
| single | one a side | 0.36/0.13 | 1.00/0.13 | hv 2 x 0.74/2.00 | as mim |
| single_weak | one a side | 0.36/0.30 | 1.00/0.13 | hv 2 x 0.74/2.00 | as mim |
| f6 | one a side | 0.36/0.50 | 0.50/0.13 | hv 6 x 0.74/2.00 | 0.50/0.13, 0.50/0.70, 0.50/0.13 |
| c5 | one a side | 0.36/0.50 | 0.50/0.13 | hv 5 x 0.74/2.00 | 0.36/0.13, 0.36/0.50, 0.36/0.13 |
| c6b | one a side | 0.36/0.50 | 0.50/0.13 | hv 6 x 0.74/2.00 | 0.36/0.13, 0.36/0.58, 0.36/0.13 |
| m1 | one a side | 0.36/0.50 | 0.36/0.13 | hv 2 x 0.545/3.60 | 0.36/0.13, 0.36/0.90, 0.36/0.13 |
| m2 | one a side | 0.36/0.50 | 0.36/0.13 | hv 2 x 0.545/3.60 | 0.36/0.13, 0.36/1.00, 0.36/0.13 |
| p1 | one a side | 0.36/0.50 | 0.36/0.13 | hv 2 x 0.545/1.60 and hv PMOS 2 x 0.925/1.60 | 0.36/0.13, 0.36/0.90, 0.36/0.13 |
| chosen | one a side | 0.36/0.50 | 0.36/0.13 | hv 2 x 0.545/4.20 | 0.50/0.13, 0.36/1.00, 0.36/0.13 |

The data buffer, keepers and output inverter keep their sizes in every candidate. A smaller buffer (NMOS and PMOS widths of 0.36 and 0.50 um in the first inverter, 0.50 and 0.74 um in the second) was tried in three more candidates. One lost captures at every corner, one at slow_1p08V_m40C, and the third missed the write need there by 72.8 ps, because DT and DB must sink the pass stack's current. Eight more candidates swept the reservoir (3 or 4 gates of 0.74/2.00), the loads' length (0.30 or 0.50) and MPB's length (0.45 or 0.70) with single stacks. With MPB at 0.50/0.45 none wrote at slow_1p08V_m40C, and with 0.50/0.70 the write margin there ranged from -71 ps to -10 ps.

Schematic netlists, figures by corner (typical / 125 C / -40 C). Energy is a cycle at 250 MHz with D changing in one cycle in four, from the breakdown bench, whose total is the energy bench's. The clock pin capacitance is the clock pin's energy over VDD squared at the typical corner.

| candidate | energy (fJ) | own reference (fJ) | chain, last stage, buffer, core, output at typ (fJ) | CLK pin (fF) | CLKB high (V) | write margin (ps) | race margin (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| mim (before) | 38.52 / 30.18 / 29.83 | 28.60 / 22.48 / 22.15 | 10.74, 10.21, 3.88, 3.17, 0.73 | 6.24 | 1.063 / 0.961 / 0.957 | 79.1 / 122.3 / 44.9 | -67.0 / -100.7 / -27.5 |
| hv42 | 38.30 / 29.97 / 29.65 | 28.60 / 22.48 / 22.15 | 10.69, 9.95, 3.82, 3.31, 0.73 | 6.24 | 1.026 / 0.922 / 0.917 | 64.2 / 88.3 / -7.1 | -67.0 / -100.6 / -12.0 |
| single | 39.26 / 29.31 / 25.95 | 28.60 / 22.48 / 22.15 | 10.61, 5.62, 5.68, 7.80, 2.70 | 4.20 | 0.977 / 0.878 / 0.874 | no capture at any corner | no capture |
| single_weak | 30.20 / 28.00 / 26.35 | 28.64 / 22.52 / 22.27 | 10.62, 5.54, 3.45, 3.20, 0.80 | 4.04 | 0.977 / 0.878 / 0.874 | -34.2 / no capture / no capture | -19.7 / - / - |
| f6 | 31.72 / 24.81 / 24.45 | 31.05 / 24.31 / 23.92 | 12.87, 4.93, 3.85, 2.65, 0.85 | 4.03 | 1.101 / 0.988 / 0.990 | 83.4 / 129.9 / 24.5 | -70.9 / -109.1 / -29.6 |
| c5 | 27.39 / 21.48 / 21.26 | 26.74 / 20.98 / 20.68 | 9.08, 4.72, 3.77, 2.75, 0.85 | 3.77 | 1.092 / 0.981 / 0.982 | 35.8 / 54.5 / -39.0 | -25.1 / -36.9 / 26.7 |
| c6b | 27.89 / 21.86 / 21.58 | 27.18 / 21.31 / 21.00 | 9.58, 4.76, 3.83, 2.66, 0.85 | 3.77 | not run | 60.0 / 93.5 / 2.4 | -44.1 / -68.1 / -0.8 |
| m1 | 29.20 / 22.84 / 22.58 | 29.01 / 22.69 / 22.32 | 11.39, 4.15, 3.74, 2.88, 0.86 | 3.76 | 1.019 / 0.914 / 0.915 | 97.2 / 141.9 / -9.3 | -118.2 / -191.1 / -41.5 |
| m2 | not run | not run | not run | not run | 1.019 / 0.914 / 0.915 | 121.0 / 181.5 / 23.3 | -142.8 / -232.3 / -70.6 |
| p1 | not run | not run | not run | not run | 1.074 / 0.965 / 0.962 | 123.2 / 194.2 / 48.7 | -118.6 / -191.9 / -77.0 |
| chosen | 30.46 / 23.84 / 23.56 | 30.25 / 23.66 / 23.28 | 12.25, 4.22, 3.77, 2.82, 0.85 | 4.02 | 1.038 / 0.931 / 0.933 | 131.3 / 202.6 / 43.7 | -144.2 / -234.6 / -88.1 |

The reservoir's area follows from its gate area, because the kit's rules leave the thick-oxide device 0.545 um of channel in the NMOS row (Devices). The procedure that draws it takes 1.41 um plus the gate length and 0.38 um for each gate. At 0.545 um the reservoirs of hv42, f6 and c6b (6.4 to 8.9 um2 of gate) would take 14 to 19 um of cell width on top of the 14.40 um of the full-swing reference, c5 about 16 um, m1 and m2 9.4 um and the chosen one 10.6 um. The design with the MIM capacitor was 16.32 um wide, because its reservoir lay over the core.

The choice follows from four findings.

- Single pass stacks halve the gate load on CLK and on CLKB. With the chain trimmed (MPB 0.36 wide, MPC 0.36) the register drops from 38.5 fJ to 27 to 30 fJ on schematic netlists, and its clock pin from 6.2 fF to 3.8 fF. Single stacks against the old loads (single) do not write at any corner, so the loads became 0.36/0.50, which also lengthens the slowest clock-to-Q.
- CLKB's high level is held between two limits. The locked row needs it at least 0.15 V below VDD at the typical corner, and a single pass stack needs it as high as possible at slow_1p08V_m40C. Because the header lifts CLKB more where thresholds are low, the typical level moves further than the cold one. The larger reservoirs (f6, c5 and p1) leave less than 0.15 V at the typical corner. The chosen 2 x 0.545/4.20 (about 21.5 fF) keeps 0.19 V after extraction.
- At that level the write need at slow_1p08V_m40C is about 500 ps extracted, and the chain's window must cover it, which sets MPB at 0.36/1.00. The window then runs 1.8 to 1.9 times its write need at the other corners, so the race bound is missed by more than before.
- The PMOS-row reservoir of p1 gives more capacitance per um of width but is strongly biased at the top of VV's range (about 6.5 fF/um2 at 1.2 V and under 1 fF/um2 at 0.8 V when cold), so it raises the typical level far more than the cold one. It was drawn and passed the kit's DRC and LVS in a scratch cell, but not taken.

The chosen design was then drawn and extracted. In the CI run at commit 1ef2d43, before the C2 keeper, the window wrote with 35.8 ps of margin at slow_1p08V_m40C and the register spent 43.2 fJ a cycle at the typical corner, against 51.7 fJ before and 35.4 fJ for sg13g2_dfrbp_1. Its figures with the keeper are in Results. Its reservoir makes the cell 58% wider than the design with the MIM capacitor. The design review's estimate for a thick-oxide reservoir of 42 fF was about 22 um (B5).

## First gating study

The generator with the MIM capacitor came out of a comparison of gatings on schematic netlists, each driving that design's core (two pass stacks a side, loads 0.36/0.13) through one CLKB net and each with that design's chain (MPA 0.50/0.13, MPB 0.50/0.45, MPC 0.50/0.13, MH two fingers of 1.00/0.13) wherever it has the device. The variants are subcircuits in benches/study/gatings.spice. The reference is the full-swing register that the energy row compares against: the same register with MPC on VDD, no MH and no reservoir, and single pass devices M3 to M6. It was drawn then with a core of its own, and it meets its own write need at every corner and mode with the mismatch offsets, so it is sized to the same window limits.

| variant | gating |
| --- | --- |
| (a) | the article's diode-connected PMOS header (1.12/0.13) and NMOS footer (0.74/0.13), shared by all three stages |
| (b) | diode-connected header alone, all three stages |
| (c) | diode-connected header on the last stage only |
| (d) | NMOS pull-up in the last stage in place of MPC (drain VDD, gate C1, source CLKB, 0.74/0.13) |
| (e) | as (b), with 1 MOhm from the virtual VDD to VSS |
| (f) | the rail held by MOS gate capacitors (sg13_lv_nmos 0.74/0.50 m=3 with its gate on VV, and sg13_lv_pmos 1.12/0.50 m=3 with its channel on VV) |
| (g) | (f) with an ideal 36 fF capacitor in place of the MOS capacitors, run only under clocking and after a stop with CLK low |
| (h) | the chosen rail held by the MIM capacitor CV |

Every variant was run at typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C and the slow process at 25 C (slow_1p08V_125C with `--at temp=25`), under 4 ns clocking (clocked_V.cir, edges 10 and 11), at the first edge after 1 ms with CLK low (stoplow_V.cir) and after 1 ms with CLK high (stophigh_V.cir), and for energy (energy_V.cir). The decks are benches in signoff/study.toml and run with `signoff sim signoff/study.toml DECK --schematic`. benches/study/collect.py gathers the 136 runs into benches/study/results.md, where every figure names its deck and corner. The tables below are taken from that file.

The study decks measure as the benches do, with these differences. The high level is CLKB 10 ps before the rising edge. The write need is searched with an ideal CLKB that falls in 50 ps, on a bracket of 0 to 1.9 ns with 8 halvings (7.4 ps). Energy is averaged over 16 cycles after 8, with 5 fF on Q. Leakage is the VDD power over the last 10 us of each stop, holding a 0 and holding a 1.

Under clocking (runs clocked_V and energy_V at each corner). "low at edge" means that CLKB is already below VDD/2 at the rising edge, "open" that it never falls through VDD/2 while CLK is high, so the register is a level latch, and "none in 1.9 ns" that the core does not write within the bracket.

| variant | corner | high level (V) | low level (V) | window (ps) | write need (ps) | write margin (ps) | captured, with offsets | energy (fJ) | saving (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| (a) | typ | 0.321 | 0.461 | low at edge | level below VDD/2 | none | no, no | 24.56 | 15.2 |
| (a) | slow 125 C | 0.311 | 0.364 | low at edge | level below VDD/2 | none | no, no | 11.78 | 48.3 |
| (a) | slow 25 C | 0.770 | 0.815 | open | none in 1.9 ns | none | yes, yes | 14.61 | 35.0 |
| (a) | slow -40 C | 0.657 | 0.730 | open | none in 1.9 ns | none | no, no | 49.86 | -122.2 |
| (b) | typ | 0.799 | 0.000 | 557 | 1581 | -1024 | yes, no | 30.82 | -6.5 |
| (b) | slow 125 C | 0.483 | 0.002 | low at edge | level below VDD/2 | none | no, no | 37.63 | -65.0 |
| (b) | slow 25 C | -0.001 | 0.000 | low at edge | level below VDD/2 | none | no, no | 9.79 | 56.4 |
| (b) | slow -40 C | 0.000 | 0.000 | low at edge | level below VDD/2 | none | no, no | 8.25 | 63.3 |
| (c) | typ | 0.838 | 0.000 | 149 | 356 | -207 | yes, no | 34.82 | -20.2 |
| (c) | slow 125 C | 0.685 | 0.000 | 223 | none in 1.9 ns | none | no, no | 29.37 | -28.8 |
| (c) | slow 25 C | 0.252 | 0.000 | low at edge | level below VDD/2 | none | no, no | 18.27 | 18.7 |
| (c) | slow -40 C | -0.007 | 0.000 | low at edge | level below VDD/2 | none | no, no | 16.68 | 25.7 |
| (d) | typ | 0.776 | 0.000 | 122 | none in 1.9 ns | none | no, no | 36.47 | -25.9 |
| (d) | slow 125 C | 0.678 | 0.000 | 185 | none in 1.9 ns | none | no, no | 27.80 | -21.9 |
| (d) | slow 25 C | 0.607 | 0.000 | 166 | none in 1.9 ns | none | no, no | 24.01 | -6.9 |
| (d) | slow -40 C | 0.582 | 0.000 | 49 | none in 1.9 ns | none | no, no | 22.18 | 1.2 |
| (e) | typ | 0.770 | 0.000 | 597 | none in 1.9 ns | none | yes, no | 36.10 | -24.7 |
| (e) | slow 125 C | 0.399 | 0.008 | low at edge | level below VDD/2 | none | no, no | 37.86 | -66.0 |
| (e) | slow 25 C | 0.001 | 0.000 | low at edge | level below VDD/2 | none | no, no | 11.51 | 48.8 |
| (e) | slow -40 C | 0.001 | -0.000 | low at edge | level below VDD/2 | none | no, no | 10.18 | 54.7 |
| (f) | typ | 1.058 | 0.000 | 177 | 104 | 73 | yes, yes | 38.86 | -34.2 |
| (f) | slow 125 C | 0.954 | 0.000 | 273 | 156 | 117 | yes, yes | 30.49 | -33.7 |
| (f) | slow 25 C | 0.952 | 0.000 | 257 | 163 | 93 | yes, yes | 30.14 | -34.1 |
| (f) | slow -40 C | 0.951 | 0.000 | 243 | 186 | 57 | yes, yes | 30.11 | -34.2 |
| (g) | typ | 1.046 | 0.000 | 176 | 104 | 72 | yes, yes | not run | not run |
| (g) | slow 125 C | 0.946 | 0.000 | 272 | 156 | 116 | yes, yes | not run | not run |
| (g) | slow 25 C | 0.943 | 0.000 | 256 | 171 | 85 | yes, yes | not run | not run |
| (g) | slow -40 C | 0.941 | 0.000 | 241 | 193 | 48 | yes, yes | not run | not run |
| (h) | typ | 1.061 | 0.000 | 177 | 96 | 81 | yes, yes | 38.87 | -34.2 |
| (h) | slow 125 C | 0.959 | 0.000 | 274 | 148 | 126 | yes, yes | 30.52 | -33.8 |
| (h) | slow 25 C | 0.957 | 0.000 | 258 | 163 | 94 | yes, yes | 30.17 | -34.3 |
| (h) | slow -40 C | 0.955 | 0.000 | 243 | 178 | 65 | yes, yes | 30.14 | -34.3 |
| reference | typ | 1.200 | 0.000 | 158 | 119 | 39 | yes, yes | 28.96 |  |
| reference | slow 125 C | 1.080 | 0.000 | 244 | 171 | 73 | yes, yes | 22.81 |  |
| reference | slow 25 C | 1.080 | 0.000 | 231 | 171 | 60 | yes, yes | 22.47 |  |
| reference | slow -40 C | 1.080 | 0.000 | 218 | 178 | 40 | yes, yes | 22.44 |  |

At the first edge after a stop (runs stoplow_V and stophigh_V): CLKB's high level and the write margin in ps, "none" where there is no window or no write within the bracket.

| variant | typ, stop low | typ, stop high | slow 125 C, stop low | slow 125 C, stop high | slow 25 C, stop low | slow 25 C, stop high | slow -40 C, stop low | slow -40 C, stop high |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| (a) | 1.145 V, none | 0.154 V, none | 1.059 V, none | 0.064 V, none | 1.006 V, none | 0.031 V, none | 0.914 V, none | 0.032 V, none |
| (b) | 1.141 V, 291 | 0.801 V, -550 | 1.052 V, 419 | 0.571 V, none | 1.003 V, 731 | -0.046 V, none | 0.909 V, 1739 | 0.000 V, none |
| (c) | 1.151 V, 88 | 0.837 V, -207 | 1.068 V, 155 | 0.699 V, none | 1.014 V, 117 | 0.331 V, none | 0.918 V, 4 | 0.078 V, none |
| (d) | 1.022 V, 30 | 0.772 V, none | 0.943 V, 60 | 0.674 V, none | 0.900 V, -8 | 0.606 V, none | 0.827 V, -522 | 0.568 V, none |
| (e) | 0.789 V, none | 0.768 V, none | 0.687 V, none | 0.394 V, none | 0.606 V, none | 0.001 V, none | 0.563 V, none | -0.001 V, none |
| (f) | 1.090 V, 83 | 1.055 V, 73 | 1.057 V, 169 | 0.950 V, 117 | 0.948 V, 85 | 0.946 V, 86 | 0.861 V, -149 | 0.946 V, 49 |
| (g) | 1.165 V, 104 | not run | 1.073 V, 172 | not run | 1.029 V, 140 | not run | 0.936 V, 39 | not run |
| (h) | 1.165 V, 104 | 1.057 V, 73 | 1.073 V, 172 | 0.956 V, 118 | 1.029 V, 140 | 0.952 V, 94 | 0.941 V, 47 | 0.950 V, 58 |
| reference | 1.200 V, 39 | 1.200 V, 39 | 1.080 V, 73 | 1.080 V, 73 | 1.080 V, 60 | 1.080 V, 61 | 1.080 V, 40 | 1.080 V, 41 |

The chosen design and the reference at the first edge after a stop:

| variant | corner | stop | window (ps) | write need (ps) | captured, with offsets | leakage holding 0, 1 (nW) |
| --- | --- | --- | --- | --- | --- | --- |
| (h) | typ | low | 186 | 82 | yes, yes | 0.40, 0.39 |
| (h) | typ | high | 177 | 104 | yes, yes | 0.45, 0.44 |
| (h) | slow 125 C | low | 291 | 119 | yes, yes | 2.06, 1.72 |
| (h) | slow 125 C | high | 274 | 156 | yes, yes | 2.30, 1.97 |
| (h) | slow 25 C | low | 266 | 126 | yes, yes | 0.03, 0.03 |
| (h) | slow 25 C | high | 257 | 163 | yes, yes | 0.04, 0.04 |
| (h) | slow -40 C | low | 240 | 193 | yes, yes | 0.01, 0.01 |
| (h) | slow -40 C | high | 243 | 186 | yes, yes | 0.02, 0.02 |
| reference | typ | low | 158 | 119 | yes, yes | 0.35, 0.34 |
| reference | typ | high | 158 | 119 | yes, yes | 0.38, 0.36 |
| reference | slow 125 C | low | 244 | 171 | yes, yes | 1.82, 1.48 |
| reference | slow 125 C | high | 244 | 171 | yes, yes | 2.05, 1.71 |
| reference | slow 25 C | low | 231 | 171 | yes, yes | 0.03, 0.03 |
| reference | slow 25 C | high | 231 | 171 | yes, yes | 0.03, 0.03 |
| reference | slow -40 C | low | 219 | 178 | yes, yes | 0.01, 0.02 |
| reference | slow -40 C | high | 219 | 178 | yes, yes | 0.01, 0.01 |

## First choice

Only the reservoir designs (f, g, h) write both values with the mismatch offsets under clocking at all four points, and they keep CLKB's low level at VSS. The reasons for each rejection are these.

- The article's header and footer (a) hold CLKB's low level 0.36 V to 0.82 V above VSS under clocking, so the window never closes at the slow process and never opens at the typical corner and at 125 C. The footer fails the low-level limit wherever it is used.
- A diode-connected header on every stage (b, e) or on the last stage (c) lets the chain stall at the slow process at 25 C and -40 C, where CLKB is below VDD/2 before every edge. At the typical corner their high level (0.77 V to 0.84 V) needs from 356 ps to more than 1.9 ns to write, against windows of 149 ps to 597 ps. A DC load (e) draws 0.6 uW to 0.95 uW.
- The NMOS pull-up (d) holds CLKB one NMOS threshold below VDD (0.58 V to 0.78 V under clocking), where the core does not write within 1.9 ns, and at -40 C its window shrinks to 49 ps.
- The MOS gate capacitors of (f) leak through their oxide. During a stop with CLK low at -40 C this gate current outweighs MH's subthreshold current and VV sinks to 0.86 V, where the write margin with the offsets is -149 ps (stoplow_f). An ideal capacitor (g) holds 0.94 V there.
- The MIM capacitor (h) does not leak, so it holds the level through a stop. It sets the level by charge sharing, 1.06 V at the typical corner and 0.96 V at the slow process at every temperature, and the full-swing delay stages keep the window the same after a gap or a stop (177 ps to 186 ps at the typical corner). It also frees the six capacitor columns, so spire_pl1_1 is 3.84 um narrower than with (f).

The article's gated header and footer are therefore not kept anywhere. The core was resized with the reservoir: a second pass stack on each side, because with single stacks and a CLKB of 0.95 V the write at the slow process does not fit the window, and loads of 0.36/0.13, so that QB rises fast enough to finish a write of 0 after the window closes. MH has two fingers of 1.00/0.13, because a single 0.50/0.13 header let VV sink further during a stop (0.83 V at -40 C with the MOS reservoir, window bench on that version's extracted netlist, not kept). MPB is 0.50/0.45 to cover the write need at -40 C under clocking. CV is 42 fF, because 36 fF left 15 ps of write margin at -40 C on the extracted netlist (window bench in the trial of that size, not kept).

None of the variants meets the energy row. The saving of (a) to (e) at some points belongs to chains that have stalled or never close the window, not to working registers. The reservoir designs draw 34% more than the reference at every corner, because their second pass stacks double the gate load on CLK and CLKB.

## Hand checks

Each figure that signoff does not simulate again was checked once against a calculation or an independent deck. The checks below were made on the design with the MIM capacitor, except the first, which was made on the redesign. The benches' code did not change with the redesign.

CLKB's level on the redesign (typical corner). VV holds the two thick-oxide gates, 2 x 0.545 x 4.20 = 4.58 um2 at about 4.7 fF/um2 (an AC run of the device alone, 4.69 fF/um2 near 1 V), or 21.5 fF, and 7.1 fF of wiring from the extracted netlist, about 28.6 fF. CLKB carries two pass gates (2 x 1.49 fF), MH's gate (about 0.55 fF), the drains of MPC and MNC (about 0.35 fF) and 2.7 fF of wiring, about 6.6 fF. If VV alone charged CLKB from 0 V, the level would be 1.2 x 28.6 / 35.2 = 0.975 V. If MH first brought CLKB to VDD less its threshold (0.79 V) with VV still at VDD, it would be (28.6 x 1.2 + 6.6 x 0.79) / 35.2 = 1.123 V. The swing bench's 1.006 V lies between the two, and a level twice as far from VDD (0.81 V) or half as far (1.10 V) would not fit them as well.

CLKB's levels on the design with the MIM capacitor (typical corner). The capacitances are the gate capacitances that ngspice reports for the kit's devices (cgg plus both overlaps), CV's model value and the wiring of the extracted netlist. VV holds 42.0 fF (CV) + 2.59 fF of wiring, about 44.6 fF. CLKB carries 4 x 1.49 fF (pass gates) + 2 x 1.46 fF (MH gates) + 0.6 fF of drains + 3.75 fF of wiring, about 13.2 fF. If VV alone charged CLKB from 0 V, the level would be 1.2 x 44.6 / 57.8 = 0.926 V. If MH first brought CLKB to VDD less its threshold (|Vth| = 0.41 V at typ) with VV still at VDD, it would be (44.6 x 1.2 + 13.2 x 0.79) / 57.8 = 1.106 V. The swing bench's 1.036 V lies between the two, and a level that was twice as far from VDD (0.87 V) or half as far (1.12 V) would not. The low level is 0 V, because MNC has a full gate drive and there is no footer. The bench gives 26 uV.

Window (typical corner). Each stage delay is C VDD / (2 Ieff), with Ieff the mean of the drain current at (Vgs, Vds) = (VDD, VDD/2) and (VDD/2, VDD) from ngspice operating points: 62.9 uA for a 0.36/0.13 NMOS and 16.8 uA for the 0.50/0.45 PMOS. C1 carries 5.3 fF and falls through MNA in 50 ps. C2 carries 3.7 fF and rises through MPB in 130 ps. CLKB carries 13.2 fF and falls from 1.04 V to 0.6 V through MNC in 92 ps. The sum, 272 ps, is 11% above the window bench's 245 ps.

Energy (typical corner, schematic netlists). The energy bench on the schematic netlist gives 38.5 fJ for spire_pl1_1 and 28.6 fJ for the reference. The study decks energy_h.cir and energy_ref.cir, written apart from the bench, give 38.87 fJ and 28.96 fJ with 5 fF on Q instead of 2 fF. The first study runs, integrated with the trapezoidal rule, counted about 4 fJ more on the CLK pin in both registers, because the rectified ringing of the pin current counted as charge. Both energy decks now integrate with the gear method.

CLKB's share (typical corner, extracted). CLKB's charge is its capacitance times its swing from 0 V to the swing bench's 1.036 V, and the device capacitances are from ngspice operating points of single devices with the kit's models. The wiring on CLKB in the extracted netlist is 3.75 fF, which takes 3.88 fC, and its 0.34 fF to C2, which falls by 1.2 V as CLKB rises, takes 0.41 fC more. The two pass gates whose buffer output is low invert above their 0.46 V threshold: their overlaps (2 x 0.477 fF) over the whole swing and their intrinsic 0.515 fF above the threshold take 2 x 1.28 fC. The two on the high side stay off, 2 x 0.93 fF, 1.93 fC. Each header gate has 1.01 fF of overlap over the swing and 0.584 fF of channel while MH is on, below 0.76 V, which gives 2 x 1.49 fC. The drains of MPC and MNC take 0.62 fC. The sum is 12.4 fC, or 14.9 fJ at 1.2 V, against the bench's 12.30 fJ. The same reckoning for the reference, whose CLKB swings to 1.2 V through 2.14 fF of wiring and two pass gates, gives 7.6 fJ against the bench's 6.85 fJ. The hand figures are 21% and 11% high, because capacitances taken at fixed bias points overstate the charge of devices that are only partly on during the swing. A factor of 2, or the charge taken with its sense swapped, would not agree. The register's CLKB share also agrees within 0.1% with the last-stage branch, which is MH's current from VDD, as it must when VV ends each cycle where it began.

Last stage on its own supply (typical corner, schematic netlists). `make check-breakdown` runs benches/hand/last_stage.tcl, which runs the breakdown bench on the schematic netlists of both registers, and then its own deck (benches/hand/last_stage.cir) with the twin's MPC on a supply of its own. The deck uses pulse sources and ngspice's own integral, not the bench's code. In the CI run at commit 1ef2d43 the own supply delivered 4.061 fJ a cycle against the bench's last-stage branch of 4.074 fJ (+0.3%), inside the check's 5%. The check fails beyond 5%, and `make test` runs it after the schematics. Before the twin it was run on the reference's last stage (4.230 fJ against 4.209 fJ, CI run of commit 9f1bc3c).

Slow-clock bench's clock-to-Q (typical corner, schematic netlist). `make check-slow-clock` runs benches/hand/slow_clock.tcl, which runs the slow-clock bench on the schematic netlist of spire_plf1_1 and then its own deck (benches/hand/slow_clock.cir), with pulse sources and ngspice's own measures of each judged edge's clock-to-Q. The check fails if the two slowest figures differ by more than 2%, and `make test` runs it after the schematics. In the CI run at commit 33e2704 both gave 469.2 ps (0.004% apart), so a swapped edge or sense, which would move the figure by a whole clock-to-Q, would not agree.

Power-up bench's CLKB and first edge (slow_1p08V_125C, schematic netlist). `make check-power-up` runs benches/hand/power_up.tcl, which runs the power-up bench on the schematic netlist of spire_pl1_1 and then its own deck (benches/hand/power_up.cir), with pulse and PWL sources, D held at 1 or 0, a step limit of 10 ns and ngspice's own measures of CLKB before the first edge in each copy and of the first edge's clock-to-Q in the copies that write. The check fails if the lowest level or the slowest first edge differs by more than 2%, and `make test` runs it after the schematics. At slow_1p08V_125C CLKB stays below VDD after a slow ramp, so the level is not a rail. In the CI run at commit ae50401 (on two cores) both gave 1.004 V (0.04% apart) and 230.8 ps (0.01% apart), so a level read at the wrong time or on a rail, or a delay taken from the wrong edge, would not agree.

Levels, window, write need and clock-to-Q. The study decks were written apart from the benches and run on schematic netlists. At the typical corner under clocking they give for (h) a high level of 1.061 V (bench 1.036 V), a window of 177 ps (bench 245 ps), a write need of 96 ps (bench 132.8 ps) and clock-to-Q of 108 ps for a 1 and 175 ps for a 0 (bench fastest 127.7 ps, slowest 216.8 ps). After a stop with CLK low at -40 C they give 0.941 V (bench 0.936 V). The extracted figures are slower by the wiring, by less than a factor of 1.4, and a swapped edge or sense would show as a change of sign or a factor of 2.

## Benches

The six benches are Tcl command benches (benches/swing.tcl, benches/window.tcl, benches/slow_clock.tcl, benches/power_up.tcl, benches/energy.tcl and benches/breakdown.tcl, sharing benches/bench.tcl, benches/register.tcl and benches/history.tcl). signoff runs each once a corner. The first register of an entry is simulated on the netlist that signoff extracts for the entry's cell, and every further register is read from build/extracted, which `make extract` writes. Each bench writes its decks into its own run folder, runs ngspice in batch with one thread, reads the waveforms that ngspice writes with `wrdata`, and prints its figures. A missing or garbled waveform, an ngspice error or a missing measurement fails the bench with the deck's name. Every bit of a register is simulated in the same deck as the others, and in the history odd bits take the complement of even ones, so neighbours hold opposite values.

| bench | registers of the entry | decks and runs a corner | what it prints |
| --- | --- | --- | --- |
| swing | the low-swing registers | the shared history of each, 1 run of 4 ms, or none where another bench has run it | CLKB's high and low levels in each mode |
| window | every register, the twins tagged :clocked | the shared history (its first 150 ns for a register tagged :clocked), the write-need trials (10 runs, 6 when seeded, 12 after a fall-back) and a22oi.sp | window, write need, race bound and clock-to-Q in each mode, gap changes, capture failures and, for a register with stop modes, the first-edge excess |
| slow-clock | every register, and the twins alone in the mismatch entry | one deck of 34 ns for each register, in each mismatch sample | lost writes and the slowest clock-to-Q of each register |
| power-up | every register | one deck for each register, with both supply ramps and two copies on each, about 100.2 us long | lost writes, the lowest CLKB before the first edge and the slowest first edge that wrote, for each register |
| energy | each register with its twin's netlist and its twin | one deck of 481 ns for each pair | energy per bit per cycle of the register and its twin, saving, leakage per bit with CLK low and high |
| breakdown | as energy | one deck of 481 ns for each pair, the energy deck on the split netlists | energy a cycle of every branch group, CLKB's share, the pins, the static part and the largest group of the register and its twin, and the sum's error against the total |

With one register or pair a bench prints its figures under the rows' names alone, as it did before it took several, so the study configurations run unchanged. A study candidate whose name has no drive (rd_mim) can only be given alone. With several, the rows' names carry the worst over all of them and each register's figures are printed under its prefix as well.

| bench | under the prefix (pl1_, pl2_) | under the rows' names |
| --- | --- | --- |
| swing | every level of the register | the least high-level margin, the highest and the lowest low level, and the highest level of each other mode, over all registers |
| window | nothing | every register's figures in turn, after a note naming it |
| slow-clock | capture failures and the slowest clock-to-Q | the failures of all registers and the slowest clock-to-Q of any |
| power-up | capture failures, the lowest CLKB before the first edge and the slowest first edge | the failures of all registers, the lowest CLKB of any and the slowest first edge of any |
| energy | every figure of the pair | swing_saving_pct, the least saving of any pair |
| breakdown | every figure of the pair | sum_error_pct, the largest error of any register or twin |

Each bench prints `PREFIX_ngspice_runs` for every register whose name has a prefix, and `ngspice_runs` in all. The energy and breakdown benches count a pair's deck under its register's prefix. A note gives each register's wall time.

### Slow clock edge

The slow-clock bench drives CLK from a straight ramp whose 20% to 80% part takes 0.4 ns, the pin table's limit, through 100 ohm, with 50% duty at the midpoints and rising ramps 4 ns apart. Every D comes from sg13g2_buf_1 driven by 20 ps edges and every Q drives sg13g2_inv_1 and 2 fF. Eight rising edges write 1 and 0 in turn in even bits and the complement in odd bits. The first edge only sets the state, because the run starts from the operating point. D changes to the next edge's value 1.5 ns after each rising ramp starts, after the window and before CLK falls, so a window that the falling edge opened would write early. An edge is lost unless Q crosses half swing towards the written value after CLK does and is within 10% of that rail when the next rising ramp starts. signoff runs the entry slow_clock on nominal devices and the entry slow_clock_mismatch once for each of 20 mismatch samples at each corner, and signoff/fast.toml runs both at fast_1p32V_m40C apart from CI.

### Power-up

The power-up bench starts from the operating point with every supply at 0 V and no initial condition. Two supplies ramp to VDD, one in 100 us from 1 ns and one in 50 ps at the end of the other, so both reach VDD together. Each supply feeds two copies of the register and their own sg13g2_buf_4 on CLK, sg13g2_buf_1 on every D, and sg13g2_inv_1 and 2 fF on every Q. CLK is held low through the ramp, and its first rising ramp (20 ps) comes 200 ns after VDD is up, followed by three more at 250 MHz. Copy a writes 1 into even bits on the first edge and copy b writes 0, odd bits take the complement, and D changes to the next edge's value 1.5 ns after each rising ramp starts. Every edge is judged, the first included. An edge is lost unless Q is within 10% of the written rail when the next rising ramp starts and, where Q did not already hold that value, crossed half swing towards it after CLK did. A run in which no first edge changed Q and nothing was lost fails, because it shows no write. The step is limited to 20 ns, because ngspice's default limit is the print step, which over the slow ramp costs minutes. Against a limit of 2 ns, on the decks of spire_pl1_1 before the power-up header and of spire_pl2_1 with it at slow_1p08V_m40C, a limit of 20 ns gave the same judgement of every edge, every clock-to-Q within 0.2 ps and CLKB before the first edge within 9 mV. Limits of 100 ns and more, with or without breakpoints through the wait, moved a later edge's clock-to-Q by up to 11 ps (scratch runs, not kept).

### Shared history

The history run clocks the register at 4 ns for 12 edges, leaves two 50 ns gaps, stops CLK low for 1 ms twice and high for 1 ms twice (a register tagged :clocked stops after the gaps), and changes D before each measured edge so that every mode writes a 1 and a 0. Before each stop, D changes to the complement of the stored bit 1 ns after the last edge and holds it for exactly 1 ms, until the next edge with CLK stopped low or until CLK falls with CLK stopped high. The four stops are therefore the four holds of the retention bench (doc/retention.md), with both stored values at both clock levels in every bit. A pulse source places a breakpoint every 10 ps around every edge and D change, so those parts run at a 10 ps step and the stops run at steps of up to 2 us. The study's check of this (stoplow_f at the typical corner with the breakpoints 5 ps apart) moved the first-edge window by 0.02 ps.

The swing, window and retention benches read the same history of a register, and it is run once for all three. signoff runs its benches as separate processes in a pool of as many workers as nproc reports. In a scratch `signoff run --only spec` it started them in the order of the rows that read them, the locked rows first, and not in the order of the entries, with each bench's corners in turn. Under `signoff run` retention therefore comes first, and two benches can reach one history at the same time. The history is therefore kept in build/history under the SHA-256 of the register's netlist without its comment lines, the model header, the .spiceinit and the deck, because signoff heads each bench's copy of the netlist with the bench's name. The bench that finds no table runs the deck in a folder of its own and renames the deck, the log and last the table into place, so a table that exists is whole. A bench that finds the table reads it, and nothing waits. Two benches that reach a history at once both run it and write the same table, and a kept table that cannot be read is run again. The run is counted by the bench that made it, and a note names the table that each register used. build/history grows with every netlist and corner until `make clean`.

### Write need

The write need is searched in one deck per step, which holds one copy of the register for each mode, cut from its generator so that an ideal CLKB at that mode's lowest measured high level drives the latch. The cut takes the extracted netlist apart by connectivity: devices that touch a net of X2 keep the generator's CLKB, and every other device sees the ideal one. The generator's C2 keeper, whose gate is on CLKB, therefore stays on the generator's own CLKB. Gate offset sources make the CLKB-gated devices of every latch core weak and the load PMOS of every core strong. All bits of a copy share one D and a copy writes only when every bit takes both values. Both ends of the bracket (5 ps and 600 ps) are simulated first, and a copy whose low end already writes or whose high end does not write gets no figure and fails the bench. Eight halvings then resolve 2.3 ps.

Each corner's needs are kept in build/window_needs/CELL/CORNER.txt with the corner's process, supply and temperature. At another corner the search of each mode is seeded from the corner nearest to it that has them: the same process first, then the nearest supply, then the nearest temperature. A seeded copy starts from the sixteenth of the full bracket that holds the seed, checks both its ends and takes 4 halvings, so it ends on the grid of the full search and, where the write is monotonic in the window, on the same value. If either end misses, the copy falls back to the full bracket, both of whose ends are simulated in two more runs. The bench prints `write_need_seeded` and `write_need_fallbacks`, the copies with a seed and those that fell back. The copies of a register run in the same decks, so one fall-back costs its search 12 runs, against 10 with no seed and 6 when every seed holds.

The seeds help only where neighbouring corners need much the same window. In the CI run at commit a5ef619 the twins were seeded from slow_1p08V_125C at slow_1p08V_m40C and took 6 trial runs, because their needs at the two corners (218.8 and 228.1 ps) share one sixteenth. The low-swing registers fell back in every mode, because their needs move by about 40% between the slow corners and by a factor of 1.7 from the typical corner, and took 12. slow_1p08V_125C, seeded from typ_1p20V_25C, fell back for every register.

### Energy

The energy deck runs the extracted register and its extracted twin side by side from separate supplies, with 4 settling cycles and 16 measured ones, D toggling on 4 of them on every bit. Energy is the supply energy plus VDD times the charge that each input source delivers while it rises, because an ideal source takes the charge back when it falls. Each bit has its own D source, and the energy and leakage are divided by the bit count. The deck integrates with the gear method, because the trapezoidal rule rings on the supply currents once the clock stops. The breakdown takes each register and twin whole, not per bit, and groups the buffer, storage nodes and output of every latch core (x1_, x3_ and so on) by their net names. The C2 keeper MK of spire_pg1 and spire_pg2 is the group keeper. A register without it prints 0 there, and a keeper that the netlist has and the schematic lacks, or the other way round, fails the width check. signoff's energy entry runs the breakdown bench, which also prints the energy bench's figures from the same table.

### Runs and tests

The four benches made 81 ngspice runs in all at three corners in the CI run at commit 1ef2d43, before the history was shared: 39 for swing and window on spire_pl1_1, 36 for window on spire_plf1_1 and 6 for energy and breakdown. The counts by register and corner since the change are on the CI budget page (Own benches by register). Their tests are in tests/benches.test (tcltest, `make check-benches`) and run on recorded and synthetic waveforms in tests/cases/: a level, margin, gap change and saving just past each limit, the worst of unequal values in both orders, missing, empty, garbled and short waveform files, a missing trial value, a bracket that misses at either end, and a register that never switches. The breakdown's tests add a sum 1.9% and 2.1% short of the total, the larger error and the largest group in both orders, a device missing from the netlist or 1.5% wider than in the schematic, a device in no group, a resistor on VDD, and an empty, garbled or missing table. The tests of several registers add two-bit netlists and waveforms: the worst bit and register in both orders, a second bit that never switches, the shared history's key, its reuse and its replacement, seeded searches that hold and that fall back, and the seed store with garbled records. One test holds the first-edge excess that the window bench printed at typ_1p20V_25C against a hand calculation from the window and clock-to-Q figures that it printed in the same run (tests/cases/window). tests/test_collect.py tests the study's collector on finished, cut-short, missing and garbled logs.

## First sizing

The first sizing of spire_pg1 ran all three stages between a diode-connected PMOS header and a diode-connected NMOS footer. Its runs are kept in benches/first_sizing on the netlists it had (spire_pl1_1_first.spice, spire_pg1_first.spice and spire_pl1_1_start.spice). Under 4 ns clocking the virtual rails closed to about 0.46 V apart, CLKB never fell through VDD/2 while CLK was high at either corner, and spire_pl1_1 captured as a level latch with a 2 ns window. After 1 ms stopped the rails recovered to 57 mV below VDD and 94 mV above VSS, against 362 mV and 376 mV under clocking (pg1_stop_typ.cir). These runs led to the gating study.
