* the macro
.include spice/vitrim.spice
xdut vdd 0 vddd vref iin vout en pre fast ok tz0 tz1 tz2 tz3 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vitrim
