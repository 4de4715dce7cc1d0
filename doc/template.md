# Cell template

Every row cell of spire-latch is drawn on one hardened template by the Magic Tcl procedures in layout/template.tcl. A cell is a whole number of 0.48 um sites wide and 12 Metal1 tracks tall. The NMOS row sits in the lower half inside a closed ring of substrate ties, and the PMOS row sits in the upper half inside a closed ring of NWell ties. Abutted cells overlap identical tap legs on their shared side, so a row of cells is a row of closed rings, and a lone cell or the last cell of a row is legal on its own.

This page is the one place where a template number is given. Each number is followed by the rule of the SG13G2 Layout Rules that sets it. Coordinates are in um from the cell's lower left corner, with y = 0 on the VSS edge.

## Site and tracks

| item | value | rule or reason |
| --- | --- | --- |
| site | spire_core, 0.48 x 5.04, CLASS CORE, SYMMETRY Y | Metal2 pitch of the kit |
| height | 5.04 (12 Metal1 tracks) | the first cell, spire_pl1_1, fits the height budget below with 0.04 to spare |
| Metal1 tracks | horizontal, pitch 0.42, first track at y = 0 | kit pitch, so flipped rows keep the grid |
| Metal2 tracks | vertical, pitch 0.48, offset 0.24 (site centres) | no track runs on a cell side |

## Vertical budget

| region | y range | rule |
| --- | --- | --- |
| VSS tap strip (Activ, half) | -0.15 to 0.15 | Cnt.a 0.16 plus Cnt.c 0.07 each side |
| gap with gate contacts | 0.15 to 0.61 | contact centre at 0.39: Cnt.e 0.14 to the strip and to the device, and M1.b 0.18 to the rail |
| NMOS Activ | 0.61 to 1.35 | widest NMOS 0.74; narrower devices are aligned to the bottom |
| gap with gate contacts | 1.35 to 1.79 | contact centre at 1.57: Cnt.e, Cnt.a, Cnt.e |
| ptap band | 1.79 to 2.09 | Cnt.a plus two Cnt.c |
| NWell edge | 2.33 | NW.f 0.24 above the ptap band and NW.e 0.24 below the ntap band |
| ntap band | 2.57 to 2.87 | Cnt.a plus two Cnt.c |
| gap with gate contacts | 2.87 to 3.31 | contact centre at 3.09: Cnt.e, Cnt.a, Cnt.e |
| PMOS Activ | 3.31 to 4.43 | widest PMOS 1.12; narrower devices are aligned to the top |
| gap with gate contacts and pins | 4.43 to 4.89 | contact centre at 4.65 |
| VDD tap strip (Activ, half) | 4.89 to 5.19 | as the VSS strip |

## Rails and rings

| item | value | rule |
| --- | --- | --- |
| rails | Metal1 0.26 wide, centred on y = 0 (VSS) and y = 5.04 (VDD), full cell width | M1.b 0.18 to the gate contact rows |
| tap strips | Activ 0.30 wide centred on each rail, psd under VSS and nsd under VDD | Cnt.c |
| strip contacts | one on every site edge (pitch 0.48) | Cnt.b; contacts of abutted rows coincide exactly in every flip |
| tap legs | Activ 0.30 wide centred on each cell side, from the strip to the band | R3 of the design review: a half leg breaks Cnt.a, M1.a and pSD.a |
| leg contacts | one column on the cell side, evenly spaced from the strip contact to the band contact, pitch at most 0.39 | Cnt.b |
| leg straps | Metal1 0.26 wide centred on the side, from the rail to 0.05 past the band contact | M1.c1 |
| band contacts | on the band centre line (y = 1.94 and 2.72), pitch 0.34, wherever the band is 0.18 clear of crossing Metal1 | Cnt.b, M1.b |
| band bars | Metal1 0.16 tall over each run of band contacts, 0.05 past the end contacts; a run of one contact is left out | M1.c1, M1.d (0.09 um2) |
| supply ties | a source strap, or a gate strap tied to a supply, ends 0.05 past its own contact on that supply's band and crosses the other band where it must | Cnt.c, M1.c1 |

Metal1 crosses a band only between band contacts, and poly never crosses a band. A gate that serves both rows is contacted on each side of the bands and joined by Metal1.

## Wells and implants

| item | value | rule |
| --- | --- | --- |
| NWell | from y = 2.33 to 5.43, and 0.39 past each cell side | NW.e 0.24 around the ntap strip and legs |
| pSD on substrate ties | 0.03 around every p+ tap: edges at y = 0.18, 1.76 and 2.12, and 0.18 either side of each cell side | pSD.c1; pSD.a 0.31 |
| pSD on PMOS | 0.18 around p+ Activ and 0.30 around each PMOS gate, never nearer than 0.03 to an n+ tap | pSD.c, pSD.i, pSD.d1 |
| Activ margin | no device Activ within 0.36 of a cell side | pSD.d 0.18 from the leg's pSD; Act.b 0.21 from the leg |

