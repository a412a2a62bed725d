v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna: written by blocks/lna/lna.py; do not edit} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=inn}
C {iopin.sym} 240 -300 0 0 {name=p3 lab=outp}
C {iopin.sym} 360 -300 0 0 {name=p4 lab=outn}
C {iopin.sym} 480 -300 0 0 {name=p5 lab=vocm}
C {iopin.sym} 600 -300 0 0 {name=p6 lab=ibias}
C {iopin.sym} 720 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 840 -300 0 0 {name=p8 lab=vss}
C {dp_pmos_input.sym} 0 0 0 0 {name=xinput}
C {lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=xb}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -100 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {dp_pmos_cascode.sym} 500 0 0 0 {name=xcascode}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 30 0 0 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -30 0 0 {name=l9 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 380 30 0 0 {name=l10 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 470 -100 0 0 {name=l11 sig_type=std_logic lab=xa}
C {lab_pin.sym} 530 -100 0 0 {name=l12 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 100 0 0 {name=l13 sig_type=std_logic lab=tail}
C {dp_nmos_load.sym} 1000 0 0 0 {name=xload}
C {lab_pin.sym} 1100 -30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 -30 0 0 {name=l16 sig_type=std_logic lab=gl}
C {lab_pin.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1000 -100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {res_lna_sense.sym} 1500 0 0 0 {name=xsense}
C {lab_pin.sym} 1400 -30 0 0 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1400 30 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {cap_lna_cc.sym} 2000 0 0 0 {name=xcc}
C {lab_pin.sym} 2000 -60 0 0 {name=l25 sig_type=std_logic lab=gl}
C {lab_pin.sym} 2000 60 0 0 {name=l26 sig_type=std_logic lab=sense}
C {mir_pmos_tail.sym} 0 500 0 0 {name=xtail}
C {lab_pin.sym} 100 470 0 0 {name=l27 sig_type=std_logic lab=pref}
C {lab_pin.sym} 100 530 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} -100 470 0 0 {name=l29 sig_type=std_logic lab=pref}
C {lab_pin.sym} -100 530 0 0 {name=l30 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 0 400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {mir_nmos_bias.sym} 500 500 0 0 {name=xbias}
C {lab_pin.sym} 620 470 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 530 0 0 {name=l34 sig_type=std_logic lab=pref}
C {lab_pin.sym} 380 470 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 530 0 0 {name=l36 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 470 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {dp_pmos_cmfb.sym} 1000 500 0 0 {name=xcmfb}
C {lab_pin.sym} 1100 470 0 0 {name=l39 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1100 530 0 0 {name=l40 sig_type=std_logic lab=gl}
C {lab_pin.sym} 900 470 0 0 {name=l41 sig_type=std_logic lab=sense}
C {lab_pin.sym} 900 530 0 0 {name=l42 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1000 400 0 0 {name=l43 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1000 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {mir_nmos_cmfb.sym} 1500 500 0 0 {name=xcmfb_load}
C {lab_pin.sym} 1620 470 0 0 {name=l45 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1620 530 0 0 {name=l46 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1380 470 0 0 {name=l47 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1380 530 0 0 {name=l48 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1470 600 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1530 600 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lna_bias_p.sym} 2000 500 0 0 {name=xbias_p}
C {lab_pin.sym} 2000 340 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 500 0 0 {name=l52 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2100 410 0 0 {name=l53 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2100 450 0 0 {name=l54 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2100 500 0 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2100 550 0 0 {name=l56 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2100 590 0 0 {name=l57 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2000 660 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lna_bias_n.sym} 0 1000 0 0 {name=xbias_n}
C {lab_pin.sym} -30 1140 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 1000 0 0 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 930 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 980 0 0 {name=l62 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 120 1020 0 0 {name=l63 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 120 1070 0 0 {name=l64 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 30 1140 0 0 {name=l65 sig_type=std_logic lab=vss}
