* cap_lna_cc: written by luzprim.primitives.capacitor_array from CapacitorArrayParams(name='cap_lna_cc', w=7.9, l=7.9, rows=4, columns=4, dummies=False); do not edit
.subckt cap_lna_cc top bot
XC1 top bot cap_cmim w=7.9u l=7.9u m=1
XC2 top bot cap_cmim w=7.9u l=7.9u m=1
XC3 top bot cap_cmim w=7.9u l=7.9u m=1
XC4 top bot cap_cmim w=7.9u l=7.9u m=1
XC5 top bot cap_cmim w=7.9u l=7.9u m=1
XC6 top bot cap_cmim w=7.9u l=7.9u m=1
XC7 top bot cap_cmim w=7.9u l=7.9u m=1
XC8 top bot cap_cmim w=7.9u l=7.9u m=1
XC9 top bot cap_cmim w=7.9u l=7.9u m=1
XC10 top bot cap_cmim w=7.9u l=7.9u m=1
XC11 top bot cap_cmim w=7.9u l=7.9u m=1
XC12 top bot cap_cmim w=7.9u l=7.9u m=1
XC13 top bot cap_cmim w=7.9u l=7.9u m=1
XC14 top bot cap_cmim w=7.9u l=7.9u m=1
XC15 top bot cap_cmim w=7.9u l=7.9u m=1
XC16 top bot cap_cmim w=7.9u l=7.9u m=1
.ends cap_lna_cc
