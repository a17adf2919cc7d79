# CI budget

CI runs `.ci/run`, which installs what it uses and calls `make check`: the builds and the pytest suite, the seven drawn-cell configurations, and `signoff run signoff/tone.toml`, whose benches run at tt, ss_cold and ff_hot with the ten mismatch samples of the pair bench and the two planted faults. The whole run must stay within 200 CPU-minutes, so that two cores finish it within 100 minutes (`make check-two-cores`) and 8 cores near 30 minutes, and no single run may take 30 minutes or more. Almost all of that time goes into ngspice transients of the whole IP.

This document gives the cost of every bench, the cuts made to reach the budget and their effect on the figures, the scheduling of `signoff run` on two cores, and the edits that other files still need.

## How the cost is measured

Compare settings by ngspice's own count of Newton iterations, which `rusage all` prints as "Total iterations". CPU seconds of runs that share a machine vary by half, and every figure here was measured on the shared 8-core machine while other work ran on it. ngspice on this machine prints no CPU time. Its "Total analysis time" is the wall time of the analysis. Two copies of one deck sharing one core each printed 12.6 s there for 6.3 s of CPU. The cpu_s figures that the README gives for the system, pair, trim and step benches are therefore wall times, which equal CPU time only when no run waits for a core. The system and bias benches now read ngspice's own CPU ticks from /proc, and the drift bench takes its children's CPU time from wait4.

Unless named otherwise, each run is one run at tt on the current design (commit "Hold the oscillator's node i on a buffered copy of the start offset"), with the deck copied under `build/ci` and `rusage all` added, and its folder lies under `build/cost`. CPU seconds are ngspice's own, and the signoff column adds signoff's own work and the post script (user and system time of `signoff sim`).

## Cost of each bench before the cuts

| Bench | Runs in CI | Newton iterations a run at tt | CPU s a run at tt | CI CPU s, all runs | Run folder |
|---|---|---|---|---|---|
| system | 5 | 400,378 | 1,898 (signoff 1,909) | 8,910 (README: 1,876, 1,721, 1,943, 1,594, 1,776) | build/cost/system_tt |
| pair | 13 | 63,732 in the transient (see below) | 399, of which the failed operating point took 31,594 iterations | 4,108 (README: 343, 312, 403, and ten samples of 282 to 331) | build/cost/pair_tt |
| drift | 3 | 415,785 in 8 runs | 1,880 | 5,753 (README: 1,890, 1,864, 1,999) | build/cost/drift_tt |
| trim | 3 | 51,037 | 102 (signoff 106) | 422 (README: 109, 95, 218) | build/cost/trim_tt |
| step | 3 | 9,182 | 23 (signoff 27) | 68 (README: 25, 22, 21) | build/cost/step_tt |
| bias | 3 | 28,435 | 220 (signoff 225) | 540 (README: about 180 a run) | build/cost/bias_tt |
| compression | 3 | 22,120 in its last transient | 11 (signoff 13) | 39 | build/cost/compression_tt |
| level_shifter | 3 | 20,775 | 0.7 (signoff 1.5) | 5 | build/cost/level_shifter_tt |
| logic | 1 | Icarus | signoff 1.1 | 1 | build/cost/logic_tt |
| flow | 1 | OpenROAD, two threads | signoff 216 | 216 | build/cost/flow_tt |
| stability, being added | 3 | 2,138 | 11 (signoff 18) | 54 | build/cost/stability_tt |
| start-up check in the pair, being added | 13 | 6,471 more in the pair's transient | about 30 more | about 410 | build/cost/pair_next_tt |
| bias fault | 3 bias runs, a copy and a build | 28,026 | 181 (signoff 185) | 570 | build/fault_bias/cpu/build/fault_bias_tt |
| logic fault | 1 | Icarus | signoff 1.1 | 2 | |
| drawn cells | 7 configurations | DRC, LVS, extraction and the rows at three corners | | 189 (bandpass 73, follower 33, ota_negative 20, ota 18, ota_damping 16, bias_source 16, integrator_cap 14) | build/cost/cells |
| builds and tests | | `make all`, `layout-check`, `extracted`, `test` | | 46 (9, 5, 18, 14) | build/buildcost |
| In all | | | | 21,331, or 356 CPU-minutes | |

