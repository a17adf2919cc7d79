* Trim bench: filter centre frequency at every code

.include ../circuits/bandpass.spice
.include ../build/netlist/bias_source.spice
.include ../build/netlist/start_delay.spice
.include ../build/netlist/tail_ramp.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/ota_damping.spice
.include ../build/netlist/ota_negative.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/integrator_cap.spice

.param vdd=3.3 vdd_logic=1.2

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* enable and code at vdd level, through the output resistance of a level shifter
* The level shifters' latches are left out: resolving them from zero in ngspice's
* transient fallback stopped it with "timestep too small" on the code inputs, and the
* trim bench judges the filter alone. The system bench drives the code through them.
ven en_hv 0 {vdd}
venb enb_hv 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
eb0 b0b 0 vdd b0 1
eb1 b1b 0 vdd b1 1
eb2 b2b 0 vdd b2 1
eb3 b3b 0 vdd b3 1
eb4 b4b 0 vdd b4 1
rc0 b0 c0 10k
rc1 b1 c1 10k
rc2 b2 c2 10k
rc3 b3 c3 10k
rc4 b4 c4 10k
rc0b b0b c0b 10k
rc1b b1b c1b 10k
rc2b b2b c2b 10k
rc3b b3b c3b 10k
rc4b b4b c4b 10k

* start-up sequence, bias and filter as in tone_analog
xdelay vdd 0 en_hv ready readyb release releaseb start_delay
xbias vdd 0 en_hv enb_hv readyb vbias vcm vstart bias_source
* vcm_bp tied straight to the divider
* With the vcm buffer in its place, or an ideal unity-gain source, ngspice found no
* operating point at most codes at tt, by stepping or by its transient fallback. The
* buffer lowers vcm's impedance at 1 MHz. Tied to the divider, the filter's f0 at code 14
* reads 0.16% below the pair bench's, which has the buffer (1.0167 against 1.0183 MHz at
* tt); before the buffers the two benches agreed within 0.02%.
vbufbp vcm_bp vcm 0
xramp 0 vbias vtail release readyb tail_ramp
xwtail vtail 0 cparasitic C=50f
xbp vdd 0 vtail vcm_bp release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b bandpass
xrin vin vcm_bp 0 rhigh w=0.5u l=150u b=0 m=1
* route loads as in tone_analog
xwc0 c0 0 cparasitic C=30f
xwc1 c1 0 cparasitic C=30f
xwc2 c2 0 cparasitic C=30f
xwc3 c3 0 cparasitic C=30f
xwc4 c4 0 cparasitic C=30f
xwc0b c0b 0 cparasitic C=30f
xwc1b c1b 0 cparasitic C=30f
xwc2b c2b 0 cparasitic C=30f
xwc3b c3b 0 cparasitic C=30f
xwc4b c4b 0 cparasitic C=30f
xwb vbias 0 cparasitic C=50f
xwcm vcm_bp 0 cparasitic C=50f
xwvcm vcm 0 cparasitic C=50f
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
+ v(vcm_bp)={vdd/2}

.control
set num_threads=1
* 100 GOhm from every node to ground
* With the common 1 TOhm the operating point at code 8 at tt was found neither by stepping
* nor by the transient fallback (CI run of the schematic).
option rshunt=1e11
save v(xbp.n1) v(xbp.n2) v(vin) v(vcm) v(vbias)
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vl = @vdd[dc]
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
rusage all
.endc
.end
