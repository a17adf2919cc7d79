* OTA compression at 1 MHz

.include build/netlist/bias_source.spice
.include build/netlist/start_delay.spice
.include build/netlist/ota.spice

* supply, bias and enable
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
REN en_drive en 10k
VENB enb_drive 0 0
RENB enb_drive enb 10k
XDELAY vdd 0 en ready readyb release releaseb start_delay
XBIAS vdd 0 en enb readyb vbias vcm vstart bias_source

* code 14 at vdd level, through the output resistance of a level shifter
VHIGH code_high 0 {vdd}
RC0 0 c0 10k
RC1 code_high c1 10k
RC2 code_high c2 10k
RC3 code_high c3 10k
RC4 0 c4 10k
RC0B code_high c0b 10k
RC1B 0 c1b 10k
RC2B 0 c2b 10k
RC3B 0 c3b 10k
RC4B code_high c4b 10k

* input around vcm through 1 kOhm; a bench copy of vcm keeps its DC load at zero
ECM cm 0 vcm 0 1
VSIG sig cm dc 0 ac 1 sin(0 0.08 1meg)
RSIG sig inp 1k
RREF cm inn 1k

* output held at vcm as an integrator node would hold it; the source current is the output current
VOUT out cm 0
XOTA vdd 0 vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save i(vout) v(inp) v(inn) v(vbias) v(vcm)
set ok = 1

* check the bias came up
op
if v(vbias) < 0.5
  echo "error: vbias did not start"
  set ok = 0
end

* small-signal gm at 1 MHz
ac lin 1 1meg 1meg
let gm_ac = mag(i(vout)) / mag(v(inp) - v(inn))
set gm_small = "$&gm_ac"

* fundamental of the output current over four whole periods after 2 us
foreach amplitude 0.04 0.08 0.12
  alter @vsig[sin] = [ 0 $amplitude 1meg ]
  tran 2n 6u 0 2n
  let wave_sin = sin(2 * pi * 1e6 * time)
  let wave_cos = cos(2 * pi * 1e6 * time)
  let current_sin = i(vout) * wave_sin
  let current_cos = i(vout) * wave_cos
  let input_sin = (v(inp) - v(inn)) * wave_sin
  let input_cos = (v(inp) - v(inn)) * wave_cos
  let is1 = 1e99
  let ic1 = 1e99
  let vs1 = 1e99
  let vc1 = 1e99
  meas tran is1 integ current_sin from=2u to=6u
  meas tran ic1 integ current_cos from=2u to=6u
  meas tran vs1 integ input_sin from=2u to=6u
  meas tran vc1 integ input_cos from=2u to=6u
  if is1 > 1e98 or ic1 > 1e98 or vs1 > 1e98 or vc1 > 1e98
    echo "error: a measure failed at $amplitude V"
    set ok = 0
  end
  let g1 = sqrt(is1 ^ 2 + ic1 ^ 2) / sqrt(vs1 ^ 2 + vc1 ^ 2)
  let loss = 100 * (1 - g1 / $gm_small)
  if $amplitude = 0.04
    set loss_40 = "$&loss"
  end
  if $amplitude = 0.08
    set loss_80 = "$&loss"
  end
  if $amplitude = 0.12
    set loss_120 = "$&loss"
  end
end

* report
if $ok = 1
  let gm_us = $gm_small * 1e6
  let compression_40_pct = $loss_40
  let compression_pct = $loss_80
  let compression_120_pct = $loss_120
  print gm_us compression_40_pct compression_pct compression_120_pct
end
shell grep PPid /proc/self/status | cut -f2 | xargs -I@ grep PPid /proc/@/status | cut -f2 | xargs -I@ ps h -o cputimes -p @ | xargs echo cpu_s = | sed -e x -e G
rusage all
.endc

.end
