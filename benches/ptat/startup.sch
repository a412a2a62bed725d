v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT start-up, vdd and the 0.9 V load ramp up together in 10 us} -720 -420 0 0 0.3 0.3 {}
C {ptat.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -30 0 1 {name=p1 sig_type=std_logic lab=iout}
C {lab_pin.sym} 100 30 0 1 {name=p2 sig_type=std_logic lab=vptat}
C {lab_pin.sym} 0 -100 3 0 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {vsource.sym} -360 -240 0 0 {name=Vload value="pwl(0 0 10u 0.9)" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p5 sig_type=std_logic lab=iout}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
tran 20n 30u
meas tran late find i(vload) at=30u
* The operating point at the full supply, as the clamps let go as in the dc bench. They
* sit at 1e-15 S through the ramp, so the way up that this bench judges is free.
let top = v(vdd)[length(v(vdd)) - 1]
alter @vload[pwl] = [ 0 0.9 1 0.9 ]
alter @vsupply[pwl] = [ 0 $&top 1 $&top ]
dc vrelease -3 -15 -0.5
let current = i(vload)
let settled = current[length(current) - 1]
* Below a nanoampere the ratio means nothing, so the figure is left out and the row fails.
if abs(settled) > 1e-9
  let iout_error_pct = 100 * abs(tran1.late / settled - 1)
  print iout_error_pct
else
  echo no current into the load at the operating point
end
.endc
"}
C {ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
