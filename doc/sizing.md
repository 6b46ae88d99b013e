# Sizing of the divider core

The first sizes of `pmilfd4_core` follow from the node capacitance, the swing and the output frequency, and trial simulations then moved several sizes: throw-away decks on the schematic (not in the repository) chose the pair, load, replica and degeneration sizes, and the tuning bench on extracted scratch copies chose the fixed share. They live in one dict in `designs/pmilfd4.tcl`, which the table-based sizing will replace. The circuit is the one of the reference paper, Progressive Mixing Injection Locked Frequency Divider, section II. Every measured figure below comes from the sign-off run `signoff run signoff/pmilfd4.toml -j 2` of 2026-12-23 on commit efa550c (extracted netlists with resistance and capacitance), unless another run is named.

## Node capacitance and stage current

A four-stage ring at 1.0 GHz needs a stage delay of 125 ps. The load of one output node (o1p, for example) is estimated with the kit's gate oxide of about 8.3 fF/um² and an overlap capacitance of about 0.26 fF/um.

| part | estimate |
|---|---|
| gate of the next pair device, 16 um by 0.15 um, two thirds of the oxide capacitance | 13 fF |
| gate-drain overlap of the next pair device, doubled by the Miller effect | 8 fF |
| drain junctions of the own pair device, four inner strips | 3 fF |
| drain and overlap of the PMOS load | 1.5 fF |
| dummy load (stage 4: the bench's copy of it), 1 um by 0.15 um | 1.7 fF |
| wiring | 10 fF |
| total | 37 fF |

The parasitic capacitors that `signoff extract signoff/pmilfd4.toml pmilfd4_core` writes add up to 10.8 fF on o1p and 14.4 fF on O4P, which bears out the wiring line.

With an RC stage delay of 0.69 R C, 125 ps at 37 fF needs a load resistance of about 4.8 kOhm at the 1 GHz point. The PMOS loads must stay in triode over the whole swing, so the swing on each side must stay below the overdrive of the loads, about 0.45 V at the 1 GHz point. That sets the stage current at no more than 0.45 V / 4.8 kOhm = 94 uA, and 0.1 mA is taken. The plan's estimate of 0.15 mA a stage at 0.6 V would drive the loads into saturation at the slow end of VTUNE. There the ring falls into a mode with nearly rail-to-rail outputs, collapsed tail nodes and a frequency under 0.45 GHz, which a trial with a narrower fixed share (1.5 um fingers) showed at three corners.

The current comes from M5 and M6, each four times the IBIAS diode (eight fingers of 2 um against two, both 0.5 um long), so each carries about 0.19 mA for two stages, 95 uA a stage at tt. The pair devices are 16 um wide (eight fingers of 2 um) at the shortest length. At 50 uA a side they work in moderate inversion with a gm/ID of about 15 /V, so gm is about 0.75 mS and the stage gain at the 1 GHz point is about 3.6, well above the square root of 2 that four stages need. At the fast end of VTUNE the load resistance falls by about a third and the gain to about 2.5. The differential amplitude of O4P against O4N falls from 0.42 V to 0.21 V over the span at tt.

## Loads, replica and tuning

| device | size | role |
|---|---|---|
| load | 2.5 um / 0.15 um | triode load, two a stage |
| replica | 1 um / 0.15 um | diode on VDD that sets the load gate voltage vlg |
| fixed | 2 x 2 um / 0.6 um | fixed share of IBIAS into the replica, 46 uA at tt |
| tune | 2 x 2 um / 0.5 um | VTUNE transconductor |
| degen | high-resistance poly, 0.35 um by 10 um | degeneration, 325 Ohm/sq, about 9.3 kOhm |
| cload | MIM 8 um by 8 um, about 130 fF | holds vlg to VDD during a fast step |

The load is 2.5 times the replica, so at the slow end (the fixed share alone, VTUNE below the threshold of the tune device) the loads could carry about 115 uA in saturation against the 95 uA stage current, and they stay in triode. The fixed share is 0.6 um long against the 0.5 um of the IBIAS diode, which cuts it to 46 uA at tt (an operating point of the schematic, read with `print @m.xdut.xfixed_1...[id]` added to the headroom deck). With the share 0.5 um long (49 uA), `signoff sim signoff/pmilfd4.toml tuning` on commit 4ab8a00 put fmin at 0.98 GHz at ss_cold, too close to the limit. The same command on a scratch copy with the share in 1.5 um fingers pushed tt, ss_cold and ff_cold into the saturated-load mode described above, and their sweeps were void.

The tune device starts to conduct near VTUNE = 0.6 V. Its current could reach (1.5 V - 0.75 V) / 9.3 kOhm, about 80 uA, but near the top of the span vlg falls to about 0.44 V, the tune device enters triode and the current levels off at 36 uA (tt, schematic, same reading). The tuning curve is therefore flat below 0.6 V and above 1.3 V. The extracted core meets both tuning rows at every corner:

| corner | fmin GHz | fmax GHz | VTUNE at 1 GHz V | core current mA | pushing % for 100 mV |
|---|---|---|---|---|---|
| tt | 0.863 | 1.329 | 0.754 | 0.543 | 1.80 |
| ss_cold | 0.930 | 1.313 | 0.734 | 0.524 | 2.69 |
| ss_hot | 0.873 | 1.180 | 0.828 | 0.537 | 1.57 |
| ff_cold | 0.607 | 1.493 | 0.804 | 0.546 | 2.34 |
| ff_hot | 0.824 | 1.298 | 0.783 | 0.560 | 1.31 |

The margins are 7 % on tuning_low at ss_cold and 18 % on tuning_high at ss_hot. The core current at ff_cold at the fast end of VTUNE is 0.546 mA, and the highest at any corner is 0.560 mA (ff_hot), against the 2.5 mA limit.

## Supply pushing

The plan asks for pushing below a third of the RF4 half range, about 1.3 % for an 8 % lock range. The extracted core moves by 1.3 % to 2.7 % for 100 mV, so this is not met yet. A study with throw-away decks on the schematic at tt split the cause. It ran on the earlier sizes with the fixed share 0.5 um long and no wiring capacitance, at VTUNE = 0.52 V (the 1 GHz point of those sizes), and its decks are not in the repository. With vlg held at a fixed distance below VDD the ring alone slows by 2.2 % for 100 mV, and with the tail currents also ideal it slows by 0.6 %. The replica voltage itself rises by 3.4 mV for 100 mV, because the fixed-share device sits at vlg, about 0.6 V, where its output conductance lets the current rise by 1.2 % for 100 mV. At a sensitivity of about 0.7 % for each mV on the load gates, that gives the measured rise. A longer fixed device (2 um) did not help, because vlg leaves it too little drain voltage to saturate. The fix belongs to the table-based sizing and stands open under `gilds:sizing`.

## Tail ring and headroom

The gates of M1 to M4 are coupled from the tail nodes by 6 um by 6 um MIM capacitors (about 72 fF) and biased through 0.35 um by 10 um high-resistance poly (about 57 kOhm) from vb2. vb2 is the gate of the diode `gbias` (1 um / 1.5 um), fed with about 40 uA by a PMOS mirror of an IBIAS copy. The source node of each tail pair is vb2 less the gate-source voltage of M1, which leaves M5 and M6 in saturation.

At ss_cold, where the thresholds are highest, the headroom bench gives at rest the tail node t1 at 0.75 V, sa at 0.32 V and vb2 at 1.31 V, with the outputs at about 1.6 V. The drain of M5 sits 158 mV above its saturation voltage (the row `m56_saturation` asks for 50 mV), and M1 to M4 keep at least 316 mV. The least margin of M5 and M6 at any corner is the 158 mV at ss_cold. The tail ring devices have the least margin at ss_hot, 168 mV.

## Order of the tail-ring connections

The tail nodes carry the second harmonic 90 degrees apart. The 2f ring must run in the same phase order, so that M1 to M4 reinforce it. `bin/gilds order` runs the schematic free-running at tt with VTUNE = 0.9 V in both connection orders and prints the phase of the second harmonic at each tail node and each tail-ring gate against t1. The run of 2026-12-23 printed:

| order | f GHz | t2 | t3 | t4 | g1 | g2 | g3 | g4 |
|---|---|---|---|---|---|---|---|---|
| M1 from t2, M2 from t3, M3 from t4, M4 from t1 | 1.447 | -92 | -180 | 88 | -91 | -179 | 89 | 1 |
| M1 from t4, M2 from t1, M3 from t2, M4 from t3 | 1.390 | -112 | 180 | 68 | 67 | 0 | -113 | 180 |

In the first order the tail nodes are in quadrature with t2 lagging t1, as the main ring sets them, and each gate carries the phase of the node that feeds it. A two-stage ring of inverting stages with M1 driven from t2 has t2 lagging t1 by 90 degrees, so this order runs the 2f ring in the tail nodes' phase order. In the second order the 2f ring pulls the other way, the tail nodes leave quadrature by 22 degrees and the ring slows by 4 %. The netlist writer uses the first order.

## Predicted catch of the load-doubling fault

The fault `pmos_load_double` doubles the load width. At a fixed replica current that doubles the load conductance. The resistance halves, and so do the swing and the stage gain: from about 3.6 to 1.8 at the 1 GHz point and from about 2.5 to 1.25 at the fast end, below the square root of 2. The fast end of VTUNE then no longer oscillates at any corner, the sweep is void, and tuning_low reads the failing value 99 GHz at all five corners. Were the ring to keep running, the frequency would rise by about the factor 1.6 that halving R gives against the unchanged capacitance, and fmin would pass 1.0 GHz at every corner as well, since the highest fmin is 0.93 GHz. The plan had expected the fault to be caught only at the fast corners through a raised fmin. The fault run inside the sign-off run bore out both effects: the slow end of VTUNE ran at 1.29 GHz (ss_hot) to 1.47 GHz (ss_cold), and between two (ss_cold, ff_cold) and five (ff_hot) of the seven points died, so tuning_low read 99 GHz at all five corners.
