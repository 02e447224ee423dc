v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: vddd-level a -> vdd-level y (= a) and yb. Cross-coupled PMOS latch over two hv NMOS pull-downs.} 0 -300 0 0 0.3 0.3 {}
T {No inverter on vddd: MN2 has its gate on vddd and its source on a, so it pulls xb low when a = 0 and is off when a = 1.} 0 -270 0 0 0.2 0.2 {}
T {Input side is sg13_hv on purpose: hv gates take 1.08-1.32 V fine, and lv inverters leak nA at ff_hot (measured 2.5 nA), against the 0.2 nA budget.} 0 -245 0 0 0.2 0.2 {}
T {vddd absent (DR7): MN1 and MN2 both off (gates at 0); CX (x to vdd) and CXB (xb to vss) preset x high / xb low on the vdd ramp,} 0 -220 0 0 0.2 0.2 {}
T {and MK keeps xb low while x is high, so y = 0 and yb = 1 statically with no current.} 0 -195 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=vdd}
C {iopin.sym} 200 -400 0 0 {name=p3 lab=vss}
C {ipin.sym} 300 -400 0 0 {name=p4 lab=a}
C {opin.sym} 400 -400 0 0 {name=p5 lab=y}
C {opin.sym} 500 -400 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=xb}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {weak (W/L 0.075) so MN1 at Vgs = 1.08 V (ss_cold) wins by > 10x} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {same as MP1} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=x}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {W/L 9: overpowers MP1 at vddd = 1.08 V, ss_cold} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=a}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=vss}
T {as MN1; gate vddd, source a (the driving gate sinks its current)} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MK l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=x}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l20 lab=vss}
T {keeper: holds xb low when x is high (the vddd-absent state); weak, MP2 overrides it} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CX model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l21 lab=x}
C {lab_pin.sym} 100 430 0 0 {name=l22 lab=vdd}
T {37 fF preset: x follows the vdd ramp (>> junction cap of x to vss); top plate on x} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CXB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 500 430 0 0 {name=l24 lab=vss}
T {37 fF preset: xb stays at vss on the ramp} 540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MYP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l26 lab=x}
C {lab_pin.sym} 120 630 0 0 {name=l27 lab=y}
C {lab_pin.sym} 120 600 0 0 {name=l28 lab=vdd}
T {output inverter: drives about 100 fF of gates and wire in < 2 ns} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MYN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l29 lab=y}
C {lab_pin.sym} 80 800 0 0 {name=l30 lab=x}
C {lab_pin.sym} 120 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l32 lab=vss}
T {balanced with MYP} 160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MYBP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 520 630 0 0 {name=l35 lab=yb}
C {lab_pin.sym} 520 600 0 0 {name=l36 lab=vdd}
T {as MYP} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MYBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 480 800 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 520 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l40 lab=vss}
T {as MYN} 560 790 0 0 0.2 0.2 {}
C {capa.sym} 900 700 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 900 670 0 0 {name=l41 lab=x}
C {lab_pin.sym} 900 730 0 0 {name=l42 lab=vss}
C {capa.sym} 1100 700 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1100 670 0 0 {name=l43 lab=xb}
C {lab_pin.sym} 1100 730 0 0 {name=l44 lab=vss}
C {capa.sym} 1300 700 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 1300 670 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1300 730 0 0 {name=l46 lab=vss}
C {capa.sym} 1500 700 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 1500 670 0 0 {name=l47 lab=yb}
C {lab_pin.sym} 1500 730 0 0 {name=l48 lab=vss}
T {wire estimates: x, xb local (2 fF); y, yb stub to the cell edge (10 fF); the fan-out wiring is at the top level} 900 630 0 0 0.2 0.2 {}