The substrate-tie pSD edges run through every cell to its sides at the same heights. The PMOS pSD is derived by Magic from the devices (its mask-hint property did not write a shape in this Magic version), so its edges follow the PMOS islands.

## Devices

| item | value | rule |
| --- | --- | --- |
| gate length | 0.13 unless a device needs more | Gat.a |
| contact to gate | 0.11 | Cnt.f |
| contact to gate where a strap and that gate's contact share a gap | 0.30 | M1.b between the strap and the gate contact's Metal1 or a via landing |
| diffusion between two uncontacted gates | 0.20, 0.27 with a gate contact beside it, 0.35 with two in one gap | Gat.b between a gate contact and the next gate |
| strip end past its contact | 0.07 | Cnt.c |
| strips | 0.21 apart | Act.b |
| contacts in diffusion | at least 0.09 from the Activ edge | M1.b between a strap's end and the gate contact row |
| gate contact | poly 0.30 square, Metal1 0.26 x 0.16 | Cnt.d 0.07, M1.c1 |
| device wider than its row | fingers of at most 0.74 (NMOS) or 1.12 (PMOS), inner contacts shared | the row heights above |

A cell script gives its devices as a plan of named elements (contact, gate, joint and break) with options for the side of each gate contact, the direction of each strap, the widths and lengths and the number of fingers, in the manner of Magic's device generators. A gate of several fingers is drawn as that many gates with a shared contact between each pair, so two fingers in parallel take one contact column less than two separate devices. The fingers' gate contacts are joined in Metal1 along their contact row, and an inner contact may not run its strap towards that row, because the strap would short the join.

## Wiring and pins

| item | value | rule |
| --- | --- | --- |
| Metal1 wires | 0.16 wide | M1.a |
| channel between the bands | Metal1 at y = 2.33 | M1.b 0.23 to the band bars |
| Metal2 inside a cell | lanes at y = 0.875, 1.57, 2.33, 3.09, 3.6, 4.125 and 4.625, written to the LEF as OBS | M2.a 0.20, M2.b 0.21 |
| via landing | Metal1 and Metal2 0.29 x 0.21, or longer where its net has no other Metal1 | V1.c 0.01, V1.c1 0.05, M1.d |
| pins | Metal1 bars at y = 4.52 to 4.73 across two Metal2 tracks (0.77 wide) | V1.c and V1.c1 on each track; M1.b 0.18 to the VDD rail |

No pin lies on a cell side or under a rail. In an MX row the pins fall to the bottom of the cell, still clear of the rails.

## Not yet measured

The sensitive-pair spacing of the latch's storage nodes and the H-placement balance of spire_pl4_1 are not stated yet. They come with the rings deck and the balance bench, both listed in signoff/pending.

## Layers

A row cell draws devices, Metal1 and Metal2 only, because a block routes its signals on Metal2 to Metal5 and the kit's platform lays its power straps on TopMetal1 and TopMetal2. template::finish refuses a CORE cell that holds any layer of Magic's planes from metal3 up to the passivation, Via2 and the seal ring's Via2 included, in its own paint or in a placed sub-cell, and names the cell and the layers. tests/layout.test holds the check to small cases (`make check-layout`).

## Thick-oxide reservoir

The generator's reservoir is an sg13_hv_nmos capacitor in the NMOS row. Magic grows ThickGateOx 0.27 around its Activ.

| item | value | rule |
| --- | --- | --- |
| ThickGateOx past hv Activ | 0.27 on every side | TGO.a |
| ThickGateOx to thin Activ (VSS strip, ptap band, tap legs, devices) | at least 0.27 | TGO.b |
| ThickGateOx to a cell edge | at least 0.435 | TGO.e 0.86 to a flipped or abutted neighbour's oxide, plus one 5 nm grid step, because Magic merges two oxides exactly 0.86 apart when it writes a hierarchy |
| ThickGateOx to thin GatPoly over Activ | at least 0.34, given by the contact column that starts every strip | TGO.d |
| hv channel | y = 0.705 to 1.25, 0.545 wide | the three rows above |
| hv gate length | at least 0.45 | Gat.a3 |
| ThickGateOx over the gate along Activ | 0.34 or more, given by the end contact columns | TGO.c |
| extent | 1.41, plus each gate's length and 0.38 | Cnt.a, Cnt.c, Cnt.f and the rows above |

The gates are contacted in the gap at y = 1.57 and joined there by the VV strap. The source and drain columns run straight down to the VSS rail. The reservoir's oxide starts 0.285 past the generator's last NMOS contact, the clearance that it keeps from a tap leg, so it lies under the header, whose devices are in the PMOS row only.

In spire_pg1 and spire_pg2 the first gate is the power-up capacitor CU. Its contact is on PU and is left off the VV strap. PU rises from it through both bands at MU's gate, because a riser at CU's own gate would come within M1.b of the header's VDD strap. In spire_pl2_1 bit 1's core starts 0.27 past the reservoir's oxide (TGO.b), nearer than a cell edge may come, and the generator's band contacts stop 0.41 short of it, so that the band bars of both keep M1.b.
