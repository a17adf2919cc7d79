* bias source start-up, supply, temperature and code step
.include build/netlist/bias_source.spice
.include build/netlist/start_delay.spice
.include build/netlist/tail_ramp.spice
.include build/netlist/ota.spice
.include build/netlist/ota_damping.spice
.include build/netlist/ota_negative.spice
.include build/netlist/follower.spice
.include build/netlist/comparator.spice
.include build/netlist/level_shifter.spice
.include build/netlist/vcm_buffer.spice

* tail gates of the whole IP on the tail line, and the vcm buffers on vbias, as in tone_analog
* Inputs sit on vcm and the outputs on a bench copy of mid-supply, so every tail and code
* switch sees the source and gate voltages that it has in the running IP.
.subckt ip_tails vdd vdd_logic vss vbias vtail vcm c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b
Emid mid vss vdd vss 0.5
Elow low vss vcm vss 0.98
xfilter_gm1 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping
xfilter_gm2 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping
xfilter_gm3 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xfilter_gm4 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xfilter_dummy vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_negative
xosc_gmq vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_negative
xosc_gm2 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping
xosc_gm3 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xosc_gm4 vdd vss vtail vcm vcm mid c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xfollow1 vdd vss vtail vcm follow1 follower
xfollow2 vdd vss vtail vcm follow2 follower
xfollow3 vdd vss vtail vcm follow3 follower
xfollow4 vdd vss vtail vcm follow4 follower
xfollow5 vdd vss vtail vcm follow5 follower
xsquare vdd vdd_logic vss vtail vcm low square comparator
xbuffer_osc vdd vss vbias vdd vss vcm vcm_osc vcm_buffer
xbuffer_bp vdd vss vbias vdd vss vcm vcm_bp vcm_buffer
xbuffer_start vdd vss vbias vdd vss vcm vstart_buf vcm_buffer
xwire vbias vss cparasitic C=30f
xwtail vtail vss cparasitic C=50f
.ends ip_tails

* instance A: supply ramp, enable pulse at 40 us, code step at 95 us
Vsup_a vdd_a 0 pwl(0 0 10u {vdd})
Vlogic_a vlogic_a 0 {vdd_logic}
Vtails_a vtails_a 0 pwl(0 0 10u {vdd})
* en comes from the logic through the IP's own level shifter, as in tone_analog. An ideal
* source through 1 kOhm stopped ff_hot with "timestep too small" at the ready edge.
Ven_a en_logic_a 0 pwl(0 {vdd_logic} 40u {vdd_logic} 40.002u 0 60u 0 60.002u {vdd_logic})
Xshiften_a vdd_a vlogic_a 0 en_logic_a en_a enb_a level_shifter
Xdelay_a vdd_a 0 en_a ready_a readyb_a release_a releaseb_a start_delay
Xa vdd_a 0 en_a enb_a readyb_a vbias_a vcm_a vstart_a bias_source
* enable routes, as in tone_analog
Xwen_a en_a 0 cparasitic C=30f
Xwenb_a enb_a 0 cparasitic C=30f
Xwready_a readyb_a 0 cparasitic C=30f
Xwrelease_a release_a 0 cparasitic C=30f
Xramp_a 0 vbias_a vtail_a release_a readyb_a tail_ramp
Xtails_a vtails_a vlogic_a 0 vbias_a vtail_a vcm_a c0_a c1_a c2_a c3_a c4_a c0b_a c1b_a c2b_a c3b_a c4b_a ip_tails

* code 14 (01110) until 95 us, then 16 (10000), through the IP's level shifters and routes
Vcode1 code1_a 0 pwl(0 {vdd_logic} 95u {vdd_logic} 95.001u 0)
Vcode2 code2_a 0 pwl(0 {vdd_logic} 95u {vdd_logic} 95.001u 0)
Vcode3 code3_a 0 pwl(0 {vdd_logic} 95u {vdd_logic} 95.001u 0)
Vcode4 code4_a 0 pwl(0 0 95u 0 95.001u {vdd_logic})
Xshift0_a vtails_a vlogic_a 0 0 c0_a c0b_a level_shifter
Xshift1_a vtails_a vlogic_a 0 code1_a c1_a c1b_a level_shifter
Xshift2_a vtails_a vlogic_a 0 code2_a c2_a c2b_a level_shifter
Xshift3_a vtails_a vlogic_a 0 code3_a c3_a c3b_a level_shifter
Xshift4_a vtails_a vlogic_a 0 code4_a c4_a c4b_a level_shifter
Xroute0_a c0_a 0 cparasitic C=30f
Xroute1_a c1_a 0 cparasitic C=30f
Xroute2_a c2_a 0 cparasitic C=30f
Xroute3_a c3_a 0 cparasitic C=30f
Xroute4_a c4_a 0 cparasitic C=30f
Xroute0b_a c0b_a 0 cparasitic C=30f
Xroute1b_a c1b_a 0 cparasitic C=30f
Xroute2b_a c2b_a 0 cparasitic C=30f
Xroute3b_a c3b_a 0 cparasitic C=30f
Xroute4b_a c4b_a 0 cparasitic C=30f

