# Simulation budget

CI must end within 60 minutes on a machine that may have only two cores. The plan gives the sign-off run 50 minutes of wall time on two cores and leaves 10 minutes for the install, the build and the unit tests.

## Tuning bench on the extracted core

A tuning run is ten transient runs of 30 ns at a 10 ps maximum step: seven VTUNE points and three at the 1 GHz point (VDD at its nominal value and moved by 100 mV either way), 300 ns in all. The decks and extracted netlists that the sign-off run below left in `build/signoff/pmilfd4/spec/tuning/CORNER/` were run again one at a time, each on a core of its own (`taskset -c N ngspice -b run.sp`), outside `signoff` and without its ngspice start-up file, so pushing came out up to 0.04 points away from the sign-off figure. The extracted netlist has about 2,800 resistors and 1,000 capacitors.

| corner | CPU time s | s for each simulated ns |
|---|---|---|
| tt | 102.2 | 0.34 |
| ss_cold | 101.9 | 0.34 |
| ss_hot | 101.7 | 0.34 |
| ff_cold | 98.7 | 0.33 |
| ff_hot | 100.0 | 0.33 |

Before the sign-off configuration set the KLU solver (`[spice] options = "klu"`), a single 25 ns run at tt took 33.6 s, four to five times as long as the 7.5 s with KLU (the same deck run directly with ngspice both ways).

The plan expected 0.04 s to 0.13 s for each simulated ns on an extracted netlist, and 1 to 2 CPU-minutes for the tuning bench at five corners. The measured cost is 0.33 s a ns and 8.4 CPU-minutes, three to eight times the estimate.

## Whole sign-off run

`/usr/bin/time -v taskset -c 0,1 signoff run signoff/pmilfd4.toml -j 2` on commit efa550c, 2026-12-23:

| part | wall time |
|---|---|
| lock, DRC, LVS, extraction | about 12 s |
| spec (tuning and headroom at five corners) | 276 s |
| faults (pmos_load_double re-runs tuning_low at five corners, tail_wire_open_lvs runs LVS) | 386 s |
| whole run | 11 min 3 s, 851 CPU-s |

## Set against the plan's table

| item | plan, CPU-minutes | measured, CPU-minutes |
|---|---|---|
| tuning at five corners | 1 to 2 | 8.4 |
| faults re-running tuning | 1 to 3 (with duty) | about 6 for pmos_load_double |
| DRC, LVS and extraction of the clean build | 3 to 5 | under 1 |

## Start-state bench

A start-state run is 21 transient runs at a 20 ps maximum step: at each of three VTUNE points, six kicked starts of 43 ns and a VDD ramp of 153 ns, 1,233 ns in all (40 ns, 150 ns and 1,170 ns until the re-sizing of 2026-12-25, which the figures of this section were measured on). The 20 ps step halves the cost against 10 ps, and it moved the figures at tt by under 1 % of their limits (`doc/sizing.md`). A start that does not oscillate ends the run, so a failing design costs a few runs only. The times below are those of each corner's ngspice process inside the sign-off run of `.ci/run` on commit 9e9c012 (2026-12-24), two at a time on two cores.

| corner | states s | tuning s |
|---|---|---|
| tt | 337 | 145 |
| ss_cold | 378 | 148 |
| ss_hot | 329 | 166 |
| ff_cold | 356 | 168 |
| ff_hot | 285 | 176 |

The tuning deck took 151 s at tt when run alone on one core on 2026-12-24, against the 102 s of 2026-12-23 in the table above, so this machine ran about 1.5 times slower per simulated ns on the second day. The states bench costs about 0.3 s a simulated ns at 20 ps, about as much as the tuning bench at 10 ps. At 10 ps the same bench took 601 s to 872 s a corner in a sign-off run on the same machine, and the whole run took 53 minutes.

## Whole sign-off run on commit 9e9c012

`.ci/run` on a fresh clone with an empty HOME under `taskset -c 0,1`, 2026-12-24, ended with 55 passed and 0 failed in 36 min 42 s of wall time and 3,572 CPU-s.

