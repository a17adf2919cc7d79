* Bias source current and vbias against supply

.include build/netlist/start_delay.spice

* supply, enable and the ready line from the start delay
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
REN en_drive en 10k
VENB enb_drive 0 0
RENB enb_drive enb 10k
XDELAY vdd 0 en ready readyb release releaseb start_delay
VSOURCE vdd vdd_source 0
XBIAS vdd_source 0 en enb readyb vbias vcm vstart bias_source

.control
set num_threads=1
save i(vsource) v(vbias) v(vcm) v(vstart) v(readyb)
op
if v(readyb) > 0.5
  echo "error: ready did not rise"
end
if v(vbias) < 0.5
  echo "error: vbias did not start"
end
let idd_ua = i(vsource) * 1e6
let vbias_v = v(vbias)
let vcm_v = v(vcm)
print idd_ua
print vbias_v
print vcm_v

* vbias from 3.0 to 3.6 V
dc VDD 3.0 3.6 0.6
let vbias_supply_mv = abs(v(vbias)[1] - v(vbias)[0]) * 1e3
print vbias_supply_mv
.endc
.end