* one tail unit with its input pair, for the unit current
Xtail_a cs_a vtail_a tail_a 0 sg13_hv_nmos w=0.3u l=6u ng=1 m=1
Vtail_a tail_a 0 0
Xpos_a drain_a vcm_a cs_a 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1
Xneg_a drain_a vcm_a cs_a 0 sg13_hv_nmos w=0.5u l=4u ng=1 m=1
Vdrain_a drain_a 0 {vdd}

* live source L and held source H, each biasing one ota at code 14
* H is disabled, which turns its own feed off, and readyb low leaves vx free. Ihold then
* feeds vx, reached by its flattened name, at the live feed current of 27 C.
Vsup_l vdd_l 0 {vdd}
Xl vdd_l 0 vdd_l 0 0 vbias_l vcm_l vstart_l bias_source
Xh vdd_l 0 0 vdd_l 0 vbias_h vcm_h vstart_h bias_source
.param hold=1u
Ihold vdd_l xh.vx {hold}
Vmid mid_l 0 {vdd/2}
Vdiff diff 0 0
Epos pos_l mid_l diff 0 0.5
Eneg neg_l mid_l diff 0 -0.5
Vhigh high_l 0 {vdd}
Vout_l out_l 0 {vdd/2}
Vout_h out_h 0 {vdd/2}
Xota_l vdd_l 0 vbias_l pos_l neg_l out_l 0 high_l high_l high_l 0 high_l 0 0 0 high_l ota
Xota_h vdd_l 0 vbias_h pos_l neg_l out_h 0 high_l high_l high_l 0 high_l 0 0 0 high_l ota

* lone devices of M12's and M13's sizes, for their ZTC gate voltages
* Keep them equal to the schematic's M12 and M13. M12's source sits at vbias, because the
* body effect moves its ZTC point.
Vd12 d12 0 {vdd}
Vs12 s12 0 0.95
Vgs12 g12 s12 0.9
X12 d12 g12 s12 0 sg13_hv_nmos w=2.4u l=4u ng=1 m=1
Vd13 d13 0 0.95
Egs13 g13 0 g12 s12 1
X13 d13 g13 0 0 sg13_hv_nmos w=0.6u l=20u ng=1 m=1

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
* measure one ota's gm at the corner's own temperature and supply, for gm_ratio
echo "gm at the corner's own temperature"
dc vdiff -1m 1m 1m
let gm_corner = abs(i(vout_l)[2] - i(vout_l)[0]) / 2m
print gm_corner

save v(vbias_a) v(vtail_a) i(Vsup_a) i(Vtail_a) v(vdd_a) v(ready_a) v(release_a)
echo "running 90 us transient"

* switch off the live and held sources, which serve only the operating points
* With the extracted ota on them, ngspice stopped with "timestep too small" on their nodes at
* instance A's enable edges, 40 and 60 us, though nothing joins them to A.
let live_supply = @vsup_l[dc]
let live_mid = @vmid[dc]
let live_hold = @ihold[dc]
set live_supply_text = "$&live_supply"
set live_mid_text = "$&live_mid"
set live_hold_text = "$&live_hold"
alter vsup_l dc = 0
alter vhigh dc = 0
alter vmid dc = 0
alter vout_l dc = 0
alter vout_h dc = 0
alter ihold dc = 0

* Cap the step at 20 ns. At 100 ns the run stopped with "timestep too small" on en_a
* about 1 us after enable at tt, and during the supply ramp with the follower fault; at
* 50 ns it stopped on en_a again once the OTA bases grew to 14 units.
tran 20n 105u 0 20n
alter vsup_l dc = $live_supply_text
alter vhigh dc = $live_supply_text
alter vmid dc = $live_mid_text
alter vout_l dc = $live_mid_text
alter vout_h dc = $live_mid_text
alter ihold dc = $live_hold_text

