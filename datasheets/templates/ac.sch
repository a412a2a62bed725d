v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA differential gain into 2 pF, inputs at 0.5 V each in opposite phase} -720 -420 0 0 0.3 0.3 {}
C {lna.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -70 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 -20 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 20 0 0 {name=p3 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -100 70 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 -40 0 1 {name=p5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 40 0 1 {name=p6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -140 3 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 140 0 0 {name=l1 lab=GND}
C {capa.sym} 260 0 0 0 {name=Cload m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -30 3 0 {name=p8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 30 1 0 {name=p9 sig_type=std_logic lab=outn}
C {vsource.sym} -600 -240 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -270 3 0 {name=p10 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -210 0 0 {name=l2 lab=GND}
C {isource.sym} -480 -240 0 0 {name=Iref value="20u"}
C {lab_pin.sym} -480 -270 3 0 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -210 1 0 {name=p12 sig_type=std_logic lab=ibias}
C {vsource.sym} -360 -240 0 0 {name=Vocm value="1.2" savecurrent=false}
C {lab_pin.sym} -360 -270 3 0 {name=p13 sig_type=std_logic lab=vocm}
C {gnd.sym} -360 -210 0 0 {name=l3 lab=GND}
C {vsource.sym} -600 240 0 0 {name=Vinp value="dc 1.2 ac 0.5" savecurrent=false}
C {lab_pin.sym} -600 210 3 0 {name=p14 sig_type=std_logic lab=inp}
C {gnd.sym} -600 270 0 0 {name=l4 lab=GND}
C {vsource.sym} -480 240 0 0 {name=Vinn value="dc 1.2 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -480 210 3 0 {name=p15 sig_type=std_logic lab=inn}
C {gnd.sym} -480 270 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -720 -1000 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
.include CACE\{root\}/datasheets/corners/CACE\{corner\}.spice
.param vdd=corner_vdd
"}
C {devices/code_shown.sym} -720 400 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
ac dec 50 10k 1G
let gain = db(v(outp) - v(outn))
meas ac gain_1m find gain at=1meg
let edge = gain_1m - 3
meas ac edge_hz when gain=edge fall=1
let deviation = abs(gain - gain_1m)
meas ac deviation_max max deviation from=100k to=10meg
let gain_db = gain_1m
let bw_mhz = edge_hz / 1e6
let flatness_db = deviation_max
echo $&gain_db $&bw_mhz $&flatness_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {devices/code_shown.sym} -720 760 0 0 {name=NODESET only_toplevel=true
value="
* A first guess for Newton near the operating point, the supply-side nets from \{vdd\}.
* Without it the extracted LNA takes up to two thousand iterations, mostly gmin
* stepping, for its first point. The startup bench has none, as it judges the way up.
.nodeset v(outp)=1.2 v(outn)=1.2 v(xdut.sense)=1.2 v(xdut.gl)=1.12 v(xdut.cmd)=0.97
+ v(xdut.tail)=2.22 v(xdut.xa)=1.75 v(xdut.xb)=1.75 v(xdut.ncas)=1.1 v(xdut.pcasc)=0.82 v(ibias)=0.9
+ v(xdut.ctail)=2.58 v(xdut.pref)=\{vdd-1.06\} v(xdut.pcas)=\{vdd-1.45\} v(xdut.pb)=\{vdd-1.07\}
+ v(xdut.xtail_xo)=\{vdd-0.4\} v(xdut.xtail_xr)=\{vdd-0.4\} v(xdut.xbias_p_ctail_x)=\{vdd-0.37\}
+ v(xdut.xbias_p_pcasc_x)=\{vdd-0.4\} v(xdut.xbias_xo)=0.22 v(xdut.xbias_xr)=0.22
+ v(xdut.xcmfb_load_xo)=0.2 v(xdut.xcmfb_load_xr)=0.2
"}