The pair bench's operating point for the .ac fails on the current design, so its run at tt gives the cost of its transient only. The reworked pair deck that is being added elsewhere converges, and it holds the start-up check, a second enable at 9 us after a disable at 8 us, in a transient of 64 us in place of 60 us. At tt it took 77,757 iterations, 70,203 of them in the transient, in 328 CPU s (build/cost/pair_next_tt). The start-up check costs the 6,471 transient iterations beyond the present deck's 63,732, about 10% of a pair run.

### The bias fault

The comment in signoff/tone.toml that gives the bias bench 1,455 CPU s with the bias fault planted dates from commit "Give the bias bench a 45-minute limit for its slow run with the bias fault planted", when the benches read the schematics and the fault shortened M12 in the schematic only. That commit, exported and run at tt with its own fault, took 1,096 CPU s here (build/old02/build/bias_fault_tt). After the code step at 80 us vbias_a rang at 183 MHz with 0.6 mV peak to peak, and the last 10 us of the transient held 31,000 of its 35,729 time points. Today the fault is planted in the layout script and built with `make extracted`. With it the bias bench takes 28,026 iterations and 181 CPU s against 28,435 and 220 CPU s without it, and vbias stays flat after the code step (615 time points after 80 us). The README's 198 CPU s is right for the present design, and the comment and the 45-minute limit are out of date.

## Cuts

### Reference clock of the system bench

The 16 MHz PULSE through 100 Ohm and a 10 fF pin capacitor was replaced by a source of vdd_logic/2 (1 + tanh(11 sin wt)) through the same 100 Ohm, without the capacitor. Its edge takes 1.99 ns from 10 to 90% and 1.25 ns from 20 to 80%, the thresholds of the kit library's slews, inside the 2.51 ns that the standard cells are characterised for. The capacitor's pole with the 100 Ohm lies near 1 ps, and it only cost truncation-error steps. The deck says so.

ngspice evaluates the source only at its own time points, which are 5 ns apart over most of the run, so the input bridge registers each clock edge at the first time point past vdd_logic/2. In the run at tt that was 2.4 ns after the edge on average and 5 ns at most. Within the search this acts as up to one reference count of phase, as a real clock's phase does.

| Figure, whole system run at tt | PULSE with pin capacitor | tanh source without it |
|---|---|---|
| Newton iterations | 400,378 | 222,103 |
| Accepted and rejected time points | 128,716 and 18,786 | 48,234 and 8,879 |
| CPU s, runs made at different times | 1,898 | 998 |
| code | 13 | 13 |
| f_before_mhz | 1.01626 | 1.01614 |
| f_trimmed_mhz | 1.00252 | 1.00239 |
| f_error_pct | 0.2518 | 0.2394 |
| search_us | 136.077 | 136.077 |
| idd_ua | 117.961 | 117.964 |

The oscillator reads 0.012 to 0.013% lower with the smooth clock. The PULSE's breakpoints had cut the step near each of its edges and so also integrated the oscillator more finely. That shift lies well inside the 0.05% by which the bench's 5 ns step was chosen (design notes, Integration step of the oscillator benches). Runs: build/cost/system_tt and build/cost/system_tanh_tt.

### Tail of the system run

The run went on 25 us after done. The post script times the trimmed oscillator from 4 to 20 us after done and averaged the supply from 4 us after done to the end of the run, over a part of a cycle at the end. It now averages the supply over the whole oscillator cycles from 4 to 20 us after done, and the run ends 20 us after done. On the PULSE run cut at that point the figures were f_trimmed_mhz 1.00252 (unchanged), f_error_pct 0.251764 against 0.25175, and idd_ua 117.961 against 117.959, and 3,916 of the 128,716 time points were saved.

The whole run as committed (tanh clock, 20 us tail, no transient fallback) took 215,320 iterations and 871 CPU s at tt, 46% fewer iterations than before, and gave code 13, f_trimmed_mhz 1.00239, f_error_pct 0.2394, search_us 136.077, idd_ua 117.964 and op_fallbacks 0 (build/cost/system_final_tt). At ff_hot it trimmed from 1.1857 to 0.99891 MHz (code 3) and at 27 C and 3.3 V in the ff process from 1.2241 to 0.99701 MHz (code 1), as in the README's CI run, with 216,160 and 212,700 iterations and op_fallbacks 0 (build/cost/system_final_ff_hot). Nothing else in the deck costs iterations without buying accuracy. Of the run's 296 time points a microsecond, 62% sit at the 5 ns cap and about 30% at the comparator's edges, which the search needs.