| part | wall time |
|---|---|
| unit tests, build, extraction and start-up test | about 5 min |
| lock, DRC, LVS, extraction | about 13 s |
| spec (tuning, headroom and states at five corners) | 1,281 s |
| faults (pmos_load_double re-runs tuning_low, held_kick re-runs state_spread, tail_wire_open_lvs runs LVS) | 606 s |

The fault `pmos_load_double` took 1,084 CPU-s against the 803 CPU-s of the clean tuning bench, and the reason was not looked into. The tuning bench carries on through every point after a dead one. The `held_kick` fault took 282 CPU-s, because the start-state bench stops at its first dead start.

At 0.33 s a simulated ns the benches still to come would not fit. The rf4 and rf2 benches (800 ns at five corners each), vstep (500 ns at five corners), duty (100 ns at 25 points) and the faults that re-run rf4 come to about 120 CPU-minutes, a wall time of about an hour on two cores. Those benches must therefore be planned by count at this cost: shorter searches and windows, fewer runs in the fault entries, and a cheaper extracted netlist where its accuracy allows it.

## Tables, sizing and predictions

`make` sweeps the tables before it sizes the core. A table run is twenty ngspice processes, four at each corner: the NMOS with six VSB values, ten geometries and 2,701 bias points each, the PMOS with three geometries, the passive parts, and the junction probes (ten devices at 41 reverse biases). Before the re-sizing of 2026-12-25 it was fifteen, with nine NMOS geometries and no junction probes. `gilds tables` runs them side by side on the cores that `nproc` reports and then writes the tables in Tcl, which takes most of its time. Sizing and the predictions run in tclsh on one core from the tables.

| step | wall time | CPU time | run |
|---|---|---|---|
| `gilds tables`, eight cores | 78 s | 164 s | `time tclsh bin/gilds tables`, 2026-12-24 |
| `gilds tables`, eight cores, after the re-sizing | 135 s | 276 s | `/usr/bin/time tclsh bin/gilds tables`, 2026-12-25, the machine otherwise idle |
| `gilds size` | 33 s | 33 s | `time tclsh bin/gilds size`, 2026-12-24 |
| `gilds predict` | 24 s | 23 s | `time tclsh bin/gilds predict`, 2026-12-24 |
| `gilds compare`, the predictions included | 23 s | 22 s | `time tclsh bin/gilds compare`, 2026-12-24 |

## Whole CI run on commit b6ecf5b

`.ci/run` on a fresh clone with an empty HOME, 2026-12-24, on all eight cores of this machine (`signoff run -j 8`), ended with 101 passed and 0 failed in 23 min 54 s of wall time and 4,397 CPU-s (73 CPU-minutes). The sign-off parts are the times that `signoff run` printed, and the last row is the rest of the wall time.

| part | wall time |
|---|---|
| lock, DRC, LVS, extraction | about 12 s |
| spec (tuning, headroom and states at five corners) | 566 s |
| faults (pmos_load_double rebuilds and re-runs tuning_low, held_kick re-runs state_spread, tail_wire_open_lvs runs LVS) | 316 s |
| everything else: unit tests, the build with tables and sizing, the table, sizing and prediction tests, `gilds compare`, extraction and the start-up test | about 540 s |

## Whole CI run on two cores, commit ac0f4d9

The same `.ci/run` under `taskset -c 0,1` (`signoff run -j 2`) on commit ac0f4d9, which changes only documents and one comment against b6ecf5b, ended with 101 passed and 0 failed in 44 min 12 s of wall time and 4,213 CPU-s, the same figures and ratio table as the run above.

| part | wall time |
|---|---|
| lock, DRC, LVS, extraction | about 12 s |
| spec (tuning, headroom and states at five corners) | 1,424 s |
| faults | 616 s |
| everything else: unit tests, the build with tables and sizing, the table, sizing and prediction tests, `gilds compare`, extraction and the start-up test | about 600 s |

