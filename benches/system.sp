* System bench: the whole IP with its trim search

.include ../circuits/tone_analog.spice
.include ../circuits/quadrature.spice
.include ../circuits/bandpass.spice
.include ../build/netlist/bias_source.spice
.include ../build/netlist/start_delay.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/ota_damping.spice
.include ../build/netlist/ota_negative.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/integrator_cap.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/vcm_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=3.3 vdd_logic=1.2

* supplies settled from the start
* The operating point then starts vin on vcm with the electrode coupling capacitor charged.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* reset, enable and the 16 MHz reference, each through a source impedance
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd_logic})
rrst rst_source rst_n 1k
ven en_source 0 pwl(0 0 3u 0 3.002u {vdd_logic})
ren en_source en 1k
* The clock drives the input bridge through its source resistor, because a transistor
* buffer here forces 10 ps steps at every edge. The source is vdd_logic/2 (1 + tanh(k sin wt)),
* which has no breakpoints, where a PULSE adds four a period and ngspice cuts its step to a
* tenth after each. With k = 11 its edge takes 1.99 ns from 10 to 90% and 1.25 ns from 20 to
* 80% (the kit library's slew thresholds), inside the 2.51 ns that the kit's standard cells
* are characterised for. ngspice evaluates it only at its own time points, at most 5 ns apart,
* so the bridge takes each edge at the first point past vdd_logic/2, 2.4 ns late on average
* in the run at tt. Against the PULSE the whole run at tt found the same code, search time and
* supply current, and a trimmed frequency 0.013% lower, because the PULSE's short steps had
* also integrated the oscillator more finely.
* The 10 fF pin capacitance of clk_ref is left out. With the 100 Ohm its pole lies near 1 ps,
* and it only cost truncation-error steps. The PULSE with it took 400,378 Newton iterations for
* the whole run at tt, and this source without it 222,103.
bclk clk_source 0 v = {vdd_logic / 2} * (1 + tanh(11 * sin(2 * pi * 16e6 * (time - 14n))))
rclk clk_source clk_ref 100

* trim search in Verilator
* Bridges and logic take explicit delays, because the XSPICE default is 1 ns.
ain [clk_ref rst_n en osc_clk] [clk_d rst_d en_d osc_d] bridge_in
.model bridge_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_d en_d osc_d] [code4_d code3_d code2_d code1_d code0_d done_d error_d] trim
.model trim d_cosim simulation="$ROOT/build/logic/trim_search_cosim.so" delay=300p
aout [code4_d code3_d code2_d code1_d code0_d done_d error_d] [code4_l code3_l code2_l code1_l code0_l done error] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=200p t_fall=200p

* output drivers of the logic at transistor level
xbuf0 code0 code0_l vdd_logic 0 sg13g2_buf_1
xbuf1 code1 code1_l vdd_logic 0 sg13g2_buf_1
xbuf2 code2 code2_l vdd_logic 0 sg13g2_buf_1
xbuf3 code3 code3_l vdd_logic 0 sg13g2_buf_1
xbuf4 code4 code4_l vdd_logic 0 sg13g2_buf_1

xdut vdd vdd_logic 0 en code0 code1 code2 code3 code4 vin osc_i osc_q bp_out lp_out vcm osc_clk tone_analog

* pin loads and the electrode network
cosci osc_i 0 2p
coscq osc_q 0 2p
cbp bp_out 0 2p
clp lp_out 0 2p
cclk osc_clk 0 20f
relectrode osc_i electrode 10k
celectrode electrode vin 10p

.control
set num_threads=1
* no A device here integrates an analog state, so the usual trtol stands
set xtrtol=7

* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0

save v(xdut.xosc.ni) v(done) v(error) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd)

* run on to 20 us after done, which the timeout also raises
* The post script times the trimmed oscillator and averages the supply over the whole
* cycles from 4 to 20 us after done.
stop when v(done) > 0.9
tran 5n 300u 0 5n
let done_at = time[length(time) - 1]
let end_at = done_at + 20u
delete all
stop when time > $&end_at
resume
wrdata system_tran.txt v(xdut.xosc.ni) v(done) v(error) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd)
echo "enable_us = 3"

* print the iterations and ngspice's own CPU seconds, read from /proc
* rusage prints only the analysis's wall time.
rusage all
set ticks = `cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs -I@ cut -d" " -f14,15 /proc/@/stat | sed "s/ / + /" | xargs expr`
let cpu_s = $ticks / 100
print cpu_s
.endc
.end
