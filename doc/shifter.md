# Output shifter

`cml2cmos` turns the ring's differential output into the CMOS outputs OUT and OUTB, each into 20 fF. It has two equal paths, INP to OUT and INN to OUTB, on a supply of its own (VDDO). Each path is an AC-coupled self-biased inverter (the receiver) followed by three inverters. The MIM capacitor `couple` carries the ring's swing to the receiver's gate, and the xhigh poly resistor `feedback` (two equal pieces in series, drawn folded) holds the receiver at its own switching threshold. The input common mode therefore sets no term of the duty cycle, and the 1.3 V to 1.7 V of the input table needs no headroom from the shifter.

| port | direction | description |
|---|---|---|
| VDDO | supply | 1.8 V, the shifter's own supply |
| VSS | ground | shared with the core |
| INP, INN | input | ring outputs O4P and O4N, 0.15 V to 0.85 V differential peak, common mode 1.3 V to 1.7 V |
| OUT, OUTB | output | CMOS outputs, 20 fF each |

## Sizes

`gilds size` derives the shifter from the choices `shifter`, `invn`, `invp`, `couple` and `feedback` of `designs/pmilfd4.tcl`, on the same gm/ID tables as the core. Every inverter is built from units of one NMOS finger (0.42 um) and one PMOS finger, all at L = 0.15 um.

| step | rule | result |
|---|---|---|
| PMOS finger | the listed width that puts one unit's threshold nearest VDDO/2 at tt | 1.1 um (0.898 V) |
| second inverter | the choice `second` | 2 units |
| receiver | the fewest units, no fewer than the second inverter's, whose gain at 1.0 GHz into the second inverter and 5 fF of wiring is at least 2.3 at every corner | 3 units (2.37 at ss_cold) |
| coupling capacitor | five times the receiver's gate capacitance at tt | 3.5 um x 3.5 um |
| feedback resistor | the choice, each of two pieces | 5 um |
| third and fourth inverters | equal steps from the second inverter's gate to 20 fF and 5 fF of wiring, in whole units | 4 and 8 units |

The gain target was lowered from 3.5 to 2.3 after the wiring estimate rose from 2 fF to 5 fF. At 3.5 the rule took five receiver units, whose input capacitance (19 fF at ff) would load the ring that drives it by about a third of its node, while the ngspice runs below show that more receiver units do not recover the duty cycle at ss_cold.

## Duty-cycle prediction

`gilds::shifter::duty` predicts the duty cycle of one path at a corner and an input amplitude from three terms, which `gilds predict` prints at every corner and every corner of the input table:

1. The receiver's offset. Under a large swing the receiver's mean current must still balance, so its bias moves off its small-signal threshold. The move, over the receiver's output swing, gives the first term.
2. The second inverter's threshold against the level and slope of the receiver's output. Both inverters have the same ratio, so this term is zero by construction in the design, and it is what a mis-sized second inverter would move.
3. The rise-fall delay difference of each later stage into its load. Each stage's output is integrated over a period from its input waveform with the drain currents of the tables, the Miller capacitance and the load (next gate, own drain junctions, wiring), and the duty cycle is read at VDDO/2 at the output.

The prediction was held against ngspice on the schematic at tt, with 5 fF on every internal node, for the design with the third NMOS of the OUT path at one finger of four (test `predict-shifter-imbalance`): 37.2 % predicted against 37.4 % at 0.15 V, and 38.7 % against 38.9 % at 0.85 V. The same runs at ss_hot gave 33.4 % against 36.3 % predicted, and at ff_hot 39.4 % against 40.4 %.

## The rejected alternative

The issue asked for the first stage to be chosen between the receiver and a differential amplifier for each output polarity (an NMOS pair on a tail current with a PMOS mirror load, DC coupled to the ring). `gilds size` sizes the amplifier from its own choices (`amplifier`, `ampn`, `ampp`: 100 uA tail, pair at gm/ID 12, mirror at gm/ID 8) and predicts both at every corner and every corner of the input table. It refuses to write the sizes if the amplifier is predicted to hold the duty cycle better, since only the receiver is built.

| first stage | worst predicted duty | where |
|---|---|---|
| receiver | 38.8 % | ss_cold, 0.15 V |
| amplifier | 35.9 % | ff_hot, 0.15 V, common mode 1.7 V |

