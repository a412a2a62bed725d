* ptat stand-in for the datasheet tests
.subckt ptat iout vptat vdd vss
.ends ptat
