# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic, in scratch runs of one cell at one corner unless a bench is named.

## Comparator hysteresis too small with equal cross-coupled loads

The first comparator had its cross-coupled loads (MN5, MN6) equal to its diode loads (MN3, MN4). Its hysteresis was 2.5 mV at tt, 27 C, because with a feedback ratio of 1 the latch barely holds. The ratio was raised to 5:4 (W 0.75 um against 0.6 um). With a fixed 336 nA tail reference the hysteresis is then 17 mV at tt, 4.9 mV at ss, -20 C, 3.0 V and 27 mV at ff, 85 C, 3.6 V, so it moves with the inversion level of the loads. The 50 to 80 mV tone crosses it cleanly at every corner, and the spread is left as it is.

## Level shifter at the strong-latch crossing

The level shifter was checked at sf, -20 C, vdd 3.6 V and vdd_logic 1.08 V, where its cross-coupled PMOS are strongest against the pull-downs. One pull-down (W 4 um, L 0.45 um) sinks 74 uA at a 1.08 V gate while one PMOS (W 0.3 um, L 3 um) sources 15 uA with its full gate drive, a margin of 5x against the 2x asked. The output rises 10 ns after the input edge into 50 fF, and draws no static current.

## Bias reference core too curved in NMOS

The first all-MOS reference was an NMOS self-cascode. Its current has a logarithm that is strongly concave in temperature (about -2.3e-5 /K^2), which left the unit pair's gm moving 3 to 6% over -20 to 85 C, and neither the follower M12 nor the vx diodes could take the bow out. The core was redrawn in PMOS (curvature about -8.5e-6 /K^2) with M2 at a quarter of M1 and a mirror ratio of 4 setting the slope. The unit pair's gm then stays within -1.56% to 0% of its 27 C value at tt, ss and ff (scratch DC and .ac runs of one unit pair on vbias, 8 temperatures a corner).

## Short follower in the bias source moved vbias with the supply

A 0.5 um long M12 was tried for the temperature slope. DIBL, with its drain on vdd, moved vbias 10 mV from 3.0 to 3.6 V. With the PMOS core giving the slope, M12 became 10 um by 8 um and vbias moves 0.7 mV (bias bench, tt, schematic). The short device is kept as the planted fault of the bias bench.

## Start-up of the bias reference let go too early

The first start-up device, with its gate on vcm and source on vx, turned off near vx = 0.7 V and left the core at 47 nA, or off, at 85 C. The cascode M5 also blocked the loop while g sat at vdd. The start-up now compares currents: a weak pull-up raises node st, which kicks both g and a low, and a copy of the mirror at twice M6 pulls st down once the reference runs. In the ss_cold run with a 1 us ramp, st peaks at 2.0 V and is released 10 ns later.

## Low cascode gate in the bias reference

With the NMOS cascode gate at 0.86 V, M7 and M8 sat near triode, and vbias moved 3.4 mV over the supply range. A long diode M16 (0.3 um by 40 um), fed from half of M3, now holds the gate at 1.4 to 1.7 V, and vbias moves 0.7 mV.

## Cascode bias of the OTA mirrors from stacked short diodes

Two threshold voltages in series fell too fast with temperature, so at ff_hot the mirror cascodes of the ota went into triode (margin -0.19 V). A single long diode a side replaced them, with lengths chosen by a sweep over corner and code, and every cascode and mirror device keeps at least 0.08 V of margin.

## Mirror poles against matching in the OTA

The mirrors carry 2.7 uA a side. Devices large enough for 0.5% gm matching put their poles near 30 MHz and the excess phase near 60 mrad, which lifts Q past its limit. The mirrors were sized for poles near 115 MHz instead. The ota's transconductance phase is then -24 mrad at 1 MHz and its gm sigma 1.1 to 1.6% from the kit's mismatch models (30 and 40 samples, scratch runs), above the 0.5% of the tracking budget. The matching cost is carried by the tracking_mismatch row.

## Negative-resistance OTA ratio at the cold slow corner

A 1 um by 1 um weak-inversion pair put gm_negative/gm_damping at 1.265 at ss, -20 C, above 1.25. A 0.75 um by 1 um pair centres the ratio near 1.20, and it stays within 1.177 to 1.235 at codes 0, 14 and 31 from -20 to 85 C at every corner.

## Quarter segment loaded the filter nodes

The filter's f0 rose by only 0.79 of a code step when bit 0 turned on, so adjacent steps alternated between 1.5% and 2.26% (trim bench, tt). The OTA's own gm moved by 1.007 steps, so the cause was capacitance. The four unit devices in series of the quarter segment carry four units of gate area, and their channels form when the segment turns on. A stack for bit 1 and a single narrow device for bit 0 were tried. A 0.3 um by 9.6 um device gave 0.88 of a step and 6.4 um gave 1.14, and 8 um gives a largest step of 1.91% at tt. Bit 1 stays a stack of two unit devices (1.90 steps).

## Operating point failed with the bias disabled

The benches start from an operating point with the supplies up and en low. ngspice then reported a singular matrix at an internal node of the divider's rhigh resistor, gave up gmin and source stepping, and fell back to a transient operating point from zero. That left the electrode coupling capacitor uncharged, and vcm sat at 0.86 V through the whole run. The option rshunt=1e12 (1 pA/V from every node to ground) lets the operating point converge, and vcm and vin start at 1.65 V.

## Electrode coupling step at enable

When en rises, the follower on node i turns on and its output falls by about 0.8 V. Through a 10 nF electrode coupling capacitor this step pulled vin down by 0.65 V, and the input bias resistor then dragged vcm to 1.36 V for milliseconds, so the filter input sat 0.36 V off its common mode. The electrode network of the benches now couples through 10 pF, which recovers with a 4.4 us time constant and passes 1 MHz with 3.6% loss, measured as a ratio at vin. vcm is a divider with no buffer, so an application with a large external coupling capacitor must precharge it. This is recorded as an open point of the design.

## Slow transients from sparse factorisation

The first pair run, with about 1300 PSP devices, spent 48 of its 89 seconds for 20 us in matrix factorisation. The KLU solver cut that run to 25 s. KLU is not used for .noise, which no bench runs.

## System run too slow for its time limit

The system bench simulates the whole IP for 250 us with the trim search in d_cosim. A first 15 us piece of it, with the 16 MHz reference passing a transistor-level sg13g2_buf_1, had not finished after 4 minutes, so the whole run does not end within the bench's 40-minute limit. A digital reference clock (an XSPICE d_osc straight into the logic) was tried in its place and stopped after 31 ns with "timestep too small" on the level-shifted code line c1, where the code drivers first switch. Both were open at that point. The next steps were realistic route loads on the level-shifted code and enable lines (3 fF is drawn inside the level shifter, against some 50 fF of route to nine OTAs), and a reference clock path that does not force sub-nanosecond steps 32 times a microsecond.

The fix has three parts. The 16 MHz PULSE source, with its 2 ns edges, now drives the logic's input bridge straight through its 100 Ohm source resistor and a 10 fF pin load, in place of the transistor buffer; in tone_analog each level-shifted enable and code line and each start-up line carries a 30 fF route load, and vbias and vcm 50 fF; and the bench sets xtrtol=7, the usual truncation tolerance. The same 15 us piece then took 95 CPU s against 523, and the whole search runs through: at tt in about 1,440 CPU s (system bench, schematic, run build/run_system_tt3: code 13, 1.0052 MHz after the search, 94.4 uA).

