** supply drop case: 1 mA through the PMOS and 0.5 mA through the NMOS, set by ideal sources
xdut vdd GND out nout blk
Vsupply vdd GND {vdd}
Iout out GND 1m
Inout vdd nout 0.5m
.control
set num_threads=1
op
print v(out) v(nout)
.endc
.include /nowhere/blk.spice
.GLOBAL GND
.end
