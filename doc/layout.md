# Layout of the divider core

`layout/pmilfd4_core.tcl` draws `pmilfd4_core` in Magic from the sizes in `designs/pmilfd4.sized.tcl`, on the helpers of `layout/draw.tcl`. The cell is mirrored about a vertical axis. From the top down it holds the four stage rows (pair, dummy load and, outside the deep n-well, the PMOS load of each stage), the two tail rows, the injection row (M5 and M6), the bias row (transconductor, fixed share, IBIAS diode, mirror and the diode of the tail-gate bias), the band of PMOS devices (replica, PMOS diode and source of the tail-gate bias), and the gate resistors and the degeneration resistor at the bottom. The MIM capacitors sit over the rows on metal 3 and metal 4. Three tap rings enclose the core: a p-tap ring round the NMOS inside the deep n-well, the n-tap ring on the edge of the deep n-well, and a p-tap ring on the edge of the cell.

## Supply and ground

The core current returns to VSS over metal straps, and the tap rings carry no supply current. Each ring is tied to its supply at one place and serves as a body tie only.

| path | layers | carries |
|---|---|---|
| ground bus under the injection row, joined to the sources of M5 and M6 along their whole source bar | metal 1, 1 um wide | the core current |
| ground bar under the bias row, joined to the sources of the fixed share, the IBIAS diode, the mirror and the tail-gate bias diode | metal 1, 0.6 um wide | the bias currents |
| trunk down the axis from the ground bus to the VSS pin on the bottom edge, with via stacks to the bus, the bar and the foot | metal 3, 2 um wide | all of the above |
| foot beside the bottom edge, from the ground end of the degeneration resistor to the trunk; the substrate ring is tied to the trunk here | metal 1 | the transconductor current |
| supply bar across the top, joined to the bottom plate of the load capacitor, with the VDD pin on the top edge | metal 3, 1 um high | the core and bias currents |
| one column a side beside the PMOS loads, with a via stack to the source of each load | metal 3, 0.8 um wide | the stage currents |
| the same column continued under the injection inputs on metal 2 to a bar over the band, which the sources of the replica and of both PMOS bias devices join | metal 2 and metal 1 | the replica and bias currents |

The n-tap ring is tied to VDD by the metal 2 strap under the load capacitor, and the p-tap ring of the deep n-well by two metal 2 straps to the substrate ring at the top. The dummy loads keep their drains and sources on the p-tap ring, which they tie to VSS without current.

The DC current of vlg flows from the drains of the transconductor and the fixed share down a metal 2 wire to the drain of the replica. The load gates and the load capacitor take vlg from the line under the band, which meets the replica on its gate side, so they see the replica's gate voltage and none of the drop of that current.

## The earlier routing

The routing of commit 81c3632 drew the sources of M5 and M6, of the fixed share, the IBIAS diode, the mirror and the tail-gate bias diode onto the p-tap ring of the deep n-well, and the sources of the loads, the replica and the PMOS bias devices onto the n-tap ring. The core current then ran round the p-tap ring (metal 1, 0.29 um wide) to the two straps at the top, down both sides of the substrate ring and along its bottom to the VSS pin, and came from VDD through one via to the n-tap ring and round it to the loads. `gilds restcheck` on the extracted netlist of that commit (below) put the ground at the bias devices 14 mV above the pin and moved IBIAS and the gates of M5 and M6 by 17.6 mV.

## Rest point against the schematic

`gilds restcheck` runs one operating point of the schematic and the extracted core side by side at tt and ss_cold, with VTUNE at 0.3 V and 1.5 V, and prints for every net of the schematic the range of the extracted nodes of that net and the largest difference. It fails where any node of a net is more than 5 mV from the schematic. A second column gives the largest difference over the nodes that are not the drain or source of a transistor. Extraction puts the resistance of each device's diffusion and contacts between such a terminal and the wiring of its net, so the terminals carry the device's own drop as well as the wiring's.

