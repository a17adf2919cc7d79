# vcm buffer design notes

The vcm buffer is a two-stage unity-gain follower. An NMOS pair on three vbias tail units with a PMOS mirror drives the gate of the PMOS output source MP3, compensated by the Miller capacitor C1 with R1 in series. The output sink M4 is class AB. Its standing current is set by MP5, which copies 0.55 of M1's current into the diode M9, and R2 carries M9's level to the sink gate. Above about 0.4 MHz the sink gate follows the output gate through the follower MF and C2, so M4's transconductance adds to MP3's. MP6 takes the first stage's excess current from the output gate into the sink gate once MP3 is off, which makes M4 sink far more than its standing current while an external current pushes the output up. C3 is a fixed 0.38 pF load, so the loop does not depend on a light external load. While en is low, MP4 holds MP3 off, M8 holds the sink off and a transmission gate ties the output to the divider.

Three instances sit in tone_analog: xbufosc (vcm_osc), xbufbp (vcm_bp) and xbufstart (vstart_buf, the start offset that holds node i until release).

Every figure below is from the schematic. "Cell alone" runs drive one buffer from the bias source with an ideal copy of vbias, into a capacitor to ground. "IP" runs use benches/stability.sp or the start deck named in the entry.

## Measuring the loop in the IP

You measure each buffer's loop with the `stability` bench: the whole tone_analog enabled at code 14 with the pair bench's pin loads and electrode network, the oscillator held by 1 kOhm from each integrator node to a bench copy of vcm, and an AC current into the buffer's input (vcm, then xdut.vstart). For a unity-gain follower the loop gain is T = H / (1 - H) with H = v(out) / v(in), whatever drives the input, so the IP's netlist stays untouched. The deck refuses ngspice's transient fallback (`optran 0 1 1 0 0 0`), so a failed operating point fails the run. Note that the first flag of that command also skips the plain Newton iteration, so every operating point of the bench comes from gmin or source stepping.

The bench copy of vcm follows vcm at DC only. A copy that followed the test signal as well, as the pair bench's does, drove the oscillator nodes with it, and their OTAs coupled it onto vcm_osc past the buffer: H stayed at 0.16 up to 3 GHz and the oscillator buffer's phase margin read 62.1 degrees at ff_hot against 45.8 with the DC copy (IP, current cell before the repair, runs build/stab_ff_hot0 and build/stab_ff_hot1).

The method was checked on the cell alone against a series voltage source at M1's gate, T = -v(out) / v(gate side), with the same buffer beside it on a DC copy of vcm (current cell before the repair):

| Load | Corner | Injection: margin, crossover | Gate break: margin, crossover |
|---|---|---|---|
| 0.5 pF | ff_hot | 53.4 deg, 14.95 MHz | 54.6 deg, 14.89 MHz |
| 1.5 pF | ff_hot | 35.4 deg, 8.59 MHz | 35.7 deg, 8.59 MHz |
| 0.5 pF | tt | 59.4 deg, 16.8 MHz | 60.8 deg, 16.8 MHz |
| 30 fF | tt | 41.5 deg, 74.9 MHz | 88.0 deg, 56.6 MHz |
| 30 fF | ss_cold | 16.7 deg, 73.4 MHz | 42.5 deg, 67.2 MHz |

From 0.5 pF up the two agree within 1.5 degrees, the injection reading low. Into 30 fF the input pair's capacitance couples the input onto the output past the amplifier (H stays near 0.13 at 3 GHz), and the injection reads far lower than the break; the gain margins still agree (5.7 against 6.8 dB at tt, 3.4 against 3.1 dB at ss_cold). Both methods show that the old cell nearly oscillated into a light load: the closed loop peaked 6.5 dB at 86 MHz at ss_cold.

The loads that the IP puts on the buffers, read at tt from a copy of tone_analog with a 0 V source in each buffer output, are 0.78 pF on vcm_osc, 1.03 pF on vcm_bp above 1.5 MHz, and 30 fF on vstart_buf. The cell-alone runs use 30 fF, 0.8 pF and 1.1 pF for these.

## Phase margin with the IP's load

The previous cell failed the 60 degree rows (IP, runs build/stab0_tt, build/stab0_ss_cold, build/stab0_ff_hot):

