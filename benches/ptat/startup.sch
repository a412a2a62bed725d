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
* The operating point at the full supply, from a second transient that starts at zero with the
* clamps strong and lets go of them from 1 to 13 us, as the dc bench lets go in a sweep. A DC
* operating point here failed to converge on the extracted netlist at the fast corners once the
* start-up switches were left out, and a failed run voids the row instead of failing it.
let top = v(vdd)[length(v(vdd)) - 1]
alter @vload[pwl] = [ 0 0.9 1 0.9 ]
alter @vsupply[pwl] = [ 0 $&top 1 $&top ]
alter @vrelease[pwl] = [ 0 -3 1u -3 13u -15 1 -15 ]
tran 20n 60u uic
meas tran settled find i(vload) at=60u
* The running state carries 15 to 27 uA at the corners. Below a microampere the operating point
* is a leakage, as in a core that never starts, and the whole current counts as missing.
if abs(settled) > 1e-6
  let iout_error_pct = 100 * abs(tran1.late / settled - 1)
else
  echo no current into the load at the operating point
  let iout_error_pct = 100
end
print iout_error_pct
.endc
"}
C {ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut vdd=vdd vptat=vptat}