Largest difference in mV over both corners and both VTUNE ends, every node / without drains and sources, runs of 2026-12-25 on commit e5cf548, whose `.ci/run` printed the same worst figures, against the extracted netlist of commit 81c3632 (same sizes):

| net | 81c3632 | this layout |
|---|---|---|
| VDD | -26.0 / -6.8 | -20.7 / -0.4 |
| VSS | 17.2 / 14.0 | 4.4 / 0.9 |
| IBIAS, g5, g6 | 17.6 / 17.6 | 4.5 / 4.5 |
| vlg | -22.0 / -20.1 | -19.1 / -17.1 |
| vpb | -15.6 / -13.2 | -13.8 / -11.4 |
| vb2 | 15.0 / 6.9 | 9.4 / 1.2 |
| ntd | -18.8 / -18.8 | -16.9 / -16.9 |
| t1 to t4 | -18.4 / -14.1 | -14.8 / -10.5 |
| o1 to o4 | -15.5 / -15.4 | -10.3 / -10.2 |
| sa, sb | 6.3 / 1.9 | -9.5 / -9.2 |
| g1 to g4 | 6.9 / 6.9 | 1.2 / 1.2 |

The supply wiring now stays within 0.4 mV of VDD and 0.9 mV of VSS. What remains comes from the devices' own drain and source resistance. The source of each PMOS load extracts with about 100 ohm between its terminal and its column, and the replica (1 um wide) with about 250 ohm, so at VTUNE 1.5 V the replica's source terminal sits 20.7 mV below VDD while the wiring beside it sits 0.4 mV below. The operating point moves with these drops: vlg by up to -19 mV, the transconductor's source (ntd) by -17 mV, the tail and stage nodes by -10 mV to -15 mV. A probe with every resistor of the extracted netlist removed (capacitance kept) matched the schematic within 0.005 mV at both corners and both ends of VTUNE, so no other cause is left. These drops are part of the devices as drawn, not of the routing, and the rest-point check stays open in `signoff/pending` with these figures.

## Frequency against the schematic

The supply routing does not set the frequency. At the seven VTUNE points of the tuning bench at tt (`doc/sizing.md`, section on tuning) the extracted ring runs within 0.3 % of the extracted netlist of commit 81c3632. It still runs faster than the schematic at 0.3 V to 0.7 V, by 25 % at the slow end, with a differential amplitude of 0.46 V against the schematic's 0.78 V at the same core current (0.51 mA). Probes on the extracted netlist at tt and VTUNE 0.3 V, outside the project, placed the cause:

| probe on the extracted netlist | GHz | amplitude V |
|---|---|---|
| as extracted | 0.806 | 0.460 |
| every resistor removed | 0.802 | 0.461 |
| every resistor and capacitor removed | 0.645 | 0.781 |
| every resistor removed, coupling capacitors moved to ground | 0.849 | 0.471 |
| every resistor and the capacitors of g1 to g4 removed | 0.471 | 0.721 |
| every resistor and the capacitors of g5, g6 and vb2 removed | 0.789 | 0.465 |

The wiring capacitance of the tail-gate nodes g1 to g4 (16 fF to 25 fF each, mostly the feeders from the tail gates down to the gate resistors and the channels from the tail capacitors) divides the drive that the tail capacitors carry from the tail nodes, which weakens the progressive mixing of the tail ring. The ring then swings less and runs faster at the slow end and slower at the fast end. The sizing does not count this capacitance. Shortening the feeders or counting them in the sizing belongs to the sizing and the tail-ring layout, and stands in the `gilds:sizing` row of `signoff/pending`.

## After the re-sizing

The re-sizing of 2026-12-25 (`doc/sizing.md`, section on the choices) drew the core anew from the same layout script: six pair fingers instead of eight, seven fingers of M5 and M6 instead of eight, and a 2 um load. The cell is 33.5 um by 47.0 um (1,575 um² against 1,719 um²), clean in DRC and LVS.

