* Integrator capacitor at 1 MHz

.include build/netlist/integrator_cap.spice

* top biased at mid-supply as an integrator node sits, bot on ground
VTOP top 0 dc {vdd/2} ac 1
XCAP top 0 integrator_cap

.control
set num_threads=1
* no transient fallback: an operating point that Newton, gmin and source stepping miss fails
optran 1 1 1 0 0 0
save i(vtop)
op
ac lin 1 1meg 1meg

* capacitance from the admittance at 1 MHz, series resistance from its real part
let admittance = -i(vtop)
let cap_pf = imag(admittance) / (2 * pi * 1e6) * 1e12
let res_ohm = real(1 / admittance)
if cap_pf < 0.1
  echo "error: no capacitance seen at top"
else
  print cap_pf res_ohm
end
rusage all
.endc
.end
