* Hand-written second simulation: CLK to Q rising of sg13g2_dfrbp_1
* The cell netlist is the one bin/epcorner deck writes for a variant. The clear is
* released at once, D stays high, and one clock edge captures the 1. The slew and load
* are the reference point of the delay tables, 0.3294 ns (20 to 80 %) and 0.039 pF on Q.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.option reltol=1e-5 trtol=1
.options num_threads=1
.param slew=0.3294n load=0.039p least=0.001p
.param ramp={slew/0.6} edge=2n

* Supplies and inputs
vvdd VDD 0 1.2
vvss VSS 0 0
vreset RESET_B 0 pwl(0 0 0.1n 0 0.12n 1.2)
vd D 0 1.2
vclk CLK 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} 1.2)

* Cell and loads
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cq Q 0 {load}
cqn Q_N 0 {least}

.control
tran 50p 4n 0 50p
meas tran delay trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran level find v(Q) at=3.9n
echo @EPC hand $&delay $&level
.endc
.end
