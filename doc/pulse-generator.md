# Pulse generator

spire_pg1 makes the delayed, inverted and reduced-swing clock CLKB that opens the window of the spire_dcvspg latch. Three inverters (CLK to C1, C1 to C2, C2 to CLKB) run between a virtual supply VVDD and a virtual ground VVSS. VVDD sits under a diode-connected PMOS header (MH) and VVSS over a diode-connected NMOS footer (MF). The latch writes while CLK and CLKB are both high, which lasts from the rising clock edge until CLKB falls.

| port | direction | function |
| --- | --- | --- |
| CLK | input | full-swing clock |
| CLKB | output | low-swing, delayed inverted clock to the CLKB-gated pass devices (M4, M6) |
| VDD, VSS | supply | |

## Starting point

This section records the first sizing on schematic netlists. It does not include the gating study, which compares diode connection, a fixed gate bias, gating on one side only and a DC load between the virtual rails. That study has not been run yet.

### Devices

Every device has a single finger (ng=1, m=1). The layout rules bound NMOS W to 0.36 to 0.74 um, PMOS W to 0.36 to 1.12 um and L to 0.13 to 0.5 um, with W on a 10 nm grid and L on a 5 nm grid. The starting sizes failed to capture (see Results), so three lengths were changed. They are marked in the tables.

spire_pg1, NMOS bulk VSS, PMOS bulk VDD:

| device | type | drain | gate | source | W (um) | L (um) |
| --- | --- | --- | --- | --- | --- | --- |
| MH | sg13_lv_pmos | VVDD | VVDD | VDD | 1.12 | 0.13 |
| MF | sg13_lv_nmos | VVSS | VVSS | VSS | 0.74 | 0.13 |
| MPA | sg13_lv_pmos | C1 | CLK | VVDD | 0.50 | 0.13 |
| MNA | sg13_lv_nmos | C1 | CLK | VVSS | 0.36 | 0.13 |
| MPB | sg13_lv_pmos | C2 | C1 | VVDD | 0.50 | 0.13 |
| MNB | sg13_lv_nmos | C2 | C1 | VVSS | 0.36 | 0.30 (started at 0.13) |
| MPC | sg13_lv_pmos | CLKB | C2 | VVDD | 0.50 | 0.13 |
| MNC | sg13_lv_nmos | CLKB | C2 | VVSS | 0.36 | 0.13 |

spire_dcvspg, NMOS bulk VSS, PMOS bulk VDD:

| device | type | drain | gate | source | W (um) | L (um) |
| --- | --- | --- | --- | --- | --- | --- |
| MP1 | sg13_lv_pmos | DB | D | VDD | 1.12 | 0.13 |
| MN1 | sg13_lv_nmos | DB | D | VSS | 0.74 | 0.13 |
| MP2 | sg13_lv_pmos | DT | DB | VDD | 1.12 | 0.13 |
| MN2 | sg13_lv_nmos | DT | DB | VSS | 0.74 | 0.13 |
| M1 | sg13_lv_pmos | QQ | QB | VDD | 0.36 | 0.20 (started at 0.13) |
| M2 | sg13_lv_pmos | QB | QQ | VDD | 0.36 | 0.20 (started at 0.13) |
| M3 | sg13_lv_nmos | QQ | CLK | n1 | 0.74 | 0.13 |
| M4 | sg13_lv_nmos | n1 | CLKB | DT | 0.74 | 0.13 |
| M5 | sg13_lv_nmos | QB | CLK | n2 | 0.74 | 0.13 |
| M6 | sg13_lv_nmos | n2 | CLKB | DB | 0.74 | 0.13 |
| K1 | sg13_lv_nmos | QQ | QB | VSS | 0.74 | 0.13 |
| K2 | sg13_lv_nmos | QB | QQ | VSS | 0.74 | 0.13 |
| MP3 | sg13_lv_pmos | Q | QB | VDD | 1.12 | 0.13 |
| MN3 | sg13_lv_nmos | Q | QB | VSS | 0.74 | 0.13 |

spire_pl1_1 contains X1 (spire_dcvspg) and X2 (spire_pg1), joined by the internal net CLKB.

