* Bias supply bench: vbias over the supply range

.include build/netlist/bias_source.spice
.include build/netlist/start_delay.spice

.param vdd=3.3 vdd_logic=1.2

* three sources, enabled and past ready, at the corner's supply and at both ends of the range
* Only vbias is read, and the tail gates draw no DC current, so the sources carry no load.
vsup_nominal vdd_nominal 0 {vdd}
xdelay_nominal vdd_nominal 0 vdd_nominal ready_nominal readyb_nominal release_nominal releaseb_nominal start_delay
xnominal vdd_nominal 0 vdd_nominal 0 readyb_nominal vbias_nominal vcm_nominal vstart_nominal bias_source
vsup_low vdd_low 0 3.0
xdelay_low vdd_low 0 vdd_low ready_low readyb_low release_low releaseb_low start_delay
xlow vdd_low 0 vdd_low 0 readyb_low vbias_low vcm_low vstart_low bias_source
vsup_high vdd_high 0 3.6
xdelay_high vdd_high 0 vdd_high ready_high readyb_high release_high releaseb_high start_delay
xhigh vdd_high 0 vdd_high 0 readyb_high vbias_high vcm_high vstart_high bias_source

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
op
let vbias_v = v(vbias_nominal)
let vbias_supply_mv = abs(v(vbias_high) - v(vbias_low)) * 1e3
print vbias_v vbias_supply_mv
rusage all
.endc
.end