Against the 36 min 42 s of commit 9e9c012 on two cores, the tables, the sizing and their tests add about 5 minutes, and the spec part took 143 s longer. The run leaves about 16 minutes of the hour for the rf4, rf2, vstep and duty benches, which need more by the estimate above, so their levers (the 20 ps step and `alter` on the sources) remain the first work of the rf4 bench.

## Step and source levers

Both levers of the plan were measured on the extracted core of the present sizes on 2026-12-24, each ngspice process on a core of its own while other runs shared the machine, so the CPU times compare only within a table.

The tuning deck of commit 2d375bd was run at every corner as it is (10 ps) and with its maximum step set to 20 ps. The 20 ps step halved the cost and moved no figure by more than 0.4 % of its limit.

| corner | CPU s, 10 ps | CPU s, 20 ps | fmin GHz, 10 / 20 ps | fmax GHz, 10 / 20 ps | start ns, 10 / 20 ps | core mA, 10 / 20 ps |
|---|---|---|---|---|---|---|
| tt | 169 | 95 | 0.8051 / 0.8052 | 1.3622 / 1.3595 | 2.696 / 2.697 | 0.5473 / 0.5473 |
| ss_cold | 198 | 94 | 0.8868 / 0.8862 | 1.3418 / 1.3388 | 2.033 / 2.031 | 0.5264 / 0.5264 |
| ss_hot | 169 | 89 | 0.8377 / 0.8369 | 1.2037 / 1.2018 | 3.821 / 3.824 | 0.5403 / 0.5403 |
| ff_cold | 195 | 99 | 0.5014 / 0.5025 | 1.5382 / 1.5345 | 1.849 / 1.847 | 0.5510 / 0.5510 |
| ff_hot | 189 | 89 | 0.7724 / 0.7726 | 1.3339 / 1.3316 | 5.016 / 5.029 | 0.5648 / 0.5648 |

The largest change is 3.7 MHz on fmax at ff_cold, 0.37 % of the 1.0 GHz limit. VTUNE of the 1.0 GHz point moved by 2.2 mV at most and the pushing by 0.012 points at most. The tuning bench has run at 20 ps since commit 3104b03.

The rf4 deck of commit 3104b03 (24 runs at tt), as it stood before its last change, which touched only the lines that print failing values and are not reached at tt, was run by `signoff sim` at 20 ps and directly with ngspice at 10 ps. Every one of its 24 runs took the same decision at both steps, and the printed figures are equal to the last digit (lock edges 3.20825 GHz and 4.70955 GHz, 37.9221 %, VTUNE of lock 0.8625 V, window 0.675 V to 1.05 V). The lower edge lies at the end of the bracket in both, so at tt that edge compares only the bracket. The run took 264 s at 20 ps and 446 s at 10 ps. The lock benches keep the 20 ps step.

Changing VTUNE with `alter` on its source, which needs no `reset`, was set against `alterparam` and `reset` in one deck each, with one and with five 5 ns runs at tt. A run cost 1.58 s with `alterparam` and `reset` and 2.10 s with `alter`, and a deck with a single run took 2.5 s to 2.8 s including the load of the models and the netlist, far from the plan's 15 s. `reset` is therefore not a cost worth removing, and the benches keep `alterparam` and `reset`.

## RF4 lock bench

A lock run lasts 8 ns for the start and 21 cycles of the input over four (10 settling, 10 observed and one spare), about 29 ns at 4.0 GHz and 1,470 time points at 20 ps. With the first search point locking, as at every corner of this design, the bench takes 24 runs: 1 search run, 4 for each end of the VTUNE window, 1 at its middle and 7 for each input edge, about 700 ns in all. A search that ends without lock stops after at most 5 runs, and a ring that gives no full swing in the first run stops after it, so a design whose ring stops costs one run a corner.


## Whole CI runs on commit 3104b03

`.ci/run` ran on two fresh clones with an empty HOME at the same time on 2026-12-24, one under `taskset -c 0,1` (`signoff run -j 2`) and one under `taskset -c 2-7` (`-j 6`), so the two shared the machine's memory and each ran slower than it would alone. Both ended with 140 passed and 0 failed, SIGNOFF OPEN and the same figures.

