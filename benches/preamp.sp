* preamplifier gain and time constant, latch in reset

.param vcm=0.9

.include supplies.inc
Ven en 0 {vdd}
Vclk clk 0 {vdd}
Vp inp 0 dc {vcm} ac 0.5
Vn inn 0 dc {vcm} ac 0.5 180

Xdut inp inn clk en ibias outp outn vdd vss comparator

.control
set num_threads=1
let gain_dc = -1
let bandwidth = -1
let tau = 0
ac dec 50 1k 10g
let gain = abs(v(xdut.pap) - v(xdut.pan))
meas ac gain_dc find gain at=1k
let corner = gain_dc / sqrt(2)
meas ac bandwidth when gain=corner fall=1
if gain_dc <= 0 or bandwidth <= 0
  echo error: no gain or no bandwidth read
  quit 1
end
let tau = 1e9 / (2 * pi * bandwidth)
echo gain = $&gain_dc
echo tau_ns = $&tau
.endc
.end
