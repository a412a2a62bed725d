v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat: written by blocks/ptat/ptat.py; do not edit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=iout}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=vptat}
C {iopin.sym} 240 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} 360 -300 0 0 {name=p4 lab=vss}
C {mir_ptat_pair.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} 140 -30 0 0 {name=l1 sig_type=std_logic lab=gn}
C {lab_pin.sym} 140 30 0 0 {name=l2 sig_type=std_logic lab=wide}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} -60 100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 100 0 0 {name=l5 sig_type=std_logic lab=rs}
C {lab_pin.sym} 60 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {mir_ptat_mirror.sym} 500 0 0 0 {name=xmirror}
C {lab_pin.sym} 600 -70 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 -20 0 0 {name=l8 sig_type=std_logic lab=gn}
C {lab_pin.sym} 600 20 0 0 {name=l9 sig_type=std_logic lab=iout}
C {lab_pin.sym} 600 70 0 0 {name=l10 sig_type=std_logic lab=vptat}
C {lab_pin.sym} 400 -40 0 0 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 40 0 0 {name=l12 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 500 -140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 140 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {res_ptat.sym} 1000 0 0 0 {name=xres}
C {lab_pin.sym} 900 -180 0 0 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1100 -180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -130 0 0 {name=l17 sig_type=std_logic lab=vptat}
C {lab_pin.sym} 1100 -130 0 0 {name=l18 sig_type=std_logic lab=vptat_1}
C {lab_pin.sym} 900 -90 0 0 {name=l19 sig_type=std_logic lab=vptat_1}
C {lab_pin.sym} 1100 -90 0 0 {name=l20 sig_type=std_logic lab=vptat_2}
C {lab_pin.sym} 900 -40 0 0 {name=l21 sig_type=std_logic lab=vptat_2}
C {lab_pin.sym} 1100 -40 0 0 {name=l22 sig_type=std_logic lab=vptat_3}
C {lab_pin.sym} 900 0 0 0 {name=l23 sig_type=std_logic lab=vptat_3}
C {lab_pin.sym} 1100 0 0 0 {name=l24 sig_type=std_logic lab=vptat_4}
C {lab_pin.sym} 900 40 0 0 {name=l25 sig_type=std_logic lab=vptat_4}
C {lab_pin.sym} 1100 40 0 0 {name=l26 sig_type=std_logic lab=vptat_5}
C {lab_pin.sym} 900 90 0 0 {name=l27 sig_type=std_logic lab=vptat_5}
C {lab_pin.sym} 1100 90 0 0 {name=l28 sig_type=std_logic lab=vptat_6}
C {lab_pin.sym} 900 130 0 0 {name=l29 sig_type=std_logic lab=vptat_6}
C {lab_pin.sym} 1100 130 0 0 {name=l30 sig_type=std_logic lab=vptat_7}
C {lab_pin.sym} 900 180 0 0 {name=l31 sig_type=std_logic lab=vptat_7}
C {lab_pin.sym} 1100 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 240 0 0 {name=l33 sig_type=std_logic lab=vss}
C {ptat_bias_p.sym} 1500 0 0 0 {name=xbias_p}
C {lab_pin.sym} 1500 -120 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 30 0 0 {name=l36 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1600 -50 0 0 {name=l37 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1600 0 0 0 {name=l38 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1600 50 0 0 {name=l39 sig_type=std_logic lab=su}
C {lab_pin.sym} 1500 120 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {ptat_bias_n.sym} 2000 0 0 0 {name=xbias_n}
C {lab_pin.sym} 1970 160 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l42 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 -90 0 0 {name=l43 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2120 -50 0 0 {name=l44 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2120 0 0 0 {name=l45 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2120 50 0 0 {name=l46 sig_type=std_logic lab=wide}
C {lab_pin.sym} 2120 90 0 0 {name=l47 sig_type=std_logic lab=su}
C {lab_pin.sym} 2030 160 0 0 {name=l48 sig_type=std_logic lab=vss}
