v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=netlist_commands
template="name=clamps dut=xdut vdd=vdd vptat=vptat only_toplevel=true"
format="
* Clamps of the PTAT core @dut toward a first guess of its operating point, one on each net of
* its loop. A clamp conducts 10^v(release) S, and a sweep of vrelease from -3 to -15 in steps of
* -0.5 lets the clamps go, so its last point is the free circuit. Resting at -15, a clamp is a
* thousandth of the 1e-12 S that rshunt puts on every node.
Vrelease release GND -15
Bclamp_gn GND @dut\\\\.gn I=pwr(10, v(release)) * (0.6 - v(@dut\\\\.gn))
Bclamp_gp GND @dut\\\\.gp I=pwr(10, v(release)) * (v(@vdd\\\\) - 1.1 - v(@dut\\\\.gp))
Bclamp_pcas GND @dut\\\\.pcas I=pwr(10, v(release)) * (v(@vdd\\\\) - 1.6 - v(@dut\\\\.pcas))
Bclamp_ncas GND @dut\\\\.ncas I=pwr(10, v(release)) * (1.1 - v(@dut\\\\.ncas))
Bclamp_wide GND @dut\\\\.wide I=pwr(10, v(release)) * (0.3 - v(@dut\\\\.wide))
Bclamp_rs GND @dut\\\\.rs I=pwr(10, v(release)) * (0.065 - v(@dut\\\\.rs))
Bclamp_su GND @dut\\\\.su I=pwr(10, v(release)) * (0.01 - v(@dut\\\\.su))
Bclamp_vptat GND @vptat I=pwr(10, v(release)) * (1.0 - v(@vptat\\\\))
"}
V {}
S {}
E {}
P 4 5 0 -40 260 -40 260 40 0 40 0 -40 {}
T {@name} 5 -60 0 0 0.2 0.2 {}
T {PTAT clamps on @dut} 10 -30 0 0 0.25 0.25 {}
T {vdd @vdd, vptat @vptat} 10 -5 0 0 0.2 0.2 {}
T {sweep vrelease -3 to -15 by -0.5} 10 15 0 0 0.2 0.2 {}
