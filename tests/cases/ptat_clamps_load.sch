v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT core one level down, iout into an NMOS diode} -720 -420 0 0 0.3 0.3 {}
C {ptat_clamps.sym} -720 -300 0 0 {name=clamps dut=xdut.xptat vdd=vdd vptat=vptat}
C {devices/code_shown.sym} -720 -160 0 0 {name=CIRCUIT only_toplevel=true
value="
* the core inside a block, as in the front end
.subckt holder iout vptat vdd vss
xptat iout vptat vdd vss ptat
.ends
xdut iout vptat vdd 0 holder
Vsupply vdd 0 \{vdd\}
* two units of the LNA's bias diode, 5 um at L = 2 um
Vmeter iout load 0
Xload1 load load 0 0 sg13_hv_nmos w=5u l=2u ng=1 m=1
Xload2 load load 0 0 sg13_hv_nmos w=5u l=2u ng=1 m=1
"}
C {devices/code_shown.sym} -720 200 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
dc vrelease -3 -15 -0.5
let last = length(v(vdd)) - 1
let iout_ua = 1e6 * i(vmeter)[last]
let load_v = v(iout)[last]
print iout_ua load_v
.endc
"}
