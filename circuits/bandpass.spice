* Bandpass filter

.subckt bandpass vdd vss vbias vcm_buf release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b

* input and damping, gain of 1
xgm1 vdd vss vbias vin vcm_buf n1 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping
xgm2 vdd vss vbias vcm_buf n1 n1 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping

* integrator loop
xgm3 vdd vss vbias vcm_buf n2 n1 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xgm4 vdd vss vbias n1 vcm_buf n2 c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xc1 n1 vss integrator_cap
xc2 n2 vss integrator_cap

* load that matches the oscillator's node i
* The dummy stands for the negative-resistance OTA's input on node 1. Its output goes
* to vdd, so it adds gate load and no conductance.
xdummy vdd vss vbias n1 vcm_buf vdd c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_negative

* hold switches, sized as the oscillator's so the node loads stay matched
* Both nodes sit on vcm_buf until release, so they neither float while disabled nor
* swing while vbias settles.
xhold1n n1 releaseb vcm_buf vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xhold1p n1 release vcm_buf vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
xhold2n n2 releaseb vcm_buf vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xhold2p n2 release vcm_buf vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* outputs
xf1 vdd vss vbias n1 bp_out follower
xf2 vdd vss vbias n2 lp_out follower
.ends bandpass