| Corner | vcm_osc | vcm_bp | vstart_buf |
|---|---|---|---|
| tt | 55.8 deg, 12.5 MHz, 23.1 dB | 53.5 deg, 10.4 MHz, 25.5 dB | 41.0 deg, 75.0 MHz, 6.6 dB |
| ss_cold | 58.4 deg, 12.7 MHz, 19.9 dB | 58.6 deg, 10.3 MHz, 22.3 dB | 17.0 deg, 71.5 MHz, 3.7 dB |
| ff_hot | 45.8 deg, 12.0 MHz, 28.6 dB | 42.9 deg, 10.3 MHz, 31.0 dB | 100.0 deg, 37.3 MHz, 11.4 dB |

The bench reproduces the 46.4 and 43.4 degrees found at ff_hot within 0.6 degrees, the injection reading low as on the cell alone.

Three causes were found. At 1 pF the output pole gm/CL of MP3 (36 uS at 3.4 uA, gm/Id 10.5) lies near 5.6 MHz, below the 10 MHz crossover, and only the zero of R1 held the margin up, which fails at ff_hot where the input pair's gm rises. The same zero, 175 kOhm against 1/gm of about 28 kOhm, let the loop gain flatten at gm1 R1, above unity, into a light load, so the start buffer crossed over at 70 MHz among the mirror and R1 poles. And a larger C1 bought margin only by raising the output impedance at 1 MHz in proportion.

The Miller cell alone could not meet both: over 200 cell-alone variants of C1, R1, MP3's width, the tail and sink currents and a fixed output load, none reached 60 degrees from 30 fF to 1.1 pF at all three corners without raising the output impedance at 1 MHz by a third or more (best: 63.8 degrees at 3.94 kOhm at tt). Adding transconductance to the output stage does both, because the output impedance at 1 MHz falls with the product of the loop bandwidth and the output transconductance. An ideal copy of the gate swing on the old sink's gate (0.8 times) lowered the impedance 30% and raised the margin into 1.1 pF by 3.8 degrees at tt and 6.1 at ff_hot (cell alone). The sink was therefore made class AB:

- C2 couples the gate swing onto the sink gate. Put straight on the gate it loads the gate node: 1.70 kOhm at 1 MHz and 42.5 degrees at tt into 1.1 pF. Through the follower MF it gives 1.12 kOhm and 42.0 degrees with the same C1 and R1 (cell alone).
- M4 works in weak inversion (ten 1 by 1 um fingers), so its gm is worth having. Its standing current comes from MP5 and M9, not vbias, because a weak-inversion device cannot share the long tail units' gate voltage.
- With the output impedance lowered, C1 went up from 0.1 to 0.22 pF and R1 down from 175 to about 100 kOhm. C3, 0.38 pF, keeps the start buffer's loop away from the light-load case: 0.22 pF left 54.6 degrees at ss_cold into 30 fF, 0.60 pF cost 3 degrees at ff_hot into 1.1 pF (cell alone).

## Start after enable

At ff_hot, with the common 1 TOhm shunt, the previous cell let the held nodes rise far above vcm after the first enable (IP, start deck build/scratch/start.sp, run build/start0_ff_hot, enable at 2 us, re-enable after 1 us off at 15 us):

| Node | First enable | Re-enable |
|---|---|---|
| node i | +230.8 mV at 1.48 us | +53.8 mV at 4.98 us |
| filter node 1 | +302.5 mV at 1.60 us | -41.8 mV at 1.08 us |
| vcm_bp | +274.4 mV | -49.1 mV |
| vcm_osc | +156.8 mV | -72.1 mV |

When vbias rose (3.0 us, 0.56 us after en at ff_hot), the buffer's sink held 4.3 uA, MP3 was off from 3.1 to 3.9 us, and vcm_bp rose 254 mV while n1 and n2 rose with it through their hold switches: the held OTAs pushed about 10 uA in for about 1 us.

In the new cell M4 starts from zero at enable, because M8 held the sink gate down while disabled and the standing current arrives only through R2. Without MP6 the first enable became worse (node i +731 mV at ff_hot, +538 mV at tt). MP6 on the sink gate brings M4 up within the push:

