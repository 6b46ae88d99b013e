# Sizing of the divider core

`gilds size` derives every size of `pmilfd4_core` from the targets and design choices in `designs/pmilfd4.tcl` and writes them to `designs/pmilfd4.sized.tcl`, which the netlist, bench and layout writers read. It works from gm/ID tables of the two kit transistors, and `gilds predict` uses the same tables to predict the figures of the tuning, headroom and rf4 benches at every corner. The circuit is the one of the reference paper, Progressive Mixing Injection Locked Frequency Divider, section II. The core was re-sized on 2026-12-25, once the drain junctions and the ends of the poly resistors were counted as the netlist gives them (the sections on the device tables and on the choices below). Measured figures of the re-sized core come from the sign-off run of the working tree of that change (`signoff run signoff/pmilfd4.toml -j 5` on a copy of the tree before its commit 87af422, 2026-12-25, extracted netlists with resistance and capacitance; the commit added the listed miss of the compare step, tests and documents to that tree, and nothing that a bench or the layout reads), named below as the re-sizing run, unless another run is named. Sections that still give figures of the earlier sizes (pair 8 x 2 um, loads 1 x 2.5 um, M5 and M6 8 x 2 um, fixed share 0.65 um, degeneration 7.7 um, up to commit 989552a) say so.

## Device tables