| part | two cores | six cores |
|---|---|---|
| spec (tuning, headroom, states and rf4 at five corners) | 2,083 s | 861 s |
| faults (pmos_load_double, tail_wire_open_lvs, m56_quarter, tail_wire_open_lock, held_kick) | 1,515 s | 1,317 s |
| whole run, wall | 74 min 36 s | 49 min 52 s |
| whole run, CPU | 117 CPU-minutes | 118 CPU-minutes |

The times of each corner's ngspice process in the two-core run, in seconds:

| run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 116 | 126 | 109 | 132 | 135 |
| rf4 | 282 | 258 | 262 | 252 | 274 |
| states | 379 | 433 | 424 | 449 | 395 |
| fault pmos_load_double (tuning) | 123 | 62 | 119 | 123 | 124 |
| fault m56_quarter (rf4) | 19 | 10 | 18 | 19 | 19 |
| fault tail_wire_open_lock (rf4) | 292 | 585 | 570 | 544 | 543 |
| fault held_kick (states) | 92 | 47 | 96 | 87 | 72 |

The two-core run here took 74.6 minutes, over the 60 that CI allows, but it shared the machine with the six-core run: the start-state bench ran 10 % to 35 % slower per corner than in the two-core run of commit ac0f4d9, which had the machine to itself. The rf4 bench and its entry tail_wire_open_lock add about 40 CPU-minutes, and tail_wire_open_lock, which the lock range cannot catch, re-runs the whole bench at every corner.

## The project's CI on commit c597de7

The project's CI ran commit c597de7 (the rf4 work with its documents) in 3,269 s, 54 min 29 s, on its two cores. The spec part took 866 s there, against 2,083 s in the two-core run above. The run failed at signoff's lock check, because the pending list held two project rows that are not on the locked list; that check takes no time and every other check still ran, so the time stands for the whole run. The rows are gone: the lock-range goal is now a `[[goal]]` of `signoff/pmilfd4.toml` with its pending row under the divider's name, and the budget row was dropped because the run was within the hour. About 5 minutes of the hour are left for the rf2 and vstep benches, so those must be paid for by shortening others by count.

The unit test files run side by side since then, as many at a time as `nproc` reports (`tests/run.tcl`), because the stand-in benches of the rf4 and states tests spend minutes on one core while the other waits.

## Two-core run on commit c855304, alone

`.ci/run` on a fresh clone of commit c855304 (the pending rows mended, the unit test files side by side) with an empty HOME under `taskset -c 0,1`, 2026-12-24, with the other six cores idle but for one stand-in test file and one single-corner `signoff sim` on one core: 140 passed, 0 failed, SIGNOFF OPEN, the same figures as the run of commit 3104b03.

| part | wall time |
|---|---|
| unit test files side by side, build, table, sizing and prediction tests | about 11 min |
| spec (tuning, headroom, states and rf4 at five corners) | 2,290 s |
| faults | 1,617 s |
| `gilds compare`, extraction and the start-up test | about 3.5 min |
| whole run | 75 min 53 s, 124 CPU-minutes |

The spec part took 2,290 s here against the 866 s of the project's CI on the same benches. The CI's machine therefore did the same work 2.6 times as fast, through faster cores, more of them, or both; its core count was not read. The hour is held to the project's CI, which took 54 min 29 s. Two cores of this machine would need about a fifth less work to fit in it.

## The rf2 and vstep benches

Both benches run the extracted core at the 20 ps step that the rf4 work chose, and both reuse its lock run: 8 ns of start allowance and 21 cycles of the divided input, 29 ns at 4.0 GHz by 4 or 2.0 GHz by 2.

