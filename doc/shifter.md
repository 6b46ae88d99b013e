# Output shifter

`cml2cmos` turns the ring's differential output into the CMOS outputs OUT and OUTB, each into 20 fF. It has two equal paths, INP to OUT and INN to OUTB, on a supply of its own (VDDO). Each path is an AC-coupled self-biased inverter (the receiver) followed by three inverters. The MIM capacitor `couple` carries the ring's swing to the receiver's gate, and the xhigh poly resistor `feedback` (two equal pieces in series, drawn folded) holds the receiver at its own switching threshold. The input common mode therefore sets no term of the duty cycle, and the 1.3 V to 1.7 V of the input table needs no headroom from the shifter. The receiver and the second inverter use the kit's low-threshold transistors (`nfet_01v8_lvt`, `pfet_01v8_lvt`), the last two inverters standard ones.

| port | direction | description |
|---|---|---|
| VDDO | supply | 1.8 V, the shifter's own supply |
| VSS | ground | shared with the core |
| INP, INN | input | ring outputs O4P and O4N, 0.15 V to 0.85 V differential peak, common mode 1.3 V to 1.7 V |
| OUT, OUTB | output | CMOS outputs, 20 fF each |

## Sizes

`gilds size` derives the shifter from the choices `shifter`, `lvtn`, `lvtp`, `invn`, `invp`, `couple` and `feedback` of `designs/pmilfd4.tcl`, on the same gm/ID tables as the core. Every inverter is built from units of one NMOS finger of 0.42 um and one PMOS finger. The low-threshold PMOS needs a gate of at least 0.35 um, the other transistors are at 0.15 um.

| step | rule | result |
|---|---|---|
| PMOS fingers | the listed width that puts one unit's threshold nearest VDDO/2 at tt, for each kind | 1.1 um for both (0.901 V low threshold, 0.898 V standard) |
| second inverter | the choice `second` | 2 units |
| receiver | the fewest units, no fewer than the second inverter's, whose gain at 1.0 GHz into the second inverter and 5 fF of wiring is at least 2.3 at every corner | 2 units (3.94 at ss_hot) |
| coupling capacitor | five times the receiver's gate capacitance at tt | 3.8 um x 3.8 um |
| feedback resistor | the choice, each of two pieces | 5 um |
| third and fourth inverters | equal steps from the second inverter's gate to 20 fF and 5 fF of wiring, in whole units | 3 and 5 units |

The low threshold keeps the receiver and the second inverter well on at ss_cold. A standard unit carries 2.1 uA at its threshold at ss_cold against 12.8 uA at tt, a low-threshold unit 14.5 uA against 29 uA (ngspice DC sweeps outside CI). With standard transistors the gain of each inverter at 1.0 GHz falls near 2 at ss_cold, the second inverter no longer swings rail to rail at a 0.15 V input, and the curvature of its NMOS, stronger than its PMOS's there, pulls its mean output down. The section on earlier attempts gives the figures.

## Duty-cycle prediction

`gilds::shifter::duty` predicts the duty cycle of one path at a corner and an input amplitude from three terms, which `gilds predict` prints at every corner and every corner of the input table:

1. The receiver's offset. Under a large swing the receiver's mean current must still balance, so its bias moves off its small-signal threshold. The move, over the receiver's output swing, gives the first term.
2. The second inverter's threshold against the level and slope of the receiver's output. Both inverters have the same ratio, so this term is zero in the design, and it is what a mis-sized second inverter would move.
3. The rise-fall delay difference of each later stage into its load. Each stage's output is integrated over a period from its input waveform with the drain currents of the tables, the Miller capacitance and the load (next gate, own drain junctions, wiring), and the duty cycle is read at VDDO/2 at the output.

Predicted duty cycle of either output, in %, from `gilds predict` on the sizes of commit a1cfa90. The common mode sets no term, so both common modes give the same figure.

| input | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.15 V | 49.3 | 47.8 | 48.6 | 50.0 | 49.4 |
| 0.85 V | 49.7 | 49.7 | 49.8 | 49.7 | 49.5 |

The prediction is held against ngspice on the schematic at tt, with 5 fF on every internal node, for the design with the last NMOS of the OUT path at one finger of five (test `predict-shifter-imbalance`, which fails on a wrong sign or a factor of 2 in the distance from 50 %). Runs outside CI of the same imbalance gave, predicted against measured:

| corner | 0.15 V | 0.85 V |
|---|---|---|
| tt | 61.3 / 61.6 | 61.7 / 60.8 |
| ss_hot | 66.4 / 64.9 | 67.7 / 65.4 |
| ff_cold | 58.9 / 59.6 | 58.6 / 58.7 |

The same runs without the imbalance gave 48.3 % (ss_cold, 0.15 V) to 51.5 % (ff_cold, 0.15 V) over every corner and both amplitudes.

## The rejected alternative

