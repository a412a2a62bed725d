v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vptat from -20 to 85 C, iout into 0.9 V} -720 -420 0 0 0.3 0.3 {}
C {ptat.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 100 -30 0 1 {name=p1 sig_type=std_logic lab=iout}
C {lab_pin.sym} 100 30 0 1 {name=p2 sig_type=std_logic lab=vptat}
C {lab_pin.sym} 0 -100 3 0 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {vsource.sym} -360 -240 0 0 {name=Vload value="0.9" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p5 sig_type=std_logic lab=iout}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
run
* The outer sweep sets the temperature itself, whatever the corner's. Each inner sweep ends
* at the operating point, and only those ends are read.
let volts = v(vptat)
let index = vector(length(volts))
let count = length(volts) / 22
let outer = floor(index / count)
let ends = (index - count * outer) eq (count - 1)
let temps = -20 + 5 * outer
let mean_t = mean(ends * temps) / mean(ends)
let mean_v = mean(ends * volts) / mean(ends)
* least-squares line through the 22 ends, read at 27 C
let slope = mean(ends * (temps - mean_t) * (volts - mean_v)) / mean(ends * (temps - mean_t) * (temps - mean_t))
let nominal = mean_v + slope * (27 - mean_t)
let slope_ppm = 1e6 * slope / nominal
let linearity_pct = 100 * vecmax(ends * abs(volts - nominal - slope * (temps - 27))) / nominal
print slope_ppm linearity_pct
.endc
"}
C {devices/code_shown.sym} -720 900 0 0 {name=SWEEP only_toplevel=true
value="
* The operating point is the end of a sweep of the supply up from 0 V, each step starting
* from the last. A plain op from nothing often defeats gmin and source stepping on this
* self-biased loop, and ngspice's transient fallback can stop short of the operating point.
.dc vsupply 0 \{vdd\} 0.1 temp -20 85 5
"}
