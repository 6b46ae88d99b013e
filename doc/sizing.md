# Sizing of the divider core

`gilds size` derives every size of `pmilfd4_core` from the targets and design choices in `designs/pmilfd4.tcl` and writes them to `designs/pmilfd4.sized.tcl`, which the netlist, bench and layout writers read. It works from gm/ID tables of the two kit transistors, and `gilds predict` uses the same tables to predict the figures of the tuning, headroom and rf4 benches at every corner. The circuit is the one of the reference paper, Progressive Mixing Injection Locked Frequency Divider, section II. Every measured figure below comes from the sign-off run inside `.ci/run` of 2026-12-24 on commit b6ecf5b (`signoff run signoff/pmilfd4.toml`, extracted netlists with resistance and capacitance), unless another run is named.

## Device tables

`gilds tables` sweeps `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` in ngspice at each corner of the limits file, loaded from the process section of the kit's combined `sky130.lib.spice` at the corner's temperature. Each length and finger width that the design file lists is one device of one finger, whose diffusion strips are whole, as the netlist writer draws the end strips. The grid runs over VGS and VDS from 0 V to 1.8 V in steps of 25 mV and 50 mV and, for the NMOS, over VSB from 0 V to 1.25 V in steps of 0.25 V. The PMOS table has no VSB axis, because every PMOS of the core has its source and body on VDD. The table stores the drain current, gm, gds, gmb and the gate, gate-drain, gate-source, drain-junction and source-junction capacitances per um of width, and the threshold and saturation voltages. The gate capacitances include the overlap parts (`cgso`, `cgdo`, `cgbo`), which the BSIM4 `cgg` leaves out. A third file a corner holds the sheet resistance of the two poly resistors (read on a 10 um body, ends included) and the MIM capacitance per um², from the combined library's resistor and capacitor section of that corner (hh at ss, ll at ff).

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
4. The load must give R with the pair, and its saturation current at the same VSG must exceed the stage current by the chosen headroom (1.33). At a fixed headroom the load conductance peaks at a low VSG, and the branch above the peak is taken, which keeps the most overdrive. The width is rounded to whole fingers of 2.5 um.
5. C is the next pair's gate capacitance with its gate-drain part Miller-doubled, the own pair's gate-drain part doubled, the drain junctions (the inner strips of a row of fingers should count half, as the netlist writer gives them, but `gilds::predict::drain_share` halves them a second time, so the pair's junctions count at a quarter and C is 1.6 fF low at tt, about 3 %), the load's drain junction and gate-drain part, the dummy gate and the wiring.

The coupling capacitors follow from the gates that they drive: ctail and crf2 at 15 and 10 times the gate capacitance of a tail device, crf4 at 2.5 times that of M5, and cload at 5 times the eight load gates and the replica. Their sides snap to 0.1 um. The gate bias resistors put the high-pass corner of the tail-ring coupling (ctail and the tail gate) at 27 MHz, and their length snaps to 0.1 um.

The tuning span is placed last, with every figure predicted at all five corners. The fixed share mirrors IBIAS with two fingers of 2 um, and its length is the shortest of the listed lengths that brings the slow end (VTUNE 0.3 V) to 1 / 1.18 GHz or below at every corner, provided that the loads can still carry 1.05 times the stage current there. The degeneration resistor is then the longest that keeps the fast end (VTUNE 1.5 V) at 1.45 GHz or above at every corner, found by halving from 40 um, bisecting and rounding down to 0.1 um. The two margins are larger than the 10 % that the design must keep after extraction. On this design the predictions read the slow end 4 % to 8 % low at the slow corners and the fast end 13 % to 29 % high (the ratio table below), and the margins cover that. The next longer fixed share (0.7 um) would lower the slow end by another 5 %, but the loads would then keep only 1.03 times the stage current at ff_hot, under the 1.05 chosen.

Sizing takes about 35 s on one core, most of it in the predictions of the last two steps.

## Sized core

| device | size | role |
|---|---|---|
| pair | 8 x 2 um / 0.15 um | differential pair of each stage |
| load | 1 x 2.5 um / 0.15 um | triode load, two a stage |
| tail | 2 x 2 um / 0.15 um | M1 to M4, the 2f ring |
| inject | 8 x 2 um / 0.5 um | M5 and M6, 4 times the IBIAS diode |
| replica | 1 x 1 um / 0.15 um | diode on VDD that sets the load gate voltage vlg |
| fixed | 2 x 2 um / 0.65 um | fixed share of IBIAS into the replica |
| tune | 2 x 2 um / 0.5 um | VTUNE transconductor |
| degen | 0.35 um by 7.7 um, high-resistance poly | degeneration of the tune device |
| ctail, crf2, crf4, cload | MIM 6 um, 4.9 um, 8 um and 8 um square | tail-ring coupling, RF2 and RF4 coupling, vlg to VDD |
| rgate | 0.35 um by 10.1 um, extra-high-resistance poly | gate bias of M1 to M6 |

Against the first hand sizes the fixed share is 0.65 um long instead of 0.6 um and the degeneration 7.7 um instead of 10 um, which moves the slow end down and holds the fast end. The other sizes came out as the hand sizes, or within 0.1 um of a capacitor side or resistor length.

## Predictions against the extracted core

`gilds predict` prints the ring delay and frequency at the seven VTUNE points of the tuning bench, fmin, fmax, the VTUNE of the 1.0 GHz point, the core current, the stage gain at both ends of VTUNE, the supply pushing for 100 mV (the frequency at the 1.0 GHz point with VDD 100 mV up and down, the larger change) and the margin of M5 and M6 above saturation at rest, followed by the RF4 figures of the section on the lock range and pull, the VTUNE window of RF4 lock (the predicted range at the output over the slope of the pulled ring against VTUNE, from which the vstep bench takes its move) and the RF2 figures of the section on RF2. The pushing comes from the same operating point at the moved VDD, through the output conductance of every device in the tables. No constant is fitted to ngspice results. `gilds compare` runs after `signoff run` in `make test` and fails when any prediction is more than a factor of 2 from the extracted figure at any corner, or when the predicted pull has the wrong sign. The tuning bench prints each point as `point_ghz_K` for it. In the run named above, which had no rf4 bench, every prediction was within a factor of 1.35:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| point_ghz_0 | 0.757/0.805 = 0.94 | 0.818/0.887 = 0.92 | 0.807/0.838 = 0.96 | 0.633/0.501 = 1.26 | 0.772/0.772 = 1.00 |
| point_ghz_1 | 0.761/0.81 = 0.94 | 0.818/0.887 = 0.92 | 0.817/0.847 = 0.97 | 0.634/0.503 = 1.26 | 0.792/0.796 = 1.00 |
| point_ghz_2 | 0.868/0.927 = 0.94 | 0.865/0.94 = 0.92 | 0.915/0.923 = 0.99 | 0.748/0.753 = 0.99 | 0.942/0.93 = 1.01 |
| point_ghz_3 | 1.13/1.12 = 1.00 | 1.11/1.14 = 0.97 | 1.1/1.04 = 1.06 | 1.15/1.18 = 0.97 | 1.19/1.09 = 1.09 |
| point_ghz_4 | 1.4/1.27 = 1.10 | 1.38/1.29 = 1.07 | 1.28/1.13 = 1.13 | 1.55/1.42 = 1.09 | 1.44/1.22 = 1.18 |
| point_ghz_5 | 1.57/1.34 = 1.17 | 1.49/1.33 = 1.12 | 1.41/1.19 = 1.19 | 1.79/1.52 = 1.18 | 1.64/1.3 = 1.26 |
| point_ghz_6 | 1.62/1.36 = 1.19 | 1.51/1.34 = 1.13 | 1.45/1.2 = 1.21 | 1.85/1.54 = 1.20 | 1.72/1.33 = 1.29 |
| fmin_ghz | 0.757/0.805 = 0.94 | 0.818/0.887 = 0.92 | 0.807/0.838 = 0.96 | 0.633/0.501 = 1.26 | 0.772/0.772 = 1.00 |
| fmax_ghz | 1.62/1.36 = 1.19 | 1.51/1.34 = 1.13 | 1.45/1.2 = 1.21 | 1.85/1.54 = 1.20 | 1.72/1.33 = 1.29 |
| core_ma_max | 0.55/0.547 = 1.00 | 0.527/0.526 = 1.00 | 0.542/0.54 = 1.00 | 0.553/0.551 = 1.00 | 0.569/0.565 = 1.01 |
| m56_margin_mv | 223/209 = 1.07 | 169/157 = 1.07 | 226/205 = 1.10 | 199/192 = 1.04 | 269/250 = 1.08 |
| vtune_1g | 0.801/0.774 = 1.04 | 0.81/0.76 = 1.07 | 0.794/0.836 = 0.95 | 0.826/0.815 = 1.01 | 0.747/0.79 = 0.95 |
| push_pct | 1.5/1.78 = 0.84 | 2.28/2.7 = 0.85 | 1.16/1.56 = 0.74 | 2.1/2.27 = 0.93 | 1.02/1.3 = 0.79 |

Each cell reads predicted/extracted = ratio. The worst is the pushing at ss_hot, 0.74.

The predictions miss in two ways. The fast end reads 13 % to 29 % high, where the stage gain falls to 1.4 to 2.1 and the amplitude to 0.15 V to 0.21 V, and the slow end of ff_cold reads 26 % high. There the stage gain is 5.4, the outputs swing 0.70 V (against 0.41 V to 0.46 V at the other corners) and the ring runs slower than a small-signal ring. Both come from the large-signal shape of the waveform, which the linear model leaves out. The predicted stage gain at the fast end of ff_hot is 1.41, just at the square root of 2, while the extracted core rings there at 1.34 GHz. The prediction therefore does not apply the gain condition to its frequencies and reports the gain instead.

## Tuning

| corner | fmin GHz | fmax GHz | VTUNE at 1 GHz V | core current mA | pushing % for 100 mV |
|---|---|---|---|---|---|
| tt | 0.805 | 1.362 | 0.774 | 0.547 | 1.78 |
| ss_cold | 0.887 | 1.342 | 0.760 | 0.526 | 2.70 |
| ss_hot | 0.838 | 1.204 | 0.836 | 0.540 | 1.56 |
| ff_cold | 0.501 | 1.538 | 0.815 | 0.551 | 2.27 |
| ff_hot | 0.772 | 1.334 | 0.790 | 0.565 | 1.30 |

The margins are 11.3 % on tuning_low at ss_cold and 20.4 % on tuning_high at ss_hot, against 7 % and 18 % of the hand sizes. The core current is at most 0.565 mA (ff_hot), against the 2.5 mA limit. At the slow end of ff_cold the ring runs at 0.50 GHz with a differential amplitude of 0.70 V, against 0.41 V to 0.46 V at the slow end of the other corners. The stage gain there is 5.4 and the pair steers its whole current, and the states bench finds one state at that point. The amplitude is above the 0.2 V to 0.42 V that the plan gives the shifter, which must accept it.

The extracted ring does not follow the schematic at the ends of VTUNE. The tuning bench at tt, run on the schematic and on the extracted netlist of the supply-routing change (`gilds::sim::run`, 2026-12-25), gave:

| VTUNE V | 0.3 | 0.5 | 0.7 | 0.9 | 1.1 | 1.3 | 1.5 |
|---|---|---|---|---|---|---|---|
| schematic GHz | 0.646 | 0.653 | 0.900 | 1.458 | 1.765 | 1.926 | 1.971 |
| extracted GHz | 0.805 | 0.809 | 0.924 | 1.122 | 1.268 | 1.342 | 1.362 |
| extracted, commit 81c3632, GHz | 0.805 | 0.810 | 0.927 | 1.123 | 1.268 | 1.340 | 1.359 |

The extracted ring runs faster than the schematic from 0.3 V to 0.7 V, by 25 % at the slow end, and slower above. The cause is the wiring capacitance of the tail-gate nodes g1 to g4, which the sizing does not count and which weakens the mixing of the tail ring (`doc/layout.md`, section on the frequency against the schematic). The supply routing is not the cause: the extracted netlist of commit 81c3632, with the earlier routing, gave the same frequencies within 0.3 %. The item stands in the `gilds:sizing` row of `signoff/pending`.

## Supply pushing

The plan asks for pushing below a third of the RF4 half range. The extracted core moves by 1.3 % to 2.7 % for 100 mV. Against an 8 % range that budget would be about 1.3 %, but the measured RF4 ranges (the section on the lock range) give a third of the half range of 3.5 % at ss_hot, 4.5 % at ff_hot and at least 6.3 % at the other corners, and the pushing lies inside it at every corner. The vstep bench holds the divider locked by 4 at 4.0 GHz while VDD steps down by 100 mV with a 100 ps edge and back up 200 output cycles later, and counts the input periods by which the output crossings move against the input (the section on the supply step). It counted none at any corner. A study with throw-away decks on the schematic at tt split the cause. It ran on the earlier sizes with the fixed share 0.5 um long and no wiring capacitance, at VTUNE = 0.52 V (the 1 GHz point of those sizes), and its decks are not in the repository. With vlg held at a fixed distance below VDD the ring alone slows by 2.2 % for 100 mV, and with the tail currents also ideal it slows by 0.6 %. The replica voltage itself rises by 3.4 mV for 100 mV, because the fixed-share device sits at vlg, about 0.6 V, where its output conductance lets the current rise by 1.2 % for 100 mV. At a sensitivity of about 0.7 % for each mV on the load gates, that gives the measured rise. A longer fixed device (2 um) did not help, because vlg leaves it too little drain voltage to saturate. The table-based sizing predicts 1.0 % to 2.3 % for the present sizes (the ratio table above) but does not size against the pushing yet.

## RF4 lock range and pull

The RF4 prediction follows the input through the two mixing steps of the reference paper, Progressive Mixing Injection Locked Frequency Divider, section II: the 4f input mixes with the 2f of the ring in the tail transistors M1 to M4, and the 2f product mixes with f in the ring pairs. The paper gives the mixing order but no formula for the lock range, so every step below is derived here from the device tables at the rest point of the ring. Only the form of Adler's equation is taken from a source.

1. RF4 (rf4_amp of the limits file, 0.2 V peak per side) reaches the gate of M5 through crf4, against the gate capacitance of M5 and the bias resistor rgate, whose far end sits on the IBIAS diode and is taken as ground. The gate amplitude is v = A ω Cc R / √(1 + (ω R (Cc + Cg))²) at 4.0 GHz, 0.14 V to 0.15 V.
2. The drain current of M5 is read at eight phases of half a cycle of that sine, with the drain held at sa, and a Fourier sum gives its mean and its fundamental i4. The current is far from linear in the gate voltage, so i4 comes to 0.86 to 1.09 times the mean, and at the free-running 1.0 GHz point the mean is 11 % to 22 % above the current at rest.
3. i4 divides at sa between the sources of M1 and M3, with a conductance of twice gm + gmb + gds of M1, and the node capacitance (cgs and csb of M1 and M3, cdb of M5), with gds of M5 as a loss. The sources take 95 % to 97 % of it.
4. M1 and M3 are a differential pair on sa whose gates carry the 2f of t2 and t4 in antiphase. The 2f at a tail node is the second harmonic of the common source of a ring pair with a constant tail current and the ring amplitude on its gates, solved from the table at eight phases of a quarter cycle, and ctail shares it with the gate of M1 and rgate (35 mV to 49 mV at the gates). The share of the M5 current that the pair steers, (i1 − i3) / (i1 + i3), is solved in the same way, and its first harmonic S1 at 2f is 0.26 to 0.49. The 4f current times the S1 / 2 cos 2ωt part of each device's share leaves each of M1 and M3 a 2f current of i2 = i4 S1 / 4.
5. i2 divides at the tail node between the pair and the node capacitance (cgs and csb of the pair, cdb and the coupled gate of the tail device) in the same way as in step 3. The pair steers its tail current by its own share P(θ) = P1 cos θ + P3 cos 3θ + ... of the ring amplitude. A 2f current of phase φ gives a fundamental of (i2 / 2)(P1 e^{jφ} + P3 e^{−jφ}), whose part in quadrature with the stage's own fundamental I P1 is at most i2 (P1 − P3) / 2. The injection of one stage, against the stage current I, is therefore K = i2 (P1 − P3) / (2 I P1).
6. The ring amplitude A is the one at which a stage gives back its input, I P1(A) R / √2 = A, with R the small-signal resistance of an output and 1 / √2 the magnitude of a single pole at 45 degrees. Where the stage gain is under √2 no amplitude solves it, the ring is predicted not to run and the lock range is 0. The amplitude comes to 0.29 V to 0.33 V, against the 0.38 V and 0.28 V that the extracted core gives at VTUNE 0.7 V and 0.9 V at tt (the tuning bench of the run named above).
7. Each of the four single-pole stages turns the phase by θ = atan(ω R C) = 45 degrees, and its phase slope is dθ/dω = R C / (1 + (ω R C)²) = sin 2θ / (2 ω0) = 1 / (2 ω0). The loop of N stages has the slope N sin(2π/N) / (2 ω0), so its effective quality factor, Q = (ω0 / 2) |dΦ/dω|, is N sin(2π/N) / 4, exactly 1 for four stages. An injection that turns the current of every stage by K sin ψ moves the loop phase by N K sin ψ, and the phase ψ of the output against the input follows Adler's equation, dψ/dt = Δω − ω0 (N K / 2Q) sin ψ, which locks while |Δω| ≤ ω0 N K / 2Q. The form of the equation and its lock condition are those of Adler's Equation (SciencePedia, section Key Takeaways), and Injection-locked oscillators (IEEE Technology Navigator, section Injection Locking Principles) states that the range rises with the injection and falls with Q. The coupling ω0 N K / 2Q of this ring is derived here. The full lock range is 100 N K / Q = 400 K percent of the output frequency, and the division by 4 keeps it the same fraction of the 4.0 GHz input.
8. The higher mean current of M5 and M6 (step 2) drops more voltage across the triode loads, which raises their resistance and slows the ring at every VTUNE (at tt and the free-running 1.0 GHz point, R rises by 8 % and the ring slows by 7 %). `vtune_lock` is the VTUNE at which the ring, at that mean current, runs at 1.0 GHz, and the lock edges lie at 4.0 GHz (1 ∓ range / 200) there. The pull is `vtune_lock` less `vtune_1g`.

`gilds predict` gave for the present sizes:

| corner | RF4 at the gate V | i4 over mean | amplitude V | K | lock range % | lower edge GHz | upper edge GHz | vtune_1g V | vtune_lock V | pull mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.143 | 0.98 | 0.314 | 0.103 | 41.0 | 3.180 | 4.820 | 0.801 | 0.854 | 52 |
| ss_cold | 0.148 | 1.09 | 0.328 | 0.139 | 55.7 | 2.887 | 5.113 | 0.810 | 0.898 | 88 |
| ss_hot | 0.149 | 0.88 | 0.288 | 0.057 | 23.0 | 3.541 | 4.459 | 0.794 | 0.836 | 42 |
| ff_cold | 0.136 | 1.07 | 0.330 | 0.152 | 60.7 | 2.785 | 5.215 | 0.826 | 0.883 | 57 |
| ff_hot | 0.138 | 0.86 | 0.288 | 0.065 | 26.1 | 3.477 | 4.523 | 0.747 | 0.780 | 33 |

The hot corners have the smallest range. There the 4f current is a smaller share of the mean (0.86 and 0.88), the gates of the tail ring carry less 2f, and the tail ring steers less (S1 of 0.26 and 0.29, against 0.45 and 0.49 at the cold corners). N K reaches 0.6, well beyond the weak injection for which Adler's equation holds, so the ranges are estimates within the factor of 2 that the comparison allows. The prediction leaves out the 2f current that the tail ring steers from the mean current of M5 on its own, which adds to the stage's own fundamental, the third harmonic of the tail ring's share, and the 4f swing of sa.

`gilds compare` holds the lock range (row `rf4_lock_range`) within a factor of 2 and the pull, `vtune_lock` of the rf4 run.log less `vtune_1g` of the tuning run.log, to a ratio of 0.5 to 2 with the same sign. A measured lock range of 0, the failing value of the rf4 bench, counts as a miss of the range and of the pull at that corner, and the other corners are compared as usual. The rf4 bench seeks each edge no further than 20 % from 4.0 GHz, so a range above about 39.6 % is reported at the end of the bracket and understated. At ss_cold and ff_cold the predicted range is above that, and the comparison there holds the prediction against a lower bound.

The rf4 bench gave in the sign-off run of `.ci/run` on commit 3104b03 (a fresh clone, 2026-12-24, six cores):

| corner | lower edge GHz | upper edge GHz | lock range % | centre % | VTUNE of lock V | window V | pull mV |
|---|---|---|---|---|---|---|---|
| tt | 3.208 (bracket) | 4.710 | 37.9 | −2.7 | 0.863 | 0.675 to 1.050 | 88 |
| ss_cold | 3.208 (bracket) | 4.791 (bracket) | 39.6 | 0.0 | 0.863 | 0.600 to 1.125 | 101 |
| ss_hot | 3.540 | 4.366 | 20.9 | −5.7 | 0.919 | 0.750 to 1.088 | 81 |
| ff_cold | 3.208 (bracket) | 4.791 (bracket) | 39.6 | 0.0 | 0.900 | 0.750 to 1.050 | 86 |
| ff_hot | 3.377 | 4.428 | 26.9 | −9.2 | 0.844 | 0.713 to 0.975 | 53 |

An edge marked bracket locked at every step, so the range there is at least the printed one. rf4_lock_range (8 %) holds at every corner, and so does the stretch row (15 %). The project's goal of 25 % at the worst corner is not met: ss_hot gives 20.9 %. The centre of the range sits below 4.0 GHz at every corner where both edges were found, within the middle half that rf4_centre asks for. The same run's `gilds compare` gave, as predicted/extracted = ratio:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lock_range_pct | 41/37.9 = 1.08 | 55.7/39.6 = 1.41 | 23/20.9 = 1.10 | 60.7/39.6 = 1.54 | 26.1/26.9 = 0.97 |
| pull_v | 0.0524/0.0878 = 0.60 | 0.0883/0.101 = 0.87 | 0.0424/0.0809 = 0.52 | 0.0571/0.0855 = 0.67 | 0.0325/0.0527 = 0.62 |

The pull is predicted low at every corner, by a factor of 0.52 at ss_hot, just inside the limit. The measured VTUNE of lock is the middle of a window whose ends are resolved to 37.5 mV, so it carries up to about 19 mV of its own error.

With the wire from t1 to ctail4 opened (the layout patch of the LVS fault, entry `tail_wire_open_lock`), the same run measured 32.8 % at tt, 39.3 % at ss_cold, 17.0 % at ss_hot, 39.6 % at ff_cold and 20.4 % at ff_hot. Three of the four 2f drives of the tail ring still steer the M5 and M6 current, and the range stays far above the 8 % of rf4_lock_range, so that row cannot catch the open wire and LVS alone does. The entry stays in `signoff/pending` with these figures.

## RF2 lock range and pull

RF2 (rf2_amp of the limits file, 0.2 V peak per side) reaches the gates of M1 and M3 through crf2. The rf2 bench drives RF2P and RF2N with RF4 at rest, seeks the VTUNE window of 2.0 GHz and then each edge by 7 bisection steps between 2.0 GHz and 35 % away, and reads the lock by 2 with the same lock test as the rf4 bench.

The prediction (`gilds::predict::inject2`) follows the rf4 chain from its fourth step, at the free-running 1.0 GHz point:

1. RF2 at the gate of M1 is the share A ω Cc R / √(1 + (ω R (Cc + Cg))²) at 2.0 GHz, with Cg the gate capacitance of M1 and the tail capacitor ctail, whose far end sits on the low-impedance tail node: 76 mV to 77 mV at every corner.
2. M1 and M3 are a differential pair on sa that carries the rest current of M5. RF2 drives their gates in antiphase with twice that amplitude, and the steered share has a first harmonic S1 at 2f of 0.58 (ss_hot) to 0.79 (ff_cold) (solved from the tables as in step 4 of the rf4 chain). Each of M1 and M3 then carries a 2f current i2 = I5 S1 / 2, with I5 the current of M5 at rest.
3. Steps 5 to 7 of the rf4 chain carry i2 into the pair and give the injection K of one stage. RF2 injects stages 1 and 3 only, so Adler's full range is 100 · 2 K / Q percent, with Q = 1 for four stages.
4. The mean currents of M1 and M3 remain those of M5, so the rest point of the ring does not move and the predicted pull is none.

`gilds predict` gave for the present sizes:

| corner | K | RF2 lock range % |
|---|---|---|
| tt | 0.381 | 76.1 |
| ss_cold | 0.428 | 85.5 |
| ss_hot | 0.302 | 60.4 |
| ff_cold | 0.450 | 90.1 |
| ff_hot | 0.329 | 65.8 |

K of 0.3 to 0.45 is far beyond the weak injection of Adler's equation, so these are estimates only.

In the sign-off run of the tree of this change (`signoff run -j 5` on a copy of the working tree, 2026-12-24, before its commit) the rf2 bench locked at both ends of its bracket at every corner: edges 1.302 GHz and 2.697 GHz, a range of 69.8 % (at least), centre −0.06 %. Every run of its VTUNE search locked too, so the window of 2.0 GHz spans the whole search, 0.3375 V to 1.4625 V, and the bench works at its middle, 0.9 V. rf2_lock_range (20 %) and the project's goal of 40 % are met at every corner, by a lower bound. The comparison of the predicted range (60 % to 90 %) with 69.8 % is a comparison with a lower bound, so `gilds compare` holds the RF2 range to a factor of 2 of that bound (ratios 0.87 at ss_hot to 1.29 at ff_cold) and does not decide it. Nor can the pull be measured: with the window over the whole search, `vtune_lock` of the rf2 bench is the middle of the search at every corner. Both stay open under `gilds:sizing` in `signoff/pending`.

A run outside CI widened the bracket to find the true range: the generated rf2 deck with 80 % in place of 35 % at both ends of the bracket, edited in a copy of the tree and run by `signoff sim signoff/pmilfd4.toml rf2` at five corners (2026-12-24). The edge steps are then 12.5 MHz.

| corner | lower edge GHz | upper edge GHz | lock range % | centre % | predicted over measured |
|---|---|---|---|---|---|
| tt | 1.064 | 3.421 | 105.1 | 10.3 | 0.72 |
| ss_cold | 0.914 | 3.596 (bracket) | 119.0 (at least) | 9.5 | 0.72 |
| ss_hot | 1.114 | 3.021 | 92.3 | 3.5 | 0.65 |
| ff_cold | 1.026 | 3.596 (bracket) | 111.2 (at least) | 12.1 | 0.81 |
| ff_hot | 1.252 | 3.159 | 86.5 | 10.8 | 0.76 |

The prediction reads 0.65 to 0.76 of the measured range where both edges were found, within the factor of 2, and low as the RF4 pull is. At ss_cold and ff_cold the upper edge still lies at the bracket, and since a range can't exceed 200 % the ratio there lies between 0.43 and 0.81, which this run does not decide. The whole VTUNE span locks at 2.0 GHz at every corner in this run too.

## Supply step

The vstep bench locks the core by 4 at 4.0 GHz at the first VTUNE of the rf4 search that passes the lock test, then steps VDD down by vstep (100 mV) with an edge of tedge (100 ps) once the lock test has passed, holds it for 200 output cycles, steps it back up and runs 200 more. It reads the phase of every output crossing against the input in input periods, from the last crossing of the lock test, and counts a slip each time the phase rounded to whole input periods changes. The lock test runs again over the last 20 cycles of each window, whose last crossing must come within 1.5 output periods of the window's end. A slip or a failed window moves VTUNE toward the middle of the lock window, up where the output runs late and down where it runs early, by 0.05 V, a quarter of the narrowest predicted VTUNE window of RF4 lock (0.208 V at ff_hot, `gilds predict`), at most twice. The bench prints 0 only if the divider was locked before the step and neither window slipped or failed, and 1,600 (the input periods of both windows) with the reason where it cannot measure.

In the sign-off run of the tree of this change named in the section on RF2, every corner locked at the first search run, VTUNE 0.9 V, and counted no slip:

| corner | pushing % for 100 mV | a third of the RF4 half range % | slips | phase at most, input periods |
|---|---|---|---|---|
| tt | 1.77 | 6.35 | 0 | 0.022 |
| ss_cold | 2.69 | 6.65 | 0 | 0.013 |
| ss_hot | 1.56 | 3.48 | 0 | 0.033 |
| ff_cold | 2.27 | 6.65 | 0 | 0.021 |
| ff_hot | 1.29 | 4.49 | 0 | 0.022 |

The phase moves by at most a thirtieth of an input period, against the half period at which a slip is counted. At 0.9 V the ring sits well inside its VTUNE window at every corner (the rf4 windows of the same run lie between 0.60 V and 1.125 V), and the pushing is under half of a third of the RF4 half range at every corner (at ss_cold and ff_cold that third rests on a range at the bracket and is a lower bound), so the load bias needed no change for this step. The fixed share and the VTUNE transconductor, whose output conductance the section on supply pushing names as the cause of the pushing, were left as sized.

The project's goal is no slip for a 150 mV step. `signoff sim signoff/pmilfd4.toml vstep --at vstep=0.15` on the same tree (2026-12-24, outside CI) counted none at any corner; the phase moved by at most 0.036 (tt), 0.026 (ss_cold), 0.055 (ss_hot), 0.029 (ff_cold) and 0.035 (ff_hot) input periods, again at VTUNE 0.9 V.

## Tail ring and headroom

The gates of M1 to M4 are coupled from the tail nodes by 6 um by 6 um MIM capacitors (about 75 fF at tt) and biased through 0.35 um by 10.1 um extra-high-resistance poly (about 74 kOhm at tt) from vb2. vb2 is the gate of the diode `gbias` (1 um / 1.5 um), fed with about 40 uA by a PMOS mirror of an IBIAS copy. The source node of each tail pair is vb2 less the gate-source voltage of M1, which leaves M5 and M6 in saturation.

At ss_cold, where the thresholds are highest, the headroom bench gives at rest the tail node t1 at 0.74 V, sa at 0.32 V and vb2 at 1.31 V. The drain of M5 sits 157 mV above its saturation voltage (the row `m56_saturation` asks for 50 mV), and M1 to M4 keep at least 311 mV. The least margin of M5 and M6 at any corner is the 157 mV at ss_cold, and the tail ring devices have the least margin at ss_hot, 161 mV. The sizing predicts 169 mV for M5 and M6 at ss_cold.

## Order of the tail-ring connections

The tail nodes carry the second harmonic 90 degrees apart. The 2f ring must run in the same phase order, so that M1 to M4 reinforce it. `bin/gilds order` runs the schematic free-running at tt with VTUNE = 0.9 V in both connection orders and prints the phase of the second harmonic at each tail node and each tail-ring gate against t1. The run of 2026-12-23 printed:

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

Every kick is a current triangle 20 ps wide. A kicked run lasts 40 ns and is read over five cycles from 28 ns. After the VDD ramp the gates of M1 to M6 charge through their 57 kOhm bias resistors, and the frequency settles with a time constant of 20 ns to 25 ns, so a ramped run lasts 150 ns and is read from 138 ns. The bench runs at a 20 ps maximum step. At tt its figures moved by 0.001 points of spread and 0.02 mV of offset against a 10 ps step, under 1 % of their limits.

| corner | spread % | at VTUNE V | largest offset mV |
|---|---|---|---|
| tt | 0.008 | 0.3 | 1.08 |
| ss_cold | 0.028 | 1.5 | 0.92 |
| ss_hot | 0.051 | 0.3 | 0.42 |
| ff_cold | 0.216 | 0.3 | 2.49 |
| ff_hot | 0.011 | 0.3 | 0.36 |

At ff_cold and VTUNE 0.3 V the kicked runs are still settling when they are read. On the hand sizes (the sign-off run of commit 9e9c012, spread 0.234 %) they gave 0.6220 GHz and the ramped run 0.6206 GHz, while runs of 200 ns at a 10 ps step, outside the bench, settled the 2 aC start at 0.6168 GHz and the VDD ramp at 0.6167 GHz, so most of the spread there is the settling of the kicked runs. The offset at the same point is 2.45 mV to 2.49 mV for all seven starts and comes from the extracted layout. On the hand sizes the schematic at tt (`signoff sim signoff/pmilfd4.toml states --corner tt --schematic`) gave a spread of 0.089 % and an offset of 0.16 mV.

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

## Simulator set-up

The kit's ngspice start-up file (`libs.tech/ngspice/spinit`) sets `ngbehavior=hsa`, and the sign-off runs read it. The project's own runs (`gilds::sim::run`, behind the unit tests and `bin/gilds order`) now copy it into their run folder too. Without it, 200 ns runs of the extracted core at ff_cold and VTUNE 0.3 V settled at 0.679 GHz against 0.617 GHz with it, and vlg sat 2.6 mV lower at rest. The part of the models that the mode changes was not traced.

## Predicted catch of the load-doubling fault

The fault `pmos_load_double` is a patch that makes `gilds size` double the finger count of the loads after it has sized them, so the loads are 2 x 2.5 um and every other size stays. Before the entry was planted, `gilds predict` on the sizes of a copy with the patch applied gave:

| corner | slow end GHz | fast end GHz | stage gain, slow end | stage gain, fast end |
|---|---|---|---|---|
| tt | 1.924 | 3.391 | 1.51 | 0.85 |
| ss_cold | 2.094 | 3.226 | 1.49 | 0.96 |
| ss_hot | 1.915 | 3.041 | 1.27 | 0.79 |
| ff_cold | 1.844 | 3.903 | 1.83 | 0.86 |
| ff_hot | 1.843 | 3.587 | 1.31 | 0.67 |

The doubled conductance halves R against an unchanged C, so a ring that still runs does so at about twice the frequency, and the slow end lies above 1.0 GHz at every corner. The stage gain at the fast end falls below the square root of 2 at every corner and at the slow end at ss_hot and ff_hot too, so the fast end is predicted to stop. Either way tuning_low fails at all five corners, through a void sweep (99 GHz) where a point stops and through an fmin above 1.0 GHz elsewhere. The fault run inside the sign-off run bore this out. The fast end stopped at every corner: points 3 to 6 at tt and ss_cold, 4 to 6 at ff_cold, and all seven at ss_hot and ff_hot, the two corners where the predicted gain at the slow end is under the square root of 2 as well. Where the slow end still ran it gave 1.52 GHz (tt), 1.61 GHz (ss_cold) and 1.58 GHz (ff_cold), 16 % to 30 % under the prediction, and tuning_low read the failing value 99 GHz at all five corners.

## Predicted catch of the M5 and M6 quarter-width fault

The fault `m56_quarter` is a patch that makes `gilds size` cut the finger count of M5 and M6 to a quarter after it has sized them, so they are 2 x 2 um with the gate bias still from the IBIAS diode, and every other size stays. `gilds predict` on a copy of the sizes with M5 and M6 at 2 x 2 um gave:

| corner | core current mA | stage gain, slow end | stage gain, fast end | RF4 at the gate V | i4 over mean | ring runs | lock range % |
|---|---|---|---|---|---|---|---|
| tt | 0.267 | 0.85 | 0.51 | 0.182 | 1.14 | no | 0 |
| ss_cold | 0.251 | 0.86 | 0.59 | 0.184 | 1.23 | no | 0 |
| ss_hot | 0.257 | 0.71 | 0.46 | 0.184 | 1.02 | no | 0 |
| ff_cold | 0.274 | 1.01 | 0.52 | 0.179 | 1.24 | no | 0 |
| ff_hot | 0.281 | 0.71 | 0.38 | 0.180 | 1.03 | no | 0 |

M5 now matches the IBIAS diode and carries 47 uA to 49 uA instead of 185 uA to 193 uA, and each stage a quarter of its current. The pair keeps its size, so its gm falls with the current by more than the resistance of the loads, which sit deeper in triode at the smaller drop and lose a fifth to two fifths of it. The stage gain is then under √2 at all seven VTUNE points at every corner (the test `predict-m56-quarter` checks each point), and the ring is predicted not to run. Its small-signal frequency stays between 1.03 GHz and 2.09 GHz, so the linear model alone would show a running ring. The injection itself does not become weaker. The smaller gate lets crf4 put 0.18 V on it instead of 0.14 V, and the 4f current of M5 rises from 0.86 to 1.09 of its mean (the sized design at its 1.0 GHz point) to 1.02 to 1.24 (the faulted design at the middle of VTUNE, since it has no 1.0 GHz point). Finding 18 of the review expects the injection ratio to stay as it is at a fixed gate voltage, but the smaller gate raises the gate voltage, so the ratio rises a little instead. Both mixing steps need the ring's own 2f and f, so the injection cannot start a ring that does not run (derived here). The row `rf4_lock_range` is therefore predicted to fail at all five corners because the ring no longer runs: the rf4 bench sees no full swing and prints a lock range of 0, and not a smaller range.

In the sign-off run of `.ci/run` on commit 3104b03 the entry bore this out. At all five corners the first run of the rf4 bench, at VTUNE 0.9 V, gave no full swing within its start allowance, and the bench printed a lock range of 0, so rf4_lock_range failed at every corner.
