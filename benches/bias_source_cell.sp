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
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save i(vsource) v(vbias) v(vcm) v(vstart) v(readyb)
set ok = 1
op
if v(readyb) > 0.5
  echo "error: ready did not rise"
  set ok = 0
end
if v(vbias) < 0.5
  echo "error: vbias did not start"
  set ok = 0
end
let idd = i(vsource) * 1e6
let vbias_op = v(vbias)
let vcm_op = v(vcm)
set idd_value = "$&idd"
set vbias_value = "$&vbias_op"
set vcm_value = "$&vcm_op"

* vbias from 3.0 to 3.6 V
dc VDD 3.0 3.6 0.6
let supply_move = abs(v(vbias)[1] - v(vbias)[0]) * 1e3

* report only a started core
if $ok = 1
  let idd_ua = $idd_value
  let vbias_v = $vbias_value
  let vcm_v = $vcm_value
  let vbias_supply_mv = supply_move
  print idd_ua vbias_v vcm_v vbias_supply_mv
end
rusage all
.endc
.end
