v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tcore: the feedback transconductor, drawn as one block (layout/tcore.tcl): the rppd divider with the attenuator, A3, A4 and the Ra trim switches.} -700 -600 0 0 0.3 0.3 {}
T {A3 and A4 take their inverting inputs on their own pins (n3_inn, n4_inn), which the top level joins to n3 and n4, so a loop probe can break them there.} -700 -565 0 0 0.2 0.2 {}
T {No wire estimates: the extracted layout supplies the wiring capacitance.} -700 -540 0 0 0.2 0.2 {}
C {iopin.sym} -700 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -480 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=iin}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=vx}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=vout}
C {iopin.sym} -100 -480 0 0 {name=p7 lab=va}
C {iopin.sym} 0 -480 0 0 {name=p8 lab=n3}
C {ipin.sym} 100 -480 0 0 {name=p9 lab=n3_inn}
C {iopin.sym} 200 -480 0 0 {name=p10 lab=n4}
C {ipin.sym} 300 -480 0 0 {name=p11 lab=n4_inn}
C {iopin.sym} 400 -480 0 0 {name=p12 lab=ib_a3}
C {iopin.sym} 500 -480 0 0 {name=p13 lab=ib_a4}
C {ipin.sym} 600 -480 0 0 {name=p14 lab=en_h}
C {ipin.sym} 700 -480 0 0 {name=p15 lab=tz0_h}
C {ipin.sym} 800 -480 0 0 {name=p16 lab=tz1_h}
C {ipin.sym} 900 -480 0 0 {name=p17 lab=tz2_h}
C {ipin.sym} 1000 -480 0 0 {name=p18 lab=tz3_h}
T {divider, attenuator and Ra: 141 identical 125 kOhm units, one 48 kOhm piece, 15 trim units} -80 -220 0 0 0.2 0.2 {}
C {divider.sym} 0 0 0 0 {name=xdiv}
C {lab_pin.sym} -80 -140 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -80 -120 0 0 {name=l2 lab=v4}
C {lab_pin.sym} -80 -100 0 0 {name=l3 lab=n4}
C {lab_pin.sym} -80 -80 0 0 {name=l4 lab=v3}
C {lab_pin.sym} -80 -60 0 0 {name=l5 lab=n3}
C {lab_pin.sym} -80 -40 0 0 {name=l6 lab=vx}
C {lab_pin.sym} 80 -140 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 80 -120 0 1 {name=l8 lab=t2}
C {lab_pin.sym} 80 -100 0 1 {name=l9 lab=t3}
C {lab_pin.sym} 80 -80 0 1 {name=l10 lab=t4}
C {lab_pin.sym} -80 40 0 0 {name=l11 lab=vout}
C {lab_pin.sym} -80 60 0 0 {name=l12 lab=va}
C {lab_pin.sym} -80 80 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 80 140 0 1 {name=l14 lab=vss}
T {A3: holds n3 at vref, drives Rb2 from v3} 520 -320 0 0 0.2 0.2 {}
C {ota_gm.sym} 600 -200 0 0 {name=xa3}
C {lab_pin.sym} 600 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 600 -140 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 540 -180 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 540 -220 0 0 {name=l18 lab=n3_inn}
C {lab_pin.sym} 660 -200 0 1 {name=l19 lab=v3}
C {lab_pin.sym} 620 -260 0 1 {name=l20 lab=ib_a3}
C {lab_pin.sym} 580 -140 0 0 {name=l21 lab=en_h}
T {A4: holds n4 at vref, drives Rb1 from v4} 520 80 0 0 0.2 0.2 {}
C {ota_gm.sym} 600 200 0 0 {name=xa4}
C {lab_pin.sym} 600 140 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 600 260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l24 lab=vref}
C {lab_pin.sym} 540 180 0 0 {name=l25 lab=n4_inn}
C {lab_pin.sym} 660 200 0 1 {name=l26 lab=v4}
C {lab_pin.sym} 620 140 0 1 {name=l27 lab=ib_a4}
C {lab_pin.sym} 580 260 0 0 {name=l28 lab=en_h}
T {Ra trim: switch i shorts segment t(i+1)-t(i); t0 is n3} -580 -180 0 0 0.2 0.2 {}
C {trim_sw.sym} -500 0 0 0 {name=xtrim}
C {lab_pin.sym} -580 -100 0 0 {name=l29 lab=n3}
C {lab_pin.sym} -580 -80 0 0 {name=l30 lab=t1}
C {lab_pin.sym} -580 -60 0 0 {name=l31 lab=t2}
C {lab_pin.sym} -580 -40 0 0 {name=l32 lab=t3}
C {lab_pin.sym} -580 -20 0 0 {name=l33 lab=t4}
C {lab_pin.sym} -420 -100 0 1 {name=l34 lab=tz0_h}
C {lab_pin.sym} -420 -80 0 1 {name=l35 lab=tz1_h}
C {lab_pin.sym} -420 -60 0 1 {name=l36 lab=tz2_h}
C {lab_pin.sym} -420 -40 0 1 {name=l37 lab=tz3_h}
C {lab_pin.sym} -420 60 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -420 80 0 1 {name=l39 lab=vss}