| MP6 | Node i, first enable, tt | Node i, first enable, ff_hot |
|---|---|---|
| 0.3 by 2 um, into M9's node | +537.5 mV | +731.1 mV |
| 0.3 by 2 um, into the sink gate | +351.4 mV | +401.7 mV |
| 1 by 1 um, into the sink gate | +183.0 mV | +198.4 mV |
| 3 by 1 um, into the sink gate | +163.4 mV | +176.6 mV |

Beyond 1 by 1 um the gain is small, because MP6 can take no more than the first stage's tail current from the gate node.

## Figures of the cell

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Supply current | 5.22 uA | 3.92 uA | 6.65 uA | cell alone |
| Offset against the divider | +0.56 mV | +0.43 mV | +0.74 mV | cell alone |
| Output impedance at 1 MHz into 1.1 pF | 1.67 kOhm | 2.14 kOhm | 1.44 kOhm | cell alone |
| The same, previous cell | 1.88 kOhm | 2.61 kOhm | 1.47 kOhm | cell alone |
| Phase margin into 30 fF, 0.8 pF, 1.1 pF (gate break) | 91.3, 78.1, 74.4 deg | 65.0, 77.3, 77.2 deg | 93.3, 68.5, 63.4 deg | cell alone |
| Phase margin, crossover, gain margin of vcm_osc | 77.4 deg, 10.2 MHz, 19.9 dB | 76.3 deg, 11.3 MHz, 16.5 dB | 68.2 deg, 9.2 MHz, 24.1 dB | IP, build/stab2_CORNER |
| The same of vcm_bp | 75.4 deg, 9.0 MHz, 21.4 dB | 77.5 deg, 9.7 MHz, 18.0 dB | 65.0 deg, 8.3 MHz, 25.4 dB | IP, build/stab2_CORNER |
| The same of vstart_buf | 87.8 deg, 18.8 MHz, 14.5 dB | 61.2 deg, 24.1 MHz, 10.6 dB | 92.3 deg, 12.2 MHz, 20.4 dB | IP, build/stab2_CORNER |

The supply current is about 0.8 uA above the previous cell's 4.41 uA at tt: 0.33 uA in the follower, 0.36 uA in MP5 and M9, and a sink that settles slightly higher. The start buffer's margin at ss_cold reads only 0.7 degrees above its row, where the injection reads low (see the method table); the gate break gives 65.0 degrees into 30 fF on the cell alone.

With the common 1 TOhm shunt the stability bench found no enabled operating point of the new cell at ff_hot: gmin stepping failed and source stepping stopped at a supply of 0.42 V (run build/stab1_ff_hot). MP6 causes it: without MP6 source stepping converges, as it does for the previous cell (scratch operating points, runs build/op_g1_ff and build/op_g3_ff). MP6 at 0.3 by 2 um converged once, but that clamp left node i 402 mV above vcm after the first enable, and 0.3 by 1, 0.5 by 1, 1 by 1 and 3 by 1 um all failed, with or without guesses on the new nodes. Starting with a plain Newton iteration (`optran 1 1 1 0 0 0`) did not help. The bench therefore shunts every node with 10 GOhm, as the pair bench does, and gmin stepping fails but source stepping converges at ff_hot (run build/stab_shunt_ff). The shunt moves the tt figures by less than 0.3 degrees (build/stab1_tt against build/stab2_tt).

## Enabled operating point

The enabled operating point of the pair bench's IP without the transient fallback (scratch deck build/scratch/op.sp, `optran 0 1 1 0 0 0`, common 1 TOhm shunt):

| Run | Converged | How |
|---|---|---|
| tt | yes | dynamic gmin stepping |
| ss_cold | yes | dynamic gmin stepping |
| ff_hot | no | gmin and source stepping failed (source stepping stopped at 0.42 V) |
| ff_hot, previous cell | yes | source stepping, after gmin stepping failed |
| tt, mismatch seeds 90001 to 90005 | 5 of 5 | dynamic gmin stepping |

The new cell loses the ff_hot operating point that the previous cell found by source stepping.

## Start with the new cell

The largest distance from the divider's vcm in the first 5 us after each enable, common 1 TOhm shunt (IP, start deck with the new cell):