## Timestep too small on the enable input

The drift bench stopped with "timestep too small, trouble with node en" about 0.75 us after the enable edge, at 3.6 V at tt, and at ss_cold and ff_hot in their runs at -20 C and at 27 C. The pair bench stopped the same way at ss_cold, 0.9 us after enable. The en input carries only the gate of the level shifter's inverter, so a 50 fF pin load on en was tried, and the run at 3.6 V still stopped at 2.80 us. In that run node i, parked at 1.83 V, swings to 2.38 V and down to 0.76 V within 0.5 us of enable, so the start of the OTAs after enable is itself violent at the high supply. At first the cause was not found, and the drift bench was left as it failed. A scratch copy of the ss_cold pair run, cut at 9 us, stopped the same way with reltol=1e-3 and with a 1 pF load on en, and ran through with trapezoidal integration in place of Gear. The benches kept Gear, because the change was not run over the other benches and corners. The cause was the start itself, and its fix is the start sequence of the next note.

## Start sequence after enable

The cause of the stop above was the start itself. The bias source's start-up kick drove vx to the rail and vbias to 1.54 V against its settled 0.99 V at ss_cold, the oscillator's hold switches let go on the same en edge, and the filter's hold switches were dummies, so both integrator nodes swung nearly rail to rail while vbias was still moving. The cell start_delay now orders the start, and the filter's holds are real and driven like the oscillator's, so both pairs of nodes wait on vcm.

start_delay has two equal stages. While en is low, a PMOS switch holds the lower plate of a cap_cmim at vdd, so the capacitor is empty. When en rises, that switch opens and an NMOS switch lets an rhigh resistor discharge the plate towards vss. A sense inverter with a weak, long PMOS trips when the plate falls near an NMOS threshold, and a weak PMOS on its input latches it. The first stage gives ready, which frees the vx and vbias pull-downs of the bias source; the second, started by ready, gives release, which frees the hold switches of the oscillator and of the filter. The delays run through resistors, not from the core's current, so the kick cannot shorten them (L11), and a disable empties both capacitors. A first version charged the plates up from vss through the resistors; with it the enabled operating point of the pair bench's .ac did not converge at ss_cold even with node guesses, and the falling version replaced it (next note).

Measured on this first version, with RB at 8 x 43.1 um, in the bias bench (schematic, runs build/bias_tt, build/bias_ss_cold and build/bias_ff_hot): ready 0.80, 1.07 and 0.55 us and release 3.75, 5.03 and 2.54 us after en at tt, ss_cold and ff_hot, against vbias within 1% of its final value 1.77, 2.09 and 1.57 us after en. In the pair bench (schematic, runs build/pair_tt and build/pair_ss_cold) vbias overshoots 1.78% and 1.22%, and node i and the filter's node 1 move at most 51.6 and 44.1 mV (tt) and 47.8 and 21.7 mV (ss_cold) from vcm in the first 5 us after en.

## Operating point of the pair bench's .ac

Once the filter's holds were driven, the pair bench's .ac at ss_cold and ff_hot gave a falling response with no peak. The operating point of the enabled IP did not converge by gmin or source stepping, and ngspice's fallback, a transient operating point, ran only 10 us from zero, which left the IP still starting. Node guesses (.nodeset) of the enable, ready and release lines, vbias, vcm and the integrator nodes were not enough with the rising start ramps, nor for the quadrature oscillator alone, whose equilibrium is unstable. Three changes made it converge: the falling start ramps of the note above; 1 kOhm bench resistors, switched in by alter for the .ac only (1e15 Ohm in the transient), that tie the oscillator's integrator nodes to vcm, so that the .ac measures the filter with the oscillator held (L4); and the node guesses. Tied to vcm itself, the resistors carried the oscillator OTAs' offset currents into it and moved it 8.2 mV at ff_hot (run build/pair_ff_hot, before its rerun), so they now tie to a bench copy of vcm, a unity voltage-controlled source. The post script now fails where vbias at the .ac's operating point differs from the transient's end by more than 1%, or vcm by more than 1 mV.

At ff_hot the .ac's operating point still fell back to the transient (run build/pair_ff_hot, before its rerun). The trim bench met the same at ss_cold at 5 of its 32 codes (12, 20, 24, 28 and 31), where the 10 us transient left vcm 370 mV low and the filter's response 15 dB down. Neither the bias source's internal nodes nor the level-shifted code lines as node guesses helped, nor did a larger iteration limit or a larger shunt conductance on every node (scratch runs at ss_cold code 12 and ff_hot code 5; rshunt=1e9 converged but moved vcm by 31 mV). The slowest part of that transient is vcm, through its divider and the electrode network, with a time constant of about 16 us at ss_cold (a 100 us transient left vcm 1.2 mV low) and 7 us at ff_hot. The pair bench now lets that transient run 150 us (optran) and keeps its check against the end of its own transient. In the trim bench with the same setting, at ff_hot gmin and source stepping failed at nearly every code before the transient, about 100 s a code on the loaded machine, and the run had done 12 codes when its 20-minute limit stopped it (run build/trim_ff). Where the transient followed a failed gmin stepping without source stepping, it stopped with "timestep too small". Skipping Newton, gmin and source stepping to save that time gave the same filter response at ff_hot codes 0 and 5 as the converged and fallback solutions, to 0.01 dB, in about 12 CPU s a code, but at tt the transient from zero stopped with "timestep too small" on a code line (scratch runs). The trim bench therefore keeps the stepping before its 150 us fallback, runs the .ac only once a code, and at the end runs code 31's operating point for 150 and 300 us of fallback and fails where vcm differs by more than 1 mV. Its limit was raised to 40 minutes. At ff_hot that is still not enough: the fallback stops with "timestep too small" at 8 of the 32 codes (4, 10, 12, 14, 16, 18, 20 and 30; run build/trim_ff_hot, 932 CPU s), so the trim bench gives no figures there. Settings tried on the failing codes in scratch runs, each recorded here: a 20 us or 5 us supply ramp in the fallback (no stop at ff_hot codes 4 and 10, but a stop at ss_cold code 12); a 50 ns or 20 ns largest step (a stop at one of ff_hot codes 4 and 10); gmin stepping in factors of 2 (converged at ff_hot codes 4, 10, 12 and 14 alone, but in the whole bench it left 5 fallbacks at tt and stops at ss_cold and ff_hot); trapezoidal integration in the fallback (a stop at one of ss_cold codes 12, 20 and 24, and at three of ff_hot codes 4, 10, 12 and 14). A trim bench without an operating point per code was also tried: one 276 us transient that steps the code every 8 us together with a 10 mV input step, reading f0 from the filter's ringing after each step (164 CPU s at tt, run build/trimx_tt). A fit of two poles read 0.40 to 0.56 MHz, because a slow settling near 0.1 MHz lies under the 1.7 mV ringing; a fit with that third pole read f0 0.5 to 0.9% below the .ac peak at codes 0, 14 and 31 and the step from code 0 to 1 as 2.2% against 1.90%, too coarse to judge a 2% step, so the .ac bench stays. The trim rows stay pending at ff_hot with the figures of tt and ss_cold. Both benches print how many operating points came from a transient (transient_ops). Every other bench still refuses one.

