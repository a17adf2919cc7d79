* Stability bench: loop gain of the three vcm buffers in the enabled IP at code 14

.include ../circuits/tone_analog.spice
.include ../circuits/quadrature.spice
.include ../circuits/bandpass.spice
.include ../build/netlist/bias_source.spice
.include ../build/netlist/start_delay.spice
.include ../build/netlist/tail_ramp.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/ota_damping.spice
.include ../build/netlist/ota_negative.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/integrator_cap.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/vcm_buffer.spice

.param vdd=3.3 vdd_logic=1.2

* apply the supplies and enable
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
ven en_source 0 {vdd_logic}
ren en_source en 1k

* set code 14 from logic-level drivers
vhigh code_high 0 {vdd_logic}
rc0 0 code0 1k
rc1 code_high code1 1k
rc2 code_high code2 1k
rc3 code_high code3 1k
rc4 0 code4 1k

xdut vdd vdd_logic 0 en code0 code1 code2 code3 code4 vin osc_i osc_q bp_out lp_out vcm osc_clk tone_analog

* load the pins and the electrode network as the pair bench does
cosci osc_i 0 2p
coscq osc_q 0 2p
cbp bp_out 0 2p
clp lp_out 0 2p
cclk osc_clk 0 20f
relectrode osc_i electrode 10k
celectrode electrode vin 10p

* hold the oscillator on a bench copy of vcm through 1 kOhm, as the pair bench's .ac does
* The copy follows vcm at DC only. A copy that also followed the test signal drove the
* oscillator nodes with it, and their OTAs coupled it onto vcm_osc past the buffer.
esense vcm_sense 0 vcm 0 1
rslow vcm_sense vcm_slow 1meg
cslow vcm_slow 0 1
* Node i is held 30 mV above vcm, as the IP's own hold starts it, so that the squarer
* sits outside its hysteresis and the operating point has one solution.
eclamp vcm_clamp 0 vcm_slow 0 1
vclampi vcm_start vcm_clamp 30m
rclampi xdut.xosc.ni vcm_start 1k
rclampq xdut.xosc.nq vcm_clamp 1k

* drive test currents into the buffer inputs
* Each buffer is a unity-gain follower, so its loop gain is T = H / (1 - H) with
* H = v(out) / v(in), whatever drives its input. The divider taps are driven by
* current, which leaves the IP's netlist and operating point untouched.
iinjcm 0 vcm dc 0 ac 1
iinjstart 0 xdut.vstart dc 0 ac 0

* guess the enabled operating point as the pair bench does
.nodeset v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0 v(xdut.ready)={vdd} v(xdut.readyb)=0
+ v(xdut.release)={vdd} v(xdut.releaseb)=0 v(xdut.vbias)=0.95 v(vcm)={vdd/2}
+ v(xdut.xosc.ni)={vdd/2} v(xdut.xosc.nq)={vdd/2} v(xdut.xbp.n1)={vdd/2} v(xdut.xbp.n2)={vdd/2}
+ v(xdut.vcm_osc)={vdd/2} v(xdut.vcm_bp)={vdd/2} v(xdut.xbufosc.zero)={vdd/2} v(xdut.xbufbp.zero)={vdd/2}
+ v(xdut.xbufosc.gate)={vdd-0.75} v(xdut.xbufbp.gate)={vdd-0.75}
+ v(xdut.xbufosc.mirror)={vdd-0.9} v(xdut.xbufbp.mirror)={vdd-0.9}
+ v(xdut.xbias.pg)={vdd-0.85} v(xdut.xbias.vx)=1.95 v(xdut.vstart_buf)={vdd/2+0.03} v(xdut.vtail)=0.95

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0


* measure the loop gain of the oscillator's and the filter's buffers
ac dec 50 10k 3g
let h_osc = v(xdut.vcm_osc) / v(vcm)
let h_bp = v(xdut.vcm_bp) / v(vcm)
let osc_re = real(h_osc)
let osc_im = imag(h_osc)
let bp_re = real(h_bp)
let bp_im = imag(h_bp)
wrdata stability_vcm.txt osc_re osc_im bp_re bp_im

* measure the loop gain of the start buffer
alter iinjcm acmag = 0
alter iinjstart acmag = 1
ac dec 50 10k 3g
let h_start = v(xdut.vstart_buf) / v(xdut.vstart)
let start_re = real(h_start)
let start_im = imag(h_start)
wrdata stability_start.txt start_re start_im
rusage all
.endc
.end
