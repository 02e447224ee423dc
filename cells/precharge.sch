v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge (DR5): while pre_h = 1, 1 MOhm (8 rppd units of 125 kOhm) || 4.6 pF cap_cmim between vo and iin through two hv transmission gates.} 0 -500 0 0 0.3 0.3 {}
T {TG1 on the vo side (A1 output, low impedance: its size is free); TG2 on the iin side is minimum size: charge kick into iin 0.4 fC (<= 5 fC),} 0 -470 0 0 0.2 0.2 {}
T {off leakage into iin 0.04 pA at ff_hot (<= 1 pA). With both TGs open the R||C is held at vref by MCL, so vo is not loaded and the island has a DC path.} 0 -445 0 0 0.2 0.2 {}
T {Cap top plate (c0, PLUS) on the iin side: bottom-plate parasitics land on nb/na, not on iin. rppd bodies to vss.} 0 -420 0 0 0.2 0.2 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=iin}
C {iopin.sym} 100 -600 0 0 {name=p2 lab=vo}
C {iopin.sym} 500 -600 0 0 {name=p6 lab=vref}
C {ipin.sym} 200 -600 0 0 {name=p3 lab=pre_h}
C {iopin.sym} 300 -600 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -600 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MIP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=pre_h}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=preb}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {local inverter for the PMOS gates; small, so the two TG gate edges are a few ns apart at most} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MIN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=preb}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=pre_h}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l9 lab=na}
C {lab_pin.sym} 680 -200 0 0 {name=l10 lab=pre_h}
C {lab_pin.sym} 720 -170 0 0 {name=l11 lab=vo}
C {lab_pin.sym} 720 -200 0 0 {name=l12 lab=vss}
T {TG1 (vo side): 1u/2u, a few kOhm in series with the 4.6 pF; its kick goes to the driven vo} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=vo}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=preb}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=na}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l17 lab=iin}
C {lab_pin.sym} 1280 -200 0 0 {name=l18 lab=pre_h}
C {lab_pin.sym} 1320 -170 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1320 -200 0 0 {name=l20 lab=vss}
T {TG2 (iin side): minimum hv size, channel + overlap charge ~1 fF x V; NMOS and PMOS kicks of opposite sign partly cancel} 1360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=preb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=iin}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C1 model=cap_cmim w=54.2e-6 l=54.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1000 330 0 0 {name=l26 lab=na}
T {54.2 um square: 4.60 pF typical (area + fringe, from .ac at 100 kHz)} 1040 290 0 0 0.2 0.2 {}
T {1 MOhm: eight 125 kOhm units, w 0.5 um, l 245.9 um, b 0 (the divider's unit); 1.013 MOhm at tt} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=lr1a lab=na}
C {lab_pin.sym} 0 630 0 0 {name=lr1b lab=r1}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R2 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=lr2a lab=r1}
C {lab_pin.sym} 200 630 0 0 {name=lr2b lab=r2}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R3 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=lr3a lab=r2}
C {lab_pin.sym} 400 630 0 0 {name=lr3b lab=r3}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R4 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=lr4a lab=r3}
C {lab_pin.sym} 600 630 0 0 {name=lr4b lab=r4}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R5 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=lr5a lab=r4}
C {lab_pin.sym} 800 630 0 0 {name=lr5b lab=r5}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R6 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=lr6a lab=r5}
C {lab_pin.sym} 1000 630 0 0 {name=lr6b lab=r6}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R7 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=lr7a lab=r6}
C {lab_pin.sym} 1200 630 0 0 {name=lr7b lab=r7}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R8 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=lr8a lab=r7}
C {lab_pin.sym} 1400 630 0 0 {name=lr8b lab=nb}
T {wire estimates: iin (~100 um to A1's input and the pad route), vo (~100 um), pre_h (from its shifter)} 0 760 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 0 870 0 0 {name=l27 lab=iin}
C {lab_pin.sym} 0 930 0 0 {name=l28 lab=vss}
C {capa.sym} 200 900 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 200 870 0 0 {name=l29 lab=vo}
C {lab_pin.sym} 200 930 0 0 {name=l30 lab=vss}
C {capa.sym} 400 900 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 400 870 0 0 {name=l31 lab=pre_h}
C {lab_pin.sym} 400 930 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MCL l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=preb}
C {lab_pin.sym} 1320 230 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 1320 200 0 0 {name=l36 lab=vss}
T {MCL: off-state clamp, on while pre_h = 0: holds the R||C island (nb..na) at vref. Without it the island has no DC path (only fA}  1360 190 0 0 0.2 0.2 {}
T {leakage of four off devices): .op cannot solve it, and on silicon it drifts (~0.1 V) and kicks iin at pre. TG2 then sees ~0 V. Min hv size.} 1360 210 0 0 0.2 0.2 {}
