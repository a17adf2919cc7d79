# Tone IP

The tone IP is a 1.00 MHz quadrature sine source and a matched bandpass receive filter for a wearable bioimpedance chip on IHP SG13G2. It runs from a 3.0 to 3.6 V supply, with its trim logic on a separate 1.2 V supply. The oscillator and the filter are gm-C circuits built from the same OTA cells on 4.46 pF cap_cmim integrators, so their frequencies move together over process and temperature.

Every OTA tail is gated by one voltage, vbias, from an all-MOS temperature-dependent source. vbias rises with temperature, so tail current rises as mobility falls and gm stays flat from -20 to 85 C without retrimming. Process spread is removed once, at enable, by a 5-bit tail code shared by all OTAs. A successive-approximation search in SystemVerilog sets the code by counting 16 oscillator cycles against the 16 MHz reference.

```
   en ─► level_shifter ─► en_hv ─┬──────────────────────────────► bias_source ─► vbias, vcm ─┬──────────────┐
                                 └─► start_delay ─► ready ──────────────┘                    │              │
                                          └───────► release (holds) ─────────────────────────┤              │
                                                                                             ▼              ▼
                                                                             quadrature oscillator   bandpass filter ◄─ vin
                                                                             (4 OTAs, 2 x 4.46 pF)   (4 OTAs, 2 x 4.46 pF)
                   code_hv[4:0] ─────────────────────────────────────────────────────┴──────────────┘   │      │
                        ▲                                  followers ─► osc_i, osc_q          followers ─► bp_out, lp_out
              level_shifter x5                                      │
                        │                           comparator (hysteretic) ─► osc_clk (1.2 V)
   clk_ref ─► trim_search (SystemVerilog, sg13g2_stdcell) ◄──────────┘
              code[4:0], done, error (1.2 V)
```

At enable, start_delay orders the start: ready frees the bias source's vx and vbias pull-downs (0.80 us after en at tt), and release (3.75 us after en) frees the hold switches that park the oscillator's and the filter's integrator nodes on vcm (bias bench, schematic, run build/bias_tt). Both delays run from resistors and capacitors of the kit and are reset by the disable.

## Getting started

The machine must have ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the OpenROAD flow scripts, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up and run the main job, the whole IP with its search at typical:

    python3 -m pip install -r requirements.txt && make run

