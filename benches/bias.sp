* bias source start-up and supply test
.include build/netlist/bias_source.spice
.include build/netlist/start_delay.spice

* instance A: supply ramp with enable, enable pulse at 40 us, start-up sequence as in the IP
Vsup_a vdd_a 0 pwl(0 0 10u {vdd})
Ven_a en_drive 0 pwl(0 0 10u {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd})
Venb_a enb_drive 0 pwl(0 0 40u 0 40.005u {vdd} 60u {vdd} 60.005u 0)
Ren_a en_drive en_a 1k
Renb_a enb_drive enb_a 1k
Xdelay_a vdd_a 0 en_a ready_a readyb_a release_a releaseb_a start_delay
Xa vdd_a 0 en_a enb_a readyb_a vbias_a vcm_a vstart_a bias_source
Xwready_a readyb_a 0 cparasitic C=30f

* tail gates of the whole IP, 240 tail units
Xload_a 0 vbias_a 0 0 sg13_hv_nmos w=72u l=6u ng=240 m=1

* one tail unit with its input pair
Xtail_a cs_a vbias_a tail_a 0 sg13_hv_nmos w=0.3u l=6u ng=1 m=1
Vtail_a tail_a 0 0
Xpos_a drain_a vcm_a cs_a 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1
Xneg_a drain_a vcm_a cs_a 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1
Vdrain_a drain_a 0 {vdd}

* instances B and C at the ends of the supply range
Vsup_b vdd_b 0 3.0
Xdelay_b vdd_b 0 vdd_b ready_b readyb_b release_b releaseb_b start_delay
Xb vdd_b 0 vdd_b 0 readyb_b vbias_b vcm_b vstart_b bias_source
Xload_b 0 vbias_b 0 0 sg13_hv_nmos w=72u l=6u ng=240 m=1
Vsup_c vdd_c 0 3.6
Xdelay_c vdd_c 0 vdd_c ready_c readyb_c release_c releaseb_c start_delay
Xc vdd_c 0 vdd_c 0 readyb_c vbias_c vcm_c vstart_c bias_source
Xload_c 0 vbias_c 0 0 sg13_hv_nmos w=72u l=6u ng=240 m=1

.control
set num_threads=1
save v(vbias_a) v(vbias_b) v(vbias_c) i(Vsup_a) i(Vtail_a) v(vdd_a) v(ready_a) v(release_a)
echo "running 90 us transient"
tran 20n 90u

* preset every measure, because a failed one leaves its old value
let t_power = -1
let t_enable = -1
let vbias_end = -1
let vbias_low = -1
let vbias_high = -1
let itail = 1
let isup = 1
let t_ready = -1
let t_release = -1

* time to 1% of the final vbias, from the start of the ramp and from en rising
let vfinal = v(vbias_a)[length(v(vbias_a)) - 1]
let error = abs(v(vbias_a) / vfinal - 1)
meas tran t_power when error=0.01 fall=last from=0 to=40u
meas tran t_enable when error=0.01 fall=last from=60u to=90u
meas tran vbias_end find v(vbias_a) at=90u
meas tran vbias_low find v(vbias_b) at=90u
meas tran vbias_high find v(vbias_c) at=90u
meas tran itail find i(Vtail_a) at=90u
meas tran isup avg i(Vsup_a) from=85u to=90u

* delays of the start sequence after en rises at 60 us, at half the supply
let half_a = v(vdd_a) / 2
meas tran t_ready when v(ready_a)=half_a rise=1 from=60u to=90u
meas tran t_release when v(release_a)=half_a rise=1 from=60u to=90u

let failed = 0
if t_power < 0
  echo "measure t_power failed"
  let failed = failed + 1
end
if t_enable < 0
  echo "measure t_enable failed"
  let failed = failed + 1
end
if vbias_end < 0
  echo "measure vbias_end failed"
  let failed = failed + 1
end
if vbias_low < 0
  echo "measure vbias_low failed"
  let failed = failed + 1
end
if vbias_high < 0
  echo "measure vbias_high failed"
  let failed = failed + 1
end
if itail > 0.5
  echo "measure itail failed"
  let failed = failed + 1
end
if isup > 0.5
  echo "measure isup failed"
  let failed = failed + 1
end
if t_ready < 0
  echo "measure t_ready failed"
  let failed = failed + 1
end
if t_release < 0
  echo "measure t_release failed"
  let failed = failed + 1
end

if failed eq 0
  let power_us = t_power * 1e6
  let enable_us = (t_enable - 60u) * 1e6
  let start_us = power_us
  if enable_us > power_us
    let start_us = enable_us
  end
  let vbias_v = vbias_end
  let vbias_supply_mv = abs(vbias_high - vbias_low) * 1e3
  let itail_na = abs(itail) * 1e9
  let idd_ua = -isup * 1e6
  let ready_us = (t_ready - 60u) * 1e6
  let release_us = (t_release - 60u) * 1e6
  print power_us enable_us ready_us release_us
  print start_us vbias_v vbias_supply_mv itail_na idd_ua
else
  echo "bias bench: measures failed, no figures printed"
end

* read ngspice's own CPU ticks from /proc, because rusage prints no CPU figure
set ticks = `cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs -I@ cut -d" " -f14,15 /proc/@/stat | sed "s/ / + /" | xargs expr`
let cpu_s = $ticks / 100
print cpu_s
.endc
.end
