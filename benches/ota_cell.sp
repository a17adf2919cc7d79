* OTA cell gm at code 14

.param vdd=3.3 vbias=0.9569 dut=1

* supply and bias
* vbias is the bias source's own output at each corner, set by the configuration.
vdd vdd 0 {vdd}
vbias vbias_source 0 {vbias}
rbias vbias_source vbias 10k

* code 14 at vdd level, through the output resistance of a level shifter
vhigh code_high 0 {vdd}
rc0 0 c0 10k
rc1 code_high c1 10k
rc2 code_high c2 10k
rc3 code_high c3 10k
rc4 0 c4 10k
rc0b code_high c0b 10k
rc1b 0 c1b 10k
rc2b 0 c2b 10k
rc3b 0 c3b 10k
rc4b code_high c4b 10k

* differential input about mid-rail through 1 kOhm
vcm cm 0 {vdd / 2}
vdiff sig cm dc 0 ac 1
rsig sig inp 1k
rref cm inn 1k

* output held at mid-rail; the source current is the output current
vout out cm 0

* Empty stand-ins let ngspice read the two branches that the configuration does
* not take; signoff replaces the stand-in of the cell that it supplies.
.subckt ota vdd vss vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b
.ends
.subckt ota_damping vdd vss vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b
.ends
.subckt ota_negative vdd vss vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b
.ends

* cell under test, chosen by the configuration's dut parameter
.if (dut == 2)
xdut vdd 0 vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping
.elseif (dut == 3)
xdut vdd 0 vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_negative
.else
xdut vdd 0 vbias inp inn out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
.endif

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save i(vout) i(vdd) v(inp) v(inn)

* sweep the input difference by +-2 mV about zero
dc vdiff -2m 2m 1m
let gm_list = deriv(i(vout))
let gm_us = gm_list[2] * 1e6
let idd_ua = -i(vdd)[2] * 1e6
let offset_ua = -i(vout)[2] * 1e6
print gm_us idd_ua offset_ua

* gm and its excess phase at 1 MHz, where wiring capacitance shows
ac lin 1 1meg 1meg
let gm_ac = i(vout) / (v(inp) - v(inn))
let gm_1mhz_us = mag(gm_ac) * 1e6
let phase_1mhz_deg = 180 / pi * cph(gm_ac)
print gm_1mhz_us phase_1mhz_deg
rusage all
.endc

.end