## Hold switches disabled

The design review asks for one run of the pair bench with the oscillator's hold switches disabled. A scratch copy of the project with the hold gates of the quadrature oscillator tied off (NMOS gates to vss, PMOS gates to vdd) was run once at tt, outside CI (schematic, run build/pair_holdoff). It stopped with "timestep too small, trouble with node en" 8.76 us into the run, 3.76 us after en and about 0.5 us after release frees the filter, so it gave no start time. With the holds in place the same bench runs through at every corner (schematic, runs build/pair_tt, build/pair_ss_cold and build/pair_ff_hot). The holds stay.

## Drift bench failed on a warning

At ss_cold the drift run at 85 C ran to its end and was then judged failed, because the bench counted every "singular matrix" line as an error. The line was a warning on the first iteration of the operating point, from which gmin stepping went on and converged. The bench now fails on Error lines, on a stopped transient and on ngspice's transient operating point fallback, and no longer on that warning.

## Integration step of the oscillator benches

Under Gear the oscillator ran slow at the 20 ns largest step that every bench used. A convergence run halved the step on one drift deck (code 14, tt, 27 C, 3.3 V, 60 us, timed over the settled cycles; scratch runs, schematic before the vcm buffers): 1.01535 MHz at 20 ns, 1.01828 MHz at 10 ns, 1.01914 MHz at 5 ns and 1.01938 MHz at 2.5 ns, in 187, 246, 259 and 362 CPU s. The last halving moves the frequency 0.024%, inside the 0.05% asked, so the benches that judge the oscillator's frequency itself (pair and system) run at a 5 ns largest step. The drift bench judges a ratio of frequencies at one code. From 20 to 5 ns the ratio of the frequencies at 85 C and -20 C moved 0.019 points (-0.093% against -0.074%, scratch runs at tt), so the drift bench keeps the 20 ns step.

In the CI run the drift bench, by then eight 60 us runs of the whole IP one after another, reached its 30-minute time-out during the supply runs at every corner. The six runs at the held code are independent, and the bench can run them several at a time. At tt it ran seven runs in 1,969 CPU s and about 20 minutes of wall time with two at a time (run build/drift_p_tt). In the next CI run, three at a time at each corner loaded the 8 cores with about 12 runs, and the system bench at tt, about 2,200 CPU s, passed its 40-minute time-out with no value, while the drift bench finished at every corner (1,817 to 2,189 CPU s). CI now runs the drift runs one after another under a 50-minute limit, and the system bench also has 50 minutes. It found code 14 nearest 1.00 MHz (0.99728 MHz), held the oscillator within 3.48% from -20 to 85 C, and moved it 2.08% from 3.0 to 3.6 V, over the 2% of the architecture, Temperature and supply.

## Drift timed during the start

The drift bench timed the oscillator from 25 us after enable, while the amplitude still grew, and a smaller amplitude compresses the integrators less and runs faster. At tt every cycle peak lies within 2% of the final amplitude only 39 us after enable. The bench now runs 60 us, finds the time from which every peak lies within 2% of the final amplitude, and times at least 10 cycles after it, or fails. A shorter run was tried: bench switches held node i 60 mV from vcm and node q on vcm until 8 us after enable, so that the oscillator would start near its final amplitude. The amplitude fell from 76 to 32 mV within 4 us of the release and grew again as slowly as from the IP's own start (scratch run at tt, -20 C). The cause was not traced further, and the bench trick was dropped.

## Redrawn OTA cells: a wire short of its pin

ota, ota_damping, ota_negative and comparator were redrawn with wires and compared with their earlier netlists device by device and net by net. In three segments of ota_negative the wire from a pass switch to its discharge switch ended 10 units short of the drain pin. xschem netlisted the cell with exit 0 and gave those drains new names (net1 to net3), so only the net-by-net comparison found it. A wire end that lies on another wire, or a pin that lies on the middle of a wire, joins it, while two wires that only cross do not, so a gate line must never run over another device's pin. After the repair the four netlists equal the earlier ones, and the step bench (0.121% at tt) and the compression bench (2.00% at tt) gave the same figures (schematic, runs build/step_tt and build/compression_tt of the redraw).

## Longer integrator pairs against compression

The integrator OTA compresses 2.0% at 80 mV at tt with its unit pair at 0.5 by 4 um. With every segment's pair 1.5 times as long (0.5 by 6 um, and 0.3 by 12 um in the quarter segment) and the base at 14 units, one ota at code 14 gave 24.3 uS against 29.9 uS and compressed 1.31% at 80 mV (0.33% at 40 mV), and at 0.5 by 8 um 21.2 uS and 0.99% (scratch compression runs at tt, schematic). In the pair bench the 0.5 by 6 um pairs in ota and ota_damping lowered the filter's f0 to 0.898 MHz, but the oscillator's amplitude rose from 59 to 115 mV, because ota_negative's gm, which sets the amplitude against ota_damping's, did not fall with it, and the oscillator ran 6.79% below the filter (run build/pair_l6_tt, schematic). The change was taken back. A longer pair needs ota_negative's output mirror scaled down by the same share, and that was not done, so ota_compression stays pending with this second attempt recorded.

## Bias source on a Vgs/R feed carried the resistor's spread

The first rebuild of the bias source on the specified technique fed the two diodes from a Vgs/R reference on 167 um of rhigh (M3, 60 by 1 um in weak inversion, cascoded 1:1 into the diodes). Its feed held within 1.6 to 2.2% over -20 to 85 C, and with it one ota's gm held within 3.17, 1.95 and 4.45% at tt, ss_cold and ff_hot with the feed held at its 27 C value, M12 78 mV below and M13 885 mV above their ZTC points. But the feed carried rhigh's sheet spread, 0.84, 0.97 and 1.20 uA at ss_cold, tt and ff_hot, and vbias moves about 0.3 V per e-fold of feed, so the unit tail ran at 208, 336 and 515 nA against 265, 335 and 417 nA before. At ff_hot the oscillator then ran at 1.372 MHz at code 14 and 1.090 MHz at code 0, out of the search's reach (bias bench at each corner and drift bench at ff_hot, schematic). Wider diodes (3.6 and 9 um) made the spread worse, and rhigh and rppd in series narrowed the feed's spread only to -11% and +17%. With an ideal 0.973 uA feed at every corner, vbias is 1.002, 0.957 and 0.910 V at ss, tt and ff and one ota's gm at 27 C is 0.952 and 1.053 times tt, so the core tracks process and the feed must be flat over process as well as temperature.

## vcm buffers

