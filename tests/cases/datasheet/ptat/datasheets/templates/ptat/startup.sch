v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ptat.sym} 0 0 0 0 {name=xdut}
C {devices/code_shown.sym} -720 -400 0 0 {name=SETUP only_toplevel=true
value="
.include CACE\{DUT_path\}
.include CACE\{root\}/datasheets/corners/ptat/CACE\{corner\}.spice
"}
