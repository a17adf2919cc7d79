# Tone IP

The tone IP is a 1.00 MHz quadrature sine source and a matched bandpass receive filter for a wearable bioimpedance chip on IHP SG13G2. It runs from a 3.0 to 3.6 V supply, with its trim logic on a separate 1.2 V supply. The oscillator and the filter are gm-C circuits built from the same OTA cells on 4 pF cap_cmim integrators, so their frequencies move together over process and temperature.

Every OTA tail is gated by one voltage, vbias, from an all-MOS temperature-dependent source. vbias rises with temperature, so tail current rises as mobility falls and gm stays flat from -20 to 85 C without retrimming. Process spread is removed once, at enable, by a 5-bit tail code shared by all OTAs. A successive-approximation search in SystemVerilog sets the code by counting 16 oscillator cycles against the 16 MHz reference.

```
   en ─► level_shifter ─► en_hv ─┬─► bias_source ─► vbias, vcm ─┬──────────────┐
                                 │                               ▼              ▼
                                 └─ hold release ─► quadrature oscillator   bandpass filter ◄─ vin
                                                    (4 OTAs, 2 x 4 pF)      (4 OTAs, 2 x 4 pF)
                   code_hv[4:0] ──────────────────────┴──────────────────────┘   │      │
                        ▲              followers ─► osc_i, osc_q          followers ─► bp_out, lp_out
              level_shifter x5              │
                        │               comparator (hysteretic) ─► osc_clk (1.2 V)
   clk_ref ─► trim_search (SystemVerilog, sg13g2_stdcell) ◄──────────┘
              code[4:0], done, error (1.2 V)
```

## Getting started

The machine must have ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the OpenROAD flow scripts, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up and run the main job, the whole IP with its search at typical:

    python3 -m pip install -r requirements.txt && make run

Run the tests and the sign-off of every configuration in `signoff/`:

    make check

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make check`.

## Results at typical

Every figure below is from the schematic (leaf cells netlisted from xschem with estimated wire loads), at tt, 27 C, 3.3 V and code 14 unless stated, from one `signoff sim signoff/tone.toml BENCH --corner tt --samples 0` run of the bench named. No layout exists yet, so no figure is extracted, and the Verilog-A model is not built, so none comes from a model.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Oscillator frequency, code 14 | 1.015 MHz | | pair |
| Filter f0, small signal | 1.056 MHz | | pair |
| Oscillator against filter f0 | 3.84% | at most 4% | pair |
| Filter Q | 3.46 | 2.25 to 3.75 | pair |
| Tone through the filter below its peak (transient) | 0.21 dB | at most 0.5 dB | pair |
| Tone below the peak, small signal | 0.54 dB | | pair |
| Oscillator at 90% of its amplitude after enable | 29.0 us | at most 50 us | pair |
| Oscillation amplitude on node i | 59 mV | | pair |
| Filter ringing 10 us after a 20 mV step | 0.14% | at most 1% | step |
| Filter f0 at code 0 and code 31 | 0.846 and 1.333 MHz | at most 0.975, at least 1.025 MHz | trim |
| Largest step between codes | 1.90% | under 2% | trim |
| vbias start-up (power-up and enable) | 6.6 us | at most 20 us | bias |
| vbias from 3.0 to 3.6 V | 0.71 mV | at most 2 mV | bias |
| Integrator OTA compression at 80 mV | 2.0% | at most 1% | compression |
| Trim search, worst final error over 28 model dies | 0.85% | at most 2.5% | logic (Icarus) |
| Unknown outputs after reset | 0 | 0 | logic (Icarus) |
| Routed logic, setup and hold slack, slow and fast | 9.72, 0.35, 9.89, 0.11 ns | at least 0 | flow |
| Routing violations | 0 | 0 | flow |

The corners, the mismatch run and the system bench are judged by `make check`. The system bench, the whole IP with its search in d_cosim, does not yet finish within its time limit, so the search has not been shown trimming the transistor oscillator, and no supply current of the whole IP is measured yet. The drift bench stops with a convergence failure at 3.6 V and at the slow and fast corners. At tt it found code 13 nearest 1.00 MHz (1.0038 MHz) and 0.9890 and 0.9878 MHz at -20 and 85 C with the code held, a drift of 1.6%. What is not met yet is listed, with its reason, in `signoff/pending`.

## Blocks

Leaf cells are xschem schematics in `cells/`, edited directly in xschem or as text, with the reason for each size beside its device. The levels above are SPICE in `circuits/`, and the logic is SystemVerilog in `rtl/`.

| Cell | Content |
|---|---|
| bias_source | PMOS self-cascode reference, cascoded copy into two stacked tail-type diodes (vx), follower M12 and diode M13 making vbias; vcm and vstart from an rhigh divider; start-up and power-down on en |
| ota | segmented NMOS pair, 13 base units and segments of 4, 2, 1, 1/2 and 1/4 units with their own tails, one unit worth four code steps; cascoded 1:1 mirrors |
| ota_damping | the ota's input stage with 3:1 output mirrors |
| ota_negative | the same code scheme in weak inversion, gm about 1.2 times ota_damping's, which limits the amplitude |
| follower | source follower on each gm-C node, about 2.4 uA |
| integrator_cap | 4.0 pF cap_cmim with a 900 Ohm rppd in series for phase lead |
| level_shifter | 1.2 V to vdd, cross-coupled sg13_hv PMOS with sg13_hv pull-downs |
| comparator | hysteretic PMOS-input comparator with a level-down latch onto vdd_logic |
| bandpass | gm1 and gm2 (ota_damping, gain 1), gm3 and gm4 (ota), a dummy ota_negative input and dummy hold switches on node 1 |
| quadrature | gmQ (ota_negative), gm2, gm3 and gm4, hold switches that park node i 30 mV above vcm while en is low |
| tone_analog | all of the above with the level shifters, the vin bias resistor and the squarer |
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

vcm is an unbuffered divider. An external coupling capacitor on vin much larger than 10 pF charges through the input bias resistor for milliseconds after power-up, and the step of the tone follower at enable then pulls vcm off mid-rail, so such a capacitor must be precharged.

## CI

`make check` runs the pytest suite, the logic benches and `signoff run signoff/tone.toml`, which runs every bench at tt, ss_cold and ff_hot, the ten-sample mismatch run and the planted faults. The table gives each bench's runs and the CPU seconds of one run at tt, from `signoff sim` runs while the machine was shared. With the system bench this is well over the ceiling of 180 CPU-minutes, which is not met yet. One whole `.ci/run` in a clean clone on 8 cores spent 3522 s in the specification check, most of it in the five system runs that each stop at their 40-minute limit.

| Bench | Runs | CPU s a run (tt) |
|---|---|---|
| system | 5 | over 2400 (does not finish) |
| pair | 13 | 296 |
| drift | 3 | about 180 a transient, 5 to 7 transients |
| step | 3 | 24 |
| bias | 3, and 3 with the bias fault | 6 |
| trim | 3 | 2 |
| compression | 3 | 12 |
| logic | 1, and 1 with the logic fault | 0.6 |
| flow | 1 | about 180 |

## Documents

- `doc/design_review.rst`: the review findings of the plan and what covers each.
- `doc/design-notes.md`: each design failure met, with its cause and fix.