`gilds tables` sweeps `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, and for the shifter's first two inverters `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`, in ngspice at each corner of the limits file, loaded from the process section of the kit's combined `sky130.lib.spice` at the corner's temperature. Each length and finger width that the design file lists is one device of one finger, whose diffusion strips are whole, as the netlist writer draws the end strips. The grid runs over VGS and VDS from 0 V to 1.8 V in steps of 25 mV and 50 mV and, for the NMOS, over VSB from 0 V to 1.25 V in steps of 0.25 V. The PMOS tables and the low-threshold NMOS table have no VSB axis, because each of those transistors has its source on its body. The table stores the drain current, gm, gds, gmb and the gate, gate-drain, gate-source, drain-junction and source-junction capacitances per um of width, and the threshold and saturation voltages. The gate capacitances include the overlap parts (`cgso`, `cgdo`, `cgbo`), which the BSIM4 `cgg` leaves out. A third file a corner holds the sheet resistance of the two poly resistors and the resistance of their two ends, from a 10 um and a 5 um body (the difference gives the sheet, and the rest of the 10 um body's resistance the ends), and the MIM capacitance per um², from the combined library's resistor and capacitor section of that corner (hh at ss, ll at ff). At tt the high-resistance poly gives 348 ohm a square and 963 ohm of ends, the extra-high-resistance poly 2,582 ohm a square and -255 ohm of ends. Until the re-sizing the ends were folded into the sheet of a 10 um body, which put the 7.7 um degeneration resistor at 8.40 kOhm against the 8.62 kOhm of the kit's model, and vlg 3.2 mV low at VTUNE 1.5 V; on the 5.0 um resistor of the re-sized core that error would have been 8 %. The test `predict-resistance` holds the predicted degeneration resistance at tt to an operating point of the kit's resistor within 0.5 %, and `predict-rest` holds the predicted rest point to the headroom bench on the schematic within 1 mV and 1 uA at both ends of VTUNE.

A fourth file a corner holds the drain and source junctions. BSIM4 in the kit's models (`permod = 1`) counts a junction as its area, its perimeter without the gate edge, and the gate edge, each at its own capacitance per unit. `gilds tables` sweeps the reverse bias from 0 V to 2.0 V in steps of 50 mV on four probe devices of each kind: a base of one finger and three that add 1 um² of area, 1 um of perimeter or 1 um of width to it. The differences give the capacitance per um² of area, per um of perimeter (`pd` as the netlist gives it) and per um of width, the last being the gate edge less the perimeter that it replaces. The rest of the base device is kept as a fourth term for each device. It is nothing for the standard transistors and for the low-threshold PMOS, and about 1 % of a 1 um device for the low-threshold NMOS (-7.7 aF at tt and 0 V), whose model gives each device a fixed part. A fifth device of another length and shape must then be met by the sum of the four terms within 0.5 %, or the table run fails. The probes of the low-threshold PMOS take its shortest gate, 0.35 um. At tt and 0 V the NMOS gives 1.35 fF/um², 0.037 fF/um and 0.20 fF/um. The prediction sums every finger's `ad`, `pd` and width, as the netlist writer gives them (`gilds::netlist::fingers`), at the node's reverse bias, for the drain and source nodes of the ring, of the tail nodes and of sa and sb. The tests `tables-junction-*` hold the sum for the device table's own whole strip to its drain capacitance within 1 %, and the sum for an inner finger (half a strip) to an ngspice operating point at ss_cold and ff_hot within 1 %.

Values between grid points are Lagrange interpolated on four points in VGS, VDS and VSB. At tt and VTUNE 0.3 V the predicted operating point of the core met that of the headroom bench on the schematic (`signoff sim signoff/pmilfd4.toml headroom --corner tt --schematic`) within 0.1 mV on sa, t1 and vlg and within 0.1 uA on the core current. At VTUNE 1.5 V the prediction put vlg 3.2 mV low and the current 0.7 uA high, because the degeneration resistance is scaled from a 10 um body with its ends, which makes the 7.7 um resistor 8.40 kOhm against the 8.62 kOhm of an operating point of the kit's model. The test `tables-*` holds ID, gm, gds and the gate capacitance to an ngspice operating point off the grid, at tt and ss_cold, within 2 %. All sixteen came within 0.04 % once the drain current was interpolated through its logarithm. Interpolated directly, the NMOS current at ss_cold (VGS 0.83 V, near threshold) was 1.1 % low. A save of the device parameters must follow each `reset` in the sweep deck, because ngspice drops it otherwise and repeats one point down the whole sweep.

## Sizing

The ring is sized at tt with nominal VDD, and the tuning span is then placed against all five corners. The choices of the design file are the lengths and finger widths, the gm/ID of the pair and the tail devices, the headroom of the loads, the finger counts of the bias devices, the capacitor ratios and the high-pass corner of the gate bias.

| target | value | use |
|---|---|---|
| output frequency | 1.0 GHz | stage delay 125 ps |
| swing | 0.34 V | stage current times load resistance at the 1 GHz point |
| wiring | 12 fF | a node, between the 10.8 fF of o1p and the 14.4 fF of O4P that extraction gave on the hand sizes |
| margin of the slow end | 18 % | predicted fmin at most 1 / 1.18 GHz at every corner |
| margin of the fast end | 45 % | predicted fmax at least 1.45 GHz at every corner |

A ring of four single-pole stages oscillates where each stage turns the phase by 45 degrees, at ω = tan(45°) / (R C) = 1 / (R C), and needs a stage gain of at least 1 / cos(45°), the square root of 2 (Design of Analog CMOS Integrated Circuits, chapter Oscillators, section Ring Oscillators). R is the small-signal resistance of one output (the load's triode gds and the pair's gds), and C the capacitance of that output node. The sizing iterates six times on C:

1. The stage current is I = 2 π f C V (0.34 V swing) and the resistance R = 1 / (2 π f C).
2. M5 and M6 each carry two stages and mirror the IBIAS diode at its length and finger width, so their fingers are 2 I / IBIAS times the diode's two, rounded.
3. The tail devices M1 to M4 and the pair take the width that gives their chosen gm/ID at their bias from the previous pass (Systematic Design of Analog CMOS Circuits, the chapter on basic sizing with lookup tables). The pair carries I / 2 a side with VDS = VGS at rest and VSB at the tail node.
4. The load must give R with the pair, and its saturation current at the same VSG must exceed the stage current by the chosen headroom (1.33). At a fixed headroom the load conductance peaks at a low VSG, and the branch above the peak is taken, which keeps the most overdrive. The width is rounded to whole fingers of the chosen finger width (2.0 um).
5. C is the next pair's gate capacitance with its gate-drain part Miller-doubled, the own pair's gate-drain part doubled, the drain junctions of the pair and the load (each finger's area, perimeter and gate edge at the node's reverse bias, from the junction table), the load's gate-drain part, the dummy gate and the wiring. Stage 4 drives the shifter's receivers in the benches, whose input capacitance the prediction of the shifter puts at -0.9 fF to 19 fF over the corners (`doc/shifter.md`), and the ring's prediction counts the dummy gate there as well.

Until the re-sizing, `gilds::predict::drain_share` counted only the area of the drain strips and halved the inner strips of a row a second time, although the netlist writer's per-finger area is already half a strip. On the earlier sizes at tt and VTUNE 0.9 V the pair's drains then counted 1.54 fF against the 3.65 fF that the netlist's fingers give (area, perimeter and the gate edge of each finger, which does not halve), and C was 47.2 fF against 49.3 fF. The test `predict-junction` sums the junctions of o1p from the `ad`, `pd` and `w` of every instance of the generated netlist whose drain is o1p and the junction table's values, and holds the part of C that the prediction gives them to that sum within 1 %. On the code before the mend it fails.

The coupling capacitors follow from the gates that they drive: ctail and crf2 at 15 and 10 times the gate capacitance of a tail device, crf4 at 2.5 times that of M5, and cload at 5 times the eight load gates and the replica. Their sides snap to 0.1 um. The gate bias resistors put the high-pass corner of the tail-ring coupling (ctail and the tail gate) at 27 MHz, and their length snaps to 0.1 um.

The tuning span is placed last, with every figure predicted at all five corners. The fixed share mirrors IBIAS with two fingers of 2 um, and its length is the shortest of the listed lengths that brings the slow end (VTUNE 0.3 V) to 1 / 1.22 GHz or below at every corner, provided that the loads can still carry 1.05 times the stage current there. The degeneration resistor is then the longest that keeps the fast end (VTUNE 1.5 V) at 1.45 GHz or above at every corner, found by halving from 40 um, bisecting and rounding down to 0.1 um. The two margins are larger than the 10 % that the design must keep after extraction, because the extracted ring runs faster than predicted at the slow end and slower at the fast end (the ratio table below). The next longer fixed share (0.6 um) would lower the slow end by another 5 %, but the loads would then keep only 1.04 times the stage current at ff_hot, under the 1.05 chosen.

Sizing takes about 35 s on one core, most of it in the predictions of the last two steps.

## Choices and finger counts

With the junctions counted, the choices of issue 7 no longer gave a core that `gilds size` could finish: the pair grew to 10 fingers, the tail devices to 3 and M5 and M6 to 10, the single 2.5 um load was then too narrow for the stage current, and no fixed share kept the loads 1.05 times above it. The cause is a loop in the sizing. Each pair finger adds its gate, gate-drain part and drain junction, about 4.4 fF, to the node whose capacitance sets the stage current, and the pair's width follows that current. Near a gm/ID of 18.3 one finger more asks for about one finger more, and the six passes stop before the loop settles: a gm/ID of 18.5 gave 13 fingers and 19.0 gave 22. The loop is weaker at a lower gm/ID, where each finger carries more current. Three choices were changed and each reason stands beside it in `designs/pmilfd4.tcl`:

| choice | before | now | reason |
|---|---|---|---|
| pair gm/ID | 18.3 /V | 17.6 /V | the middle of the span that gives six pair fingers; the stage gain at the 1.0 GHz point, gm/ID times half the swing, falls only from 3.1 to 3.0 |
| load finger width | 2.5 um | 2.0 um | the one load finger at the width that the sizing asks for (2.09 um); a 2.2 um finger with a 0.65 um fixed share gave a predicted slow end of 0.831 GHz with the loads 1.09 above the stage current, and the 2.0 um finger with a 0.55 um share 0.792 GHz with 1.09 |
| margin of the slow end | 18 % | 22 % | with 18 % the sizing took a 0.5 um fixed share, and the extracted core's slow end then came to 0.898 GHz at ss_cold, a margin of 10.2 % (tuning bench on the extracted core, `signoff sim signoff/pmilfd4.toml tuning`, 2026-12-25) |
| fixed share lengths | 0.5 to 0.8 um | 0.55 um added | the step between the 0.5 um that the 22 % margin rules out and the 0.6 um that leaves the loads 1.04 times above the stage current at ff_hot |

How far each choice can move, all others as chosen, before a finger count changes (`gilds::size::core` up to the fixed share, run from a probe script outside the repository on 2026-12-25):

| choice | value | counts | same counts from | to |
|---|---|---|---|---|
| pair gm/ID | 17.6 /V | pair 6, tail 2, M5 7, load 1 | 17.42 (17.40 gives pair 5, M5 6) | 17.82 (17.84 gives pair 7, M5 8) |
| tail gm/ID | 10 /V | tail 2 | 9.0 (8.75 gives 1) | 11.0 (11.25 gives 3) |
| load headroom | 1.33 | load 1 | 1.30 (1.28 and below: no load VSG gives R) | 1.7 and above |
| wiring | 12 fF | pair 6, M5 7 | 10 fF (9.5 fF gives pair 5, M5 6) | 15 fF (15.5 fF gives pair 7, M5 8) |
| swing | 0.34 V | pair 6, M5 7, load 1 | 0.325 V (0.32 V gives load 2) | 0.36 V (0.365 V gives pair 7, M5 8) |

The pair gm/ID is the tightest: 0.18 /V down and 0.22 /V up, about 1 % of the choice, and M5 and M6 follow the pair's count through the stage current. The wiring target moves by 2 fF to 3 fF before a count changes; the extracted outputs carry their own wiring (the section on the layout in `doc/layout.md`).

## Sized core

| device | size | role |
|---|---|---|
| pair | 6 x 2 um / 0.15 um | differential pair of each stage |
| load | 1 x 2 um / 0.15 um | triode load, two a stage |
| tail | 2 x 2 um / 0.15 um | M1 to M4, the 2f ring |
| inject | 7 x 2 um / 0.5 um | M5 and M6, 3.5 times the IBIAS diode |
| replica | 1 x 1 um / 0.15 um | diode on VDD that sets the load gate voltage vlg |
| fixed | 2 x 2 um / 0.55 um | fixed share of IBIAS into the replica |
| tune | 2 x 2 um / 0.5 um | VTUNE transconductor |
| degen | 0.35 um by 5.0 um, high-resistance poly | degeneration of the tune device |
| ctail, crf2, crf4, cload | MIM 6 um, 4.9 um, 7.4 um and 7.2 um square | tail-ring coupling, RF2 and RF4 coupling, vlg to VDD |
| rgate | 0.35 um by 10.1 um, extra-high-resistance poly | gate bias of M1 to M6 |

Against the sizes before the re-sizing the pair has six fingers instead of eight, M5 and M6 seven instead of eight, the load is 2 um wide instead of 2.5 um, the fixed share 0.55 um long instead of 0.65 um and the degeneration 5.0 um instead of 7.7 um; crf4 and cload follow the smaller M5 and load gates. The stage current at the 1.0 GHz point of tt is 86.5 uA against 100.5 uA, and the node capacitance 40.5 fF against 47.1 fF as the earlier code counted it.

## Predictions against the extracted core

`gilds predict` prints the ring delay and frequency at the seven VTUNE points of the tuning bench, fmin, fmax, the VTUNE of the 1.0 GHz point, the core current, the stage gain at both ends of VTUNE, the supply pushing for 100 mV (the frequency at the 1.0 GHz point with VDD 100 mV up and down, the larger change) and the margin of M5 and M6 above saturation at rest, followed by the RF4 figures of the section on the lock range and pull, the VTUNE window of RF4 lock (the predicted range at the output over the slope of the pulled ring against VTUNE, from which the vstep bench takes its move) and the RF2 figures of the section on RF2. The pushing comes from the same operating point at the moved VDD, through the output conductance of every device in the tables. No constant is fitted to ngspice results. `gilds compare` runs after `signoff run` in `make test` and fails when any prediction is more than a factor of 2 from the extracted figure at any corner, or when the predicted pull has the wrong sign. The tuning bench prints each point as `point_ghz_K` for it. `gilds compare` on the re-sizing run (run in the copy of the tree after that run, 2026-12-25) gave for the tuning and headroom figures:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| point_ghz_0 | 0.754/0.84 = 0.90 | 0.773/0.873 = 0.89 | 0.792/0.861 = 0.92 | 0.636/0.466 = 1.36 | 0.788/0.835 = 0.94 |
| point_ghz_1 | 0.757/0.844 = 0.90 | 0.773/0.873 = 0.89 | 0.801/0.869 = 0.92 | 0.637/0.467 = 1.36 | 0.807/0.855 = 0.94 |
| point_ghz_2 | 0.866/0.962 = 0.90 | 0.82/0.928 = 0.88 | 0.902/0.954 = 0.95 | 0.752/0.805 = 0.93 | 0.967/0.995 = 0.97 |
| point_ghz_3 | 1.16/1.19 = 0.97 | 1.09/1.17 = 0.93 | 1.1/1.09 = 1.01 | 1.2/1.26 = 0.95 | 1.25/1.17 = 1.06 |
| point_ghz_4 | 1.45/1.35 = 1.08 | 1.38/1.34 = 1.03 | 1.31/1.2 = 1.09 | 1.65/1.52 = 1.09 | 1.53/1.31 = 1.17 |
| point_ghz_5 | 1.6/1.41 = 1.14 | 1.48/1.38 = 1.07 | 1.41/1.24 = 1.14 | 1.85/1.6 = 1.16 | 1.72/1.39 = 1.24 |
| point_ghz_6 | 1.65/1.43 = 1.15 | 1.5/1.39 = 1.08 | 1.45/1.26 = 1.15 | 1.9/1.61 = 1.18 | 1.79/1.42 = 1.26 |
| fmin_ghz | 0.754/0.84 = 0.90 | 0.773/0.873 = 0.89 | 0.792/0.861 = 0.92 | 0.636/0.466 = 1.36 | 0.788/0.835 = 0.94 |
| fmax_ghz | 1.65/1.43 = 1.15 | 1.5/1.39 = 1.08 | 1.45/1.26 = 1.15 | 1.9/1.61 = 1.18 | 1.79/1.42 = 1.26 |
| core_ma_max | 0.514/0.515 = 1.00 | 0.49/0.493 = 0.99 | 0.506/0.507 = 1.00 | 0.518/0.519 = 1.00 | 0.535/0.533 = 1.00 |
| m56_margin_mv | 233/221 = 1.05 | 178/167 = 1.06 | 238/222 = 1.07 | 208/199 = 1.04 | 280/265 = 1.06 |
| vtune_1g | 0.792/0.734 = 1.08 | 0.831/0.759 = 1.10 | 0.797/0.769 = 1.04 | 0.811/0.785 = 1.03 | 0.724/0.706 = 1.03 |
| push_pct | 1.66/1.93 = 0.86 | 2.47/2.79 = 0.89 | 1.35/1.65 = 0.82 | 2.24/2.47 = 0.90 | 1.17/1.41 = 0.83 |

Each cell reads predicted/extracted = ratio. The lock range, the pull and the RF2 range follow in their sections. Every figure of this table lies within a factor of 1.36, the worst being the slow end of ff_cold.

The predictions miss in two ways, as on the earlier sizes. The fast end reads 8 % to 26 % high, where the stage gain falls to 1.4 to 2.1, and the slow end reads 6 % to 11 % low at four corners and 36 % high at ff_cold. There the stage gain is 5.4, the outputs swing 0.84 V (against 0.47 V to 0.50 V at the other corners) and the ring runs slower than a small-signal ring. The fast-end error comes from the large-signal shape of the waveform, which the linear model leaves out, and the slow end from the wiring capacitance of the tail-gate nodes as well (the section on tuning). The predicted stage gain at the fast end of ff_hot is 1.36, under the square root of 2, while the extracted core rings there at 1.42 GHz. The prediction therefore does not apply the gain condition to its frequencies and reports the gain instead.

## Tuning

Tuning bench of the re-sizing run:

| corner | fmin GHz | fmax GHz | VTUNE at 1 GHz V | core current mA | pushing % for 100 mV |
|---|---|---|---|---|---|
| tt | 0.840 | 1.428 | 0.734 | 0.515 | 1.93 |
| ss_cold | 0.873 | 1.389 | 0.759 | 0.493 | 2.79 |
| ss_hot | 0.861 | 1.258 | 0.769 | 0.507 | 1.65 |
| ff_cold | 0.466 | 1.614 | 0.785 | 0.519 | 2.47 |
| ff_hot | 0.835 | 1.417 | 0.706 | 0.533 | 1.41 |

The margins are 12.7 % on tuning_low at ss_cold and 25.8 % on tuning_high at ss_hot, against 11.4 % and 20.4 % on the earlier sizes (CI run of commit e5cf548) and 7 % and 18 % of the hand sizes. The core current is at most 0.533 mA (ff_hot), against the 2.5 mA limit and 0.567 mA before. At the slow end of ff_cold the ring runs at 0.47 GHz with a differential amplitude of 0.84 V, against 0.47 V to 0.50 V at the slow end of the other corners. The stage gain there is 5.4 and the pair steers its whole current, and the states bench finds one state at that point. The amplitude is above the 0.2 V to 0.42 V that the plan gives the shifter, which must accept it.

The extracted ring does not follow the schematic at the ends of VTUNE. On the earlier sizes, the tuning bench at tt, run on the schematic and on the extracted netlist of the supply-routing change (`gilds::sim::run`, 2026-12-25), gave:

| VTUNE V | 0.3 | 0.5 | 0.7 | 0.9 | 1.1 | 1.3 | 1.5 |
|---|---|---|---|---|---|---|---|
| schematic GHz | 0.646 | 0.653 | 0.900 | 1.458 | 1.765 | 1.926 | 1.971 |
| extracted GHz | 0.805 | 0.809 | 0.924 | 1.122 | 1.268 | 1.342 | 1.362 |
| extracted, commit 81c3632, GHz | 0.805 | 0.810 | 0.927 | 1.123 | 1.268 | 1.340 | 1.359 |

The extracted ring runs faster than the schematic from 0.3 V to 0.7 V, by 25 % at the slow end, and slower above. The cause is the wiring capacitance of the tail-gate nodes g1 to g4, which the sizing does not count and which weakens the mixing of the tail ring (`doc/layout.md`, section on the frequency against the schematic). The supply routing is not the cause: the extracted netlist of commit 81c3632, with the earlier routing, gave the same frequencies within 0.3 %. On the re-sized core the extracted ring runs 14 % faster than the schematic at the slow end at tt (0.840 against 0.736 GHz) and 36 % slower at the fast end (1.428 against 2.240 GHz; `doc/layout.md`, section after the re-sizing). The item stands in the `gilds:sizing` row of `signoff/pending`.

## Supply pushing

The plan asks for pushing below a third of the RF4 half range. The re-sized core moves by 1.4 % to 2.8 % for 100 mV (1.3 % to 2.7 % on the earlier sizes). Against an 8 % range that budget would be about 1.3 %, but the measured RF4 ranges (the section on the lock range) give a third of the half range of 3.8 % at ss_hot and at least 5.3 % at the other corners, and the pushing lies inside it at every corner. The vstep bench holds the divider locked by 4 at 4.0 GHz while VDD steps down by 100 mV with a 100 ps edge and back up 200 output cycles later, and counts the input periods by which the output crossings move against the input (the section on the supply step). It counted none at any corner. A study with throw-away decks on the schematic at tt split the cause. It ran on the earlier sizes with the fixed share 0.5 um long and no wiring capacitance, at VTUNE = 0.52 V (the 1 GHz point of those sizes), and its decks are not in the repository. With vlg held at a fixed distance below VDD the ring alone slows by 2.2 % for 100 mV, and with the tail currents also ideal it slows by 0.6 %. The replica voltage itself rises by 3.4 mV for 100 mV, because the fixed-share device sits at vlg, about 0.6 V, where its output conductance lets the current rise by 1.2 % for 100 mV. At a sensitivity of about 0.7 % for each mV on the load gates, that gives the measured rise. A longer fixed device (2 um) did not help, because vlg leaves it too little drain voltage to saturate. The table-based sizing predicts 1.2 % to 2.5 % for the re-sized core (the ratio table above) but does not size against the pushing yet.

## RF4 lock range and pull

The RF4 prediction follows the input through the two mixing steps of the reference paper, Progressive Mixing Injection Locked Frequency Divider, section II: the 4f input mixes with the 2f of the ring in the tail transistors M1 to M4, and the 2f product mixes with f in the ring pairs. The paper gives the mixing order but no formula for the lock range, so every step below is derived here from the device tables at the rest point of the ring. Only the form of Adler's equation is taken from a source.

1. RF4 (rf4_amp of the limits file, 0.2 V peak per side) reaches the gate of M5 through crf4, against the gate capacitance of M5 and the bias resistor rgate, whose far end sits on the IBIAS diode and is taken as ground. The gate amplitude is v = A ω Cc R / √(1 + (ω R (Cc + Cg))²) at 4.0 GHz, 0.135 V to 0.149 V.
2. The drain current of M5 is read at eight phases of half a cycle of that sine, with the drain held at sa, and a Fourier sum gives its mean and its fundamental i4. The current is far from linear in the gate voltage, so i4 comes to 0.85 to 1.09 times the mean, and at the free-running 1.0 GHz point the mean was 11 % to 22 % above the current at rest on the earlier sizes.
3. i4 divides at sa between the sources of M1 and M3, with a conductance of twice gm + gmb + gds of M1, and the node capacitance (cgs and the source junctions of M1 and M3, the drain junction of M5, each summed over its fingers), with gds of M5 as a loss. The sources take 96 % to 98 % of it.
4. M1 and M3 are a differential pair on sa whose gates carry the 2f of t2 and t4 in antiphase. The 2f at a tail node is the second harmonic of the common source of a ring pair with a constant tail current and the ring amplitude on its gates, solved from the table at eight phases of a quarter cycle, and ctail shares it with the gate of M1 and rgate (34 mV to 50 mV at the gates). The share of the M5 current that the pair steers, (i1 − i3) / (i1 + i3), is solved in the same way, and its first harmonic S1 at 2f is 0.27 to 0.53. The 4f current times the S1 / 2 cos 2ωt part of each device's share leaves each of M1 and M3 a 2f current of i2 = i4 S1 / 4.
5. i2 divides at the tail node between the pair and the node capacitance (cgs and the source junctions of the pair, the drain junction and the coupled gate of the tail device) in the same way as in step 3. The pair steers its tail current by its own share P(θ) = P1 cos θ + P3 cos 3θ + ... of the ring amplitude. A 2f current of phase φ gives a fundamental of (i2 / 2)(P1 e^{jφ} + P3 e^{−jφ}), whose part in quadrature with the stage's own fundamental I P1 is at most i2 (P1 − P3) / 2. The injection of one stage, against the stage current I, is therefore K = i2 (P1 − P3) / (2 I P1).
6. The ring amplitude A is the one at which a stage gives back its input, I P1(A) R / √2 = A, with R the small-signal resistance of an output and 1 / √2 the magnitude of a single pole at 45 degrees. Where the stage gain is under √2 no amplitude solves it, the ring is predicted not to run and the lock range is 0. The amplitude comes to 0.29 V to 0.34 V on the re-sized core; on the earlier sizes it came to 0.29 V to 0.33 V, against the 0.38 V and 0.28 V that the extracted core gave at VTUNE 0.7 V and 0.9 V at tt.
7. Each of the four single-pole stages turns the phase by θ = atan(ω R C) = 45 degrees, and its phase slope is dθ/dω = R C / (1 + (ω R C)²) = sin 2θ / (2 ω0) = 1 / (2 ω0). The loop of N stages has the slope N sin(2π/N) / (2 ω0), so its effective quality factor, Q = (ω0 / 2) |dΦ/dω|, is N sin(2π/N) / 4, exactly 1 for four stages. An injection that turns the current of every stage by K sin ψ moves the loop phase by N K sin ψ, and the phase ψ of the output against the input follows Adler's equation, dψ/dt = Δω − ω0 (N K / 2Q) sin ψ, which locks while |Δω| ≤ ω0 N K / 2Q. The form of the equation and its lock condition are those of Adler's Equation (SciencePedia, section Key Takeaways), and Injection-locked oscillators (IEEE Technology Navigator, section Injection Locking Principles) states that the range rises with the injection and falls with Q. The coupling ω0 N K / 2Q of this ring is derived here. The full lock range is 100 N K / Q = 400 K percent of the output frequency, and the division by 4 keeps it the same fraction of the 4.0 GHz input.
8. The higher mean current of M5 and M6 (step 2) drops more voltage across the triode loads, which raises their resistance and slows the ring at every VTUNE (on the earlier sizes at tt and the free-running 1.0 GHz point, R rose by 8 % and the ring slowed by 7 %). `vtune_lock` is the VTUNE at which the ring, at that mean current, runs at 1.0 GHz, and the lock edges lie at 4.0 GHz (1 ∓ range / 200) there. The pull is `vtune_lock` less `vtune_1g`.

`gilds predict` gave for the re-sized core:

| corner | RF4 at the gate V | i4 over mean | amplitude V | K | lock range % | lower edge GHz | upper edge GHz | vtune_1g V | vtune_lock V | pull mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.142 | 0.98 | 0.318 | 0.109 | 43.7 | 3.126 | 4.874 | 0.792 | 0.838 | 46 |
| ss_cold | 0.147 | 1.09 | 0.332 | 0.148 | 59.4 | 2.813 | 5.187 | 0.831 | 0.903 | 72 |
| ss_hot | 0.149 | 0.87 | 0.289 | 0.060 | 24.1 | 3.518 | 4.482 | 0.797 | 0.834 | 37 |
| ff_cold | 0.135 | 1.07 | 0.338 | 0.163 | 65.1 | 2.698 | 5.302 | 0.811 | 0.862 | 51 |
| ff_hot | 0.137 | 0.85 | 0.294 | 0.070 | 28.1 | 3.438 | 4.562 | 0.724 | 0.752 | 29 |

The hot corners have the smallest range. There the 4f current is a smaller share of the mean (0.85 and 0.87), the gates of the tail ring carry less 2f, and the tail ring steers less. N K reaches 0.65, well beyond the weak injection for which Adler's equation holds, so the ranges are estimates within the factor of 2 that the comparison allows. The prediction leaves out the 2f current that the tail ring steers from the mean current of M5 on its own, which adds to the stage's own fundamental, the third harmonic of the tail ring's share, and the 4f swing of sa.

`gilds compare` holds the lock range (row `rf4_lock_range`) within a factor of 2 and the pull, `vtune_lock` of the rf4 run.log less `vtune_1g` of the tuning run.log, to a ratio of 0.5 to 2 with the same sign. A measured lock range of 0, the failing value of the rf4 bench, counts as a miss of the range and of the pull at that corner, and the other corners are compared as usual. The rf4 bench seeks each edge no further than 20 % from 4.0 GHz, so a range above about 39.9 % is reported at the end of the bracket and understated. At ss_cold and ff_cold the predicted range is above that, and the comparison there holds the prediction against a lower bound.

The rf4 bench gave in the re-sizing run:

| corner | lower edge GHz | upper edge GHz | lock range % | centre % | VTUNE of lock V | window V | pull mV |
|---|---|---|---|---|---|---|---|
| tt | 3.202 (bracket) | 4.741 | 38.7 | −1.9 | 0.806 | 0.638 to 0.975 | 73 |
| ss_cold | 3.202 (bracket) | 4.797 (bracket) | 39.9 | 0.0 | 0.881 | 0.713 to 1.050 | 122 |
| ss_hot | 3.515 | 4.422 | 22.9 | −3.5 | 0.844 | 0.713 to 0.975 | 75 |
| ff_cold | 3.202 (bracket) | 4.797 (bracket) | 39.9 | 0.0 | 0.844 | 0.713 to 0.975 | 59 |
| ff_hot | 3.202 (bracket) | 4.422 | 32.0 | −15.4 | 0.731 | 0.600 to 0.863 | 25 |

An edge marked bracket locked at every step, so the range there is at least the printed one. rf4_lock_range (8 %) holds at every corner, and so does the stretch row (15 %). The project's goal of 25 % at the worst corner is not met: ss_hot gives 22.9 %, against 20.9 % on the earlier sizes (sign-off run of `.ci/run` on commit 3104b03) and 21.3 % after the supply routing (CI run of commit e5cf548). The centre of the range sits below 4.0 GHz at every corner where both edges were found, within the middle half that rf4_centre asks for, and at ff_hot, where only the upper edge was found, the lower bound of the centre is −15.4 %. At ff_hot the ring runs too fast at the first search run (0.9 V) and locks at the second (0.6 V).

The first sign-off run of the re-sized core printed the window at ff_hot as 0.600 V to 0.600 V with the edges sought at 0.75 V. The bench's template reset the search's last VTUNE to the middle of the span before it sought the window ends, so where the search locked at a later run than its first, the upper end started from the middle of the span, and its bisection never left it. The search had always locked at its first run before. The template no longer resets it, and the test `rf4-window-below` runs the bench on a stand-in whose window lies wholly below the first search run: on the old template it printed the upper end at the lower end's value, and now both ends and the middle lie within one search step of the true ones. The rf2 bench uses the same template, and its window starts at the first run at every corner.

The same run's `gilds compare` gave, as predicted/extracted = ratio:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lock_range_pct | 43.7/38.7 = 1.13 | 59.4/39.9 = 1.49 | 24.1/22.9 = 1.05 | 65.1/39.9 = 1.63 | 28.1/32 = 0.88 |
| pull_v | 0.0459/0.0725 = 0.63 | 0.0723/0.122 = 0.59 | 0.0367/0.0749 = 0.49 | 0.0512/0.0588 = 0.87 | 0.0286/0.0253 = 1.13 |

The pull is predicted low at four corners, and at ss_hot by a factor of 0.49, outside the factor of 2 that `gilds compare` holds (0.52 on the earlier sizes). That miss stands in the `gilds:sizing` row of `signoff/pending`, which names it as `pull_v at ss_hot`. The compare step of `make test` prints it as a listed miss while that row names its figure and corner, and fails on any miss that the row does not name (tests `compare-listed-*`). The prediction counts only the higher mean current of M5 and M6 under RF4 (step 8), and the measured pull is up to twice that at four corners and 0.89 of it at ff_hot, so the pull holds a part that the model leaves out; it was not traced. Both sides read `vtune_1g` by linear interpolation between the seven VTUNE points of the tuning bench. Solved exactly on the model's tuning curve, the predicted pull at ss_hot is 32 mV instead of 37 mV, so the interpolation does not hide the miss. The measured VTUNE of lock is the middle of a window whose ends are resolved to 37.5 mV, so it carries up to about 19 mV of its own error.

With the wire from t1 to ctail4 opened (the layout patch of the LVS fault, entry `tail_wire_open_lock`), the re-sizing run measured 33.9 % at tt, 39.9 % at ss_cold, 18.2 % at ss_hot, 39.9 % at ff_cold and 21.8 % at ff_hot (32.8 %, 39.3 %, 17.0 %, 39.6 % and 20.4 % on the earlier sizes, commit 3104b03). Three of the four 2f drives of the tail ring still steer the M5 and M6 current, and the range stays far above the 8 % of rf4_lock_range, so that row cannot catch the open wire and LVS alone does. The entry stays in `signoff/pending` with these figures.

## RF2 lock range and pull

RF2 (rf2_amp of the limits file, 0.2 V peak per side) reaches the gates of M1 and M3 through crf2. The rf2 bench drives RF2P and RF2N with RF4 at rest, seeks the VTUNE window of 2.0 GHz and then each edge by 7 bisection steps between 2.0 GHz and 35 % away, and reads the lock by 2 with the same lock test as the rf4 bench.

The prediction (`gilds::predict::inject2`) follows the rf4 chain from its fourth step, at the free-running 1.0 GHz point:

1. RF2 at the gate of M1 is the share A ω Cc R / √(1 + (ω R (Cc + Cg))²) at 2.0 GHz, with Cg the gate capacitance of M1 and the tail capacitor ctail, whose far end sits on the low-impedance tail node: 76 mV to 77 mV at every corner.
2. M1 and M3 are a differential pair on sa that carries the rest current of M5. RF2 drives their gates in antiphase with twice that amplitude, and the steered share has a first harmonic S1 at 2f of 0.61 (ss_hot) to 0.82 (ff_cold) (solved from the tables as in step 4 of the rf4 chain). Each of M1 and M3 then carries a 2f current i2 = I5 S1 / 2, with I5 the current of M5 at rest.
3. Steps 5 to 7 of the rf4 chain carry i2 into the pair and give the injection K of one stage. RF2 injects stages 1 and 3 only, so Adler's full range is 100 · 2 K / Q percent, with Q = 1 for four stages.
4. The mean currents of M1 and M3 remain those of M5, so the rest point of the ring does not move and the predicted pull is none.

`gilds predict` gave for the re-sized core:

| corner | K | RF2 lock range % |
|---|---|---|
| tt | 0.400 | 79.9 |
| ss_cold | 0.448 | 89.6 |
| ss_hot | 0.320 | 64.1 |
| ff_cold | 0.469 | 93.8 |
| ff_hot | 0.346 | 69.1 |

K of 0.32 to 0.47 is far beyond the weak injection of Adler's equation, so these are estimates only.

In the re-sizing run, as in the sign-off run of the earlier sizes (`signoff run -j 5` on a copy of the working tree of 2026-12-24), the rf2 bench locked at both ends of its bracket at every corner: edges 1.302 GHz and 2.697 GHz, a range of 69.8 % (at least), centre −0.06 %. Every run of its VTUNE search locked too, so the window of 2.0 GHz spans the whole search, 0.3375 V to 1.4625 V, and the bench works at its middle, 0.9 V. rf2_lock_range (20 %) and the project's goal of 40 % are met at every corner, by a lower bound. The comparison of the predicted range (64 % to 94 %) with 69.8 % is a comparison with a lower bound, so `gilds compare` holds the RF2 range to a factor of 2 of that bound and does not decide it. Nor can the pull be measured: with the window over the whole search, `vtune_lock` of the rf2 bench is the middle of the search at every corner. Both stay open under `gilds:sizing` in `signoff/pending`.

A run outside CI on the earlier sizes widened the bracket to find the true range: the generated rf2 deck with 80 % in place of 35 % at both ends of the bracket, edited in a copy of the tree and run by `signoff sim signoff/pmilfd4.toml rf2` at five corners (2026-12-24). The edge steps are then 12.5 MHz. It was not repeated on the re-sized core.

| corner | lower edge GHz | upper edge GHz | lock range % | centre % | predicted over measured |
|---|---|---|---|---|---|
| tt | 1.064 | 3.421 | 105.1 | 10.3 | 0.72 |
| ss_cold | 0.914 | 3.596 (bracket) | 119.0 (at least) | 9.5 | 0.72 |
| ss_hot | 1.114 | 3.021 | 92.3 | 3.5 | 0.65 |
| ff_cold | 1.026 | 3.596 (bracket) | 111.2 (at least) | 12.1 | 0.81 |
| ff_hot | 1.252 | 3.159 | 86.5 | 10.8 | 0.76 |

The prediction of that time (60 % to 90 %) read 0.65 to 0.76 of the measured range where both edges were found, within the factor of 2, and low as the RF4 pull is. At ss_cold and ff_cold the upper edge still lies at the bracket, and since a range can't exceed 200 % the ratio there lies between 0.43 and 0.81, which this run does not decide. The whole VTUNE span locks at 2.0 GHz at every corner in this run too.

## Supply step

The vstep bench locks the core by 4 at 4.0 GHz at the first VTUNE of the rf4 search that passes the lock test, then steps VDD down by vstep (100 mV) with an edge of tedge (100 ps) once the lock test has passed, holds it for 200 output cycles, steps it back up and runs 200 more. It reads the phase of every output crossing against the input in input periods, from the last crossing of the lock test, and counts a slip each time the phase rounded to whole input periods changes. The lock test runs again over the last 20 cycles of each window, whose last crossing must come within 1.5 output periods of the window's end. A slip or a failed window moves VTUNE toward the middle of the lock window, up where the output runs late and down where it runs early, by 0.05 V, a quarter of the narrowest predicted VTUNE window of RF4 lock rounded down to 5 mV (0.202 V at ff_hot, `gilds predict`), at most twice. The bench prints 0 only if the divider was locked before the step and neither window slipped or failed, and 1,600 (the input periods of both windows) with the reason where it cannot measure.

In the re-sizing run every corner but ff_hot locked at the first search run, VTUNE 0.9 V, and counted no slip. At ff_hot the ring runs too fast at 0.9 V, and the search locked at 0.6 V, the lower end of the RF4 window there. The step down then slowed the ring out of lock (74 slips and a failed lock test in the low window), and the bench moved VTUNE up by 0.05 V, as it is built to, and counted no slip at 0.65 V:

| corner | VTUNE V | pushing % for 100 mV | a third of the RF4 half range % | slips | phase at most, input periods |
|---|---|---|---|---|---|
| tt | 0.9 | 1.93 | 6.46 | 0 | 0.025 |
| ss_cold | 0.9 | 2.79 | 6.65 | 0 | 0.036 |
| ss_hot | 0.9 | 1.65 | 3.81 | 0 | 0.026 |
| ff_cold | 0.9 | 2.47 | 6.65 | 0 | 0.026 |
| ff_hot | 0.65 | 1.41 | 5.33 | 0 | 0.037 |

The phase moves by at most 0.037 of an input period, against the half period at which a slip is counted. The pushing is under half of a third of the RF4 half range at every corner (at tt, ss_cold, ff_cold and ff_hot that third rests on a range with an edge at the bracket and is a lower bound). On the earlier sizes every corner locked at 0.9 V and moved by at most 0.033 input periods. The fixed share and the VTUNE transconductor, whose output conductance the section on supply pushing names as the cause of the pushing, were left as sized.

The project's goal is no slip for a 150 mV step. On the earlier sizes `signoff sim signoff/pmilfd4.toml vstep --at vstep=0.15` (2026-12-24, outside CI) counted none at any corner; the phase moved by at most 0.036 (tt), 0.026 (ss_cold), 0.055 (ss_hot), 0.029 (ff_cold) and 0.035 (ff_hot) input periods, again at VTUNE 0.9 V.

## Tail ring and headroom

The gates of M1 to M4 are coupled from the tail nodes by 6 um by 6 um MIM capacitors (about 75 fF at tt) and biased through 0.35 um by 10.1 um extra-high-resistance poly (about 74 kOhm at tt) from vb2. vb2 is the gate of the diode `gbias` (1 um / 1.5 um), fed with about 40 uA by a PMOS mirror of an IBIAS copy. The source node of each tail pair is vb2 less the gate-source voltage of M1, which leaves M5 and M6 in saturation.

At ss_cold, where the thresholds are highest, the headroom bench of the re-sizing run gives at rest the tail node t1 at 0.72 V, sa at 0.32 V and vb2 at 1.30 V. The drain of M5 sits 167 mV above its saturation voltage (the row `m56_saturation` asks for 50 mV), and M1 to M4 keep at least 291 mV. The least margin of M5 and M6 at any corner is the 167 mV at ss_cold (157 mV on the earlier sizes), and the tail ring devices have the least margin at ss_hot, 141 mV (161 mV). The sizing predicts 178 mV for M5 and M6 at ss_cold.

## Order of the tail-ring connections

The tail nodes carry the second harmonic 90 degrees apart. The 2f ring must run in the same phase order, so that M1 to M4 reinforce it. `bin/gilds order` runs the schematic free-running at tt with VTUNE = 0.9 V in both connection orders and prints the phase of the second harmonic at each tail node and each tail-ring gate against t1. The run of 2026-12-23, on the hand sizes, printed:

| order | f GHz | t2 | t3 | t4 | g1 | g2 | g3 | g4 |
|---|---|---|---|---|---|---|---|---|
| M1 from t2, M2 from t3, M3 from t4, M4 from t1 | 1.447 | -92 | -180 | 88 | -91 | -179 | 89 | 1 |
| M1 from t4, M2 from t1, M3 from t2, M4 from t3 | 1.390 | -112 | 180 | 68 | 67 | 0 | -113 | 180 |

In the first order the tail nodes are in quadrature with t2 lagging t1, as the main ring sets them, and each gate carries the phase of the node that feeds it. A two-stage ring of inverting stages with M1 driven from t2 has t2 lagging t1 by 90 degrees, so this order runs the 2f ring in the tail nodes' phase order. In the second order the 2f ring pulls the other way, the tail nodes leave quadrature by 22 degrees and the ring slows by 4 %. The netlist writer uses the first order.

## Start states

The core settles to one oscillation state from every start. The start-state bench (`benches/states.sp`) starts it from rest in seven ways at VTUNE 0.3 V, 0.9 V and 1.5 V. The row `state_spread` holds the final frequencies of each VTUNE point within 0.5 % of their mean, and `state_offset` holds the differential DC offset of O4P against O4N below 10 mV.

| start | form |
|---|---|
| 0 | differential kick of 2 aC into o1p and out of o1n, the kick of the other benches |
| 1, 2 | differential kicks of 200 aC, both polarities |
| 3, 4 | differential kicks of 2 fC, both polarities |
| 5 | common-mode kick of 2 fC out of both o1p and o1n |
| 6 | VDD ramp from 0 V to 1.8 V in 1 ns, no kick |

Every kick is a current triangle 20 ps wide. A kicked run lasts 43 ns and is read over five cycles from 28 ns. After the VDD ramp the gates of M1 to M6 charge through their 57 kOhm bias resistors, and the frequency settles with a time constant of 20 ns to 25 ns, so a ramped run lasts 153 ns and is read from 138 ns. The 15 ns that a run is read over hold six cycles of a ring at 0.4 GHz. Until the re-sizing runs lasted 40 ns and 150 ns and were read over 12 ns, which holds six cycles only above 0.5 GHz: the re-sized core runs at 0.47 GHz at the slow end of ff_cold, and the first sign-off run of the re-sized core read no sixth crossing in one kicked start there, so the bench printed its failing values. The test `states-slow` runs the bench on a stand-in ring at 0.42 GHz, which the 12 ns window could not read. The bench runs at a 20 ps maximum step. At tt its figures moved by 0.001 points of spread and 0.02 mV of offset against a 10 ps step, under 1 % of their limits.

Start-state bench of the re-sizing run:

| corner | spread % | at VTUNE V | largest offset mV |
|---|---|---|---|
| tt | 0.038 | 0.3 | 1.07 |
| ss_cold | 0.077 | 0.3 | 1.09 |
| ss_hot | 0.093 | 0.3 | 0.39 |
| ff_cold | 0.342 | 0.3 | 0.95 |
| ff_hot | 0.009 | 0.9 | 0.38 |

The worst spread, 0.342 % at ff_cold, leaves 0.158 points to the limit, against 0.244 points on the earlier sizes (0.256 %, CI run of commit e5cf548). At ff_cold and VTUNE 0.3 V the kicked runs are still settling when they are read. On the hand sizes (the sign-off run of commit 9e9c012, spread 0.234 %) they gave 0.6220 GHz and the ramped run 0.6206 GHz, while runs of 200 ns at a 10 ps step, outside the bench, settled the 2 aC start at 0.6168 GHz and the VDD ramp at 0.6167 GHz, so most of the spread there is the settling of the kicked runs. The offset at the same point is 2.45 mV to 2.49 mV for all seven starts and comes from the extracted layout. On the hand sizes the schematic at tt (`signoff sim signoff/pmilfd4.toml states --corner tt --schematic`) gave a spread of 0.089 % and an offset of 0.16 mV.

### The seeming states

Probe runs outside the project had found frequencies and differential offsets of the core that followed the size of the start kick, each held for as long as it was simulated. They were read as several stable oscillation states (finding 19 of the review of the revised lock measurement). The states came from the kick source and not from the circuit. The benches wrote the kick as `pulse(0 0.2u 100p 10p 10p 0 1)`, a pulse of zero width. ngspice takes a zero width as not given and uses its default, the stop time of the run (ngspice User's Manual, the PULSE source), so the current rose to its peak at 110 ps and stayed there. Every kick was a steady current into o1p and out of o1n. A steady 20 uA through the loads of stage 1 holds its outputs about 100 mV apart, which unbalances every stage, slows the ring and puts a component at the output frequency on the tail nodes, all as the probe runs saw. A larger kick was a larger steady current, hence the family of states between the smallest and the largest kick. The benches now write every kick as a PWL triangle (`gilds::bench::triangle`), and the circuit is unchanged.

The runs that show it are the start-state bench on the schematic at tt, on commit 9e9c012 and on a copy of it with `tests/faults/held_kick.patch` applied, which writes the kicks as before:

| kick source | start | GHz at VTUNE 0.3 V | offset mV |
|---|---|---|---|
| PWL triangle | all seven | 0.7568 to 0.7570 | under 0.03 |
| zero-width pulse | 2 aC | 0.7570 | 1.8 |
| zero-width pulse | 200 aC | 0.7140 | 177 |
| zero-width pulse | 2 fC | no oscillation | |

The fault `held_kick` plants the same patch inside the sign-off run, where the start-state bench fails `state_spread` at every corner. Two throw-away decks outside the repository narrowed the cause down first. A 40 uA source of the old form read 40 uA at 0.5 ns and at 1.9 ns. A behavioural ring of four tanh pairs into RC loads showed the same family of states in ngspice with the old kick, while a numerical integration of its equations with a true 20 ps triangle settled to one state from every kick. The steady 0.2 uA of the benches' own kick had moved the tuning figures at tt by under 0.03 % (fmin 0.86293 against 0.86269 GHz, the tuning deck run both ways).

## Rows after the supply-routing change

The straps of `doc/layout.md` moved no row by much. Worst corner of each row in the sign-off run inside `.ci/run` of commit e5cf548 (a fresh clone on two cores, 2026-12-25), against the earlier figure that this document gives:

| row | limit | worst now | margin | earlier |
|---|---|---|---|---|
| tuning_low | at most 1 GHz | 0.886 GHz (ss_cold) | 11.4 % | 0.887 GHz |
| tuning_high | at least 1 GHz | 1.204 GHz (ss_hot) | 20.4 % | 1.204 GHz |
| core_current | at most 2.5 mA | 0.567 mA (ff_hot) | 1.93 mA | 0.565 mA |
| rf4_lock_range | at least 8 % | 21.3 % (ss_hot) | 13.3 points | 20.9 % |
| rf4_centre | within 25 % | -10.0 % (ff_hot) | 15.0 points | -9.2 % |
| rf2_lock_range | at least 20 % | 69.8 % (every corner, at the bracket) | 49.8 points | 69.8 % |
| rf2_centre | within 25 % | -0.06 % | 24.9 points | -0.06 % |
| vdd_step | no slip | 0 slips | | 0 slips |
| startup | at most 15 ns | 5.0 ns (ff_hot) | 10.0 ns | |
| m56_saturation | at least 50 mV | 158 mV (ss_cold) | 108 mV | 157 mV |
| state_spread | at most 0.5 % | 0.256 % (ff_cold) | 0.244 points | 0.216 % |
| state_offset | at most 10 mV | 1.47 mV (ff_cold) | 8.5 mV | 2.49 mV |

The cell grew from 34.9 um by 46.3 um to 35.1 um by 49.0 um for the ground bus, the ground bar, the bar over the band and the supply bar, inside the 60 um of both stretch rows. The faults pmos_load_double, held_kick, m56_quarter and tail_wire_open_lvs were caught as before, and tail_wire_open_lock still locks over 17.3 % to 39.9 %.

## Rows after the re-sizing

Worst corner of each row in the re-sizing run, against the CI run of commit e5cf548 on the earlier sizes:

| row | limit | worst now | margin | earlier |
|---|---|---|---|---|
| tuning_low | at most 1 GHz | 0.873 GHz (ss_cold) | 12.7 % | 0.886 GHz |
| tuning_high | at least 1 GHz | 1.258 GHz (ss_hot) | 25.8 % | 1.204 GHz |
| core_current | at most 2.5 mA | 0.533 mA (ff_hot) | 1.97 mA | 0.567 mA |
| rf4_lock_range | at least 8 % | 22.9 % (ss_hot) | 14.9 points | 21.3 % |
| rf4_centre | within 25 % | -15.4 % (ff_hot, a lower bound) | 9.6 points | -10.0 % |
| rf2_lock_range | at least 20 % | 69.8 % (every corner, at the bracket) | 49.8 points | 69.8 % |
| rf2_centre | within 25 % | -0.06 % | 24.9 points | -0.06 % |
| vdd_step | no slip | 0 slips | | 0 slips |
| startup | at most 15 ns | 4.0 ns (ff_hot) | 11.0 ns | 5.0 ns |
| m56_saturation | at least 50 mV | 167 mV (ss_cold) | 117 mV | 158 mV |
| state_spread | at most 0.5 % | 0.342 % (ff_cold) | 0.158 points | 0.256 % |
| state_offset | at most 10 mV | 1.09 mV (ss_cold) | 8.9 mV | 1.47 mV |

Every row that passed before passes, and the tuning margins are 10 % or more at the worst corner. The core current is 0.533 mA at most, under 1 mA. The cell is 33.5 um by 47.0 um, inside the 60 um of both stretch rows. DRC, LVS and extraction are clean. The faults pmos_load_double, held_kick, m56_quarter and tail_wire_open_lvs were caught as before. tail_wire_open_lock still locks over 18.2 % (ss_hot) to 39.9 % and stays open in `signoff/pending`. The margin of state_spread fell. A likely cause, not traced by a probe, is the slow end of ff_cold, which moved from 0.50 GHz to 0.47 GHz, where the kicked runs are further from settled when they are read.

## Rows with the shifter's receivers on stage 4

The benches load stage 4 with two receivers of the shifter on a supply of their own in place of one NMOS gate each (`doc/shifter.md`). On the same sizes, the sign-off run of commit 1d288da gave at the worst corner of each row, against the re-sizing run:

| row | limit | worst now | margin | re-sizing run |
|---|---|---|---|---|
| tuning_low | at most 1 GHz | 0.889 GHz (ss_cold) | 11.1 % | 0.873 GHz |
| tuning_high | at least 1 GHz | 1.268 GHz (ss_hot) | 26.8 % | 1.258 GHz |
| core_current | at most 2.5 mA | 0.533 mA (ff_hot) | 1.97 mA | 0.533 mA |
| rf4_lock_range | at least 8 % | 22.6 % (ss_hot) | 14.6 points | 22.9 % |
| rf4_centre | within 25 % | -7.4 % (ss_hot) | 17.6 points | -15.4 % |
| rf2_lock_range | at least 20 % | 69.8 % (every corner, at the bracket) | 49.8 points | 69.8 % |
| rf2_centre | within 25 % | -0.06 % | 24.9 points | -0.06 % |
| vdd_step | no slip | 0 slips | | 0 slips |
| startup | at most 15 ns | 4.8 ns (ff_hot) | 10.2 ns | 4.0 ns |
| m56_saturation | at least 50 mV | 167 mV (ss_cold) | 117 mV | 167 mV |
| state_spread | at most 0.5 % | 0.245 % (ff_cold) | 0.255 points | 0.342 % |
| state_offset | at most 10 mV | 1.50 mV (ss_cold) | 8.5 mV | 1.09 mV |

Every row still passes. The receivers are nearly off at ss_cold and their input capacitance is slightly negative there, so stage 4 is lighter than with the NMOS gate and the slow end of ss_cold rises by 1.8 %.

## Simulator set-up

The kit's ngspice start-up file (`libs.tech/ngspice/spinit`) sets `ngbehavior=hsa`, and the sign-off runs read it. The project's own runs (`gilds::sim::run`, behind the unit tests and `bin/gilds order`) now copy it into their run folder too. Without it, 200 ns runs of the extracted core at ff_cold and VTUNE 0.3 V settled at 0.679 GHz against 0.617 GHz with it, and vlg sat 2.6 mV lower at rest. The part of the models that the mode changes was not traced.

## Predicted catch of the load-doubling fault

The fault `pmos_load_double` is a patch that makes `gilds size` double the finger count of the loads after it has sized them, so the loads are 2 x 2 um on the re-sized core and every other size stays. `gilds predict` on the re-sized core with the loads doubled (a probe script outside the repository, 2026-12-25) gave:

| corner | slow end GHz | fast end GHz | stage gain, slow end | stage gain, fast end |
|---|---|---|---|---|
| tt | 1.864 | 3.354 | 1.52 | 0.84 |
| ss_cold | 1.959 | 3.112 | 1.54 | 0.96 |
| ss_hot | 1.833 | 2.959 | 1.28 | 0.79 |
| ff_cold | 1.802 | 3.911 | 1.84 | 0.84 |
| ff_hot | 1.829 | 3.630 | 1.30 | 0.65 |

The doubled conductance halves R against an unchanged C, so a ring that still runs does so at about twice the frequency, and the slow end lies above 1.0 GHz at every corner. The stage gain at the fast end falls below the square root of 2 at every corner and at the slow end at ss_hot and ff_hot too, so the fast end is predicted to stop. Either way tuning_low fails at all five corners, through a void sweep (99 GHz) where a point stops and through an fmin above 1.0 GHz elsewhere. The prediction on the earlier sizes (loads 2 x 2.5 um) was within 7 % of these figures, and the fault run inside the sign-off run of commit b6ecf5b bore it out: the fast end stopped at every corner, points 3 to 6 at tt and ss_cold, 4 to 6 at ff_cold, and all seven at ss_hot and ff_hot; where the slow end still ran it gave 1.52 GHz (tt), 1.61 GHz (ss_cold) and 1.58 GHz (ff_cold), 16 % to 30 % under the prediction, and tuning_low read the failing value 99 GHz at all five corners. In the re-sizing run the entry gave the same picture: the fast end stopped at every corner (points 3 to 6 at tt, 4 to 6 at ss_cold and ff_cold, 2 to 6 at ss_hot and ff_hot); where the slow end ran it gave 1.60 GHz (tt), 1.67 GHz (ss_cold), 1.49 GHz (ss_hot), 1.67 GHz (ff_cold) and 1.52 GHz (ff_hot), 8 % to 19 % under the prediction, and tuning_low read the failing value 99 GHz at all five corners. At ss_hot and ff_hot the slow end ran although its predicted stage gain is under the square root of 2.

## Predicted catch of the M5 and M6 quarter-width fault

The fault `m56_quarter` is a patch that makes `gilds size` cut the finger count of M5 and M6 to a quarter, rounded to whole fingers, after it has sized them, so on the re-sized core they are 2 x 2 um instead of 7 x 2 um, with the gate bias still from the IBIAS diode, and every other size stays. `gilds predict` on the re-sized core with M5 and M6 at 2 x 2 um (a probe script outside the repository, 2026-12-25) gave:

| corner | core current mA | stage gain, slow end | stage gain, fast end | RF4 at the gate V | i4 over mean | ring runs | lock range % |
|---|---|---|---|---|---|---|---|
| tt | 0.278 | 0.98 | 0.57 | 0.179 | 1.13 | no | 0 |
| ss_cold | 0.259 | 1.01 | 0.66 | 0.181 | 1.22 | no | 0 |
| ss_hot | 0.267 | 0.82 | 0.53 | 0.182 | 1.01 | no | 0 |
| ff_cold | 0.285 | 1.16 | 0.57 | 0.176 | 1.23 | no | 0 |
| ff_hot | 0.294 | 0.81 | 0.43 | 0.177 | 1.02 | no | 0 |

M5 now matches the IBIAS diode and carries 47 uA to 49 uA instead of 162 uA to 170 uA, and each stage under a third of its current. The pair keeps its size, so its gm falls with the current by more than the resistance of the loads, which sit deeper in triode at the smaller drop and lose part of it. The stage gain is then under √2 at all seven VTUNE points at every corner (the test `predict-m56-quarter` checks each point), and the ring is predicted not to run. Its small-signal frequency stays between 1.02 GHz and 2.11 GHz, so the linear model alone would show a running ring. The injection itself does not become weaker. The smaller gate lets crf4 put 0.18 V on it instead of 0.14 V, and the 4f current of M5 rises from 0.85 to 1.09 of its mean (the sized design at its 1.0 GHz point) to 1.01 to 1.23 (the faulted design at the middle of VTUNE, since it has no 1.0 GHz point). Finding 18 of the review expects the injection ratio to stay as it is at a fixed gate voltage, but the smaller gate raises the gate voltage, so the ratio rises a little instead. Both mixing steps need the ring's own 2f and f, so the injection cannot start a ring that does not run (derived here). The row `rf4_lock_range` is therefore predicted to fail at all five corners because the ring no longer runs: the rf4 bench sees no full swing and prints a lock range of 0, and not a smaller range.

On the earlier sizes (M5 and M6 cut from 8 x 2 um to 2 x 2 um) the prediction was the same in kind, and in the sign-off run of `.ci/run` on commit 3104b03 the first run of the rf4 bench, at VTUNE 0.9 V, gave no full swing within its start allowance at all five corners, so rf4_lock_range failed at every corner. In the re-sizing run the first run of the rf4 bench, at VTUNE 0.9 V, again gave no full swing within its start allowance at all five corners, and rf4_lock_range failed at every corner with a lock range of 0.