| Corner | Node i, first enable | Filter node 1, first enable | Node i, re-enable | Filter node 1, re-enable |
|---|---|---|---|---|
| tt | +183.0 mV | +164.2 mV | +50.2 mV | -44.0 mV |
| ss_cold | +167.1 mV | +143.3 mV | +54.0 mV | -58.5 mV |
| ff_hot | +198.4 mV | +191.8 mV | +52.6 mV | +34.5 mV |
| tt, previous cell | +172.3 mV | +217.3 mV | -51.9 mV | -47.3 mV |
| ss_cold, previous cell | +124.0 mV | +145.7 mV | -52.2 mV | -51.9 mV |
| ff_hot, previous cell | +230.8 mV | +302.5 mV | +53.8 mV | -41.8 mV |

The runs are build/start_f3_CORNER for the new cell and build/start_t0_CORNER and build/start0_ff_hot for the previous one. The re-enable figures of about 50 mV come from the oscillation itself, which release starts inside the 5 us window (2.56 us after en at ff_hot, 3.77 us at tt), and from the vbias dip of the previous cell 1.2 to 1.6 us after en.

The first enable is still over the 100 mV of its rows at every corner, and at tt and ss_cold node i moves further than with the previous cell. The cause was found in a run that saves the sink's nodes (tt, run build/start_f3d_tt). While disabled, the output gate sits at vdd. When vbias rises the gate falls towards its working level, and C2 pulls the sink gate 0.33 V below ground, so M4 carries nothing until the first stage has switched fully and MP6 lifts the sink gate 0.4 us later, when M4 briefly sinks 13 uA. When the gate then falls to its working level, C2 pulls the sink gate down again and M4 stays off for about 1 us (4.1 to 5.0 us in that run), so the output cannot be pulled down either. R2 and C2 restore the sink gate with a time constant of about 0.45 us. A smaller R2 restores it faster, but 500 kOhm raised the output impedance at 1 MHz at ff_hot to 1.55 kOhm and 300 kOhm to 1.69 kOhm, over the 1.47 kOhm of the previous cell (cell alone). The start of the sink gate has to be decoupled from the output gate's first swing before the start rows can be met. This is open.

Three further changes were tried on the new cell and not kept (cell alone for the impedance, IP start deck for the excursions):

- A smaller follower current limits how far C2 can pull the sink gate down, to the follower current times R2 (0.33 uA and 0.33 V in the run above). A 0.3 by 20 um M12 (about 0.07 uA) put the follower's output pole near 10 MHz: 60.0 degrees at tt and 52.8 degrees at ff_hot into 1.1 pF, and 1.54 kOhm at 1 MHz at ff_hot.
- R2 at 340 kOhm with C2 at 1.09 pF keeps the corner and the impedance (1.45 kOhm at ff_hot) and limits the same pull to a third, but the start buffer's output then moved 160 mV after release at tt and node i 116 mV below vcm after the re-enable (run build/start_k1_tt).
- A class-A part of the sink on vbias (four or five tail units beside the class-AB M4 with a smaller MP5) sinks at once when vbias rises, but raised the impedance at 1 MHz at ff_hot to 1.50 and 1.63 kOhm and the current to 5.8 and 5.6 uA at tt.

## Pair bench at ff_hot

The pair bench's own figures at ff_hot, with its 10 GOhm shunt (runs build/pair1_ff_hot with the new cell, and the previous cell in a copy of this branch, both with the start buffer):

| Figure | Previous cell | New cell |
|---|---|---|
| vcm_ripple_mv, 1 MHz ripple on vcm_bp | 1.0665 mV | 1.1045 mV |
| excursion_i_mv, node i in the first 5 us | 78.6 mV | 115.5 mV |
| excursion_bp_mv, filter node 1 in the first 5 us | 68.0 mV | 84.8 mV |
| amp_mv, oscillation amplitude | 97.6 mV | 98.4 mV |
| track_pct | 2.69% | 2.73% |
| buffer_current_bp_ua (M3 and M4 only) | 5.67 uA | 5.81 uA |
| transient_ops | | 0 |

The ripple rose 3.6% although the buffer's output impedance at the oscillator's 1.18 MHz fell from about 1.73 to 1.67 kOhm in the IP (scratch .ac at ff_hot with a test current into vcm_bp), so the ripple is not set by the small-signal impedance alone; the cause was not traced. With the pair bench's shunt the new cell misses startup_excursion_oscillator at ff_hot, which the previous cell met. The bench's figure buffer_current reads M3 and M4 only and leaves out the new branches (M9 and M12, about 0.8 uA at ff_hot).
