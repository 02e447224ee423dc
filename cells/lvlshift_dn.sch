v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lvlshift_dn: vdd-level a -> vddd-level y (drives the wake controller's ok input).} 0 -220 0 0 0.3 0.3 {}
T {Both stages invert on vddd; stage 1 takes a (0 or vdd) on its hv gates. Both are CMOS: no static current.} 0 -190 0 0 0.2 0.2 {}
T {With vdd absent a sits at 0, so y reads 0: ok can't assert before the analog supply is up. A first stage on vdd
read its own output as 0 there and made y = 1, and the controller counted from a false ok (supply-order bench).} 0 -165 0 0 0.2 0.2 {}
T {sg13_hv throughout: stage 1's gates see the full vdd swing. PMOS n-wells on vddd, so y never exceeds vddd.} 0 -140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -300 0 0 {name=p2 lab=vddd}
C {iopin.sym} 200 -300 0 0 {name=p3 lab=vss}
C {ipin.sym} 300 -300 0 0 {name=p4 lab=a}
C {opin.sym} 400 -300 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MAP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vddd}
T {w=2u: only vddd of Vsg; off with a at vdd (gate 2 V above its source)} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MAN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=vss}
T {min size} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MYP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vddd}
T {w=2u: hv PMOS with only vddd (1.08 V at ss) of Vsg; rise 1.3 ns at ss_cold into 20 fF} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=y}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=vss}
T {w=2u: its gate now swings only to vddd} 560 190 0 0 0.2 0.2 {}
C {capa.sym} 700 100 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 700 70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 700 130 0 0 {name=l18 lab=vss}
T {wire estimate (y to the macro pin)} 720 90 0 0 0.2 0.2 {}
