# Tone IP

The tone IP is a 1.00 MHz quadrature sine source and a matched bandpass receive filter for a wearable bioimpedance chip on IHP SG13G2. It runs from a 3.0 to 3.6 V supply, with its trim logic on a separate 1.2 V supply. The oscillator and the filter are gm-C circuits built from the same OTA cells on 4.46 pF cap_cmim integrators, so their frequencies move together over process and temperature.

Every OTA tail is gated by one voltage, vbias, from an all-MOS temperature-dependent source, which reaches the tails through a start ramp that the IP bypasses once it runs. vbias rises with temperature, so tail current rises as mobility falls and gm stays flat from -20 to 85 C without retrimming. Process spread is removed once, at enable, by a 5-bit tail code shared by all OTAs. A successive-approximation search in SystemVerilog sets the code by counting 16 oscillator cycles against the 16 MHz reference.

```
   en ─► level_shifter ─► en_hv ─┬───────────────────────────► bias_source ─► vbias, vcm, vstart
                                 └─► start_delay ─► ready ─────────┘              │
                                          │                                       ├─► vcm_buffer x3 ─► vcm_osc, vcm_bp, vstart_buf
                                          └──► release ──────────────► tail_ramp ◄┘        │
                                             (holds, bypass)              │ vtail          │
                                                                          ▼                ▼
                                                          quadrature oscillator   bandpass filter ◄─ vin
                                                          (4 OTAs, 2 x 4.13 pF)   (4 OTAs, 2 x 4.13 pF)
                   code_hv[4:0] ──────────────────────────────────┴──────────────┘   │      │
                        ▲                           followers ─► osc_i, osc_q   followers ─► bp_out, lp_out
              level_shifter x5                               │
                        │                    comparator (hysteretic) ─► osc_clk (1.2 V)
   clk_ref ─► trim_search (SystemVerilog, sg13g2_stdcell) ◄──┘
              code[4:0], done, error (1.2 V)
```

At enable, start_delay orders the start: ready frees the bias source's vx and vbias pull-downs (0.80 us after en at tt, bias bench, schematic, run build/bias_tt), and release, five tail-ramp time constants later, frees the hold switches that park the oscillator's and the filter's integrator nodes on vcm. The bias bench at ss_cold gives release 22.8 us after en (schematic, the run recorded in the design notes under Start current of the held OTAs). Release at tt has not been measured since the start delay was lengthened. Both delays run from resistors and capacitors of the kit and are reset by the disable.

## Getting started

The machine must have ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the OpenROAD flow scripts, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up and run the main job, the whole IP with its search at typical:

    python3 -m pip install -r requirements.txt && make run

