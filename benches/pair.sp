* Pair bench: oscillator and filter at code 14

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

* supplies settled from the start
* The operating point then starts vin on vcm with the electrode coupling capacitor charged.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* enable at 2 us, disable at 7 us and enable again at 8 us, through a source impedance
* The first enable starts from the operating point with the IP disabled, the second from
* 1 us off, and the start-up figures take the worse of the two. ven_ac holds en high for
* the .ac's operating point only.
ven en_low 0 dc 0 pwl(0 0 2u 0 2.002u {vdd_logic} 7u {vdd_logic} 7.002u 0 8u 0 8.002u {vdd_logic})
ven_ac en_source en_low dc 0
ren en_source en 1k

* code 14 from logic-level drivers
vhigh code_high 0 {vdd_logic}
rc0 0 code0 1k
rc1 code_high code1 1k
rc2 code_high code2 1k
rc3 code_high code3 1k
rc4 0 code4 1k

xdut vdd vdd_logic 0 en code0 code1 code2 code3 code4 vin osc_i osc_q bp_out lp_out vcm osc_clk tone_analog

* pin loads
cosci osc_i 0 2p
coscq osc_q 0 2p
cbp bp_out 0 2p
clp lp_out 0 2p
cclk osc_clk 0 20f

* electrode network from the tone to the filter input
* vprobe carries the .ac stimulus and is 0 V in the transient.
vprobe osc_i tone 0 ac 1
relectrode tone electrode 10k
celectrode electrode vin 10p

* oscillator clamp for the .ac
* The .ac measures the filter alone. Before it these resistors tie the oscillator's
* integrator nodes to vcm, so that the oscillator neither runs beside the filter nor
* leaves an equilibrium that gmin stepping cannot reach. In the transient they are
* 1e15 Ohm, 1 fA at a volt. They tie to a bench copy of vcm, so that the oscillator OTAs'
* offset currents through them do not move vcm itself: tied to vcm, they moved it 8.2 mV
* at ff_hot.
* For the second, live .ac the inductors are raised to 1 kH. That opens the clamp at the
* .ac's frequencies and leaves the DC circuit, and so the operating point, unchanged.
* Node i is clamped 30 mV above vcm, as the IP's own hold starts it, so that the squarer
* sits outside its hysteresis and the operating point has one solution.
eclamp vcm_clamp 0 vcm 0 1
vclampi vcm_start vcm_clamp 30m
rclampi xdut.xosc.ni clampi 1e15
rclampq xdut.xosc.nq clampq 1e15
lclampi clampi vcm_start 1n
lclampq clampq vcm_clamp 1n

* starting guesses of the enabled operating point
* They are guesses only: Newton iterates on from them, and gmin stepping starts afresh where
* Newton fails. The bias core's mirror gate pg and vx keep Newton off the core's zero-current
* state.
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

save v(xdut.xosc.ni) v(xdut.xosc.nq) v(xdut.xbp.n1) v(vin) v(vcm) v(xdut.vbias) v(xdut.vcm_bp) v(xdut.vcm_osc) v(xdut.release)
tran 5n 76u 0 5n
wrdata pair_tran.txt v(xdut.xosc.ni) v(vcm) v(xdut.xbp.n1) v(vin) v(xdut.vbias) v(xdut.vcm_bp) v(xdut.vcm_osc) v(xdut.xosc.nq) v(xdut.release)

* enabled operating point for the .ac, with the oscillator clamped
let vl = @vlogic[dc]
alter ven_ac dc = $&vl
alter rclampi = 1k
alter rclampq = 1k
op
let vbias_op = v(xdut.vbias)
let vcm_op = v(vcm)
let node_i_op = v(xdut.xosc.ni)
let node_q_op = v(xdut.xosc.nq)
echo "vbias_op = $&vbias_op"
echo "vcm_op = $&vcm_op"
echo "node_i_op = $&node_i_op"
echo "node_q_op = $&node_q_op"

* print the offset and supply current of each vcm buffer, the sum of its four NMOS branches to vss
let offset_osc = v(xdut.vcm_osc) - v(vcm)
let offset_bp = v(xdut.vcm_bp) - v(vcm)
let current_osc = @n.xdut.xbufosc.xm3.nsg13_hv_nmos[ids] + @n.xdut.xbufosc.xm4.nsg13_hv_nmos[ids] + @n.xdut.xbufosc.xm9.nsg13_hv_nmos[ids] + @n.xdut.xbufosc.xm12.nsg13_hv_nmos[ids]
let current_bp = @n.xdut.xbufbp.xm3.nsg13_hv_nmos[ids] + @n.xdut.xbufbp.xm4.nsg13_hv_nmos[ids] + @n.xdut.xbufbp.xm9.nsg13_hv_nmos[ids] + @n.xdut.xbufbp.xm12.nsg13_hv_nmos[ids]
echo "buffer_offset_osc_v = $&offset_osc"
echo "buffer_offset_bp_v = $&offset_bp"
echo "buffer_current_osc_a = $&current_osc"
echo "buffer_current_bp_a = $&current_bp"

* filter with the oscillator held
ac dec 400 300k 3meg
let gain = db(v(xdut.xbp.n1)/v(vin))
wrdata pair_ac.txt gain

* filter beside the live oscillator, same operating point
alter lclampi = 1k
alter lclampq = 1k
op
let vbias_live_op = v(xdut.vbias)
let vcm_live_op = v(vcm)
let node_i_live_op = v(xdut.xosc.ni)
let node_q_live_op = v(xdut.xosc.nq)
echo "vbias_live_op = $&vbias_live_op"
echo "vcm_live_op = $&vcm_live_op"
echo "node_i_live_op = $&node_i_live_op"
echo "node_q_live_op = $&node_q_live_op"
ac dec 400 300k 3meg
let gain_live = db(v(xdut.xbp.n1)/v(vin))
wrdata pair_ac_live.txt gain_live
echo "enable_us = 2"
echo "reenable_us = 8"
rusage all
.endc
.end
