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
     - trim bench rows ``trim_reach_low`` and ``trim_reach_high`` at every corner (no figures at ff_hot yet); the crossings of passives against transistors (*later*)
   * - F6
     - major
     - A 10 mV vbias budget over 3.0 to 3.6 V moves the frequency by 2 to 10%.
     - vbias moves at most 2 mV over the supply range; the current that feeds vx is cascoded.
     - bias bench, row ``bias_supply``; drift bench, row ``drift_supply``
   * - F7
     - major
     - Mirror mismatch, with mirrors kept small for their poles, gives 0.8 to 1% sigma of gm a OTA, so ten samples within 4% have poor odds.
     - Tracking budget of 1.5% systematic and 0.5% sigma from mismatch.
     - locked row ``tracking_mismatch`` (ten samples); a 300-sample run of the pair bench (*later*)
   * - F8
     - major
     - The benches add up to 200 to 230 CPU-minutes with faults and builds, too close to the CI limit on a two-core machine.
     - A 180 CPU-minute ceiling; the system run ends 20 us after done; faults only on short benches.
     - every bench prints ``cpu_s``; the CI table of the README; a two-core run (*later*)
   * - F9
     - minor
     - The level shifter is sized at ss_cold, but vdd 3.6 V with vdd_logic 1.08 V at -20 C, and the sf process, make its latch 1.2 to 1.6 times stronger.
     - Pull-downs sized for 2x margin at that crossing.
     - level shifter run at sf, -20 C, vdd 3.6 V, vdd_logic 1.08 V, recorded in the design notes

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
     - A configuration of kind analog for the drawn filter core and bias source, running pair, step and trim on the extracted netlists.
     - not built yet, listed in ``signoff/pending``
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