### Drift bench

At tt the drift bench ran 8 whole-IP transients of 60 us one after another. Two of them searched the code (14 and 13), and six held it at -20, 0, 55 and 85 C and at 3.0 and 3.6 V. Three changes cut it.

The code search now runs as one transient. It starts at code 14, and once the frequency has settled the bench computes the next code from the segment law and ngspice steps the code drivers in the running circuit, as the trim search does. The oscillator then settles again within 1.1 to 3.1 us. The search at tt took one 72 us run in place of two of 60 us, and code 13 read 0.99889 MHz after the step against 0.99894 MHz from a fresh start, whose last ten cycles read 0.99890 MHz.

Each run now stops once its frequency has settled, in place of a fixed 60 us. The oscillator is timed over its last 10 cycles once every peak lies within 2% of the final amplitude and that frequency agrees within 0.003% with the one taken 5 cycles earlier. ngspice pauses every 2 us from 24 us after enable, and the bench decides whether to step the code, go on or stop. Applied to the 60 us runs of the old bench, this rule stopped them 42 to 48 us into the run and came within 0.003% of each run's last ten cycles, where the old rule, every cycle after the peaks settled, read up to 0.006% high. ngspice restarts its step after each pause, which shortens the steps a little and raised the held runs' frequencies by about 0.01% against uninterrupted runs. All runs share that shift.

The runs leave the filter half of the IP out, by an empty bandpass subcircuit ahead of the netlist. The bench measured it with and without the filter at tt and ff_hot:

| Figure | tt, with filter | tt, without | ff_hot, with filter | ff_hot, without |
|---|---|---|---|---|
| code | 13 | 13 | 1 | 1 |
| f27_mhz | 0.998887 | 0.998987 | 0.993623 | 0.993690 |
| drift_pct | 3.4462 | 3.4550 | 3.9355 | 3.9396 |
| supply_pct | 2.0863 | 2.0878 | 1.9685 | 1.9681 |
| Newton iterations | 286,470 | 283,668 | 249,588 | 254,979 |
| CPU s, side by side | 1,326 | 650 | 1,016 | 548 |

The filter moves the oscillator by 0.010% and the drift and supply figures by 0.009 and 0.002 points at tt, and by 0.007%, 0.004 and 0.0003 points at ff_hot, where its vcm ripple is largest. That is the size of the bench's own scatter between step patterns, while the filter costs about half of every run's CPU time, because it holds nearly half of the devices. The bench says so beside the empty subcircuit. Runs: build/cost/drift_next_tt, build/cost/drift_nofilter_tt, build/cost/drift_next_ff_hot and build/cost/drift_nofilter_ff_hot.

The 20 ns step stays. It was chosen by the convergence run in the design notes, and the comparator's edges hold most steps far below it anyway.

| Drift bench at tt | Before | After |
|---|---|---|
| Runs | 8 of 60 us | 7, stopping 34 to 48 us after enable, the search 72 us |
| Newton iterations | 415,785 | 283,668 |
| CPU s | 1,880 | 595 |
| code | 13 | 13 |
| f27_mhz | 0.998938 | 0.998987 |
| drift_pct | 3.4525 | 3.4550 |
| supply_pct | 2.0851 | 2.0878 |
| op_fallbacks | | 0 |

Runs: build/cost/drift_tt and build/cost/drift_final_tt (signoff/tone.toml as committed). At ss_cold the committed bench found code 26 and gave drift_pct 3.028 and supply_pct 2.277 with 359,194 iterations in 797 CPU s and no fallback (build/cost/drift_final_ss_cold).

### Squarer in the drift runs, measured and kept

The comparator's edges hold about two thirds of the time points of a drift run. Without it and the filter the bench at tt took 69,564 iterations against 283,668, but every frequency read 0.095% lower (f27_mhz 0.998038), because the comparator's edges had held the step far below the 20 ns cap, and drift_pct and supply_pct moved 0.011 and 0.009 points (build/cost/drift_nofilter_nocmp_tt). Its own effect on the oscillator cannot be told from the step's effect without a convergence run at a shorter step, so it stays in the runs.

