* sky130_fd_sc_hd__dlxtp_1 D to Q through the open latch, tt, hand-written
*
* GATE is held high, so the latch is transparent from the operating point on. D rises at 1 ns
* and falls at 4 ns, each with a 0.1 ns transition between 20% and 80% of the supply (a full
* ramp of 0.1 / 0.6 ns), and Q drives 0.0089506 pF. Delays are timed between the 50% points
* of D and Q, as the kit's thresholds give.
*
* Paths: ngspice expands $PDK_ROOT, and takes the extracted netlist from the folder of this
* deck (make extract writes it).

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/sky130_fd_sc_hd__dlxtp_1.spice"
.temp 25
.options reltol=1e-4

* supplies
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs
vgate gate 0 1.8
vd d 0 pwl(0 0 0.916666667n 0 1.083333333n 1.8 3.916666667n 1.8 4.083333333n 0)

* device under test
xdut d gate vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtp_1

* load
cq q 0 0.0089506p

.tran 1p 7n
.meas tran d_q_rise trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.meas tran d_q_fall trig v(d) val=0.9 fall=1 targ v(q) val=0.9 fall=1
.end
