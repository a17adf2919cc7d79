* Trim bench: filter centre frequency at every code

.include ../circuits/bandpass.spice
.include ../build/netlist/bias_source.spice
.include ../build/netlist/start_delay.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/ota_damping.spice
.include ../build/netlist/ota_negative.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/integrator_cap.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/vcm_buffer.spice

.param vdd=3.3 vdd_logic=1.2

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* enable and code from logic-level drivers
ven en 0 {vdd_logic}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
rc0 b0 code0 1k
rc1 b1 code1 1k
rc2 b2 code2 1k
rc3 b3 code3 1k
rc4 b4 code4 1k
xlsen vdd vdd_logic 0 en en_hv enb_hv level_shifter
xls0 vdd vdd_logic 0 code0 c0 c0b level_shifter
xls1 vdd vdd_logic 0 code1 c1 c1b level_shifter
xls2 vdd vdd_logic 0 code2 c2 c2b level_shifter
xls3 vdd vdd_logic 0 code3 c3 c3b level_shifter
xls4 vdd vdd_logic 0 code4 c4 c4b level_shifter

* start-up sequence, bias and filter as in tone_analog
xdelay vdd 0 en_hv ready readyb release releaseb start_delay
xbias vdd 0 en_hv enb_hv readyb vbias vcm vstart bias_source
xbufbp vdd 0 vbias en_hv enb_hv vcm vcm_bp vcm_buffer
xbp vdd 0 vbias vcm_bp release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b bandpass
xrin vin vcm_bp 0 rhigh w=0.5u l=150u b=0 m=1
xwready ready 0 cparasitic C=30f
xwreadyb readyb 0 cparasitic C=30f
xwrelease release 0 cparasitic C=30f
xwreleaseb releaseb 0 cparasitic C=30f

* stimulus through the electrode network
vac source 0 dc 0 ac 1
relectrode source electrode 10k
celectrode electrode vin 10p

* pin loads
cbp bp_out 0 2p
clp lp_out 0 2p

* starting guesses of the enabled operating point
* Without them gmin stepping fails and ngspice goes on to source stepping or its
* transient fallback. They are guesses only: Newton iterates on from them.
.nodeset v(en_hv)={vdd} v(enb_hv)=0 v(ready)={vdd} v(readyb)=0 v(release)={vdd} v(releaseb)=0
+ v(vbias)=0.95 v(vcm)={vdd/2} v(xbp.n1)={vdd/2} v(xbp.n2)={vdd/2}
+ v(vcm_bp)={vdd/2} v(xbufbp.zero)={vdd/2} v(xbufbp.gate)={vdd-0.75} v(xbufbp.mirror)={vdd-0.9}

.control
set num_threads=1
save v(xbp.n1) v(xbp.n2) v(vin) v(vcm) v(vbias)
* Newton, gmin and source stepping fail at 5 of the 32 codes at ss_cold and at most codes
* at ff_hot. There ngspice falls back to a transient from zero with every source at its
* value (optran). Its slowest part, vcm through its divider and the electrode network,
* settles with a time constant of about 16 us at ss_cold (10 us, the default, left vcm
* 370 mV low, 100 us 1.2 mV), so it runs 150 us, and the end of the run checks it against
* 300 us. Skipping the stepping to save its time stopped the transient with "timestep too
* small" at tt.
optran 1 1 1 100n 150u 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vl = @vlogic[dc]
  let value = $code
  let v4 = vl * floor(value / 16)
  let v3 = vl * (floor(value / 8) - 2 * floor(value / 16))
  let v2 = vl * (floor(value / 4) - 2 * floor(value / 8))
  let v1 = vl * (floor(value / 2) - 2 * floor(value / 4))
  let v0 = vl * (value - 2 * floor(value / 2))
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  ac dec 200 300k 3meg
  let gain = db(v(xbp.n1) / v(vin))
  wrdata trim_ac_$code gain
  destroy all
end
* settling of the operating point at code 31: the 150 us fallback against one of 300 us
op
wrdata trim_op_150 v(vcm) v(xbp.n1) v(xbp.n2) v(vbias)
destroy all
optran 1 1 1 100n 300u 0
op
wrdata trim_op_300 v(vcm) v(xbp.n1) v(xbp.n2) v(vbias)
destroy all
rusage time
.endc
.end