- rf2: the VTUNE search (1 run at every corner, since its first run locks), one run for each end of the VTUNE window, one at the window's middle and one at each end of the 35 % bracket, all of which locked: 6 runs and 180 simulated ns a corner (four of 29 ns at 2.0 GHz, 40 ns at 1.30 GHz and 24 ns at 2.70 GHz). A window inside the span would cost 4 runs more for each end, and an edge inside the bracket 7 runs more.
- vstep: one search run of 29 ns and one run through the step of 430 ns (the lock test, two windows of 200 output cycles and one cycle more): 459 simulated ns a corner. A move costs 430 ns more, and the bench allows two; a search that needs all 5 runs costs 116 ns more.

Two counts were cut to pay for them, without dropping a corner, a window or an edge step that measures anything. Each input edge of the lock benches first tries the end of its bracket and takes its 7 bisection steps only where that end does not lock, which halved the rf4 runs at ss_cold and ff_cold (12 runs against 24 to 26) and the runs of `tail_wire_open_lock` where its range reaches the bracket. Each end of the RF2 window first tries the end of the search span, which halved the rf2 bench (6 runs against 12 with the plain bisection, with the same figures at every corner); the rf4 bench keeps the plain bisection, since its window lies inside the span at every corner and the first try would cost a run more.

The times of each corner's ngspice process in the sign-off run of the tree of this change (`signoff run -j 5` on a copy of the working tree, 2026-12-24, sharing the machine with unit test files and single-bench `signoff sim` runs, so slower than alone), in seconds:

| run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 121 | 138 | 149 | 147 | 120 |
| states | 578 | 567 | 553 | 575 | 534 |
| rf4 (runs) | 263 (19) | 171 (12) | 355 (26) | 151 (12) | 362 (26) |
| rf2, 12 runs before the window ends tried the span's ends | 184 | 196 | 148 | 195 | 151 |
| rf2, 6 runs (`signoff sim`, five corners at once) | 102 | 109 | 87 | 108 | 93 |
| vstep | 157 | 177 | 168 | 147 | 184 |
| fault tail_wire_open_lock (rf4, runs) | 373 (26) | 629 (19) | 685 (26) | 575 (12) | 454 (26) |

A lock run with both edges bisected is 26 runs and one with both edges at the bracket 12, so the bracket ends saved 14 runs at ss_cold and at ff_cold in the rf4 bench, and 7 at ss_cold and 14 at ff_cold in `tail_wire_open_lock`: 49 runs of about 30 simulated ns. The vstep bench costs 0.32 s to 0.40 s a simulated ns here, the cost of the other lock benches. With the machine shared as it was, the times of one bench vary by up to a factor of 2 between runs (`tail_wire_open_lock` at ff_cold took 575 s for 12 runs while five rf2 runs shared the machine), so the two-core CI run below stands for the budget.

## Two-core run on commit d9293bf, alone

`.ci/run` on a fresh clone of commit d9293bf (the rf2 and vstep benches) with an empty HOME under `taskset -c 0,1`, 2026-12-24, with the other six cores idle but for two unit test files run one at a time on cores of their own: 169 passed, 0 failed, SIGNOFF OPEN.

| part | wall time |
|---|---|
| unit test files side by side, build, table, sizing and prediction tests, `gilds compare`, extraction and the start-up test | 981 s |
| spec (tuning, headroom, states, rf4, rf2 and vstep at five corners) | 2,573 s |
| faults | 1,360 s |
| whole run | 82 min 16 s (4,936 s) |

The times of each corner's ngspice process, in seconds:

| run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tuning | 109 | 95 | 105 | 115 | 116 |
| rf4 (runs) | 240 (19) | 163 (12) | 317 (26) | 145 (12) | 316 (26) |
| rf2, 6 runs | 77 | 83 | 82 | 73 | 81 |
| vstep, 2 runs | 181 | 173 | 148 | 146 | 133 |
| states | 394 | 427 | 340 | 428 | 410 |
| fault tail_wire_open_lock (rf4, runs) | 540 (26) | 244 (19) | 556 (26) | 382 (12) | 408 (26) |
| fault pmos_load_double (tuning) | 130 | 59 | 141 | 143 | 136 |
| fault held_kick (states) | 80 | 43 | 96 | 97 | 74 |
| fault m56_quarter (rf4) | 23 | 14 | 16 | 19 | 23 |