Each of the oscillator and the filter now takes vcm from its own vcm_buffer, a two-stage unity-gain follower (an NMOS pair on three vbias tail units with a PMOS mirror, a 4 by 0.5 um PMOS output stage with a ten-unit vbias sink, 0.1 pF Miller capacitance with about 175 kOhm in series). While en is low a transmission gate ties its output to the divider. Measured on the cell alone into 0.5 pF: 1.84 kOhm at 1 MHz, crossover 17 MHz and 61 degrees of phase margin at tt, 2.32 kOhm and 55 degrees at ss_cold. Failures met on the way:
- The first drawing fed the output back on the mirror's output side, which with the inverting output stage made the loop positive, and the cell's operating point latched at vdd. The output now goes to the input on the diode side.
- With a long output device (8 by 4 um), 0.2 pF and two tail units, the loop crossed over at 2.8 MHz and the output impedance was 17 kOhm at 1 MHz, peaking at 390 kOhm near 3.8 MHz, too high for the 136 nA peak that the filter's vcm takes at 1 MHz. The short output device at 3.3 uA, a 1.0 uA tail, 0.1 pF and the zero resistor gave the figures above (20 degrees without the resistor).
- The pair bench's enabled operating point failed at tt with the buffers in. Guesses on the buffers' output, gate, mirror and zero nodes fixed tt and ss_cold. In the trim bench those same guesses made Newton, gmin and source stepping fail, and the transient fallback stopped with "timestep too small", even with an ideal unity-gain source in place of the buffer (scratch runs at tt, code 14). Tied straight to the divider the filter converged. 1 GOhm from each integrator node to vcm_bp let source stepping converge at code 14 in one scratch run, but not at most codes in the whole bench, and leaving out the level shifters did not help either. The trim bench therefore ties vcm_bp to the divider by a 0 V source: it converges at every code at tt with no fallback (run build/trim_buf6_tt), and its f0 at code 14 reads 0.16% below the pair bench's with the buffer (1.0167 against 1.0183 MHz, run build/pair_m3_tt), against 0.02% before the buffers. The trim bench's code lines are driven at vdd level through 10 kOhm, as in the compression bench.
- When vbias rises, the output sink conducts before the first stage pulls the output gate down, and the buffered vcm dips 122 mV (oscillator's copy) and 79 mV (filter's copy) for about 0.1 us at tt. An RC-slowed sink and an AC-coupled class-AB sink both made the kick worse in the step bench (217 and 191 mV against 116 mV). Enabling the buffers at release instead of en, with the divider holding their outputs until then, made it much worse: the sink, on vbias from ready onwards, pulled the divider and both copies down to 0.72 V (pair bench at tt, run build/pair_m1_tt). The buffers stay enabled by en. This dip is what drives node i more than 100 mV from vcm after enable through the hold switches; wider holds (0.6 and 1 um) cut it to 89.0 and 82.5 mV at tt, but then the pair bench's enabled operating point did not converge.

With the buffers, vcm no longer pulls the oscillator: at tt it ran at 1.0432 MHz against 1.04228 MHz with vcm held by an ideal source (schematic, base of 13 units, 4.0 pF). The step bench's ringing fell from 1.19% to 0.011% at ss_cold and from 0.121% to 0.0022% at tt, because the 20 mV step had moved vcm 9.59 mV through the divider and now moves the filter's copy 0.011 mV. The live .ac, taken at the held .ac's operating point with the oscillator's clamp opened by a 1 kH series inductor, reads the filter's f0 within 2e-6 % of the held .ac at every corner; on the unbuffered design it read 1.02% apart.

## Operating point of the pair bench after the re-centring

With the base at 14 units, the 4.46 pF integrators and the vcm buffers, the pair bench's operating point for the .ac was found neither by stepping nor by the transient fallback at tt, which stopped on the enable line, and one node of an off tail stack in the filter's dummy OTA went to nan (run build/pair_m2_tt). Removing the node guesses, raising the iteration limits or giving the fallback a 20 us supply ramp did not help (scratch runs at tt). With 10 GOhm from every node to ground instead of 1 TOhm, gmin stepping converged. The pair bench now sets that shunt for its whole run, so that the transient's end and the operating point stay comparable (run build/pair_m3_tt: vcm within 1 mV, vbias within 0.05%). The shunt also changed the start after enable: the largest excursion of node i from vcm fell from 104 to 62 mV at tt, so that figure depends on how the nodes that float while the IP is disabled are charged. Hold switches of 0.6 um instead of 0.3 um cut the excursion, but the operating point failed again (run build/pair_m4_tt), and the holds stay at 0.3 um.

In the CI run the trim bench at tt found no operating point at code 8 by stepping or by the transient fallback, so its three rows had no value there. With 10 GOhm from every node to ground, as in the pair bench, every code converged at tt, but the filter's f0 fell 0.10 to 0.27% at ss_cold against the CI run (code 31 from 1.0261 to 1.0232 MHz, under the trim_reach_high row), because 0.1 nA a volt is not small against the sub-microamp bias currents of the cold corner. With 100 GOhm every code converges at tt (run build/trim_r11_tt), and f0 moves at most 0.025% from the CI run at tt and ss_cold (code 31 at ss_cold 1.0258 MHz, run build/trim_r11_ss_cold). The trim bench now uses 100 GOhm. The pair bench still runs with 10 GOhm, which may move its absolute f0 and f_osc by a similar amount at ss_cold. That has not been measured.

## Bias feed on rppd