* preset every measure, because a failed one leaves its old value
let t_power = -1
let t_enable = -1
let vbias_end = -1
let itail = 1
let isup = 1
let t_ready = -1
let t_release = -1

* time to 1% of the settled vbias at code 14, from the ramp and from en rising
meas tran vbias_end find v(vbias_a) at=94.9u
let error = abs(v(vbias_a) / vbias_end - 1)
meas tran t_power when error=0.01 fall=last from=0 to=40u
meas tran t_enable when error=0.01 fall=last from=60u to=94.9u
meas tran itail find i(Vtail_a) at=94.9u
meas tran isup avg i(Vsup_a) from=90u to=94.9u

* delays of the start sequence after en rises at 60 us, at half the supply
let half_a = v(vdd_a) / 2
meas tran t_ready when v(ready_a)=half_a rise=1 from=60u to=105u
meas tran t_release when v(release_a)=half_a rise=1 from=60u to=105u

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
  let itail_na = abs(itail) * 1e9
  let idd_ua = -isup * 1e6
  let ready_us = (t_ready - 60u) * 1e6
  let release_us = (t_release - 60u) * 1e6
  print power_us enable_us ready_us release_us
  print start_us vbias_v itail_na idd_ua
else
  echo "bias bench: measures failed, no figures printed"
end

* write the enable and code step for the post script
let enable_at_us = 60
let code_step_at_us = 95
print enable_at_us code_step_at_us
wrdata bias_tran.txt v(vbias_a) v(vtail_a)

* set the lone devices to the live operating point at 27 C
* Values pass between analyses as text variables, because each analysis opens a new plot.
echo "operating points from -20 to 85 C"
delete all

* 100 GOhm from every node to ground for the operating points
* With the common 1 TOhm the held source's operating point at 0 C fell back to a transient
* at ff, 85 C, 3.0 V (a crossing run outside CI).
option rshunt=1e11

save v(xl.vx) v(vbias_l) v(xh.vx) i(vout_l) i(vout_h) i(vd12) i(vd13)
option temp=27
op
let vx_27 = v(xl.vx)
let vbias_27 = v(vbias_l)
set vx_text = "$&vx_27"
alter vs12 = $&vbias_27
alter vd13 = $&vbias_27

* find the live feed at 27 C as the held current that gives the same vx
dc ihold 0.3u 3u 50n
let hold_27 = -1
meas dc hold_27 when v(xh.vx)=$vx_text
if hold_27 < 0
  echo "measure hold_27 failed"
end
set hold_text = "$&hold_27"

* step temperature, matching the live feed and then holding H at the 27 C feed
echo "temp vx vbias gm_live gm_held vx_held feed" > bias_temps.txt
foreach celsius -20 0 27 55 85
  option temp=$celsius
  dc ihold 0.5u 2u 50n
  let vx_live = v(xl.vx)[0]
  let feed = -1
  meas dc feed when v(xh.vx)=$&vx_live
  set feed_text = "$&feed"

  alter ihold = $hold_text
  dc vdiff -1m 1m 1m
  let vx_now = v(xl.vx)[1]
  let vbias_now = v(vbias_l)[1]
  let vx_held = v(xh.vx)[1]
  let gm_live = abs(i(vout_l)[2] - i(vout_l)[0]) / 2m
  let gm_held = abs(i(vout_h)[2] - i(vout_h)[0]) / 2m
  echo "$celsius $&vx_now $&vbias_now $&gm_live $&gm_held $&vx_held $feed_text" >> bias_temps.txt
end

* sweep the lone devices at both ends of the range
option temp=-20
dc vgs12 0.8 2.0 10m
let m12_current = -i(vd12)
let m13_current = -i(vd13)
wrdata bias_ztc_cold.txt m12_current m13_current
option temp=85
dc vgs12 0.8 2.0 10m
let m12_current = -i(vd12)
let m13_current = -i(vd13)
wrdata bias_ztc_hot.txt m12_current m13_current

* read ngspice's own CPU ticks from /proc, because rusage prints no CPU figure
set ticks = `cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs -I@ cut -d" " -f14,15 /proc/@/stat | sed "s/ / + /" | xargs expr`
let cpu_s = $ticks / 100
print cpu_s
rusage all
.endc
.end