rf2 and vstep took 1,177 CPU-s at five corners (396 and 781), about 590 s of wall time on two cores. Against the run of commit c855304 the spec part took 283 s longer and the faults 257 s shorter, where the bracket ends cut `tail_wire_open_lock` at ff_cold and ss_cold, and the rest of the run 110 s longer, for the rf2 and vstep test files, the RF2 and window predictions and a `gilds predict` over every corner that `gilds benches` then ran to find the move of the vstep bench. The next commit takes that move from the bench settings, where the test `predict-vstep-move` holds it to a quarter of the narrowest predicted window, so the build and the three fault builds that write benches no longer run the predictions.

The project's CI has not run this commit. Scaled as the run of commit c855304 scaled (its spec part 0.378 of the time here, the rest 1.06 of it), this run would take about 58 minutes there, inside the hour by about 2 minutes. The VSS mesh of the extracted core, which the plan's section on simulation cost names, remains the lever that would give the hour room again.

## Two-core run on commit 78512b6, alone

The same `.ci/run` on a fresh clone of commit 78512b6 (the vstep move from the bench settings, so the builds run no predictions) under `taskset -c 0,1`, 2026-12-24 and 25, with the other six cores idle: 172 passed, 0 failed, SIGNOFF OPEN, the same figures as the run of commit d9293bf. It took 81 min 25 s (4,885 s): the spec part 2,636 s, the faults 1,400 s and the rest about 835 s, about 145 s less than before. Scaled as above, about 58 minutes on the project's CI.

## Supply routing of the core and the cost a simulated ns

The extracted netlist of commit 81c3632 and that of commit e5cf548 (the supply and ground straps of `doc/layout.md`), both written by `signoff extract signoff/pmilfd4.toml pmilfd4_core`, were run side by side with `taskset -c 6 tclsh bin/gilds cost 3 OLD NEW` on 2026-12-25. The command runs the tuning deck at tt with KLU, the netlists taking turns three times, and keeps the least time of each. The time is the one from the start of the deck's control script to its end (ngspice's `rusage cputime`, which in a check run matched the process's user and system time within 0.01 s), over the 300 ns of the ten runs, so the loading of the models is left out. A `.ci/run` on cores 0 and 1 ran at the same time, and the three times of each netlist spread by up to 30 %.

| netlist | s a simulated ns | equations | non-zeroes of the matrix | of which fill-in | resistors |
|---|---|---|---|---|---|
| commit 81c3632 | 0.369 | 1,213 | 31,132 | 18,946 | 2,868 |
| commit e5cf548 | 0.325 | 1,201 | 28,935 | 18,183 | 2,140 |

| net | resistors, 81c3632 | resistors, e5cf548 |
|---|---|---|
| VSS | 1,844 | 1,273 |
| VDD | 298 | 142 |
| vlg | 28 | 34 |
| o1p to O4N, t1 to t4 | 33 to 43 each | the same |
| g5, g6 | 37 each | 37 each |
| IBIAS | 27 | 27 |
| sa, sb | 26, 25 | 26, 25 |
| vb2 | 20 | 20 |
| g1 to g4 | 7 to 9 | 5 to 7 |
| vpb, ntd, VTUNE | 8, 8, 7 | 8, 8, 7 |
| RF4P to RF2N | 1 each | 1 each |

The cost fell by 12 % and the non-zeroes by 7 %, far from the half that was the target. Probes on the extracted netlists, outside the project and at tt, showed why. With every VSS node of the old netlist merged into the grounded port, a 10 ns transient ran 2.5 times as fast, near the three times of the plan's section on simulation cost, and a 30 ns transient 1.6 to 2.5 times, as the machine's load varied. Keeping every VSS node of the new netlist but only a spanning tree of its 1,273 resistors ran within about 20 % of the merged net, so the cost lies in the loops of the net and not in its node count. Most of those loops are not supply wiring: extraction links the body terminal of each device in the deep n-well's p-well to those of the devices above and below it and to the tap rings, and the contacts of each ring side make a ladder of diffusion, local interconnect and metal 1. Three layouts of the ring contacts were tried on top of the new straps and measured with a 30 ns transient (three runs each, six netlists side by side): contacts every 2 um gave 1,516 VSS resistors and no gain, contacts every 5 um 406 resistors and about 8 %, and contacts only at the two ends of each side 238 resistors and about 12 %. Sparse contacts weaken the rings as guard rings beside noisy logic, so the rings keep their continuous contacts, and the target of half the cost is not met.