The first landed schematic was measured at tt, with short runs at ss_cold and 3.6 V. Findings L5 and L6 stopped the whole-IP bench and are repaired. L2 and L11 are repaired with a start sequence inside the IP. L4 and L8 are partly repaired, and L2's figures are printed but are not yet project rows. The rest are open, and every open or partly repaired finding stands in ``signoff/pending`` under its ID until repaired.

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
     - M12 and M13 both run below their ZTC points (M13's is 1.09 V, it runs at 0.94 to 0.98 V at tt), and the PMOS self-cascode core sets the slope. With the vx feed held at its 27 C value, the unit pair's gm moves +10.9% and -11.4% from -20 to 85 C.
     - Open. Two stacked diodes set vx above M13's ZTC gate voltage, M12 runs below and M13 above its ZTC point, and the vx feed carries no compensation.
     - not yet: bias figures at each corner (ZTC margins of M12 and M13, gm drift with the feed held flat)
   * - L2
     - critical
     - The start-up kick drives vx to the rail and vbias to 1.54 V against 0.99 V at ss_cold, the holds let go at the en edge, and the filter's holds are dummies, so the nodes swing rail to rail. The pair bench at ss_cold and the drift bench at 3.6 V stop with "timestep too small" about 0.9 us after enable.
     - The cell ``start_delay`` releases the vx and vbias pull-downs (``ready``) and, later, the holds of both the oscillator and the filter (``release``). Its delays are charged through a resistor, so the kick cannot shorten them, and the disable resets them.
     - pair bench at every corner, figures ``vbias_overshoot_pct`` (1.78, 1.22 and 3.05% at tt, ss_cold and ff_hot), ``excursion_i_mv`` (51.6, 47.8 and 75.9 mV) and ``excursion_bp_mv`` (44.1, 21.7 and 53.0 mV), schematic, runs build/pair_tt, build/pair_ss_cold and build/pair_ff_hot; not yet project rows. Bias bench at every corner, figures ``ready_us`` and ``release_us`` against ``enable_us``
   * - L3
     - critical
     - vcm, a 450 kOhm divider, carries 9 mV peak to peak at 1 MHz and pulls the oscillator by 2.7%.
     - Open. A vcm buffer each for the oscillator and the filter.
     - not yet: 1 MHz ripple on the filter's vcm
   * - L4
     - critical
     - The pair bench's .ac runs beside the live oscillator, so f0 reads 1.0555 MHz and Q 3.46 against 1.0665 MHz and 3.16 for the filter alone. Tracking is really 4.81% at tt.
     - Partly repaired. For the .ac only, alter switches 1 kOhm bench resistors from the oscillator's integrator nodes to a bench copy of vcm (1e15 Ohm in the transient), so f0, Q and the small-signal tone figure come from the filter with the oscillator held. The post script fails where vbias at the .ac's operating point differs from the transient's end by more than 1% or vcm by more than 1 mV. The difference to the live .ac is not printed yet.
     - pair bench at every corner, figures ``f0_mhz``, ``q``, ``vbias_op_shift_pct`` and ``vcm_op_shift_mv``; not yet: difference of the live and held .ac
   * - L5
     - major
     - The system bench spent 1,710 time points a microsecond on the transistor clock buffer and never finished within its 40-minute limit.
     - The 16 MHz PULSE drives the input bridge through its 100 Ohm source resistor and a 10 fF pin load, with 2 ns edges, and ``xtrtol=7`` restores the usual truncation tolerance.
     - system bench at every corner, its CPU seconds in the README
   * - L6
     - major
     - The level-shifted code and enable lines carried about 3 fF each, and the run stopped with "timestep too small" at the first code edge.
     - 30 fF estimated route load on each of the ten code lines, the two enable lines and the four start-up lines in ``tone_analog``, 50 fF on vbias and vcm.
     - system bench at every corner
   * - L7
     - major
     - Tracking carries a systematic 4.8% at tt: about 2.5 points from vcm, 1.74 from integrator compression, 0.73 from the negative OTA's lag, 0.40 from the integration step, less 0.36 from the filter's peak.
     - Open. Linearise the integrators or lower the amplitude, and match the negative OTA's lag.
     - not yet: ``tracking`` at every corner, ``ota_compression``
   * - L8
     - minor
     - The leaf schematics are device grids joined by pin labels and written by a generator.
     - Partly repaired. The generators are removed and every schematic is edited directly. ``start_delay``, ``follower``, ``integrator_cap`` and ``level_shifter`` are drawn with wires, supplies at top and bottom, and the last three netlist to the same devices and nets as before (compared line by line; step bench at tt, run build/step_check, 0.121% as before). ``bias_source``, ``comparator``, ``ota``, ``ota_damping`` and ``ota_negative`` are still device grids joined by pin labels.
     - not yet: read in xschem
   * - L9
     - major
     - The trim window is centred 7% high, so at ff_hot code 0 reaches only 0.97468 MHz.
     - Open. Centre code 14 at 1.00 MHz for the oscillator at tt, with a base of 56 steps.
     - not yet: trim rows at every corner
   * - L10
     - major
     - The bias bench loads vbias with one tail unit, about 1/600 of its real load, and steps no code.
     - Open. Load vbias with every tail gate and step the code from 14 to 16.
     - not yet: bias bench dip and recovery
   * - L11
     - minor
     - A start delay charged by the core's own current runs out during the kick.
     - The delays of ``start_delay`` are charged through resistors from the enable line, not from the core.
     - bias bench at every corner: release comes 2.54 us after en at ff_hot, where the kick is strongest, against vbias within 1% after 1.57 us (schematic, run build/bias_ff_hot)
   * - L12
     - minor
     - en raised before vdd has ramped can delay the first oscillator edge past the timeout.
     - A logic testbench case starts the oscillator 90 us after en. The search ends with error set and code 14 after 1022.6 reference cycles, holds them while the late oscillator runs, and runs a full search once en is lowered and raised (0.182% from 1.00 MHz). The README's enable sequence says to raise en only once the supplies are up, and to answer error by toggling en.
     - logic bench (``benches/logic.sh``), case "oscillator starts 90 us after en", 36 of 36 cases passed
   * - L13
     - major
     - Gear at a 20 ns maximum step runs the oscillator 0.40% slow.
     - Open. Choose the step of every oscillator-timing bench by a convergence run.
     - not yet: convergence run in the design notes
   * - L14
     - minor
     - The drift bench judges only -20, 27 and 85 C, timed while the amplitude still grows.
     - Open. Five temperatures, timed after the amplitude has settled.
     - not yet: drift bench
