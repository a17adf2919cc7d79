* Follower current and gain into its output load

.include build/netlist/bias_source.spice
.include build/netlist/start_delay.spice

* supply, bias and enable
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
REN en_drive en 10k
VENB enb_drive 0 0
RENB enb_drive enb 10k
XDELAY vdd 0 en ready readyb release releaseb start_delay
XBIAS vdd 0 en enb readyb vbias vcm vstart bias_source

* input at vcm as a gm-C node sits, through a bench copy so that vcm carries no load
ECM cm 0 vcm 0 1
VIN in cm dc 0 ac 1
VFOLLOW vdd vdd_follower 0
XFOLLOW vdd_follower 0 vbias in out follower
COUT out 0 2p

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save i(vfollow) v(out) v(in) v(vbias)
set ok = 1
op
if v(vbias) < 0.5
  echo "error: vbias did not start"
  set ok = 0
end
let idd = i(vfollow) * 1e6
let shift = (v(in) - v(out)) * 1e3
set idd_value = "$&idd"
set shift_value = "$&shift"

* gain at 1 MHz into 2 pF
ac lin 1 1meg 1meg
let gain = db(mag(v(out)))

* report only with the bias running
if $ok = 1
  let idd_ua = $idd_value
  let shift_mv = $shift_value
  let gain_db = gain
  print idd_ua shift_mv gain_db
end
rusage all
.endc
.end