MNB was lengthened because the NMOS of this kit conducts more at a low gate drive when it is longer, which keeps C2 low and CLKB near VVDD under clocking. M1 and M2 were lengthened to weaken the load that the pass stacks must overcome. A scratch search over spire_pg1 sizes inside the layout rules, which is not kept in the repository, found no sizing in which CLKB under 4 ns clocking is lower at the end of the clock-high phase than at the rising edge, at either corner.

### Testbenches

The benches are in benches/first_sizing/ and run on the xschem netlists in build/spice/.

| deck | circuit | corner |
| --- | --- | --- |
| pl1_capture_typ.cir | spire_pl1_1, final sizes | typ_1p20V_25C (mos_tt, 1.2 V, 25 C) |
| pl1_capture_slow.cir | spire_pl1_1, final sizes | slow_1p08V_125C (mos_ss, 1.08 V, 125 C) |
| pl1_start_typ.cir | spire_pl1_1, starting sizes | typ_1p20V_25C |
| pl1_start_slow.cir | spire_pl1_1, starting sizes | slow_1p08V_125C |
| pg1_stop_typ.cir | spire_pg1 alone, CLKB unloaded | typ_1p20V_25C |

The four spire_pl1_1 decks share pl1_capture.inc. D is driven through two sg13g2_inv_1 from the kit, and Q carries 5 fF. CLK is an ideal source with 50 ps edges, a 4 ns period and 2.0 ns between its 50% crossings. The rising edges are at 1 ns (the first after the DC operating point), 5 ns, 9 ns and 13 ns, and D changes in the middle of each clock-low phase so that the edges capture 1, 0 and 1. Capture passes when Q is above 90% of VDD (or below 10%) just before the next edge. Held passes when Q stays within the same limit from 1.5 ns after each edge until the next one, which covers the D change. The starting-size decks read spire_pl1_1_start.spice, which xschem wrote from the schematics before the three lengths were changed. Each run is 17 ns long with a maximum step of 10 ps.

pg1_stop_typ.cir clocks spire_pg1 for 25 cycles at 4 ns, holds CLK low from 99 ns to 1.1 ms, and then applies one 2 ns pulse. Two idle pulse sources place a breakpoint every 10 ps over the clocked cycles and over the last pulse, so those parts run with a 10 ps maximum step while the stop runs at coarse steps. Without them the coarse steps changed the window at the first edge by several hundred picoseconds.

The figures are defined as follows.

| figure | definition |
| --- | --- |
| CLKB at rise | CLKB 10 ps before the rising CLK edge starts |
| CLKB at fall | CLKB 10 ps before the falling CLK edge starts |
| CLKB lowest in high | minimum of CLKB while CLK is high |
| window | from CLK rising through VDD/2 to CLKB falling through VDD/2 |
| clock-to-Q | from CLK rising through VDD/2 to Q crossing VDD/2 |

When CLKB stays above VDD/2 for the whole clock-high phase, the window is closed by CLK falling through VDD/2 and is reported as the clock-high time. When CLKB is already below VDD/2 at the edge, no window is reported. VDD/2 is an optimistic threshold for the CLKB-gated devices. In pl1_start_slow.cir, CLKB stayed at 0.605 V (above 0.54 V) through the clock-high phase after 9 ns, and the 0 was still not written.

The decks are run from the repository root, one run folder each:

```sh
make schematics
repo=$(pwd)
for deck in pl1_capture_typ pl1_capture_slow pl1_start_typ pl1_start_slow pg1_stop_typ; do
  run=build/first_sizing/$deck
  mkdir -p $run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
  (cd $run && PDK=ihp-sg13g2 ngspice -b $repo/benches/first_sizing/$deck.cir > $deck.log 2>&1)
done
```

`make schematics` writes the netlists that both these decks and the lvs check read. They are written with `top_is_subckt` and without xschem's `lvs_netlist` form, which names the devices as M instances of the kit's subcircuits and which ngspice rejects.

### Results

Capture and clock-to-Q of spire_pl1_1:

