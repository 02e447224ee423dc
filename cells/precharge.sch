v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge (DR5): while pre_h = 1, 1 MOhm (8 rppd units of 125 kOhm) || 2.3 pF cap_cmim between vo and iin through two hv transmission gates,
and a damping branch TG3 + Rg 8 kOhm + Cg 20 pF from iin to vref (V4: A1 is not stable near unity noise gain, so with the electrode open
the precharge capacitor alone brought its margin to 7 deg). Cg sets the noise gain (Cp + Cg + Cin)/Cp ~ 10, Rg turns Cg resistive
above 1 MHz so the feedback factor gains phase at the crossover; with the Randles source (1 nF at iin) the branch is negligible.} 0 -560 0 0 0.3 0.3 {}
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
T {TG1 (vo side): 1u/2u, a few kOhm in series with the 2.3 pF; its kick goes to the driven vo} 760 -210 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C1 model=cap_cmim w=38.3e-6 l=38.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1000 330 0 0 {name=l26 lab=na}
T {38.3 um square: 2.3 pF (half the area of the first 4.6 pF: with Cg it keeps the noise gain near 10; the pre-held Randles loop keeps 72 deg)} 1040 290 0 0 0.2 0.2 {}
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
T {damping branch (V4), on only while pre_h = 1: TG3 1u/0.45u and 1u/0.4u (its ~3 kOhm on-resistance is part of Rg; minimum size gave ~15 kOhm and 50 deg; kick and leakage ~3x TG2 s),} 1900 -500 0 0 0.2 0.2 {}
T {Rg = rppd 1 um x 20 um plus TG3, about 8 kOhm in all (5 to 12 kOhm all gave >= 54 deg), Cg = 4 x 5.0 pF cap_cmim (57.7 um squares as C2), top plate on ng.} 1900 -475 0 0 0.2 0.2 {}
T {MCL2 clamps ng to vref while pre_h = 0 (as MCL does the island), so Cg is at vref when pre starts and the branch has a DC path.} 1900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l40 lab=iin}
C {lab_pin.sym} 1880 -200 0 0 {name=l41 lab=pre_h}
C {lab_pin.sym} 1920 -170 0 0 {name=l42 lab=ng1}
C {lab_pin.sym} 1920 -200 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l44 lab=ng1}
C {lab_pin.sym} 1880 0 0 0 {name=l45 lab=preb}
C {lab_pin.sym} 1920 30 0 0 {name=l46 lab=iin}
C {lab_pin.sym} 1920 0 0 0 {name=l47 lab=vdd}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=RG w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -130 0 0 {name=l48 lab=ng1}
C {lab_pin.sym} 2200 -70 0 0 {name=l49 lab=ng}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=CG1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 1900 330 0 0 {name=l51 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CG2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l52 lab=ng}
C {lab_pin.sym} 2100 330 0 0 {name=l53 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2300 300 0 0 {name=CG3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 2300 330 0 0 {name=l55 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2500 300 0 0 {name=CG4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l56 lab=ng}
C {lab_pin.sym} 2500 330 0 0 {name=l57 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MCL2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 2180 500 0 0 {name=l59 lab=preb}
C {lab_pin.sym} 2220 530 0 0 {name=l60 lab=vref}
C {lab_pin.sym} 2220 500 0 0 {name=l61 lab=vss}
T {wire estimate: ng (Cg's four plates, ~150 um)} 1900 760 0 0 0.2 0.2 {}
C {capa.sym} 1900 900 0 0 {name=Cw4 m=1 value=15f}
C {lab_pin.sym} 1900 870 0 0 {name=l62 lab=ng}
C {lab_pin.sym} 1900 930 0 0 {name=l63 lab=vss}
