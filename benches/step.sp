* Step bench: filter ringing after an input step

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
.include ../build/netlist/vcm_buffer.spice

.param vdd=3.3 vdd_logic=1.2

* supplies settled from the start
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* enable and code 14 from logic-level drivers
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
ren en_source en 1k
vhigh code_high 0 {vdd_logic}
rc0 0 code0 1k
rc1 code_high code1 1k
rc2 code_high code2 1k
rc3 code_high code3 1k
rc4 0 code4 1k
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
xramp 0 vbias vtail release readyb tail_ramp
xwtail vtail 0 cparasitic C=50f
xbp vdd 0 vtail vcm_bp release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b bandpass
xrin vin vcm_bp 0 rhigh w=0.5u l=150u b=0 m=1
xwready ready 0 cparasitic C=30f
xwreadyb readyb 0 cparasitic C=30f
xwrelease release 0 cparasitic C=30f
xwreleaseb releaseb 0 cparasitic C=30f

* 20 mV step at 30 us through a 10 kOhm source impedance
* The step is DC-coupled at mid-rail, because through the electrode coupling capacitor
* it would decay with the input bias resistor within the time the ringing is judged.
vstep step 0 pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2+0.02})
relectrode step vin 10k

* pin loads
cbp bp_out 0 2p
clp lp_out 0 2p

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0

save v(xbp.n1)
tran 5n 60u 0 20n
wrdata step_tran.txt v(xbp.n1)
echo "step_us = 30"
rusage all
.endc
.end