`gilds restcheck` on the extracted netlist of the re-sized core (2026-12-25) gave, as the largest difference in mV over both corners and both VTUNE ends, every node / without drains and sources:

| net | earlier sizes, commit e5cf548 | re-sized |
|---|---|---|
| VDD | -20.7 / -0.4 | -23.2 / -1.4 |
| VSS | 4.4 / 0.9 | 4.4 / 1.1 |
| IBIAS, g5, g6 | 4.5 / 4.5 | 4.6 / 4.6 |
| vlg | -19.1 / -17.1 | -18.3 / -16.2 |
| vpb | -13.8 / -11.4 | -13.8 / -11.4 |
| vb2 | 9.4 / 1.2 | 9.4 / 1.2 |
| ntd | -16.9 / -16.9 | -16.7 / -16.7 |
| t1 to t4 | -14.8 / -10.5 | -22.8 / -18.9 |
| o1 to o4 | -10.3 / -10.2 | -19.6 / -19.0 |
| sa, sb | -9.5 / -9.2 | -9.7 / -7.5 |
| g1 to g4 | 1.2 / 1.2 | 1.2 / 1.2 |

The supply wiring stays within 1.4 mV of VDD and 1.1 mV of VSS. The stage outputs and the tail nodes now sit about 19 mV to 23 mV low, against 10 mV to 15 mV before. A likely cause, not traced by a probe, is the diffusion resistance of the narrower load: it adds in series with the load's triode channel, which drops about 0.2 V at rest, and it grows as the width falls from 2.5 um to 2 um. The row stays open in `signoff/pending`. The first run of the check on this netlist failed on its own output: ngspice needed gmin stepping at tt, and its note came out inside a printed line. `gilds::sim::run` now keeps ngspice's notes apart from its printed output, and the test `sim-notes` holds 300 printed values whole with notes between them (it reads 299 of them on the code before the change).

The tail-gate nodes still carry 15.9 fF (g4) to 25.2 fF (g3) of wiring capacitance, and the stage outputs 9.2 fF (o1p) to 12.8 fF (O4N), summed from the extracted netlist. The tuning bench at tt on the schematic of the re-sized core (`signoff sim signoff/pmilfd4.toml tuning --corner tt --schematic`, 2026-12-25) gave 0.736 GHz at the slow end and 2.240 GHz at the fast end, against 0.840 GHz and 1.428 GHz extracted in the re-sizing run: 14 % faster at the slow end (25 % on the earlier sizes) and 36 % slower at the fast end (31 %).

# Layout of the output shifter

`layout/cml2cmos.tcl` draws `cml2cmos` in Magic from the entries `couple`, `feedback` and `inv1n` to `inv4p` of `designs/pmilfd4.sized.tcl`, on the helpers of `layout/draw.tcl`. The path from INP to OUT is drawn in the right half and the path from INN to OUTB is its mirror image about the vertical axis. The finger counts, the resistor length, the capacitor size and the kind of each transistor (low threshold in the first two inverters) are read from the design file. Each path takes its transistors from `gilds::shifter::part`, so the two paths can differ, as they do under the fault `shifter_nmos`.

Each path is a row of four inverters, the first next to the axis and the fourth at the outer edge. The NMOS of an inverter sits in the n-type row and its PMOS straight above it in the p-type row, drains facing each other. A vertical metal 2 line between two neighbouring inverters joins the drains of one to the gates of the next: line 0 carries g to the first inverter, lines 1 to 3 carry a1 to a3, and line 4 carries OUT to the top edge. The two pieces of the feedback resistor lie along x under the n-type row. The g piece starts under line 0, and the a1 piece is moved outwards until its a1 end sits under line 1, so the g and a1 ends face each other over less than half a micron. Their m ends are joined on metal 1 where they overlap. The left path's pieces are placed with `draw::place_across_mirrored`, because the contact array of the generated resistor is not mirror symmetric.