### Dummy ota_negative of the filter core

The filter core carries a full ota_negative (88 devices) where only its input pair loads node 1. A scratch copy of the merged bandpass netlist, run as 30 us of a drift deck of the whole IP with the filter in, gave:

| Scratch netlist | Newton iterations | CPU s | Load time, s |
|---|---|---|---|
| As drawn | 25,340 | 104.6 | 84.7 |
| Input pair only (20 devices, their drains on vdd) | 25,348 | 91.7 | 74.8 |
| Without the 18 output mirror and cascode devices | 25,203 | 99.8 | 80.2 |

The iterations do not change, and each iteration costs 12% less with the input pair alone, since the device count of a whole-IP run falls by about 8%. Over the system and pair benches that would save about 1,100 CPU s in CI, and about 100 CPU s more in the trim and step benches, which simulate the filter alone. Dropping only the output mirrors saves nothing worth having. The filter core and its layout are unchanged here. Runs: build/dummy.

### Transient fallback

The system and drift decks now turn off ngspice's transient operating point (`optran 0 1 1 0 0 0`), so an operating point that gmin and source stepping miss fails the run, and both benches print op_fallbacks, which was 0 in every run above. Note that the first 0 also skips the plain Newton attempt before gmin stepping. In both benches that attempt failed before as well, and gmin stepping found the same operating point, so nothing moved.

## CI after the cuts

| Part | CPU s before | CPU s after the cuts here | After the proposed edits |
|---|---|---|---|
| system, 5 runs | 8,910 | 4,792 | 4,217 |
| pair with the start-up check, 13 runs | 4,518 | 4,518 | 3,141 |
| drift, 3 corners | 5,753 | 1,943 | 1,943 |
| trim, step, bias, compression, level shifter, logic, flow, stability | 1,345 | 1,345 | 1,245 |
| faults | 570 | 570 | 40 |
| drawn cells, builds and tests | 235 | 235 | 235 |
| In all | 21,331 (356 min) | 13,403 (223 min) | 10,821 (180 min) |

The system figure scales the CI run's 8,910 s by the iterations at tt (215,320 against 400,378). The drift figure scales 5,753 s by the iterations of the bench with the filter left out (283,668 against 415,785) and by the CPU time of one iteration without the filter against with it (2.29 against 4.63 ms, runs side by side). The cuts here take the whole run from 356 to about 223 CPU-minutes. With these cuts alone two cores would still need about 120 minutes, because the spec check holds about 12,600 CPU s, 105 minutes on two lanes, and the faults check adds about 11. The edits proposed below for other files bring the whole run to about 180 CPU-minutes. The spec check then holds about 10,500 CPU s, about 88 minutes on two lanes, and the builds, the drawn cells and the faults add about 5 minutes, inside the 100 minutes. The longest single run becomes a system run, about 17 minutes at ss and 27 C.

## Scheduling on two cores

`signoff run` takes its core count from the affinity mask (`-j` defaults to `len(os.sched_getaffinity(0))`), not from os.cpu_count, so under `taskset -c 0,1` it counts 2 cores, and `nproc` does the same for the flow. Every tool run takes one core from a pool of that size before it starts, and the spec check hands its bench runs to two threads, so at most two ngspice runs go at once. A bench's `minutes` time-out counts from its own process start, after it got its core, so a run that waits in the queue loses nothing. Each bench run therefore has a whole core, and its wall time is its CPU time.

| Bench | Longest run on one core after the cuts | Time-out |
|---|---|---|
| system | about 17 min (ss at 27 C and 3.3 V) | 50 min |
| drift | about 13 min (ss_cold) | 50 min |
| pair | about 7 min (ff_hot, with the start-up check) | 20 min |
| bias | about 4 min | 45 min |
| trim | about 4 min (ff_hot) | 40 min |
| flow | about 4 min | 30 min |
| others | under 1 min | 30 min |
| each fault's own signoff run | 3 bias runs one after another, about 10 min | 60 min |

