* sky130_fd_sc_hd__edfxtp_1 DE setup to CLK rising, DE rising, D=0 stored 1, tt, hand-written
*
* The clock edge at 0.1 ns stores 1 (D=1, DE=1). DE falls at 1 ns and D at 1.5 ns, so the flop
* holds 1 through its own feedback, and DE rises again SKEW before the clock edge at 4 ns, so
* that the flop captures D=0. Each transient runs 1 ns past that edge. CLK and DE have 10 ps
* transitions between 20% and 80% of the supply, which is a full ramp of 10 / 0.6 ps. Skews
* are taken between the 50% points of DE and CLK, and Q drives 0.0005 pF.
*
* Paths: ngspice expands $PDK_ROOT, and finds the extracted netlist relative to the folder of
* this deck.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../fixtures/sky130_fd_sc_hd__edfxtp_1.extracted.spice"
.temp 25
.options reltol=1e-4

* supplies
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs
vclk clk 0 pwl(0 0 0.091666667n 0 0.108333333n 1.8 0.391666667n 1.8 0.408333333n 0 3.991666667n 0 4.008333333n 1.8)
vd d 0 pwl(0 1.8 1.491666667n 1.8 1.508333333n 0)
vde de 0 pwl(0 1.8 0.991666667n 1.8 1.008333333n 0 2.691666667n 0 2.708333333n 1.8)

* device under test
xdut clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1

* load
cq q 0 0.0005p

.control
* relaxed skew first, then five around the setup time, ps
foreach skew 1300 310 330 350 370 390
  let ramp_start = (4000 - $skew - 8.333333) * 1e-12
  let ramp_end = (4000 - $skew + 8.333333) * 1e-12
  alter @vde[pwl] = [ 0 1.8 0.991666667e-9 1.8 1.008333333e-9 0 $&ramp_start 0 $&ramp_end 1.8 ]
  tran 5p 5n
  meas tran delay trig v(clk) val=0.9 td=3.9n rise=1 targ v(q) val=0.9 td=3.9n fall=1
  meas tran stored find v(q) at=3.9n
  meas tran lowest min v(q) from=4n to=5n
  meas tran final find v(q) at=5n
  echo skew_ps $skew start_s $&ramp_start delay_s $&delay stored_v $&stored lowest_v $&lowest final_v $&final
  destroy all
end
.endc

.end