The first stage was chosen between the receiver and a differential amplifier for each output polarity (an NMOS pair on a tail current with a PMOS mirror load, DC coupled to the ring). `gilds size` sizes the amplifier from its own choices (`amplifier`, `ampn`, `ampp`: 100 uA tail, pair at gm/ID 12, mirror at gm/ID 8), predicts both at every corner and every corner of the input table, prints the worst of each, and refuses to write the sizes if the amplifier is predicted to hold the duty cycle better, since only the receiver is built.

| first stage | worst predicted duty | where |
|---|---|---|
| receiver | 47.8 % | ss_cold, 0.15 V |
| amplifier | 32.9 % | ff_hot, 0.15 V, common mode 1.7 V |

The amplifier's duty follows from its output level against the second inverter's threshold. The mirror sets the level at VDDO less one PMOS gate voltage, which moves with the PMOS alone, while the inverter's threshold moves with both transistors. At ff_hot the level is 1.208 V against a threshold of 0.907 V, which at the predicted swing puts the crossing 17 points off. At a common mode of 1.7 V the pair is within 12 mV of leaving saturation at ss_cold (0.112 V drain-source against 0.100 V), because the mirror holds its drains near 0.77 V. The test `predict-amplifier-rest` holds the amplifier's predicted output level and pair source to an ngspice operating point at tt within 5 mV. The swing term of the amplifier was not compared with ngspice.

## Earlier attempts with standard transistors

With standard transistors in every stage the duty cycle of OUT at ss_cold and 0.15 V stayed under 45 %. The runs below, made outside CI on 2026-12-25 on the schematic with a fixed capacitance on every internal node, give that figure. The other corners and amplitudes stayed within 49.3 % to 51.6 % with 5 fF.

| attempt | units | wiring | duty at ss_cold, 0.15 V |
|---|---|---|---|
| standard sizes of the same rule | 3, 2, 4, 8 | 5 fF | 15.3 % |
| smaller chain | 3, 2, 3, 7 | 0 / 2 / 3 / 5 fF | 49.2 / 44.2 / 41.6 / 24.4 % |
| larger chains | 4, 3, 5, 9 to 8, 8, 12, 20 | 5 fF | 39.1 % to 44.2 % |
| second inverter AC coupled and self-biased as well | 3, 2, 3, 7 | 5 fF | 57.5 % |
| weak cross-coupled inverters between the paths at a2, a3 or OUT | 3, 2, 3, 7 and 6, 4, 6, 10 | 5 fF | latched, or 32.6 % to 47.2 % |
| six and seven stages | 2, 2, 2, 4, 6, 10 and others | 5 fF | 36.6 % to 71.0 %, or no switching |
| low threshold in the first two stages, PMOS finger 1.1 um | 3, 2, 4, 8 | 5 fF | 47.8 % |
| low threshold in every stage | 3, 2, 4, 8 | 5 fF | 46.1 % |

## Load on the ring

The receiver's input admittance at 1.0 GHz, as the prediction gives it, is a capacitance of -0.9 fF at ss_cold, -0.2 fF at ss_hot, 7.1 fF at tt and 13 fF to 19 fF at ff, with a conductance. The capacitance turns negative where the receiver's output lags its gate by nearly 90 degrees, because the current that the feedback resistor then returns to the gate leads the drive. The benches load stage 4 of the core with two receivers on a supply of their own, as the top cell will. Stages 1 to 3 still carry the single-NMOS dummy loads. With copies of the receiver on those stages as well, the node of every stage grows at tt and ff and the stage current with it, and `gilds size` found no fixed share that keeps the loads above the stage current at the slow end of VTUNE. With the load finger of 2.0 um the ring was predicted dead at the slow end at every corner even with the shortest fixed share (0.5 um). With a load finger of 2.5 um the fixed share of 0.65 um brought the slow end to 0.792 GHz, but the loads kept only 0.96 of the stage current at one corner, under the 1.05 chosen. The copies therefore wait for a wider tuning range of the core.

## Testbench

`benches/shifter.sp` (generated by `gilds benches`) drives the extracted shifter with a differential sine at 1.0 GHz at each corner of the input table (0.15 V and 0.85 V, common mode 1.3 V and 1.7 V), at every corner of the limits file. Each run settles for 10 cycles and measures the duty cycle of OUT and OUTB at VDDO/2 over the next 20, from the rising and falling crossings. The bench prints the duty furthest from 50 % of each output (`outp_pct`, `outn_pct`) and the highest VDDO current (`vddo_ma`). An output that does not cross VDDO/2 at one run prints 0, which fails the rows `shifter_duty_outp` and `shifter_duty_outn` (45 % to 55 %).

The fault `shifter_nmos` leaves the last NMOS of the OUT path one finger of five, in the netlist and the layout alike, through `gilds::shifter::part`. The prediction puts OUT at 58.6 % to 67.7 % at every corner and amplitude (test `predict-shifter-fault`), and the row `shifter_duty_outp` must fail.
