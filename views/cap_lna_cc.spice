* cap_lna_cc: written by luzprim.primitives.capacitor_array from CapacitorArrayParams(name='cap_lna_cc', w=7.9, l=7.9, rows=4, columns=4, dummies=True); do not edit
.subckt cap_lna_cc top bot
XD1 bot bot cap_cmim w=7.9u l=7.9u m=1
XD2 bot bot cap_cmim w=7.9u l=7.9u m=1
XD3 bot bot cap_cmim w=7.9u l=7.9u m=1
XD4 bot bot cap_cmim w=7.9u l=7.9u m=1
XD5 bot bot cap_cmim w=7.9u l=7.9u m=1
XD6 bot bot cap_cmim w=7.9u l=7.9u m=1
XD7 bot bot cap_cmim w=7.9u l=7.9u m=1
XC1 top bot cap_cmim w=7.9u l=7.9u m=1
XC2 top bot cap_cmim w=7.9u l=7.9u m=1
XC3 top bot cap_cmim w=7.9u l=7.9u m=1
XC4 top bot cap_cmim w=7.9u l=7.9u m=1
XD8 bot bot cap_cmim w=7.9u l=7.9u m=1
XD9 bot bot cap_cmim w=7.9u l=7.9u m=1
XC5 top bot cap_cmim w=7.9u l=7.9u m=1
XC6 top bot cap_cmim w=7.9u l=7.9u m=1
XC7 top bot cap_cmim w=7.9u l=7.9u m=1
XC8 top bot cap_cmim w=7.9u l=7.9u m=1
XD10 bot bot cap_cmim w=7.9u l=7.9u m=1
XD11 bot bot cap_cmim w=7.9u l=7.9u m=1
XC9 top bot cap_cmim w=7.9u l=7.9u m=1
XC10 top bot cap_cmim w=7.9u l=7.9u m=1
XC11 top bot cap_cmim w=7.9u l=7.9u m=1
XC12 top bot cap_cmim w=7.9u l=7.9u m=1
XD12 bot bot cap_cmim w=7.9u l=7.9u m=1
XD13 bot bot cap_cmim w=7.9u l=7.9u m=1
XC13 top bot cap_cmim w=7.9u l=7.9u m=1
XC14 top bot cap_cmim w=7.9u l=7.9u m=1
XC15 top bot cap_cmim w=7.9u l=7.9u m=1
XC16 top bot cap_cmim w=7.9u l=7.9u m=1
XD14 bot bot cap_cmim w=7.9u l=7.9u m=1
XD15 bot bot cap_cmim w=7.9u l=7.9u m=1
XD16 bot bot cap_cmim w=7.9u l=7.9u m=1
XD17 bot bot cap_cmim w=7.9u l=7.9u m=1
XD18 bot bot cap_cmim w=7.9u l=7.9u m=1
XD19 bot bot cap_cmim w=7.9u l=7.9u m=1
XD20 bot bot cap_cmim w=7.9u l=7.9u m=1
.ends cap_lna_cc
