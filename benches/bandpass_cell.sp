* Bandpass core f0 and Q at code 14

.param vdd=3.3 vbias=0.9569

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

* holds released
rrelease code_high release 10k
rreleaseb 0 releaseb 10k

* vcm_buf and the input on mid-rail through 1 kOhm
vcm cm 0 {vdd / 2}
vsig sig cm dc 0 ac 1
rcm cm vcm_buf 1k
rsig sig vin 1k

xbp vdd 0 vbias vcm_buf release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b bandpass

* pin loads
cbp bp_out 0 2p
clp lp_out 0 2p

.nodeset v(xbp.n1)={vdd / 2} v(xbp.n2)={vdd / 2}

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save v(xbp.n1) v(xbp.n2) v(vin)
op
let node1_v = v(xbp.n1)
let node2_v = v(xbp.n2)
print node1_v node2_v

* response at node 1, peak and the -3 dB points either side
ac dec 2000 200k 5meg
let gain = db(v(xbp.n1) / v(vin))
meas ac peak_gain_db max gain
meas ac f_peak max_at gain
let level = peak_gain_db - 10 * log10(2)
meas ac f_low when gain=$&level rise=1
meas ac f_high when gain=$&level fall=1
let f0_mhz = f_peak / 1e6
let q = f_peak / (f_high - f_low)
print f0_mhz q peak_gain_db
rusage all
.endc

.end