Two things can still stretch a run. The flow runs OpenROAD with `NUM_CORES=2` while it holds one core of the pool, so for its 4 minutes three threads share two cores. The faults check runs last, both faults at once, and each gets one core (`max(1, cores // faults)`). The bias fault's nested `signoff run --only =spec -j 1` then runs the bias bench at the three corners one after another, under a fixed 60-minute limit that no configuration key changes. At the 1,455 CPU s of the old comment that nested run would have taken 73 minutes and failed the faults check on two cores, while on 8 cores it had 4 cores and ran the corners side by side. At today's 181 to 220 CPU s it takes about 11 minutes. No time-out is reached on two cores, and the fix that keeps it so is to aim the bias fault at a short bench, as proposed below.

`signoff sim signoff/tone.toml system --corner tt`, which `make run` calls, makes two identical runs at tt, because `--corner tt` moves the row function_corners onto tt without its 27 C and 3.3 V condition. CI makes only five.

## Edits proposed for other files

| File | Edit | Measured saving |
|---|---|---|
| signoff/tone.toml | system `minutes` from 50 to 30, and its comment to "about 870 CPU s a run at tt" | None. A run now takes at most about 17 minutes. |
| signoff/tone.toml | drift `minutes` from 50 to 20, and its comment to "seven runs that stop once settled, about 600 CPU s at tt" | None. A corner now takes about 13 minutes. |
| signoff/tone.toml | bias: drop `minutes = 45` and the comment on 1,455 CPU s, because the bench takes about 200 CPU s with or without the fault | None |
| signoff/tone.toml, benches/bias.sp | aim the bias fault at a short bench: move instances B and C (vbias at 3.0 and 3.6 V) into a bench of two operating points that gives vbias_supply_mv, and point bias_supply and the fault at it | about 530 CPU s of the faults check, and its nested run on two cores from about 11 minutes to well under one |
| benches/pair.sp | stop the transient once the oscillator has settled, timed over its last 10 cycles against those 5 cycles earlier within 0.003%, as the drift bench does. At tt that frequency is within 0.003% of the last 20 us from 35 us after enable, against 55 us now. | about 21% of each pair run, about 900 CPU s over 13 runs |
| cells and layout of the filter core | reduce the dummy ota_negative to its input pair | 12% of the CPU time of every whole-IP iteration, about 1,200 CPU s |
| flow/run.sh | run OpenROAD with one thread under signoff | None in CPU. It keeps a second run from sharing its core for 4 minutes. |
| README.md | check-two-cores now writes the CPU minutes too and fails past 100 minutes. The system, pair, trim and step cpu_s figures are wall times. | |
| tone_measure/bench.py | system.py and drift.py count fallbacks and read iterations themselves, so that the renamed functions being added (op_fallbacks, newton_iterations) can replace those lines once they land | |

The projection's last column takes the bias fault, the pair's settled stop and the dummy's reduction. The pair figure there takes 21% off its 4,518 s and the dummy's 12% off what is left.

## Failures met

### Pair bench's operating point at tt

On the current design the pair bench's operating point for the .ac fails at tt. Dynamic and true gmin stepping and source stepping failed, and the transient fallback stopped with "timestep too small" after singular-matrix warnings at the internal node of the oscillator vcm buffer's resistor (build/cost/pair_tt). The pair bench passed in the README's CI run, two commits earlier. The last commit added the start offset's buffer (vstart_buf), for which the deck has no node guess. The reworked pair deck being added elsewhere guesses vstart_buf, the bias core's mirror gate and vx, and shunts every node with 100 GOhm for the operating points only, and with it gmin stepping converges at tt (build/cost/pair_next_tt).

### Step restart at each pause of the drift runs

The drift runs that pause every 2 us read about 0.01% higher than uninterrupted runs of the same deck. At -20 C the paused run gave 0.99357 MHz, where the last ten cycles of the uninterrupted 60 us run gave 0.99347 MHz, and the two waveforms part at the first pause, 26 us into the run. ngspice restarts its step after each pause, and at the 20 ns step the frequency of a run depends on its step pattern by about that much. Every run, the 27 C reference included, is paused the same way, so the drift and supply figures moved only 0.006 and 0.001 points, and the pauses stay.

### Amplitudes of the drift runs

The drift runs' amplitudes read up to 7% lower than the 60 us runs' at 55 and 85 C. The centre of node i still falls by about 2 mV between 40 and 55 us, as vcm settles, and the amplitude is read against the mean of the last 10 us. The frequency check is not affected, and no row reads the amplitude.
