* Level shifter bench: delay of both edges into a route load

.include ../build/netlist/level_shifter.spice

.param vdd=3.3 vdd_logic=1.2

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* logic input with 2 ns edges, as from the trim search's flip-flops
vin drive 0 pulse(0 {vdd_logic} 100n 2n 2n 500n 1u)
rin drive in 1k
xdut vdd vdd_logic 0 in out outb level_shifter

* route of one code line, as in tone_analog, and the gates at its end
* Each line drives one 0.3 by 0.45 um switch gate in each of about a dozen OTAs, estimated
* at about 1 fF each.
xwout out 0 cparasitic C=30f
xwoutb outb 0 cparasitic C=30f
xgout out 0 cparasitic C=15f
xgoutb outb 0 cparasitic C=15f

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
tran 0.1n 1u
let logic_half = @vlogic[dc] / 2
let high_half = @vdd[dc] / 2
let supply = @vdd[dc]
meas tran rise_ns trig v(in) val=$&logic_half rise=1 targ v(out) val=$&high_half rise=1
meas tran fall_ns trig v(in) val=$&logic_half fall=1 targ v(out) val=$&high_half fall=1
meas tran outb_fall_ns trig v(in) val=$&logic_half rise=1 targ v(outb) val=$&high_half fall=1
meas tran out_high find v(out) at=500n
meas tran out_low find v(out) at=990n
let delay_ns = max(max(rise_ns, fall_ns), outb_fall_ns) * 1e9
let swing_pct = (out_high - out_low) / supply * 100
print delay_ns swing_pct
rusage all
.endc
.end
