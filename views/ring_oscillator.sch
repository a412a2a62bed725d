v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_oscillator: written by blocks/ring_oscillator/ring_oscillator.py; do not edit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=en}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=probe}
C {iopin.sym} 240 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} 360 -300 0 0 {name=p4 lab=vss}
C {ring_oscillator_stages.sym} 0 0 0 0 {name=xstages}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=probe}
C {lab_pin.sym} 0 -80 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=vss}