The feed of the rebuilt bias source is a Vgs/R reference on 655 um of rppd (sheet spread about 10% against rhigh's 25%), running at 2.9 uA, three times the feed, with M1 and M2 at m=3 and the cascoded copy M7 taking a third into the diodes, so the diodes, M12, M13 and the levels of vx and vbias are those of the first rebuild. M3 is 0.7 by 2 um in moderate inversion, where its Vgs follows rppd over temperature. The feed holds within 0.49 to 0.63% from -20 to 85 C and sits at 0.948 and 1.062 times tt at ss_cold and ff_hot, and one ota's gm at each corner's own temperature and supply is 0.893 and 1.069 times tt (bias bench at each corner, schematic, base of 13 units). M3's size trades drift against process: a wide M3 in weak inversion (60 by 1 um) tracked process best (0.98 and 1.02 times tt) but its feed fell 13% at 85 C; 0.8 by 2 and 0.6 by 2 um gave an estimated gm drift at ff of 4.7 and 3.1% against 4.0% for 0.7 by 2 um, with the ss_cold gm falling as the drift improves; strong inversion (0.6 by 20 um) spread -20 and +22% (scratch operating points with the corner libraries). With the feed on rppd the drift bench at ff_hot trimmed to code 1 and held 4.08% (schematic, before the vcm buffers and the re-centring), against 5.61% with the feed on rhigh.

Failures met on the way:
- With M6 at 0.3 by 20 um, the cascode gate rose to 2.26 V at tt, M7 was left with 0.21 V across it, and the feed moved with temperature. At 0.3 by 6 um the gate sits at 1.81 V and M7 and M8 keep 0.43 and 0.31 V at ss_cold.
- With the narrow M3 nothing held node d1 while the cell was disabled, and the drift bench's operating point at ff_hot, code 2, fell back to a transient, which that bench refuses. M30 now holds d1 low while disabled.
- The bias bench's operating point at 0 C at ss_cold fell back to a transient until the instances B and C, which serve only the supply transient, were switched off by alter before the operating points.
- M12 at 2 by 4 um, the size of the scratch study, sat only 36 mV below its ZTC gate voltage at -20 C. Its ZTC point must be taken with its source at vbias, because the body effect lifts it from 1.09 to 1.28 V. M12 is 2.4 by 4 um (76 mV at tt).
- The first code step of the bias bench drove the code lines from ideal sources, which switched each segment's pass switch and pull-down together and shorted vbias to 62 mV. Through the IP's level shifters the falling line leads, so the switches break before they make: the dip is 139 mV at tt and vbias recovers within 1% in 0.22 us.
- At a 100 ns largest step the bias bench stopped with "timestep too small" during the supply ramp with the follower fault, and on en_a about 1 us after enable. 30 fF on en and enb and a 50 ns step passed both with 13 base units; with 14 base units it stopped on en_a again at 50 ns and runs through at 20 ns (run build/bias_m2_tt, 196 CPU s).
- With the two vcm buffers' tails added to the load of vbias, the bias bench stopped at ff_hot with "timestep too small" on en_a 0.73 us after enable, when the start delay's ready edge pulls its second ramp's feed node from 3.6 V to 0 V in one step (a hand run of the same deck stopped at 60.74 us went through, so the stop hangs on the step sequence). The bench then drove en from an ideal source through 1 kOhm. It now takes en from the IP's own level shifter, as tone_analog does, and runs through at tt, ss_cold and ff_hot (runs build/bias_ls_tt, _ss_cold and _ff_hot; vbias supply change 1.143, 1.141 and 1.154 mV).
- In a crossing run at ff, 85 C and 3.0 V the held source's operating point at 0 C fell back to a transient, which the bench refuses. The bench's operating points after the transient now run with 100 GOhm from every node to ground, as in the trim bench. That crossing then met every bias row (run build/cross2_bias_ff_hot_low), and at tt the figures moved by at most 0.01 mV of ZTC margin and 0.001 points of gm drift (run build/bias_sh_tt).

## Mismatch of one OTA's gm

Ten samples of the pair bench in the CI run gave track_pct from 0.43 to 4.25% (mean 2.44%, sigma 1.34% over the nine that gave a value), against the architecture's mismatch budget of 0.5% sigma for tracking. A scratch study took eight ota instances at code 14 with an ideal vbias (0.957 V), inputs and outputs on 1.65 V, and the kit's mismatch libraries over seeds 1 to 10, 80 samples in all: gm is 29.91 uS with a sigma of 0.85%. Quadrupling the gate area of one group at a time (W and L both doubled, same seeds) split that variance roughly as follows: the PMOS mirrors M1/M2 about 0.51% sigma, the NMOS mirror M5/M6 about 0.51%, the input pairs nothing measurable, and about 0.45% left for the tails and the cascode bias devices (doubling the tails' L moved their current as well, so their share was not separated). Two integrators of the oscillator against two of the filter give tracking a sigma near one OTA's, so the mirrors must grow before the ten-sample row can hold with margin, and their larger gate capacitance must keep the mirror poles above the 30 MHz that the Q row asks. This is not done yet.

On the extracted core, with the 4.13 pF integrator capacitor and its 2.02 kOhm lead, the ten samples at tt gave track_pct from 0.055 to 3.43% (mean 2.18%, sigma 1.03%), every sample within the 4% of tracking_mismatch, and sample 10 now finds its operating point (run build/pair_mm10_tt, extracted). The mirrors are as before, so the margin comes from the smaller systematic part, and a sample 2.6 sigma out would still miss. In the CI run named in the README two of the ten samples missed the 4%, and the row stands in signoff/pending with their figures.

## Larger OTA mirrors for matching

A redesign of the OTA family for matching was drawn and signed off on its cells, but is not in the IP yet (branch wt-otamm). The scratch study of one ota's gm, repeated over seeds 1 to 30 (240 samples), gave a sigma of 1.16%, not the 0.85% of seeds 1 to 10 alone (0.846% over those 80 samples, 1.29% over seeds 11 to 30), so mirror sizes are judged on 240 samples. With mismatch switched off one device group at a time (mm_ok=0), the shares are PMOS mirrors 0.78%, NMOS mirror 0.75%, tails 0.38%, cascodes 0.18% and input pairs 0.03%. Steps measured at tt (schematic):

| Change | gm sigma | Phase at 1 MHz | Mirror poles xp / xn / yn |
|---|---|---|---|
| As built | 1.16% | -23.4 mrad | 55 / 55 / 79 MHz |
| Mirrors at 4 times the area | 0.71% | -59 mrad | 28 / 28 / 24 MHz |
| Mirrors 6.25 times, cascodes 4 times | 0.62% | -85 mrad | 22 / 21 / 16 MHz |
| and tails as two-high stacks of 0.69/6 um | 0.48% | -83 mrad | 22 / 22 / 17 MHz |

Longer tails (L = 12 um) also matched better but widened gm's process spread to 0.873 and 1.087 of tt at ss_cold and ff_hot. Half and quarter tail stacks at half width carried 0.540 and 0.270 of a unit from narrow-width effects, and at 0.3 um 0.499 and 0.249. Fingers of unequal width sharing one diffusion merged their contacts into bars and failed CntB.a1, CntB.b2, CntB.h1 and Gat.d, so cascodes take the mirrors' finger width. ota_negative's mirrors were lengthened to 3.35 um, which brings its schematic lag within 5 mrad of the ota's at every corner and its gm sigma from 4.15 to 1.84%. Extracted, the ota lags 114.7 mrad at tt (6.58 degrees) and ota_negative 21.8 mrad more, since its mirror current is a quarter of the ota's. In the pair bench at tt with the 807 Ohm integrator resistor, Q rose to 4.90 and the oscillator ran 11.0% below the filter with 181 mV of amplitude (schematic, run build/pair_mm_tt in that branch), and trim_reach_high at ss_cold fell to 1.0167 MHz. Taking it in needs the integrator resistor sized for about 115 mrad (some 4.1 kOhm) and the trim window checked again, which was not done in time, so tracking_mismatch stays pending with this as its first attempt.

## Supply sensitivity of the oscillator

The drift bench moved the oscillator 2.08% from 3.0 to 3.6 V at tt (run build/drift_p_tt), over the architecture's 2%. Scratch operating points of one ota at code 14 split the cause. Its gm rose 2.00% from 3.0 to 3.6 V with vbias at the bias bench's values for those supplies (0.95631 and 0.95745 V) and the inputs and output on vdd/2. Holding vbias at one value left 1.64% of it, so the 1.14 mV that vbias moves is worth only 0.36%. With vbias held, raising vdd from 3.0 to 3.6 V with the inputs held at 1.5 V gave +0.64%, and raising the inputs and output from 1.5 to 1.8 V at a fixed vdd gave +0.64 to 0.83%. The OTA's own supply and common-mode sensitivity, the tails' and mirrors' output conductance, sets the figure, not the bias source. This is not repaired yet.

## Drawn cells

ota, ota_damping, ota_negative, follower, integrator_cap and bias_source are drawn by short KLayout scripts under layout/ and judged each in a configuration of its own, with zero DRC errors, an LVS match and one row on the extracted cell at tt, ss_cold and ff_hot. The filter core that joins them, bandpass, is drawn by layout/draw_bandpass.py from those cells' GDS and judged the same way. Failures met on the way:
- Every drawn schematic still held its estimated wire loads (cparasitic), which LVS refuses as ideal elements. They now carry lvs_ignore=open, and `make netlists` writes a second netlist of each drawn cell without them (build/lvs), against which LVS runs. Once the IP's benches read the extracted cells, the estimated loads were removed from the drawn schematics.
- The first OTA layout ended each input row with a dummy that shared its diffusion with xp or xn, its gate tied to the same net so that LVS would drop it. Seven such dummies on xp and one on xn, with plain Metal2 tracks and trunks at the far edge, gave xp and xn 96 and 114 fF, and the ota's gm lagged 5.73 degrees at 1 MHz at tt against 1.34 degrees on the schematic (ota_cell bench, extracted). Moving xp, xn and yn to spaced Metal4 tracks gave 4.22 degrees, end dummies on their own diffusion with every terminal on a supply 2.76 degrees, and the NMOS mirror above the PMOS loads with the mirror-gate trunks beside their rows 2.67 degrees. Without the Metal4 spacing it was 3.14 degrees, so the spacing stays.
- Dummies with only source and drain on one net and the gate on vss were kept by LVS as devices (55 NMOS against 46). Only a dummy with all three terminals on one net is dropped.
- In the first track order of bias_source, readyb ran beside vx and d1 beside pc, with 8.6 and 7.9 fF of coupling in the extraction. The vdd track now separates the core nodes from the enable and ready lines, and those couplings are 0.18 and 0.08 fF.
- Reordering that channel shorted the ports enb and vcm through two Metal1 gate stubs at the same x, which DRC passes because both shapes lie on one layer. The drawing script now stops when two stubs of different nets would meet.
- R6, the 655 um rppd of the bias feed, is drawn as 20 segments of 32.75 um. Each segment adds its own end resistance, 335.4 against 332.8 kOhm at tt (scratch run of the kit's rppd model), so the extracted bias source draws 12.10 against 12.19 uA and vbias sits 2.5 mV lower (0.9544 against 0.9569 V).
- The first bias_source drawing failed M2.d on small Metal2 pads of via stacks and on a one-via track, and TM1.b and MIM.e where a TopMetal1 strap stopped level with a MIM edge. The stacks got 0.4 by 0.4 um Metal2 patches, every track is at least 1.2 um long, and the strap overlaps the capacitor's top plate.
- In the filter core's first channel order n1 and n2 ran on neighbouring Metal3 buses 1.5 um apart, coupled by 9.12 fF, which feeds node 2's quadrature signal back into node 1. The vss strap now runs between them and the coupling is 2.70 fF (bandpass extraction, tt). Widening the space beside the node buses from 3 to 6 um raised n1's wiring from 367.4 to 371.8 fF because every stub grew longer, and narrowing the buses from 0.3 to 0.2 um saved 1.1 fF, so neither was kept. Of n1's 367 fF and n2's 148 fF of wiring, the core's own is about 46 and 35 fF; the rest lies inside the leaf cells, mostly on the OTAs' input trunks (117 fF on an ota's inp and 98 fF on its inn).

The extracted OTAs lag more than the schematics: 2.67, 2.62 and 3.53 degrees at 1 MHz at tt for ota, ota_damping and ota_negative, against 1.34, 1.32 and 1.94 degrees (ota_cell bench). In ota, xp and xn carry about 38 fF each, worth about 0.9 degrees each. The 810 Ohm series resistor of integrator_cap was sized to cancel the schematic's lag, and was sized again for the extracted cells (next section).

## Extracted cells in the IP's benches

The IP's benches now read the six drawn cells and the drawn filter core (bandpass) as extracted netlists, and the oscillator is built from the extracted ota, ota_damping, ota_negative, follower and integrator_cap. Failures met on the way:
- Magic writes every finger of a multi-finger PCell as a device of its own, and every end dummy too: 157 MOS instances in the extracted ota against 62 in its schematic, 292 against 88 in ota_negative. The pair bench at tt took 836 CPU s on those netlists against 335 on the schematics (run build/pair_x_tt), which would have put the system and drift runs past their time limits. The benches now read the project's own extraction (`make extracted`): Magic's netlist as signoff extracts it, with the fingers of one W and L on the same four nets written back as one device with ng fingers and the summed diffusion areas and perimeters, and the dummies whose four terminals share one net left out. Device counts then equal the schematics' (62, 62, 88, 23 and 2), and every capacitor passes unchanged. The pair bench at tt took 308 CPU s (run build/pair_xm_tt).
- The merge is exact for one three-finger device in drain current and gate charge (tests/test_merge_fingers.py, to 1e-8), and the merged device's drain capacitance is 0.1% higher with the channel on. One ota alone gave the same gm within 1e-5 and a lag of 46.77 against 46.97 mrad at 1 MHz. In the whole pair bench, though, vbias sat 1.1 mV higher on the merged netlists all through the run (0.95383 against 0.95273 V) and f0 read 0.33% higher (0.96957 against 0.96639 MHz), while tracking agreed within 0.005 points (runs build/pair_x_tt and build/pair_xm_tt). The bias source alone gives the same vbias on both within 1e-8, and its output resistance is about 45 kOhm, so the shift needs some 24 nA more load on vbias from the split fingers. The DC current into one ota's vbias pin differs by only 13 pA (23.9 against 10.6 pA, scratch operating points), so the cause of the 1.1 mV has not been found.
- The planted bias fault patched only the schematic of bias_source, which the benches no longer simulate, so it would have gone uncaught. The patch now makes the same slip in the layout script, and the fault is built with `make extracted`.
- With the extracted core and the schematics' 807 Ohm integrator resistor, the filter's Q rose from 3.07 to 3.66 and the oscillator's amplitude from 74 to 106 mV, and the oscillator ran 3.92% below the filter at tt (run build/pair_xb_tt). The extracted OTAs lag about 47 mrad at 1 MHz, twice the schematic's, and the larger amplitude compresses the integrators. The resistor was swept on the filter core alone (bandpass_cell, extracted): Q was 3.69, 3.43 and 3.09 at tt with 2.87, 4.5 and 7 um of rppd, and 3.93, 3.65 and 3.28 at ff_hot. At 7 um (1.87 kOhm) the pair bench at tt gave Q 3.07, an amplitude of 66.8 mV and a tracking of 1.47% (run build/pair_r7_tt).
- A 5.8 um resistor moved the capacitor's top pin onto the height of an OTA's vdd tap, and the filter core's drawing script stopped on the crossing. The node taps now follow the capacitor's top pin wherever the resistor ends.
- With the extracted core the trim window sat about 7% low: code 14 at 0.947 MHz in the trim bench at tt with the 4.46 pF capacitor (run build/trim_x_tt). The capacitor was narrowed to 50.4 by 54.5 um (4.13 pF), keeping its height so that the filter core's taps do not move (a 52.2 um square put the capacitor's top pin onto a vbias tap, and the drawing script stopped), and the resistor lengthened to 7.6 um (2.02 kOhm) for the same lead. At 49.9 um code 31 reached 1.045 MHz at ss_cold but code 0 only 0.973 MHz at ff_hot; at 50.4 um they are 1.035 and 0.965 MHz (trim bench, extracted). In the filter core's own configuration f0 then spans 0.855 MHz at ss_cold to 1.227 MHz at ff_hot, with Q at most 3.31 (signoff/bandpass.toml, extracted); its f0 at ff_hot is over the 1.21 of the architecture's spread budget, which leaves out temperature and supply, and stands in the pending list.
- The oscillator's estimated node loads were raised from 20 fF to the drawn core's own wiring on n1 and n2, 46 and 35 fF, so that the two node loads stay matched. With them the pair bench at tt gave tracking 1.99%, Q 3.09 and 68.6 mV of amplitude (run build/pair_c49_tt, 49.9 um capacitor).
- The bias bench stopped with "timestep too small" at instance A's disable and enable edges, 40 and 60 us, at nodes of the live and held sources L and H, which share nothing with A but ground (run build/bias_x_tt). Magic's unmerged netlists failed the same way, as did 10 GOhm shunts, trapezoidal integration (which stopped at 60 us instead), and driving the ota pins of L and H through 1 and 10 kOhm. Only the schematic ota on L and H ran through, and the extracted ota in the tail load of A did not matter (scratch bisection at tt). L and H serve only the operating points after the transient, so their supplies and sources are now off during it. Every bias row was then met at tt, ss_cold and ff_hot (runs build/bias_k_*). Why the extracted ota on an idle instance upsets the step control was not found.
- The planted bias fault's first layout patch did not build: the 0.5 um M12 moved its drain strip onto a gate stub of the PMOS row, and the drawing script stopped on the crossing. The fault's patch now keeps the short device's right edge where the 4 um one had it, and the fault is caught again (bias_supply 12.16 mV at tt, 198 CPU s, run build/bias_fault_tt of a patched copy). With the 2.02 kOhm lead the oscillator swings 97.5 mV at ff_hot and the 1 MHz ripple on the filter's vcm reaches 1.066 mV, over its 1 mV row, with Q at 3.28 (CI run named in the README). About 100 fF of wiring on each OTA input trunk, beside the trunk of the other input, couples the filter nodes toward vcm_buf. A longer integrator lead lowers the amplitude and the ripple: at 8.4 um (2.23 kOhm) tt gave Q 2.99, tracking 1.56% and 0.525 mV, and ss_cold Q 2.88, tracking 1.19% and an 18.0 us start (runs build/pair_r84_*), but at ff_hot the pair bench's operating point for the .ac failed: from the state the transient left, Newton, gmin and source stepping failed, and the transient fallback stopped on en. Resetting the circuit before that operating point did not help at ff_hot. At 8.0 um the same operating point failed, and at 7.8 um it converged with 1.044 mV of ripple (scratch runs at ff_hot). The lead stays at 7.6 um, and vcm_ripple stands in the pending list until the OTA input trunks are drawn apart or the vcm buffer's output impedance is lowered.

## Crossings

Each block's shortest bench ran once at six crossings of the ranges, outside CI, from a configuration that adds those corners to the IP's (benches/crossings.toml, schematic): ss, -20 C, 3.6 V; ff, 85 C, 3.0 V; ss transistors with bcs passives and ff transistors with wcs passives at 27 C and 3.3 V; sf and fs at -20 C, 3.6 V and a 1.08 V logic supply. Step, trim, bias and pair ran at each, and the level shifter bench at sf and fs.

| Crossing | Step ringing | Trim reach, code 0 to 31 | Bias | Pair tracking, Q |
|---|---|---|---|---|
| ss, -20 C, 3.6 V | 0.018% | 0.682 to 1.051 MHz | every row met | 1.69%, 3.01 |
| ff, 85 C, 3.0 V | 0.0011% | 0.950 to 1.456 MHz | every row met after the shunt repair above | 2.43%, 3.16 |
| ss, bcs passives | 0.0004% | 1.012 to 1.552 MHz, code 0 misses | M12 45.5 mV below its ZTC point, misses | 2.75%, 3.12 |
| ff, wcs passives | 0.020% | 0.675 to 1.039 MHz | every row met | 1.13%, 3.03 |
| sf, -20 C, 3.6 V, 1.08 V logic | 0.0030% | 0.826 to 1.270 MHz | every row met | no value, the .ac's operating point failed |
| fs, -20 C, 3.6 V, 1.08 V logic | 0.0031% | 0.822 to 1.263 MHz | every row met | 1.99%, 3.06 |

The level shifter switched within 6.6 and 6.7 ns at sf and fs. The largest trim step was 1.76 to 1.80% everywhere.

Slow transistors with low-resistance passives is the one crossing where the IP misses. The feed of the bias source is a Vgs over rppd, and there both its factors raise it: vbias rises to 1.057 V, one ota's gm to 1.117 times tt, and with the cap_cmim 10% low the filter runs at 1.257 MHz at code 14, so code 0 reaches only 1.012 MHz (run build/cross_trim_ss_passives_bcs). Covering both passive crossings at 0.975 and 1.025 MHz needs a ratio of 1.574 between code 31 and code 0 from the figures above, against 1.554 for the base of 56 steps. A base of 50 steps would give 1.62, but its step at code 0 would be the full 2% of the trim_step row, with no room for the segments' mismatch, so a wider code alone is no repair. The feed must follow the transistors more than the resistor. This is not repaired yet, and the crossing stands in the pending list.

## Enabled operating point

The review found the enabled IP without an operating point at two of fourteen mismatch samples with seeds other than CI's. A scratch deck that takes only the pair bench's enabled operating point (oscillator clamped, no transient fallback) ran it over seeds 70001 to 70010, 80001 to 80010 and 90001 to 90010 at tt, ss_cold and ff_hot, 90 samples in all, about 20 s a sample. Failures met on the way:
- The pair bench's 10 GOhm node shunt made it worse: 4 of 14 samples (seeds 7 and 8, tt) failed with it and none with the common 1 TOhm.
- ngspice's `optran` command takes Newton's own first iteration as its first flag, so `optran 0 1 1 0 0 0` skips plain Newton altogether and leaves every point to gmin stepping. The benches use `optran 1 1 1 0 0 0`: Newton, gmin stepping and source stepping, and no transient fallback.
- After the buffered start offset went in, 20 of 88 samples failed, and at ff_hot every sample of seed 8 failed dynamic gmin stepping. The bias source, start delay and enable shifter alone converged (30 of 30 at ff_hot), and so did a lone OTA; adding either the oscillator or the filter made every ff_hot sample of seed 8 fail.
- Stepping the shunt on every node from 1 MOhm to 1 TOhm on a failing sample showed why. Under a heavy shunt the weak pull-up of the start delay's sense node loses, ready stays low and the whole IP stays off; between 3 and 10 MOhm ready flips and the whole IP switches on in one step, which Newton cannot follow. The keeper on each sense node (a weak PMOS from readyb back onto sense1) made that flip a latch, a fold on the gmin path. Without the keepers 9 of 10 failing samples converged, and 85 of 90 over the whole set. The ramps fall monotonically and cross the trip point at about 1.6 V/us, so the sense stages need no hysteresis; the delays stayed 0.556 and 2.544 us at ff_hot (scratch start run). A stronger sense pull-up (0.6 by 1 um) gave no further gain (82 of 90).
- The remaining misses move from sample to sample with any small change (a 100 GOhm shunt, a gmin factor of 3, node damping, the squarer out of its hysteresis) and are chaotic rather than tied to one block: 8 of 90 with the class-AB buffers and the tail ramp, 5 of 90 with `option nodedamping`, 6 of 90 with stronger sense stages in the start delay, 72 of 90 by source stepping alone and 82 of 90 with 30 fixed gmin steps (scratch runs of the operating point). Stepping the node shunt on a failing sample converged at every shunt down to 300 GOhm and failed only in the last step to 1 TOhm, where the inputs of the OTAs' off trim segments and the squarer's unused mirror float on leakage (they moved 24 to 36 mV between 100 and 300 GOhm). With node i clamped 30 mV above vcm, as the hold starts it, the squarer sits outside its hysteresis and the clamped point has one solution; a gmin factor of 3 found 9 of the 10 points that the factor of 10 missed, and factors of 10, 3 and 2 in turn found all 90. A second `op` in the same deck is no way out, because signoff rightly voids a run with any ngspice error line, and the first schedule's miss prints one. The pair and stability benches, which take the enabled IP's operating point, therefore run as commands (tone_measure/deck.py) that run the whole deck again with the next schedule where one misses, keep the missed run's log, and print op_tries. The disabled operating point at the start of the transients converged at all 90 samples with the usual schedule, and the filter alone at all 32 codes of the trim bench at ff_hot.

## vcm buffers with the IP's load

The stability bench measures each buffer's loop in the whole IP enabled at code 14, with the pair bench's pin loads and electrode network and the oscillator held through 1 kOhm from each integrator node. An AC current into the buffer's input (vcm, or vstart for the start buffer) gives H = v(out)/v(in), and the loop gain of a unity-gain follower is T = H/(1 - H), so the IP's netlist stays untouched. The copy of vcm that holds the oscillator follows vcm at DC only: a copy that followed the test signal drove the oscillator nodes with it, and their OTAs coupled it onto vcm_osc past the buffer, so the oscillator buffer read 62.1 degrees instead of 45.8 at ff_hot. On the cell alone the method agreed with a series source at M1's gate within 1.5 degrees from 0.5 pF of load upward, reading low (53.4 against 54.6 degrees at ff_hot into 0.5 pF); into 30 fF the input pair couples the input onto the output past the amplifier and the injection reads far low (41.5 against 88.0 degrees at tt), while the gain margins still agree. The bench reproduced the review's ff_hot figures, 45.8 and 42.9 against 46.4 and 43.4 degrees.

Failures met on the way:
- The Miller cell could not meet 60 degrees from 30 fF to 1.1 pF at all three corners without raising its output impedance at 1 MHz by a third or more: over 200 cell-alone variants of C1, R1, MP3, the tail and the sink, the best was 63.8 degrees at 3.94 kOhm at tt. At 1 pF the output pole gm/CL of MP3 (36 uS) lies near 5.6 MHz, below the 10 MHz crossover, and only R1's zero held the margin up, which fails at ff_hot where the input pair's gm rises; into a light load the same 175 kOhm let the loop gain flatten above unity, and the start buffer crossed over at 70 MHz (17.0 degrees at ss_cold).
- The sink was therefore made class AB: C2, through the follower MF, carries the output gate's swing onto the sink gate above about 0.4 MHz, so that M4's transconductance adds to MP3's. Straight on the gate, C2 loaded the gate node (42.5 degrees at tt into 1.1 pF). With the lower output impedance C1 rose to 0.22 pF and R1 fell to about 100 kOhm, and C3 (0.38 pF) keeps the loop away from the light-load case.
- The class-AB sink made the start worse. While disabled the output gate sits at vdd; when vbias rises the gate falls and C2 pulls the sink gate 0.33 V below ground, so M4 carries nothing for about 1 us while the held OTAs push their start current into the outputs, and node i rose 538 mV above vcm at tt and 731 mV at ff_hot. A start clamp (MP6, from the mirror onto the sink gate) brought that to 183 and 198 mV, but lost the enabled operating point at ff_hot, where gmin and source stepping both failed. The tail ramp of the next section takes the start current away at its source, and MP6 was removed.
- The class-AB cell lowered the buffer's output impedance at the oscillator's 1.18 MHz in the IP from about 1.73 to 1.67 kOhm at ff_hot, but the 1 MHz ripple on vcm_bp rose from 1.066 to 1.10 mV (pair bench at ff_hot), so the ripple is not set by the small-signal impedance alone; the cause was not traced, and vcm_ripple stays in the pending list.
- The start buffer drives only an open hold switch once released. With the cell's own 0.38 pF its loop had 59.7 degrees at ss_cold; 0.49 pF of cap_cmim on vstart_buf gives it 75.4 degrees (stability bench, schematic buffers).

## Start current of the held OTAs

At ff_hot, with the common 1 TOhm shunt, the first enable moved node i 231 mV and filter node 1 303 mV above vcm once node i was held on the buffered offset (scratch start runs, schematic buffers, extracted core). The divider stayed within 7 mV; the buffer outputs rose instead. When ready frees vbias, each OTA's PMOS output cascode (vcp, from a long diode stack) comes up before its NMOS mirror cascode (vcn, a slower chain), so the held OTAs source several microamps into their held outputs for about 1 us, about 10 uA into each of vcm_bp and vcm_osc, more than a class-A sink of 3.3 uA can take.

Failures met on the way:
- A slower ready edge (readyb through 2 MOhm and 1 pF) delayed the rise of vbias to 4.5 us but left the rise itself at about 0.5 us, because the pull-down on vx lets go over two decades of its subthreshold current, and the excursions stayed at 200 to 260 mV.
- A start-only sink of 13 uA on each buffer output, switched on from enable to release and biased from vbias, pulled the outputs down instead (node i 207 to 243 mV below vcm), because it came up with vbias before the buffer's output stage could source against it.
- The OTAs' tail line was then taken from vbias through a resistor, with the vcm buffers left on vbias itself, so that the buffers run before the OTAs come up. With 0.3 MOhm and 2 pF node i still moved 102 mV at ss_cold (30 mV of it the start offset); with 0.6 MOhm 57 mV. The cell tail_ramp feeds the tail gates' own capacitance, about 4.3 pF, through rhigh, empties the line from every disable until ready, and bypasses the resistor from release on, so that the code steps settle on the tail gates as before. With 0.96 MOhm (about 4 us) and release three time constants after ready the start rows read 53.6, 57.8 and 52.1 mV for node i and 30.5, 24.5 and 19.3 mV for filter node 1 at tt, ss_cold and ff_hot over both enables (pair bench, runs build/pair_r_CORNER), where node i includes its 30 mV offset.
- But there the bypass closed with the tail line 4% short of vbias and pulled vbias 3.1% down at ss_cold, which put the bias source's settling after power-up at 22.7 us, over the 20 us of bias_startup (bias bench). A 10 pF reservoir on vbias held that to 1.1% but slowed the code-step recovery to 0.89 us. The resistor is now 0.75 MOhm (about 3.2 us) and release comes five time constants after ready (RB of the start delay 8 x 232 um): release 22.8 us after en at ss_cold, bias_startup 10.4 us after power-up and 5.0 us after enable, and the code step recovers in 0.40 us (bias bench at ss_cold). The first enable then moves node i 50 and 53 mV and filter node 1 7 and 10 mV at tt and ss_cold (scratch start runs).