Run the tests and the sign-off of every configuration in `signoff/`:

    make check

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make check`.

## Results at typical

Every figure below is from the schematic (leaf cells netlisted from xschem with estimated wire loads), at tt, 27 C, 3.3 V, from one `signoff sim signoff/tone.toml BENCH --corner tt --samples 0 --out build/RUN` run of the bench named, on the circuit of this commit; the pair, step and bias figures are at code 14. The whole CI run named under CI gave the same figures. No layout exists yet, so no figure is extracted, and the Verilog-A model is not built, so none comes from a model.

| Figure | Value | Limit | Bench, run |
|---|---|---|---|
| Oscillator before the search, code 14 | 1.0228 MHz | | system, build/system_tt |
| Oscillator after the search | 0.9905 MHz, code 12 | 0.975 to 1.025 MHz | system, build/system_tt |
| Frequency error after the search | 0.95% | at most 2.5% | system, build/system_tt |
| Search time after enable | 135.6 us | | system, build/system_tt |
| Supply current, running, after done | 93.3 uA | at most 130 uA | system, build/system_tt |
| Oscillator frequency, code 14 | 1.0152 MHz | | pair, build/pair_tt |
| Filter f0, small signal, oscillator held | 1.0665 MHz | | pair, build/pair_tt |
| Oscillator against filter f0 | 4.81% (missed) | at most 4% | pair, build/pair_tt |
| Filter Q | 3.16 | 2.25 to 3.75 | pair, build/pair_tt |
| Tone through the filter below its small-signal peak (transient) | -0.24 dB | at most 0.5 dB | pair, build/pair_tt |
| Tone below the peak, small signal | 0.41 dB | | pair, build/pair_tt |
| Oscillator at 90% of its amplitude after enable | 29.3 us | at most 50 us | pair, build/pair_tt |
| Oscillation amplitude on node i | 59.8 mV | | pair, build/pair_tt |
| vbias overshoot after enable | 1.78% | | pair, build/pair_tt |
| Largest move of node i and filter node 1 from vcm, first 5 us after enable | 51.6 and 44.1 mV | | pair, build/pair_tt |
| Filter ringing 10 us after a 20 mV step | 0.12% | at most 1% | step, build/step_tt |
| Filter f0 at code 0 and code 31 | 0.846 and 1.333 MHz | at most 0.975, at least 1.025 MHz | trim, build/trim_tt |
| Largest step between codes | 1.90% | under 2% | trim, build/trim_tt |
| vbias start-up (power-up and enable) | 6.56 us | at most 20 us | bias, build/bias_tt |
| vbias from 3.0 to 3.6 V | 0.71 mV | at most 2 mV | bias, build/bias_tt |
| Frequency drift, -20 to 85 C, code 13 held | 1.58% | at most 5% | drift, build/drift_tt |
| Frequency change, 3.0 to 3.6 V, code held | 1.85% | at most 2% | drift, build/drift_tt |
| Integrator OTA compression at 80 mV | 2.0% (missed) | at most 1% | compression, build/compression_tt |
| Trim search, worst final error over 28 model dies | 0.85% | at most 2.5% | logic (Icarus), build/logic_run |
| Unknown outputs after reset | 0 | 0 | logic (Icarus), build/logic_run |
| Routed logic, setup and hold slack, slow and fast | 9.72, 0.345, 9.887, 0.114 ns | at least 0 | flow, build/flow_run |
| Routing violations | 0 | 0 | flow, build/flow_run |

The tone figure is negative: the 46 mV tone passes the filter 0.24 dB above the filter's small-signal peak gain. Its cause is not taken apart yet.

At the other corners (schematic, runs named by bench and corner): the system bench trims ff_hot from 1.169 to 0.9927 MHz (0.73%, code 4) and, at 27 C and 3.3 V, from 1.179 to 1.0012 MHz (runs build/system_ff); at ss_cold it trims from 0.8707 to 0.9983 MHz (0.17%, code 24) and, at 27 C and 3.3 V, from 0.8941 to 0.9969 MHz (0.31%, code 22) (runs build/system_ss). Tracking is 4.31% at ss_cold and 5.61% at ff_hot (runs build/pair_ss_cold, build/pair_ff_hot), the drift is 1.58% and 1.69% and the supply change 1.95% and 1.82% at ss_cold and ff_hot (build/drift_ss, build/drift_ff), the trim reach is 0.717 to 1.130 MHz at ss_cold with a largest step of 1.89% (build/trim_ss_cold) while at ff_hot ngspice finds no operating point of the filter at 8 of the 32 codes, so the trim bench gives no figures there (build/trim_ff_hot, see the design notes), and the filter rings 1.19% at ss_cold (build/step_ss_cold), over its limit. `make check` judges every corner and the ten-sample mismatch run, and what is not met yet is listed with its reason in `signoff/pending`.

## Blocks

Leaf cells are xschem schematics in `cells/`, edited directly in xschem or as text, with the reason for each size beside its device. The levels above are SPICE in `circuits/`, and the logic is SystemVerilog in `rtl/`.

| Cell | Content |
|---|---|
| bias_source | Vgs/R reference on rppd, cascoded copy into two stacked diodes that set vx above M13's ZTC point; M12 (follower from vdd, below its ZTC point) and M13 (from vbias to vss, above its ZTC point) make vbias; vcm and vstart from an rhigh divider; start-up and power-down on en, vx and vbias held down until ready |
| start_delay | two equal stages, each an rhigh resistor discharging a cap_cmim that the disable resets, a sense inverter with a weak latch: ready after about 0.8 us, then release after about 3.7 us (tt) |
| ota | segmented NMOS pair, 14 base units and segments of 4, 2, 1, 1/2 and 1/4 units with their own tails, one unit worth four code steps, so f = f14 (56 + code) / 70; cascoded 1:1 mirrors |
| ota_damping | the ota's input stage with 3:1 output mirrors |
| ota_negative | the same code scheme in weak inversion, gm about 1.2 times ota_damping's, which limits the amplitude |
| follower | source follower on each gm-C node, about 2.4 uA |
| integrator_cap | 4.46 pF cap_cmim with about 810 Ohm of rppd in series for phase lead |
| level_shifter | 1.2 V to vdd, cross-coupled sg13_hv PMOS with sg13_hv pull-downs |
| comparator | hysteretic PMOS-input comparator with a level-down latch onto vdd_logic |
| vcm_buffer | two-stage unity-gain follower of the divider's vcm, about 4.5 uA, one for the oscillator (vcm_osc) and one for the filter (vcm_bp); tied to the divider while disabled |
| bandpass | gm1 and gm2 (ota_damping, gain 1), gm3 and gm4 (ota), a dummy ota_negative input on node 1, hold switches on both nodes that park them on vcm_bp until release |
| quadrature | gmQ (ota_negative), gm2, gm3 and gm4, hold switches that park node i on vstart, about 30 mV above vcm, and node q on vcm_osc until release |
| tone_analog | all of the above with the level shifters, the vin bias resistor on vcm_bp, the squarer against a follower copy of vcm_osc, and route loads on vbias, the three vcm nodes and the enable, start-up and code lines |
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

## Enable sequence

Raise en only once vdd and vdd_logic are within their ranges and clk_ref runs. The search waits 1024 reference cycles (64 us) for the first oscillator edge. A supply that ramps after en can delay that edge past the timeout, and the search then ends with done and error set and the code at 14, which it holds while en stays high. Read error after done, and answer it by lowering en for at least four reference cycles and raising it again, which starts a full search. The logic testbench covers this case with an oscillator that starts 90 us after en.

## CI

`make check` runs the pytest suite, the logic benches and `signoff run signoff/tone.toml`, which runs every bench at tt, ss_cold and ff_hot, the system bench also at 27 C and 3.3 V in the slow and fast processes, the ten-sample mismatch run of the pair bench and the planted faults. The table gives each bench's runs and the CPU seconds that its runs printed (`cpu_s`, or ngspice's own total where the post script stopped) in one whole `.ci/run` in a clean clone with an empty HOME, on 8 cores (schematic, commit "Keep the trim rows pending at ff_hot"). That run ended SIGNOFF OPEN in 2,436 s of wall time, 2,414 s of it in the specification check. Its benches spent about 13,700 CPU s, or 228 CPU-minutes, over the plan's ceiling of 180 CPU-minutes, which is not met yet and stands in `signoff/pending`.

| Bench | Runs | CPU s a run |
|---|---|---|
| system | 5 | 1365 (tt), 1295 and 1383 (ss_cold, and at 27 C and 3.3 V), 1206 and 1351 (ff_hot, and at 27 C and 3.3 V) |
| pair | 13 | 301 (tt), 271 (ss_cold), 376 (ff_hot); 256 to 330 for the mismatch samples, 67 for sample 5, whose post script stopped |
| drift | 3 | 730 (tt), 703 (ss_cold), 780 (ff_hot) |
| trim | 3 | 99 (tt), 221 (ss_cold), 845 (ff_hot, where it stops at 8 codes) |
| step | 3 | 17, 18, 16 |
| bias | 3, and 3 with the bias fault | 9, 9, 8 |
| compression | 3 | 11, 11, 11 |
| logic | 1, and 1 with the logic fault | under 1 |
| flow | 1 | prints no CPU figure; about 150 s of wall time |

## Documents

- `doc/design_review.rst`: the review findings of the plan and what covers each.
- `doc/design-notes.md`: each design failure met, with its cause and fix.