Run the tests and the sign-off of every configuration in `signoff/`:

    make check

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make check`.

## Results at typical

Every figure below is at tt, 27 C, 3.3 V, from the whole `.ci/run` named under CI, whose run folders lie under `build/signoff/tone/spec/BENCH/tt`; the pair, step and bias figures are at code 14. The benches read the drawn cells (ota, ota_damping, ota_negative, follower, integrator_cap, bias_source) and the drawn filter core as extracted netlists, and the level shifters, comparator, start delay and vcm buffers as schematics with estimated route loads, so signoff labels these rows schematic. The Verilog-A model is not built, so no figure comes from a model.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Oscillator before the search, code 14 | 1.01619 MHz | | system |
| Oscillator after the search | 1.00249 MHz, code 13 | 0.975 to 1.025 MHz | system |
| Frequency error after the search | 0.25% | at most 2.5% | system |
| Search time after enable | 136.1 us | | system |
| Supply current, running, after done | 113.5 uA | at most 130 uA | system |
| Oscillator frequency, code 14 | 1.01429 MHz | | pair |
| Filter f0, small signal, oscillator held | 1.03442 MHz | | pair |
| Oscillator against filter f0 | 1.95% | at most 4% | pair |
| Filter Q | 3.08 | 2.25 to 3.75 | pair |
| Tone through the filter below its small-signal peak (transient) | 0.009 dB | at most 0.5 dB | pair |
| Oscillator at 90% of its amplitude after enable | not measured since the start delay was lengthened | at most 50 us | pair |
| Oscillation amplitude on node i | 65.9 mV | | pair |
| 1 MHz ripple on the filter's vcm | 0.59 mV | at most 1 mV | pair |
| Filter f0, live oscillator against held | 2e-5 % | at most 0.2% | pair |
| vbias overshoot after enable | 0.019% | at most 10% | pair |
| Largest move of node i and filter node 1 from vcm, first 5 us after enable | 67.3 and 32.0 mV | at most 100 mV | pair |
| Filter ringing 10 us after a 20 mV step | 0.0032% | at most 1% | step |
| Filter f0 at code 0 and code 31, largest step | 0.822 and 1.264 MHz, 1.77% | at most 0.975, at least 1.025 MHz, under 2% | trim |
| Level shifter delay into 30 fF of route and 15 fF of switch gates, and swing | 10.7 ns, 100% | at most 100 ns, at least 98% | level_shifter |
| vbias, and its start-up after power-up | 0.954 V; start-up at tt not measured since the start delay was lengthened | at most 20 us | bias |
| vbias from 3.0 to 3.6 V | 1.14 mV | at most 2 mV | bias |
| M12 below and M13 above their ZTC gate voltages, worst of -20, 27 and 85 C | 76.6 and 882 mV | at least 50 mV | bias |
| One ota's gm over -20 to 85 C, feed held at its 27 C value | 3.12% | at most 5% | bias |
| vbias dip and recovery at the code step from 14 to 16 | 189 mV, 0.43 us | recovery at most 1 us | bias |
| Bias source current with its divider | 12.1 uA | | bias |
| Frequency drift, -20 to 85 C, code held | 3.45% | at most 5% | drift |
| Frequency change from 3.0 to 3.6 V, code held | 2.06% (missed) | at most 2% | drift |
| Integrator OTA compression at 80 mV | 2.02% (missed) | at most 1% | compression |
| Trim search, worst final error over 28 model dies | 1.81% | at most 2.5% | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | logic (Icarus) |

At the other corners, from the same CI run: the system bench trims ss_cold from 0.8349 to 1.0043 MHz (code 28) and ff_hot from 1.1859 to 0.9990 MHz (code 3), and at 27 C and 3.3 V the ss process from 0.8550 to 1.0037 MHz (code 26) and the ff process from 1.2241 to 0.9971 MHz (code 1). Tracking is 1.55% at ss_cold and 2.69% at ff_hot. Two of the ten mismatch samples at tt miss the 4% of the specification, sample 3 at 5.16% and sample 7 at 4.65%, and the other eight give 0.66 to 2.23%. Q is 2.97 at ss_cold and 3.28 at ff_hot, where the oscillator swings 97.5 mV and the ripple on the filter's vcm is 1.07 mV, over its limit. The trim reach is 0.673 to 1.035 MHz at ss_cold and 0.965 to 1.483 MHz at ff_hot, with largest steps of 1.75% and 1.79%. The drift bench holds its code within 3.03% at ss_cold and 3.94% at ff_hot, and the supply moves the oscillator 2.26% at ss_cold (missed) and 1.96% at ff_hot. `make check` judges every corner and the ten-sample mismatch run, and what is not met yet is listed with its reason in `signoff/pending`.

## Blocks

Leaf cells are xschem schematics in `cells/`, edited directly in xschem or as text, with the reason for each size beside its device. The levels above are SPICE in `circuits/`, and the logic is SystemVerilog in `rtl/`.

| Cell | Content |
|---|---|
| bias_source | Vgs/R reference on rppd, cascoded copy into two stacked diodes that set vx above M13's ZTC point; M12 (follower from vdd, below its ZTC point) and M13 (from vbias to vss, above its ZTC point) make vbias; vcm and vstart from an rhigh divider; start-up and power-down on en, vx and vbias held down until ready |
| start_delay | two stages, each an rhigh resistor discharging a cap_cmim that the disable resets into a ratioed sense inverter without a latch: ready after about 0.8 us, then release five tail-ramp time constants later |
| tail_ramp | the OTAs' tail line vtail from vbias through 0.75 MOhm of rhigh into the tail gates (about 3.2 us), held low until ready and bypassed from release on, so the OTAs come up slowly while the vcm buffers already run |
| ota | segmented NMOS pair, 14 base units and segments of 4, 2, 1, 1/2 and 1/4 units with their own tails, one unit worth four code steps, so f = f14 (56 + code) / 70; cascoded 1:1 mirrors |
| ota_damping | the ota's input stage with 3:1 output mirrors |
| ota_negative | the same code scheme in weak inversion, gm about 1.2 times ota_damping's, which limits the amplitude |
| follower | source follower on each gm-C node, about 2.4 uA |
| integrator_cap | 4.13 pF cap_cmim with 2.02 kOhm of rppd in series, whose phase lead cancels the extracted OTAs' lag at 1 MHz |
| level_shifter | 1.2 V to vdd, cross-coupled sg13_hv PMOS with sg13_hv pull-downs |
| comparator | hysteretic PMOS-input comparator with a level-down latch onto vdd_logic |
| vcm_buffer | two-stage unity-gain follower with a class-AB sink (a follower and 0.38 pF carry the output gate's swing onto the sink gate), about 5.2 uA at tt; one for the oscillator (vcm_osc), one for the filter (vcm_bp) and one for the start offset (vstart_buf); tied to the divider while disabled |
| bandpass | drawn filter core: gm1 and gm2 (ota_damping, gain 1), gm3 and gm4 (ota), a dummy ota_negative input on node 1, hold switches on both nodes that park them on vcm_bp until release |
| quadrature | gmQ (ota_negative), gm2, gm3 and gm4, hold switches that park node i on vstart_buf, a buffered copy of the divider's tap about 30 mV above vcm, and node q on vcm_osc until release |
| tone_analog | all of the above with the level shifters, the three vcm buffers, the tail ramp, the vin bias resistor on vcm_bp, the squarer against a follower copy of vcm_osc, 0.49 pF on vstart_buf, and route loads on vbias, vtail, the vcm nodes and the enable, start-up and code lines |
| trim_search | synchronisers, counters, successive approximation, timeout (274 cells after synthesis) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_logic | supply | 1.2 V | logic, level shifter inputs, comparator output |
| vss | ground | 0 V | common ground |
| en | input | 1.2 V | enable; its rising edge starts the oscillator and the search |
| rst_n | input | 1.2 V | asynchronous reset of the logic, active low |
| clk_ref | input | 1.2 V | 16 MHz reference clock |
| vin | input | analog | electrode signal, AC-coupled, biased to vcm through an rhigh resistor |
| osc_i, osc_q | output | analog | quadrature sine from source followers, up to 2 pF |
| bp_out, lp_out | output | analog | bandpass and lowpass outputs from source followers, up to 2 pF |
| vcm | output | analog | mid-rail reference, no DC load |
| osc_clk | output | 1.2 V | squared oscillator |
| code[4:0], done, error | output | 1.2 V | trim code, search finished, search failed |

vcm is the divider itself and must carry no DC load. The oscillator and the filter each take their own buffered copy, and the input bias resistor hangs on the filter's. An external coupling capacitor on vin much larger than 10 pF charges through that resistor for milliseconds after power-up, so such a capacitor must be precharged.

## Layout

Six cells and the filter core that joins them are drawn, each by a short KLayout script under `layout/` that places the kit's PCells or the drawn cells (`make layout` writes build/gds). Each has a configuration of its own in `signoff/`, which requires zero DRC errors, an LVS match against the cell's schematic, and rows on the extracted cell at tt, ss_cold and ff_hot. `make check` also runs the project's own latch-up and wide-metal spacing check (`layout/rules_check.py`) on every drawn cell.

The IP's benches read the drawn cells and the filter core extracted, and the oscillator is built from the extracted ota, ota_damping, ota_negative, follower and integrator_cap. `make extracted` takes Magic's netlist of each drawn cell as signoff extracts it, and `layout/merge_fingers.py` writes the fingers of each device back as one multi-finger device and leaves out the dummies whose terminals share one net. The pair bench then runs in about the schematic's CPU time, not 2.5 times it. Level shifters, comparator, start delay and vcm buffers stay schematics, with estimated route loads at the top level.

| Cell | Size | Extracted wiring | Rows, extracted, at tt / ss_cold / ff_hot |
|---|---|---|---|
| ota | 96.0 x 170.7 um | 769 fF | gm at code 14: 29.90 / 26.70 / 31.97 uS |
| ota_damping | 96.0 x 170.7 um | 747 fF | gm at code 14: 9.97 / 8.90 / 10.66 uS |
| ota_negative | 99.8 x 244.7 um | 1266 fF | gm at code 14: 11.96 / 10.71 / 12.74 uS |
| integrator_cap | 57.5 x 55.7 um | 15 fF | capacitance at 1 MHz: 4.132 / 4.536 / 3.725 pF |
| follower | 47.0 x 8.2 um | 15 fF | current: 2.37 / 1.75 / 3.07 uA |
| bias_source | 149.9 x 82.6 um | 344 fF | current: 12.10 / 11.68 / 13.16 uA |
| bandpass | 237.8 x 592.4 um | 5278 fF, 920 fF of it the core's own | f0 at code 14: 1.043 / 0.855 / 1.227 MHz (over the 1.21 MHz of its row at ff_hot); Q: 3.10 / 2.98 / 3.31 |

The figures come from `signoff run signoff/CELL.toml` on each cell before the CI run.

![ota](doc/layout_ota.png) ![bias_source](doc/layout_bias_source.png) ![integrator_cap](doc/layout_integrator_cap.png) ![bandpass](doc/layout_bandpass.png)

## Runs outside CI

- `make mismatch-300` runs 300 mismatch samples of the pair bench at tt and writes the mean and sigma of track_pct, with every sample that missed or gave no value, to build/mismatch_300/spec/pair/summary.txt.
- `make check-two-cores` runs `make check` on cores 0 and 1 and writes its wall time and CPU minutes to build/two_cores.txt; it fails past the 100 minutes that two cores have.
- `make other-seeds` runs the pair bench on mismatch seeds that CI never uses (90001 to 90010 at tt, 90001 to 90005 at ss_cold and ff_hot) and writes every sample's track_pct, or its failure, to build/other_seeds/CORNER/summary.txt.
- `signoff sim benches/crossings.toml BENCH --corner NAME --samples 0` runs a bench at a crossing of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against transistors, and sf and fs cold at 3.6 V with a 1.08 V logic supply). The design notes record the last such runs.

## Enable sequence

Raise en only once vdd and vdd_logic are within their ranges and clk_ref runs. The search waits 1024 reference cycles (64 us) for the first oscillator edge. A supply that ramps after en can delay that edge past the timeout, and the search then ends with done and error set and the code at 14, which it holds while en stays high. Read error after done, and answer it by lowering en for at least four reference cycles and raising it again, which starts a full search. The logic testbench covers this case with an oscillator that starts 90 us after en.

## CI

`make check` draws the six cells and the filter core, runs their latch-up and spacing check, writes their merged extracted netlists (`make extracted`), runs the pytest suite and the logic benches, then `signoff run` on each configuration in `signoff/`: the drawn cells' and the filter core's own configurations, and signoff/tone.toml, which runs every bench at tt, ss_cold and ff_hot, the system bench also at 27 C and 3.3 V in the slow and fast processes, the ten-sample mismatch run of the pair bench and the planted faults. The table gives each bench's runs and the CPU seconds that its runs printed (`cpu_s`) in one whole `.ci/run` in a clean clone with an empty HOME, on 8 cores (extracted core and cells, commit "Shorten the finger merge script's opening and keep its reasons beside the merge"). In that run every drawn cell ended SIGNOFF PASS and the filter core SIGNOFF OPEN, and signoff/tone.toml's specification check passed 35 of 39 items in 3,606 s of wall time; the other 4 stand in `signoff/pending`. The faults check was still running, on the bias fault at ss_cold, when this table was written, so the whole run's verdict and wall time are not recorded here; the same benches took about 65 minutes of wall time in an earlier whole run of this session that ended before the faults built. This is over the 30 minutes aimed at, which stands in `signoff/pending` as cpu_budget.

| Bench | Runs | CPU s a run |
|---|---|---|
| system | 5 | 1876 (tt at 27 C and 3.3 V), 1721 and 1943 (ss_cold, and at 27 C and 3.3 V), 1594 and 1776 (ff_hot, and at 27 C and 3.3 V) |
| pair | 13 | 343 (tt), 312 (ss_cold), 403 (ff_hot); 282 to 331 for the mismatch samples |
| drift | 3 | 1890, 1864, 1999, each seven or eight runs of 60 us one after another |
| trim | 3 | 109, 95, 218 |
| step | 3 | 25, 22, 21 |
| bias | 3, and 1 with the bias fault | about 180 a run (178 at tt); 198 with the fault planted (a run at tt outside CI) |
| compression | 3 | under 20 |
| level_shifter | 3 | under 1 |
| logic | 1, and 1 with the logic fault | under 1 |
| flow | 1 | prints no CPU figure; about 150 s of wall time |
| drawn cells | 7 configurations, 3 corners each | DRC 6 to 30 s of wall time a cell, LVS, extraction and the rows a few seconds |

## Documents

- `doc/design_review.rst`: the review findings of the plan and what covers each.
- `doc/design-notes.md`: each design failure met, with its cause and fix.
- `doc/ci-budget.md`: the cost of every bench in Newton iterations and CPU seconds, the cuts made to fit two cores, and how `signoff run` schedules its runs.
