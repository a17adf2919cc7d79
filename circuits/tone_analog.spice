* Tone IP analog top

.subckt tone_analog vdd vdd_logic vss en code0 code1 code2 code3 code4 vin osc_i osc_q bp_out lp_out vcm osc_clk

* level shifters
xlsen vdd vdd_logic vss en en_hv enb_hv level_shifter
xls0 vdd vdd_logic vss code0 c0 c0b level_shifter
xls1 vdd vdd_logic vss code1 c1 c1b level_shifter
xls2 vdd vdd_logic vss code2 c2 c2b level_shifter
xls3 vdd vdd_logic vss code3 c3 c3b level_shifter
xls4 vdd vdd_logic vss code4 c4 c4b level_shifter

* start-up sequence and bias
* readyb holds vx and vbias down until the core's kick is over, and release frees
* the hold switches once the tail line has settled.
xdelay vdd vss en_hv ready readyb release releaseb start_delay
xbias vdd vss en_hv enb_hv readyb vbias vcm vstart bias_source

* tail gate line of the OTAs, followers and squarer
* The vcm buffers run on vbias itself, so they are running before the held OTAs, whose
* tails come up slowly through the ramp, push their start current into the holds.
xramp vss vbias vtail release readyb tail_ramp

* buffered copies of vcm
* The oscillator and the filter each take their own copy, so that the current that
* either pushes into its reference cannot move the other's.
xbufosc vdd vss vbias en_hv enb_hv vcm vcm_osc vcm_buffer
xbufbp vdd vss vbias en_hv enb_hv vcm vcm_bp vcm_buffer

* buffered start offset for the oscillator's hold
* The held OTAs push their currents into the node that holds i. On the divider's own tap
* that current moved vcm, and so both buffers and the OTAs' inputs, an outer loop of gain
* 0.66 to 0.77 that left the enabled circuit without an operating point at some samples.
xbufstart vdd vss vbias en_hv enb_hv vstart vstart_buf vcm_buffer
* The start buffer drives only the open hold switch once released. 0.49 pF of cap_cmim
* gives its loop about the load of the other two: with the cell's own 0.38 pF alone it had
* 59.7 degrees of phase margin at ss_cold (stability bench).
xcstart vstart_buf vss cap_cmim w=18e-6 l=18e-6 m=1

* oscillator and filter
xosc vdd vss vtail vcm_osc vstart_buf release releaseb osc_i osc_q c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b quadrature
xbp vdd vss vtail vcm_bp release releaseb vin bp_out lp_out c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b bandpass

* input bias, about 440 kOhm to the filter's vcm
xrin vin vcm_bp vss rhigh w=0.5u l=150u b=0 m=1

* squarer against a follower copy of the oscillator's vcm
* Node i swings about vcm_osc, so its buffer offset moves the threshold with the sine
* and does not skew the duty cycle.
xfref vdd vss vtail vcm_osc vcm_ref follower
xcmp vdd vdd_logic vss vtail osc_i vcm_ref osc_clk comparator

* wire loads of the bias, enable, start-up and code routes
* Each level-shifted or start-up line runs across the core, to the nine OTAs, the bias
* source or the holds.
xwb vbias vss cparasitic C=30f
xwtail vtail vss cparasitic C=50f
xwc vcm vss cparasitic C=50f
xwcosc vcm_osc vss cparasitic C=50f
xwcbp vcm_bp vss cparasitic C=50f
xwstart vstart_buf vss cparasitic C=30f
xwen en_hv vss cparasitic C=30f
xwenb enb_hv vss cparasitic C=30f
xwready ready vss cparasitic C=30f
xwreadyb readyb vss cparasitic C=30f
xwrelease release vss cparasitic C=30f
xwreleaseb releaseb vss cparasitic C=30f
xwc0 c0 vss cparasitic C=30f
xwc1 c1 vss cparasitic C=30f
xwc2 c2 vss cparasitic C=30f
xwc3 c3 vss cparasitic C=30f
xwc4 c4 vss cparasitic C=30f
xwc0b c0b vss cparasitic C=30f
xwc1b c1b vss cparasitic C=30f
xwc2b c2b vss cparasitic C=30f
xwc3b c3b vss cparasitic C=30f
xwc4b c4b vss cparasitic C=30f
.ends tone_analog
