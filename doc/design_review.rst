Design review
=============

The plan of the tone IP was reviewed twice before any circuit existed, by reading it against the specification and working concrete cases through it. Each finding below was checked against the plan and the kit, the plan was changed as the fix says, and no limit was eased. The last column names the bench, row or run that covers the finding. A run marked *later* has not been made yet and is listed in ``signoff/pending`` or in the design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - critical
     - At gm/Id near 10, gm grows only as about I^0.6, so a linear tail code either misses the range or has a 2.7% step at code 0, and a die 18% slow trims only to 0.971 MHz.
     - Segmented OTA. Every code step switches whole input-pair units with their own tails at one current density, so gm = (52 + code) gm_step in any inversion.
     - trim bench at every corner, rows ``trim_reach_low``, ``trim_reach_high`` and ``trim_step``; at ff_hot the bench gives no figures yet, because ngspice finds no operating point of the filter at 8 codes (design notes)
   * - F2
     - critical
     - An oscillation of 100 to 200 mV compresses the integrators by 3 to 12%, so the oscillator runs 5 to 10% below the small-signal f0 and tracking and tone loss fail.
     - The negative-resistance OTA runs in weak inversion and compresses first, which holds the amplitude near 50 to 80 mV, while the integrators stay near gm/Id 10.
     - compression bench, row ``ota_compression``; locked rows ``tracking``, ``tone`` and ``startup`` on the pair bench
   * - F3
     - major
     - The oscillator's node i carries loads that filter node 1 lacks (comparator, pin, the negative OTA's input), so the two frequencies part by 2 to 3% from loads alone.
     - Every gm-C node drives one source follower, the comparator and pins hang on follower outputs, and filter node 1 carries a dummy negative-OTA input pair and dummy hold switches.
     - pair bench with 2 pF on every output pin and the comparator in place
   * - F4
     - major
     - A start segment fired from en while vbias still rises carries no current, so growth from a 1 mV residue takes 65 us at ss_cold against the 50 us limit.
     - While en is low, hold switches park node i 30 mV above vcm and node q on vcm, so the start no longer waits for the bias.
     - pair bench at every corner, started by the same en edge as the bias. The run with the hold disabled was made once outside CI (schematic, tt, a scratch copy with the oscillator's hold gates tied off, run build/pair_holdoff): it stopped with "timestep too small, trouble with node en" 3.76 us after en, 0.5 us after release, so it gave no start time. It is recorded in the design notes.
   * - F5
     - major
     - The untrimmed spread with 10% cap_cmim corners can pass the trim reach, because a tail gated by an absolute voltage moves 5 to 10% for each 10 mV that vbias misses the tail's Vth.
     - vx is made by two stacked diode-connected devices of the tails' own type, so vbias follows the tail Vth to first order; a spread budget by contributor.
     - trim bench rows ``trim_reach_low`` and ``trim_reach_high`` at every corner; trim bench at the crossings of passives against transistors (benches/crossings.toml, schematic): ff with wcs passives reaches 0.675 to 1.039 MHz, but ss with bcs passives reaches only down to 1.012 MHz, a miss listed in ``signoff/pending``
   * - F6
     - major
     - A 10 mV vbias budget over 3.0 to 3.6 V moves the frequency by 2 to 10%.
     - vbias moves at most 2 mV over the supply range; the current that feeds vx is cascoded.
     - bias bench, row ``bias_supply``; drift bench, row ``drift_supply``
   * - F7
     - major
     - Mirror mismatch, with mirrors kept small for their poles, gives 0.8 to 1% sigma of gm a OTA, so ten samples within 4% have poor odds.
     - Tracking budget of 1.5% systematic and 0.5% sigma from mismatch.
     - locked row ``tracking_mismatch`` (ten samples); ``make mismatch-300`` runs 300 samples of the pair bench and writes the mean and sigma of track_pct with every miss (not run yet); a scratch split of one OTA's gm sigma (0.85%) in the design notes
   * - F8
     - major
     - The benches add up to 200 to 230 CPU-minutes with faults and builds, too close to the CI limit on a two-core machine.
     - A 180 CPU-minute ceiling; the system run ends 20 us after done; faults only on short benches.
     - every bench prints ``cpu_s``; the CI table of the README; ``make check-two-cores`` runs the whole sign-off on cores 0 and 1 and records its wall time (not run yet)
   * - F9
     - minor
     - The level shifter is sized at ss_cold, but vdd 3.6 V with vdd_logic 1.08 V at -20 C, and the sf process, make its latch 1.2 to 1.6 times stronger.
     - Pull-downs sized for 2x margin at that crossing.
     - level shifter bench, rows ``level_shifter_delay`` and ``level_shifter_swing`` at every corner, and run at sf and fs, -20 C, vdd 3.6 V, vdd_logic 1.08 V (6.6 and 6.7 ns, schematic, crossing runs in the design notes)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - major
     - With a filter gain of 3, an 80 mV tone puts 240 mV on the filter nodes, which compresses the integrators by about 10% and detunes the filter below the tone. The small-signal tone figure hides it.
     - The input OTA gm1 is an ota_damping, for a gain of 1, so the filter nodes swing as much as the oscillator's. The tone figure is taken from the transient, with the oscillator driving vin through the electrode network, against the small-signal peak.
     - pair bench, ``tone_loss_db`` (transient) beside ``tone_loss_ac_db`` (small signal)
   * - R2
     - major
     - No row is planned on the extracted filter, so a layout whose wiring lowers a mirror pole and lifts Q past its limit would pass.
     - The filter core is drawn (layout/draw_bandpass.py) and judged alone in a configuration of kind analog, with rows on its extracted f0 and Q. The bias source has its own such configuration, and the IP's pair, step, trim, drift, bias and system benches read the extracted core and cells.
     - signoff/bandpass.toml rows ``bandpass_f0`` and ``bandpass_q`` (f0 misses at ff_hot, listed in ``signoff/pending``); signoff/tone.toml on the extracted netlists (CI run named in the README)
   * - R3
     - major
     - 66 one-step units force units of L near 10 um and 0.9 pF of gate a node, whose channel delay lifts Q above 4.
     - One unit is worth four code steps: 13 units in the base, 4, 2 and 1 in the upper segments. The half segment is two unit devices in series. The quarter segment's pair is one narrow device (0.3 um by 8 um), because a stack of four unit devices added four units of gate load and made the filter's steps uneven.
     - ``ota`` schematic; trim bench ``trim_step``; locked row ``filter_q``
   * - R4
     - major
     - en falling in the middle of a search is not defined, so a count can run on through the gap and a wrong code be reported as done; done can stay high through a disable.
     - While the synchronised en is low the search is held in its initial state with done and error at 0, and every rise starts a full search.
     - logic bench cases for a disable in the middle of a search and a re-enable after done

Review of the first landing
---------------------------

The first landed schematic was measured at tt, with short runs at ss_cold and 3.6 V. Each finding below is repaired, or partly repaired where the fix says so, and its row or run is named. A finding not fully repaired stands in ``signoff/pending`` under its ID.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - critical
     - M12 and M13 both ran below their ZTC points (M13's is 1.09 V, it ran at 0.94 to 0.98 V at tt), and the PMOS self-cascode core set the slope. With the vx feed held at its 27 C value, the unit pair's gm moved +10.9% and -11.4% from -20 to 85 C.
     - bias_source is rebuilt on the technique: two stacked diodes (0.9 by 6 um) set vx above M13's ZTC gate voltage, M12 (2.4 by 4 um, follower from vdd) runs below and M13 (0.6 by 20 um, from vbias to vss) above its ZTC point. The diodes are fed from a Vgs/R reference on 655 um of rppd, cascoded, which holds within 0.5% from -20 to 85 C and sits at 0.948 and 1.062 times tt at ss_cold and ff_hot. A first feed on rhigh carried that resistor's spread out of the trim's reach (design notes).
     - bias bench at every corner (schematic): rows ``bias_m12_ztc`` and ``bias_m13_ztc`` (M12 69 to 83 mV below, M13 842 to 930 mV above their ZTC points at -20, 27 and 85 C), ``bias_gm_drift`` (one ota's gm with the feed held, 2.55, 3.17 and 3.80% at ss_cold, tt and ff_hot over -20, 0, 27, 55 and 85 C) and ``bias_gm_process`` (0.893 and 1.069 times tt)
   * - L2
     - critical
     - The start-up kick drove vx to the rail and vbias to 1.54 V against 0.99 V at ss_cold, the holds let go at the en edge, and the filter's holds were dummies, so the nodes swung rail to rail. The pair bench at ss_cold and the drift bench at 3.6 V stopped with "timestep too small" about 0.9 us after enable.
     - The cell ``start_delay`` releases the vx and vbias pull-downs (``ready``) and, later, the real holds of both the oscillator and the filter (``release``), from delays charged through resistors and reset by the disable. The vcm buffers dip their outputs by up to 122 mV when vbias rises, and that dip still drives node i through the holds. Holds of 0.6 um instead of 0.3 um cut the excursion, but then the pair bench's operating point for the .ac was not found (run build/pair_m4_tt), so they stay at 0.3 um.
     - pair bench at every corner, rows ``startup_vbias_overshoot`` (at most 10%), ``startup_excursion_oscillator`` and ``startup_excursion_filter`` (at most 100 mV); in the CI run 0.004%, 58.1 and 32.7 mV at tt, and at most 63.4 and 54.9 mV at ss_cold and ff_hot, all met (schematic)
   * - L3
     - critical
     - vcm, a 450 kOhm divider, carried 9 mV peak to peak at 1 MHz and pulled the oscillator by 2.7%.
     - A ``vcm_buffer`` each for the oscillator and the filter (two-stage follower, 4.45 uA at tt), with the input bias resistor on the filter's copy.
     - pair bench at every corner, row ``vcm_ripple`` (at most 1 mV peak to peak on the filter's copy; 0.48 mV at tt, run build/pair_m3_tt). The step bench's ringing at ss_cold, which vcm settling through the divider caused, fell from 1.19% to 0.011%
   * - L4
     - critical
     - The pair bench's .ac ran beside the live oscillator, so f0 read 1.0555 MHz and Q 3.46 against 1.0665 MHz and 3.16 for the filter alone. Tracking was really 4.81% at tt.
     - For the .ac only, alter switches 1 kOhm bench resistors from the oscillator's integrator nodes to a bench copy of vcm, so f0, Q and the small-signal tone figure come from the filter with the oscillator held. A second .ac at the same operating point opens the clamp (a 1 kH series inductor), and the post script compares the two. It also fails where vbias at the operating point differs from the transient's end by more than 1% or vcm by more than 1 mV.
     - pair bench at every corner, row ``filter_ac_live_difference`` (at most 0.2%; under 2e-6 % at every corner with the buffers, 1.02% on the unbuffered design)
   * - L5
     - major
     - The system bench spent 1,710 time points a microsecond on the transistor clock buffer and never finished within its 40-minute limit.
     - The 16 MHz PULSE drives the input bridge through its 100 Ohm source resistor and a 10 fF pin load, with 2 ns edges, and ``xtrtol=7`` restores the usual truncation tolerance.
     - system bench at every corner, its CPU seconds in the README
   * - L6
     - major
     - The level-shifted code and enable lines carried about 3 fF each, and the run stopped with "timestep too small" at the first code edge.
     - 30 fF estimated route load on each of the ten code lines, the two enable lines and the four start-up lines in ``tone_analog``, 50 fF on vbias and on each copy of vcm.
     - system bench at every corner
   * - L7
     - major
     - Tracking carried a systematic 4.8% at tt: about 2.5 points from vcm, 1.74 from integrator compression, 0.73 from the negative OTA's lag, 0.40 from the integration step, less 0.36 from the filter's peak.
     - Partly repaired. The vcm buffers (L3) and the 5 ns step (L13) take out their shares, and tracking was 1.97% at tt on the schematics (run build/pair_m3_tt). On the extracted core, with the integrator lead sized again for the extracted OTAs' lag, it is 1.95% at tt, inside the locked 4% but over the plan's 1.5%. Longer integrator pairs cut compression but raised the amplitude to 115 mV, because ota_negative was not scaled with them (design notes). The negative OTA's lag is not matched yet.
     - locked row ``tracking`` at every corner (1.95, 1.55 and 2.69% at tt, ss_cold and ff_hot on the extracted core in the CI run named in the README, met), row ``ota_compression`` (still in ``signoff/pending``)
   * - L8
     - minor
     - The leaf schematics were device grids joined by pin labels and written by a generator.
     - Every leaf cell (bias_source, start_delay, ota, ota_damping, ota_negative, follower, integrator_cap, level_shifter, comparator, vcm_buffer) is drawn with wires, supplies at top and bottom and the reason for each size beside its device, and is edited directly; the generators are removed. The redrawn cells netlist to the same devices and nets as before, compared net by net. The drawings were checked by their netlists only; no image of them was looked at.
     - netlist comparison at each redraw; step bench at tt, 0.121% before and after
   * - L9
     - major
     - The trim window was centred 7% high, so at ff_hot code 0 reached only 0.97468 MHz.
     - The base of every OTA is 14 units (56 steps), and the integrators are 4.46 pF, so code 14 runs the oscillator at 0.998 MHz at tt (run build/pair_m3_tt). The logic testbench and the drift bench use the law f = f14 (56 + code) / 70.
     - trim bench at every corner, with 100 GOhm node shunts since the CI run where tt found no operating point at code 8: 0.819 to 1.258 MHz at tt, 0.668 to 1.026 MHz at ss_cold and 0.968 to 1.487 MHz at ff_hot, largest steps 1.77, 1.75 and 1.79% (runs build/trim_r11_*, schematic). The ten-sample trim run at tt outside CI (run build/trim_mm10) gave a largest step of 1.91% over the eight samples with a value; two samples found no operating point at some codes
   * - L10
     - major
     - The bias bench loaded vbias with one tail unit, about 1/600 of its real load, and stepped no code.
     - The bias bench loads vbias with the tail gates of every OTA as repeated instances with their code switches, and steps the code from 14 to 16 through the IP's level-shifter timing, where the falling line leads.
     - bias bench at every corner, row ``bias_code_recovery`` (at most 1 us): dip 119 to 127 mV, recovery 0.20 to 0.31 us at tt, ss_cold and ff_hot (CI run named in the README, schematic, with the two vcm buffers and the IP's enable level shifter in the bench)
   * - L11
     - minor
     - A start delay charged by the core's own current runs out during the kick.
     - The delays of ``start_delay`` are charged through resistors from the enable line, not from the core.
     - bias bench at ff_hot (ff, 85 C, 3.6 V, where the kick is strongest), row ``bias_overshoot``. Its ready and release delays at ff_hot have not been measured since the start delay was lengthened.
   * - L12
     - minor
     - en raised before vdd has ramped can delay the first oscillator edge past the timeout.
     - A logic testbench case starts the oscillator 90 us after en. The search ends with error set and code 14 after 1022.6 reference cycles, holds them while the late oscillator runs, and runs a full search once en is lowered and raised. The README's enable sequence says to raise en only once the supplies are up, and to answer error by toggling en.
     - logic bench (``benches/logic.sh``), case "oscillator starts 90 us after en", 36 of 36 cases passed
   * - L13
     - major
     - Gear at a 20 ns maximum step ran the oscillator 0.40% slow.
     - A convergence run halved the step: 1.01535, 1.01828, 1.01914 and 1.01938 MHz at 20, 10, 5 and 2.5 ns, so the last halving moves 0.024%. The pair and system benches run at 5 ns. The drift bench, which judges a ratio, keeps 20 ns, where the ratio of the 85 C and -20 C frequencies moved 0.019 points.
     - design notes, "Integration step of the oscillator benches" (scratch runs at tt, schematic)
   * - L14
     - minor
     - The drift bench judged only -20, 27 and 85 C, timed while the amplitude still grew.
     - The drift bench judges -20, 0, 27, 55 and 85 C, each timed over at least 10 cycles after every peak lies within 2% of the final amplitude, in 60 us runs.
     - drift bench at every corner, row ``drift``: 3.48, 3.06 and 3.94% at tt, ss_cold and ff_hot in the CI run named in the README (schematic); the supply row ``drift_supply`` misses at tt and ss_cold and stands in ``signoff/pending``

Review of the drawn core
------------------------

The landed project with its drawn and extracted core was measured again outside the project. What held is recorded in the design notes; the findings below are what the rows did not see. D1 to D4, D11 and D12 are repaired here, D5 to D7 belong to the rework of the OTA family, and D8 to D10 wait until the whole specification is built. A finding not repaired stands in ``signoff/pending`` under its ID.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - The enabled IP had no operating point at mismatch seeds 70003 and 80006 (tt): gmin, true gmin and source stepping failed, and the transient fallback stopped on xdut.xbias.vx. The ten CI seeds converged by the luck of the draw.
     - The start delay's keepers are gone: their latch made gmin stepping switch the whole IP on in one step, and every ff_hot sample of one seed failed with them. The pair bench's 10 GOhm shunt, which made it worse, is gone too, and node i is clamped 30 mV above vcm for the .ac, so the squarer sits outside its hysteresis and the point is unique. The remaining misses of the usual gmin schedule are chaotic (5 to 8 of 90 samples), so the pair and stability benches run the deck again with gmin factors of 3 and 2 where one misses, and print op_tries. Every deck switches ngspice's transient fallback off with ``optran 1 1 1 0 0 0``, so a missed point fails the run.
     - rows ``op_fallbacks_*`` (zero) on every bench and cell configuration; ``make other-seeds``: pair samples 90001 to 90010 at tt and 90001 to 90005 at ss_cold and ff_hot, results below
   * - D2
     - major
     - Loaded by the whole IP, the vcm buffers had 56.6 and 54.2 degrees of phase margin at tt and 46.4 and 43.4 at ff_hot, with 23 and 26% overshoot on a 10 mV step. No row covered them.
     - Class-AB sink carried by a follower and C2 from the output gate, C1 0.22 pF with about 100 kOhm, a fixed 0.38 pF load, and 0.49 pF on the start buffer, which drives only an open hold switch.
     - stability bench at every corner, rows ``buffer_phase_margin_osc``, ``_bp`` and ``_start`` (at least 60 degrees): 78.4, 76.3 and 86.7 degrees at tt, 77.2, 78.2 and 75.4 at ss_cold, 69.1, 65.9 and 93.3 at ff_hot (schematic buffers, extracted core; scratch stability runs before the CI run)
   * - D3
     - major
     - Node i was held on vstart, a tap of the divider that feeds both vcm buffers, so the held OTAs' currents moved vcm: an outer loop of gain 0.66 to 0.77, and at ff_hot the divider rose 275 mV after enable.
     - A third vcm_buffer copies vstart (vstart_buf), and node i is held on that copy. The divider then stays within 7 mV at the same enable.
     - pair bench at every corner: held offsets of node i and node q from vcm just before the first release (``held_i_mv``, ``held_q_mv``), and D1's run
   * - D4
     - major
     - At ff_hot with the common 1 TOhm shunt the first enable moved node i 110.5 mV and filter node 1 113.1 mV from vcm; the rows passed only on the pair bench's 10 GOhm.
     - The held OTAs source about 10 uA into their holds for about 1 us when their tails come up, more than the buffers can sink. The OTAs' tail line now rises through the tail_ramp cell (0.75 MOhm into the tail gates, about 3.2 us) while the buffers on vbias itself are already running, and release comes five time constants after ready, where a bypass closes. The pair bench runs at the common shunt and enables twice, the second time after 1 us off.
     - rows ``startup_excursion_oscillator``, ``startup_excursion_filter`` and ``startup_vbias_overshoot`` on the pair bench at every corner, the worse of both enables. The first enable moves node i 50 and 53 mV and filter node 1 7 and 10 mV at tt and ss_cold (scratch start runs, design notes).
   * - D5
     - major
     - The trim segments of the OTA input pairs lie off the pair's centroid by up to 20 and 36 um, the mirrors are not interdigitated, and no input array has a guard ring.
     - Repaired later, in the rework of the OTA family.
     - ``signoff/pending``, review_D5
   * - D6
     - major
     - The project's wide-metal spacing check runs shielded, so two wide lines side by side pass.
     - Repaired later, with the OTA family's layout.
     - ``signoff/pending``, review_D6
   * - D7
     - major
     - From 3.0 to 3.6 V one ota's gm rises 1.64% with vbias fixed, 0.81 points of it from vcm moving the tail drains, so drift_supply misses at tt and ss_cold.
     - Repaired later: tails that ignore their drain voltage, in the rework of the OTA family.
     - ``signoff/pending``, drift_supply and review_D7
   * - D8
     - minor
     - THD at the pins 1.32% (tt) and 1.88% (ff_hot) from the class-A followers; osc_i leads osc_q by 88.90 degrees with 8.6% less amplitude.
     - Not repaired yet: followers, loads and rows for THD and quadrature at the pins, once the specification is built.
     - ``signoff/pending``, review_D8
   * - D9
     - minor
     - The hot end is half compensated: one ota's gm moves -0.43% at -20 C and -3.46% at 85 C at tt.
     - Not repaired yet: the stretch drift row at every corner.
     - ``signoff/pending``, review_D9
   * - D10
     - minor
     - Tracking compares the large-signal oscillator with the small-signal filter; in operation the tone's phase puts the filter's centre 0.9 to 1.4% lower.
     - Not repaired yet: the tone's phase through the filter as a printed figure.
     - ``signoff/pending``, review_D10
   * - D11
     - major
     - CI spent about 355 CPU-minutes, which two cores cannot run within CI's 120 minutes.
     - The system bench clocks from a breakpoint-free tanh source through its 100 Ohm without the 1 ps pin capacitor and ends 20 us after done; the drift bench finds its code in one run, stops each run once settled and leaves the filter half out; the bias fault now reruns a short supply bench. The cost of every bench is in ``doc/ci-budget.md``.
     - ``make check-two-cores``, recorded in the README
   * - D12
     - minor
     - The README and two comments gave start figures from before the start delay was lengthened, and the README called all ten mismatch samples met.
     - Figures replaced or withdrawn, the two misses named.
     - README, ``signoff/pending``
