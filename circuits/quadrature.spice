* Quadrature oscillator

.subckt quadrature vdd vss vbias vcm_buf vstart release releaseb osc_i osc_q c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b

* negative resistance against damping on node i
xgmq vdd vss vbias ni vcm_buf ni c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_negative
xgm2 vdd vss vbias vcm_buf ni ni c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota_damping

* integrator loop, as in the filter
xgm3 vdd vss vbias vcm_buf nq ni c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xgm4 vdd vss vbias ni vcm_buf nq c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b ota
xc1 ni vss integrator_cap
xc2 nq vss integrator_cap

* hold switches
* Until release rises node i sits on the buffered start offset, 30 mV above the divider's vcm, and node q
* on vcm_buf. Release comes five tail-ramp time constants after ready, 22.8 us after en at
* ss_cold (bias bench, design notes), once vbias and the tail line have settled, so the first cycle starts
* from a known offset with the tails already at their current.
xhold1n ni releaseb vstart vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xhold1p ni release vstart vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
xhold2n nq releaseb vcm_buf vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xhold2p nq release vcm_buf vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* outputs
xf1 vdd vss vbias ni osc_i follower
xf2 vdd vss vbias nq osc_q follower

* wire loads of the long node routes, equal to the drawn filter core's own wiring on
* n1 and n2 (bandpass extraction at tt)
xw1 ni vss cparasitic C=46f
xw2 nq vss cparasitic C=35f
.ends quadrature