| run | corner | sizes | capture 1, 0, 1 | held | clock-to-Q, Q rising at 5 ns | Q falling at 9 ns | Q rising at 13 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pl1_capture_typ.cir | typ_1p20V_25C | final | pass | pass | 456 ps | 341 ps | 249 ps |
| pl1_capture_slow.cir | slow_1p08V_125C | final | pass | pass | 325 ps | 532 ps | 433 ps |
| pl1_start_typ.cir | typ_1p20V_25C | starting | fail | fail | Q never rises | | |
| pl1_start_slow.cir | slow_1p08V_125C | starting | fail | fail | 1106 ps | Q never falls | |

CLKB and window of spire_pl1_1, at the first edge after the DC start (1 ns) and after three clock cycles (13 ns):

| run | corner | edge | CLKB at rise | CLKB at fall | CLKB lowest in high | window |
| --- | --- | --- | --- | --- | --- | --- |
| pl1_capture_typ.cir | typ_1p20V_25C | 1 ns | 1.136 V | 0.982 V | 0.983 V | 2.00 ns, closed by CLK |
| pl1_capture_typ.cir | typ_1p20V_25C | 13 ns | 0.815 V | 0.907 V | 0.816 V | 2.00 ns, closed by CLK |
| pl1_capture_slow.cir | slow_1p08V_125C | 1 ns | 1.050 V | 1.008 V | 1.008 V | 2.00 ns, closed by CLK |
| pl1_capture_slow.cir | slow_1p08V_125C | 13 ns | 0.755 V | 0.812 V | 0.755 V | 2.00 ns, closed by CLK |
| pl1_start_typ.cir | typ_1p20V_25C | 13 ns | 0.348 V | 0.436 V | 0.348 V | none |
| pl1_start_slow.cir | slow_1p08V_125C | 13 ns | 0.467 V | 0.539 V | 0.467 V | none |

spire_pg1 alone, pg1_stop_typ.cir at typ_1p20V_25C:

| mode | CLKB at rise | CLKB at fall | CLKB lowest in high | CLKB over the cycle | VVDD at rise | VVSS at rise | window |
| --- | --- | --- | --- | --- | --- | --- | --- |
| first edge after the DC start | 1.143 V | 0.543 V | 0.543 V | 0.167 to 1.382 V | 1.143 V | 0.094 V | 1.77 ns, closed by CLKB |
| 25th clocked edge (97 ns) | 0.791 V | 0.940 V | 0.794 V | 0.737 to 0.946 V | 0.838 V | 0.376 V | 2.00 ns, closed by CLK |
| first edge after the 1 ms stop | 1.143 V | 0.543 V | 0.544 V | 0.167 to 1.382 V | 1.143 V | 0.094 V | 1.77 ns, closed by CLKB |

The 1.382 V maximum is a coupling spike on CLKB at the rising CLK edge. The lowest value, 0.167 V, is reached about 1.7 ns after CLK has fallen.

Virtual rails during the stop, which starts at 99 ns (pg1_stop_typ.cir):

| time into the stop | VVDD | VVSS |
| --- | --- | --- |
| 1 us | 1.083 V | 0.149 V |
| 10 us | 1.140 V | 0.097 V |
| 100 us | 1.143 V | 0.094 V |

### Findings

With the starting sizes, the chain cannot follow a 4 ns clock. Under clocking the virtual rails close in and the second and third stages run near threshold. CLKB sinks below VDD/2 within three cycles at both corners, and the pass stacks can no longer write.

With the final sizes, both data values are captured at both corners and Q holds through the clock-low phase. The capture does not come from a pulse, however. CLKB stays near VVDD under clocking and never falls through VDD/2 while CLK is high, so the latch is transparent for the whole clock-high phase. This is true at the first edge after the DC start as well, because in spire_pl1_1 the latch's CLKB-gated gates slow CLKB further than in the unloaded spire_pg1 bench. The register therefore behaves as a level latch with a 2.0 ns window, far above the shortest register-to-register path. This sizing is a starting point for the gating study and is not fit for characterisation as a register.

pg1_stop_typ.cir confirms the review case for the diode-connected header and footer. After a long stop the virtual rails return to their DC levels, 57 mV below VDD and 94 mV above VSS, against 362 mV and 376 mV under clocking. They are within 3 mV of the stopped levels 10 us into the stop. The first edge after a stop therefore sees nearly full levels and a different window from the clocked edges.