The amplifier's duty follows from its output level against the second inverter's threshold. The mirror sets the level at VDDO less one PMOS gate voltage, which moves with the process and temperature of the PMOS, while the inverter's threshold moves with both devices. At ff_hot the level is 1.208 V against a threshold of 0.938 V, which at the predicted swing puts the crossing 14 points off. At a common mode of 1.7 V the pair is within 12 mV of leaving saturation at ss_cold (0.112 V drain-source against 0.100 V), because the mirror holds its drains near 0.77 V. The test `predict-amplifier-rest` holds the amplifier's predicted output level and pair source to an ngspice operating point at tt within 5 mV. The swing term of the amplifier was not compared with ngspice.

## Known weakness at ss_cold

At ss_cold and 0.15 V the receiver's threshold (0.87 V) lies so close to the device thresholds that each inverter's gain at 1.0 GHz is near 2. The second inverter then does not swing rail to rail, and the curvature of its NMOS, stronger than its PMOS's there, pulls its mean output down and shortens the high time at OUT. The prediction shows the direction (38.8 %) and misses the size. The runs below, made outside CI on 2026-12-25 on the schematic with a fixed capacitance on every internal node, give the duty of OUT at ss_cold and 0.15 V. Every other corner and amplitude stayed within 49.3 % to 51.6 % in the same runs with 5 fF.

| attempt | units | wiring | duty |
|---|---|---|---|
| sizes as built | 3, 2, 4, 8 | 5 fF | 15.3 % |
| receiver and second stage of the earlier sizing | 3, 2, 3, 7 | 0 / 2 / 3 / 5 fF | 49.2 / 44.2 / 41.6 / 24.4 % |
| larger chains | 4, 3, 5, 9 to 8, 8, 12, 20 | 5 fF | 39.1 % to 44.2 % |
| second inverter AC coupled and self-biased as well | 3, 2, 3, 7 | 5 fF | 57.5 % |
| weak cross-coupled inverters between the paths at a2, a3 or OUT | 3, 2, 3, 7 and 6, 4, 6, 10 | 5 fF | latched, 32.6 % to 47.2 % |
| six and seven stages | 2, 2, 2, 4, 6, 10 and others | 5 fF | 36.6 % to 71.0 %, or no switching |

None of these holds 45 % at ss_cold with the wiring that the layout gives, so the row `shifter_duty_outp` and its pair stand open in `signoff/pending` with the extracted figure. Low-threshold devices in the first two stages would raise the overdrive at ss_cold, and are the next attempt.

## Load on the ring

The receiver's input capacitance at 1.0 GHz is predicted at 1.1 fF at ss_cold and 12.9 fF to 15.3 fF at the other corners, because at ss_cold it is barely on and its Miller gain is small. The core still carries its single-NMOS dummy loads on stages 1 to 3, and its benches load stage 4 the same way. With copies of the receiver on every stage, the core re-sized by `gilds size` needed a fixed share of 1.05 um, and the tuning bench on the schematic then put the slow end of VTUNE at ss_hot at 1.145 GHz, so the tuning_low row would fail. The copies wait for a widened tuning range of the core.

## Testbench

`benches/shifter.sp` (generated by `gilds benches`) drives the extracted shifter with a differential sine at 1.0 GHz at each corner of the input table (0.15 V and 0.85 V, common mode 1.3 V and 1.7 V), at every corner of the limits file. Each run settles for 10 cycles and measures the duty cycle of OUT and OUTB at VDDO/2 over the next 20, from the rising and falling crossings. The bench prints the duty furthest from 50 % of each output (`outp_pct`, `outn_pct`) and the highest VDDO current (`vddo_ma`). An output that does not cross VDDO/2 at one run prints 0, which fails the rows.

`gilds duty` runs the same bench on the schematic at tt and fails when either output lies outside the rows' limits. It stands in for `shifter_duty_outp` in the fault `shifter_nmos`, which starves the third NMOS of the OUT path, because the row already fails at ss_cold without the fault. The prediction puts that fault at 33.9 % to 40.4 % at every corner and amplitude, and `gilds duty` measured 40.7 % at tt.
