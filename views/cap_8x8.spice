* cap_8x8: written by luzprim.primitives.capacitor_array from CapacitorArrayParams(name='cap_8x8', w=5.0, l=5.0, rows=8, columns=8, dummies=False); do not edit
.subckt cap_8x8 top bot
XC1 top bot cap_cmim w=5u l=5u m=1
XC2 top bot cap_cmim w=5u l=5u m=1
XC3 top bot cap_cmim w=5u l=5u m=1
XC4 top bot cap_cmim w=5u l=5u m=1
XC5 top bot cap_cmim w=5u l=5u m=1
XC6 top bot cap_cmim w=5u l=5u m=1
XC7 top bot cap_cmim w=5u l=5u m=1
XC8 top bot cap_cmim w=5u l=5u m=1
XC9 top bot cap_cmim w=5u l=5u m=1
XC10 top bot cap_cmim w=5u l=5u m=1
XC11 top bot cap_cmim w=5u l=5u m=1
XC12 top bot cap_cmim w=5u l=5u m=1
XC13 top bot cap_cmim w=5u l=5u m=1
XC14 top bot cap_cmim w=5u l=5u m=1
XC15 top bot cap_cmim w=5u l=5u m=1
XC16 top bot cap_cmim w=5u l=5u m=1
XC17 top bot cap_cmim w=5u l=5u m=1
XC18 top bot cap_cmim w=5u l=5u m=1
XC19 top bot cap_cmim w=5u l=5u m=1
XC20 top bot cap_cmim w=5u l=5u m=1
XC21 top bot cap_cmim w=5u l=5u m=1
XC22 top bot cap_cmim w=5u l=5u m=1
XC23 top bot cap_cmim w=5u l=5u m=1
XC24 top bot cap_cmim w=5u l=5u m=1
XC25 top bot cap_cmim w=5u l=5u m=1
XC26 top bot cap_cmim w=5u l=5u m=1
XC27 top bot cap_cmim w=5u l=5u m=1
XC28 top bot cap_cmim w=5u l=5u m=1
XC29 top bot cap_cmim w=5u l=5u m=1
XC30 top bot cap_cmim w=5u l=5u m=1
XC31 top bot cap_cmim w=5u l=5u m=1
XC32 top bot cap_cmim w=5u l=5u m=1
XC33 top bot cap_cmim w=5u l=5u m=1
XC34 top bot cap_cmim w=5u l=5u m=1
XC35 top bot cap_cmim w=5u l=5u m=1
XC36 top bot cap_cmim w=5u l=5u m=1
XC37 top bot cap_cmim w=5u l=5u m=1
XC38 top bot cap_cmim w=5u l=5u m=1
XC39 top bot cap_cmim w=5u l=5u m=1
XC40 top bot cap_cmim w=5u l=5u m=1
XC41 top bot cap_cmim w=5u l=5u m=1
XC42 top bot cap_cmim w=5u l=5u m=1
XC43 top bot cap_cmim w=5u l=5u m=1
XC44 top bot cap_cmim w=5u l=5u m=1
XC45 top bot cap_cmim w=5u l=5u m=1
XC46 top bot cap_cmim w=5u l=5u m=1
XC47 top bot cap_cmim w=5u l=5u m=1
XC48 top bot cap_cmim w=5u l=5u m=1
XC49 top bot cap_cmim w=5u l=5u m=1
XC50 top bot cap_cmim w=5u l=5u m=1
XC51 top bot cap_cmim w=5u l=5u m=1
XC52 top bot cap_cmim w=5u l=5u m=1
XC53 top bot cap_cmim w=5u l=5u m=1
XC54 top bot cap_cmim w=5u l=5u m=1
XC55 top bot cap_cmim w=5u l=5u m=1
XC56 top bot cap_cmim w=5u l=5u m=1
XC57 top bot cap_cmim w=5u l=5u m=1
XC58 top bot cap_cmim w=5u l=5u m=1
XC59 top bot cap_cmim w=5u l=5u m=1
XC60 top bot cap_cmim w=5u l=5u m=1
XC61 top bot cap_cmim w=5u l=5u m=1
XC62 top bot cap_cmim w=5u l=5u m=1
XC63 top bot cap_cmim w=5u l=5u m=1
XC64 top bot cap_cmim w=5u l=5u m=1
.ends cap_8x8