The coupling capacitor lies over the lower rings and the feedback pieces, with its bottom plate contact on the outer side. Its bottom plate is INP, and a metal 3 tab takes it to the bottom edge. Metal 3 that does not belong to the capacitor must keep 1.34 um from the MIM layer (capm.11). This sets the gap between the capacitor and the ground trunk, so the top plate is taken on metal 4 up to the height of the n-type row, where a via stack drops it to line 0 beside the gates of the first inverter.

The NMOS and the feedback pieces sit in a deep n-well of their own. A p-tap ring encloses them inside the deep n-well, an n-tap ring lies on its edge, and a p-tap ring runs round the edge of the cell. The p-type row lies outside the deep n-well in an n-well that joins the n-well of the ring.

## Supply and ground

| path | layers | carries |
|---|---|---|
| ground bus under the n-type row, joined to the source bar of every NMOS | metal 1, 0.5 um high below the source bars | the NMOS current |
| trunk down the axis from the ground bus to the VSS pin, with a via stack to the bus | metal 3, 1 um wide | the NMOS current |
| supply bar across the top, joined to the source bar of every PMOS | metal 1, 0.72 um high | the PMOS current |
| column on the axis from the supply bar to the VDDO pin, with a via stack to the bar | metal 3, 1 um wide | the PMOS current |

Each tap ring is tied once, on the axis. The p-tap ring of the deep n-well and the substrate ring are each tied to the trunk by one via stack where the trunk crosses their bottom side. The n-tap ring is tied to the supply bar by a metal 1 strap 0.4 um wide, and the PMOS bodies reach it through the joined n-well. With these three ties removed, extraction leaves the NMOS bodies and the n-wells on nets of their own, so the rings touch their supplies nowhere else.

## Pins

The cell is 28.51 um by 12.235 um (348.8 um²) with the substrate ring's implant. Positions are measured from the axis, and the bottom edge lies at y = 0.

| pin | layer | edge | centre x (um) | width (um) |
|---|---|---|---|---|
| VDDO | metal 3 | top | 0 | 1.0 |
| VSS | metal 3 | bottom | 0 | 1.0 |
| INP | metal 3 | bottom | +1.3 | 0.6 |
| INN | metal 3 | bottom | -1.3 | 0.6 |
| OUT | metal 2 | top | +10.58 | 0.2 |
| OUTB | metal 2 | top | -10.58 | 0.2 |

INP and INN lie under the core's O4P and O4N, which leave the core's top edge on metal 2 at x = +1.3 um and -1.3 um, so the top cell needs a via at each input. OUT and OUTB follow line 4 and move with the width of the fourth inverter. The internal nets carry labels with their schematic names (gp, mp, a1p to a3p, and gn, mn, a1n to a3n).

## Extracted capacitance

The cell is clean in Magic's and KLayout's DRC and in LVS. The table gives the capacitance at each net of the path to OUT in the netlist that `signoff` extracts (`parasitics = "rc"`), summed over all the nodes of the net, in fF, from the sign-off run of commit a1cfa90. The path to OUTB gives the same figures to 0.01 fF. They include the fringe inside the generated devices (contacts, strips, gate straps and poly contacts), which extraction counts as wiring.

| net | total | to VSS | to VDDO | largest couplings |
|---|---|---|---|---|
| g | 6.16 | 2.05 | 1.14 | INP 1.72, a1 0.67 |
| a1 | 4.80 | 1.94 | 1.64 | g 0.67, a2 0.43 |
| a2 | 4.02 | 1.46 | 1.64 | a3 0.45, a1 0.43 |
| a3 | 5.24 | 1.93 | 2.23 | OUT 0.55, a2 0.45 |
| OUT | 3.40 | 1.22 | 1.61 | a3 0.55 |
| INP | 3.95 | 1.58 | 0.46 | g 1.72 |
| m | 1.11 | 0.97 | 0 | a3 0.07 |

The 1.72 fF between INP and g lies in parallel with the coupling capacitor and adds to it. The sizing counts 5 fF of wiring on each internal node (`wiring_ff` of the shifter's choices), which lies within 1.2 fF of every net above.
