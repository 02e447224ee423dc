* the macro; its ground and substrate pin vss returns to the bench's ground through vss_src,
* where a ripple run puts its ac (alter @vss_src[acmag])
.include spice/vitrim.spice
xdut vdd vss vddd vref iin vout en pre fast ok tz0 tz1 tz2 tz3 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 vitrim
vss_src vss 0 0