## Two-core run on commit e5cf548

`.ci/run` on a fresh clone of commit e5cf548 (the supply straps, `gilds restcheck` and `gilds cost`) with an empty HOME under `taskset -c 0,1`, 2026-12-25: 209 passed, 0 failed, SIGNOFF OPEN, with the rest-point check printed as a listed miss. For its first 20 minutes the cost measurement above ran on a third core, and the other five cores were idle.

| part | wall time | commit 78512b6 |
|---|---|---|
| spec | 2,062 s | 2,636 s |
| faults | 1,276 s | 1,400 s |
| the rest, with the rest-point check | 885 s | about 835 s |
| whole run | 70 min 23 s (4,223 s) | 81 min 25 s (4,885 s) |

The benches ran 22 % faster and the faults 9 % faster, more than the 12 % that the tuning deck alone gave above. Scaled as the run of commit c855304 scaled (spec at 0.378 of the time here, the rest at 1.06), this run would take about 51 minutes on the project's CI, which has not run it.

## Shifter bench

The shifter bench runs the extracted `cml2cmos` alone: four transient runs a corner (0.15 V and 0.85 V, common mode 1.3 V and 1.7 V) of 32 ns at a 5 ps maximum step, 10 cycles of settling, 20 observed and 2 spare, 128 simulated ns a corner. The 5 ps step resolves the edges of OUT into 20 fF, which rise in about 40 ps. The extracted shifter holds 1,121 resistors and 226 capacitors. The deck and netlist that the sign-off run of commit a1cfa90 left in `build/signoff/pmilfd4/spec/shifter/tt/` were run again with `taskset -c 0 ngspice -b run.sp`, while a sign-off run used six other cores, in 42.4 s of wall time and 22.6 s of CPU time, 0.18 CPU-s a simulated ns. The bench costs about 2 CPU-minutes at five corners, and the fault `shifter_nmos` rebuilds the project (`make all`, with the tables) and runs it again.

The core's benches now load stage 4 with two receivers of the shifter on their own supply instead of one NMOS gate each, 14 kit devices in each deck against 2 before, which moved no figure of the core outside its row.

## Two-core run on commit a4742d9, with the shifter

`.ci/run` on a fresh clone of commit a4742d9 (the shifter with its bench and fault, and the receivers as the stage-4 load of the core's benches) with an empty HOME under `taskset -c 0,1`, 2026-12-25, with the other six cores idle: 260 passed, 0 failed, SIGNOFF OPEN, in 39 min 20 s of wall time.

| part | wall time |
|---|---|
| lock, DRC, LVS, extraction of both cells | about 10 s |
| spec (the core's benches and the shifter bench at five corners) | 968 s |
| faults (six entries, `shifter_nmos` among them) | 504 s |
| everything else: unit tests, the build with tables of four transistor kinds, the table, sizing and prediction tests, `gilds compare`, extraction and the rest-point check | about 14 min |

The spec part took 968 s here against the 2,383 s of the two-core run of commit 7f815d3 on the same core benches, so the machine ran the same kind of work more than twice as fast as in that run. The figure stands for this run only and does not show that the hour holds on a slower machine.

The same run on commit 8c2e2f7, which draws the deep n-well of both cells with one proc and leaves their GDS unchanged, ended with 260 passed and 0 failed in 40 min 9 s (spec 1,002 s, faults 518 s).
Commit 0286280, which changes no output (review mends), ended the same way in 41 min 31 s (spec 1,009 s, faults 517 s).
