v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider (drawn core): rppd only. Unit U = 125 kOhm: w 0.5 um (>= 0.5 for matching; wider would break the 0.05 mm2 budget), l 245.9 um, b 0 (straight bar).} 0 -500 0 0 0.3 0.3 {}
T {Every ratio is a count of identical, separate units (no m=), so the layout can interleave them common-centroid; dummies are added in layout only.} 0 -465 0 0 0.2 0.2 {}
T {Transconductor: vx -[Ra0 = 4 U + 48 kOhm piece]- t4 -[8s]- t3 -[4s]- t2 -[2s]- t1 -[s]- n3 -[Rb2 = 1 U]- v3 -[MRb2 = 20 U]- n4 -[Rb1 = 4 U]- v4 -[MRb1 = 80 U]- iin} 0 -440 0 0 0.2 0.2 {}
T {M1 = MRb1/Rb1 = 20, M2 = MRb2/Rb2 = 20. Trim unit s = 11 kOhm (w 0.5, l 21.39 um); segments are 1, 2, 4, 8 identical s units. Ra = 548k + s (15 - tz) = 625k at tz = 8.} 0 -415 0 0 0.2 0.2 {}
T {Attenuator: vo -[3R = 24 U]- va -[R = 8 U]- vref, k = 1/4, 4 MOhm total. Every rppd body (bn) on vss but MRb1's and Rb1's, which stand on an n-well on vref in the drawn core (iin's shield from the substrate, design review W2): the model's bn capacitance is this cell's only parasitic.} 0 -390 0 0 0.2 0.2 {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=iin}
C {iopin.sym} 100 -700 0 0 {name=p2 lab=v4}
C {iopin.sym} 200 -700 0 0 {name=p3 lab=n4}
C {iopin.sym} 300 -700 0 0 {name=p4 lab=v3}
C {iopin.sym} 400 -700 0 0 {name=p5 lab=n3}
C {iopin.sym} 500 -700 0 0 {name=p6 lab=vx}
C {iopin.sym} 600 -700 0 0 {name=p7 lab=t1}
C {iopin.sym} 700 -700 0 0 {name=p8 lab=t2}
C {iopin.sym} 800 -700 0 0 {name=p9 lab=t3}
C {iopin.sym} 900 -700 0 0 {name=p10 lab=t4}
C {iopin.sym} 1000 -700 0 0 {name=p11 lab=vo}
C {iopin.sym} 1100 -700 0 0 {name=p12 lab=va}
C {iopin.sym} 1200 -700 0 0 {name=p13 lab=vref}
C {iopin.sym} 1300 -700 0 0 {name=p14 lab=vss}
T {Rb2: 1 U} 0 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB2_1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lb2a1 lab=n3}
C {lab_pin.sym} 0 30 0 0 {name=lb2b1 lab=v3}
T {MRb2: 20 U} 200 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RMB2_1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lm2a1 lab=v3}
C {lab_pin.sym} 200 30 0 0 {name=lm2b1 lab=m2_1}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RMB2_2 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=lm2a2 lab=m2_1}
C {lab_pin.sym} 200 130 0 0 {name=lm2b2 lab=m2_2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RMB2_3 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=lm2a3 lab=m2_2}
C {lab_pin.sym} 200 230 0 0 {name=lm2b3 lab=m2_3}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RMB2_4 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=lm2a4 lab=m2_3}
C {lab_pin.sym} 200 330 0 0 {name=lm2b4 lab=m2_4}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RMB2_5 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=lm2a5 lab=m2_4}
C {lab_pin.sym} 200 430 0 0 {name=lm2b5 lab=m2_5}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RMB2_6 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=lm2a6 lab=m2_5}
C {lab_pin.sym} 200 530 0 0 {name=lm2b6 lab=m2_6}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RMB2_7 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=lm2a7 lab=m2_6}
C {lab_pin.sym} 200 630 0 0 {name=lm2b7 lab=m2_7}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RMB2_8 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=lm2a8 lab=m2_7}
C {lab_pin.sym} 200 730 0 0 {name=lm2b8 lab=m2_8}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RMB2_9 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=lm2a9 lab=m2_8}
C {lab_pin.sym} 200 830 0 0 {name=lm2b9 lab=m2_9}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RMB2_10 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=lm2a10 lab=m2_9}
C {lab_pin.sym} 200 930 0 0 {name=lm2b10 lab=m2_10}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RMB2_11 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=lm2a11 lab=m2_10}
C {lab_pin.sym} 200 1030 0 0 {name=lm2b11 lab=m2_11}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RMB2_12 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=lm2a12 lab=m2_11}
C {lab_pin.sym} 200 1130 0 0 {name=lm2b12 lab=m2_12}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RMB2_13 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=lm2a13 lab=m2_12}
C {lab_pin.sym} 200 1230 0 0 {name=lm2b13 lab=m2_13}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RMB2_14 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=lm2a14 lab=m2_13}
C {lab_pin.sym} 200 1330 0 0 {name=lm2b14 lab=m2_14}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RMB2_15 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=lm2a15 lab=m2_14}
C {lab_pin.sym} 200 1430 0 0 {name=lm2b15 lab=m2_15}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RMB2_16 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 0 {name=lm2a16 lab=m2_15}
C {lab_pin.sym} 200 1530 0 0 {name=lm2b16 lab=m2_16}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RMB2_17 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=lm2a17 lab=m2_16}
C {lab_pin.sym} 200 1630 0 0 {name=lm2b17 lab=m2_17}
C {sg13g2_pr/rppd.sym} 200 1700 0 0 {name=RMB2_18 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1670 0 0 {name=lm2a18 lab=m2_17}
C {lab_pin.sym} 200 1730 0 0 {name=lm2b18 lab=m2_18}
C {sg13g2_pr/rppd.sym} 200 1800 0 0 {name=RMB2_19 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=lm2a19 lab=m2_18}
C {lab_pin.sym} 200 1830 0 0 {name=lm2b19 lab=m2_19}
C {sg13g2_pr/rppd.sym} 200 1900 0 0 {name=RMB2_20 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1870 0 0 {name=lm2a20 lab=m2_19}
C {lab_pin.sym} 200 1930 0 0 {name=lm2b20 lab=n4}
T {Rb1: 4 U} 400 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1_1 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=lb1a1 lab=n4}
C {lab_pin.sym} 400 30 0 0 {name=lb1b1 lab=b1_1}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RB1_2 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=lb1a2 lab=b1_1}
C {lab_pin.sym} 400 130 0 0 {name=lb1b2 lab=b1_2}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RB1_3 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=lb1a3 lab=b1_2}
C {lab_pin.sym} 400 230 0 0 {name=lb1b3 lab=b1_3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RB1_4 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=lb1a4 lab=b1_3}
C {lab_pin.sym} 400 330 0 0 {name=lb1b4 lab=v4}
T {MRb1: 80 U (10 MOhm)} 600 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RMB1_1 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lm1a1 lab=v4}
C {lab_pin.sym} 600 30 0 0 {name=lm1b1 lab=m1_1}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RMB1_2 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=lm1a2 lab=m1_1}
C {lab_pin.sym} 600 130 0 0 {name=lm1b2 lab=m1_2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RMB1_3 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=lm1a3 lab=m1_2}
C {lab_pin.sym} 600 230 0 0 {name=lm1b3 lab=m1_3}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RMB1_4 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=lm1a4 lab=m1_3}
C {lab_pin.sym} 600 330 0 0 {name=lm1b4 lab=m1_4}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RMB1_5 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=lm1a5 lab=m1_4}
C {lab_pin.sym} 600 430 0 0 {name=lm1b5 lab=m1_5}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RMB1_6 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=lm1a6 lab=m1_5}
C {lab_pin.sym} 600 530 0 0 {name=lm1b6 lab=m1_6}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RMB1_7 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=lm1a7 lab=m1_6}
C {lab_pin.sym} 600 630 0 0 {name=lm1b7 lab=m1_7}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RMB1_8 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=lm1a8 lab=m1_7}
C {lab_pin.sym} 600 730 0 0 {name=lm1b8 lab=m1_8}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RMB1_9 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=lm1a9 lab=m1_8}
C {lab_pin.sym} 600 830 0 0 {name=lm1b9 lab=m1_9}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RMB1_10 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=lm1a10 lab=m1_9}
C {lab_pin.sym} 600 930 0 0 {name=lm1b10 lab=m1_10}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RMB1_11 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=lm1a11 lab=m1_10}
C {lab_pin.sym} 600 1030 0 0 {name=lm1b11 lab=m1_11}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=RMB1_12 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1070 0 0 {name=lm1a12 lab=m1_11}
C {lab_pin.sym} 600 1130 0 0 {name=lm1b12 lab=m1_12}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RMB1_13 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=lm1a13 lab=m1_12}
C {lab_pin.sym} 600 1230 0 0 {name=lm1b13 lab=m1_13}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=RMB1_14 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=lm1a14 lab=m1_13}
C {lab_pin.sym} 600 1330 0 0 {name=lm1b14 lab=m1_14}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RMB1_15 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=lm1a15 lab=m1_14}
C {lab_pin.sym} 600 1430 0 0 {name=lm1b15 lab=m1_15}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RMB1_16 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=lm1a16 lab=m1_15}
C {lab_pin.sym} 600 1530 0 0 {name=lm1b16 lab=m1_16}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RMB1_17 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=lm1a17 lab=m1_16}
C {lab_pin.sym} 600 1630 0 0 {name=lm1b17 lab=m1_17}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RMB1_18 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 0 {name=lm1a18 lab=m1_17}
C {lab_pin.sym} 600 1730 0 0 {name=lm1b18 lab=m1_18}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RMB1_19 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=lm1a19 lab=m1_18}
C {lab_pin.sym} 600 1830 0 0 {name=lm1b19 lab=m1_19}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RMB1_20 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1870 0 0 {name=lm1a20 lab=m1_19}
C {lab_pin.sym} 600 1930 0 0 {name=lm1b20 lab=m1_20}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RMB1_21 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=lm1a21 lab=m1_20}
C {lab_pin.sym} 800 30 0 0 {name=lm1b21 lab=m1_21}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RMB1_22 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=lm1a22 lab=m1_21}
C {lab_pin.sym} 800 130 0 0 {name=lm1b22 lab=m1_22}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RMB1_23 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=lm1a23 lab=m1_22}
C {lab_pin.sym} 800 230 0 0 {name=lm1b23 lab=m1_23}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RMB1_24 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=lm1a24 lab=m1_23}
C {lab_pin.sym} 800 330 0 0 {name=lm1b24 lab=m1_24}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RMB1_25 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=lm1a25 lab=m1_24}
C {lab_pin.sym} 800 430 0 0 {name=lm1b25 lab=m1_25}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RMB1_26 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=lm1a26 lab=m1_25}
C {lab_pin.sym} 800 530 0 0 {name=lm1b26 lab=m1_26}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RMB1_27 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=lm1a27 lab=m1_26}
C {lab_pin.sym} 800 630 0 0 {name=lm1b27 lab=m1_27}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RMB1_28 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 670 0 0 {name=lm1a28 lab=m1_27}
C {lab_pin.sym} 800 730 0 0 {name=lm1b28 lab=m1_28}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RMB1_29 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=lm1a29 lab=m1_28}
C {lab_pin.sym} 800 830 0 0 {name=lm1b29 lab=m1_29}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RMB1_30 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=lm1a30 lab=m1_29}
C {lab_pin.sym} 800 930 0 0 {name=lm1b30 lab=m1_30}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RMB1_31 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=lm1a31 lab=m1_30}
C {lab_pin.sym} 800 1030 0 0 {name=lm1b31 lab=m1_31}
C {sg13g2_pr/rppd.sym} 800 1100 0 0 {name=RMB1_32 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=lm1a32 lab=m1_31}
C {lab_pin.sym} 800 1130 0 0 {name=lm1b32 lab=m1_32}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RMB1_33 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=lm1a33 lab=m1_32}
C {lab_pin.sym} 800 1230 0 0 {name=lm1b33 lab=m1_33}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RMB1_34 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 0 {name=lm1a34 lab=m1_33}
C {lab_pin.sym} 800 1330 0 0 {name=lm1b34 lab=m1_34}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RMB1_35 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 0 {name=lm1a35 lab=m1_34}
C {lab_pin.sym} 800 1430 0 0 {name=lm1b35 lab=m1_35}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RMB1_36 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=lm1a36 lab=m1_35}
C {lab_pin.sym} 800 1530 0 0 {name=lm1b36 lab=m1_36}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RMB1_37 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=lm1a37 lab=m1_36}
C {lab_pin.sym} 800 1630 0 0 {name=lm1b37 lab=m1_37}
C {sg13g2_pr/rppd.sym} 800 1700 0 0 {name=RMB1_38 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1670 0 0 {name=lm1a38 lab=m1_37}
C {lab_pin.sym} 800 1730 0 0 {name=lm1b38 lab=m1_38}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RMB1_39 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=lm1a39 lab=m1_38}
C {lab_pin.sym} 800 1830 0 0 {name=lm1b39 lab=m1_39}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=RMB1_40 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1870 0 0 {name=lm1a40 lab=m1_39}
C {lab_pin.sym} 800 1930 0 0 {name=lm1b40 lab=m1_40}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RMB1_41 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lm1a41 lab=m1_40}
C {lab_pin.sym} 1000 30 0 0 {name=lm1b41 lab=m1_41}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RMB1_42 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=lm1a42 lab=m1_41}
C {lab_pin.sym} 1000 130 0 0 {name=lm1b42 lab=m1_42}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RMB1_43 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=lm1a43 lab=m1_42}
C {lab_pin.sym} 1000 230 0 0 {name=lm1b43 lab=m1_43}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RMB1_44 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=lm1a44 lab=m1_43}
C {lab_pin.sym} 1000 330 0 0 {name=lm1b44 lab=m1_44}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RMB1_45 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=lm1a45 lab=m1_44}
C {lab_pin.sym} 1000 430 0 0 {name=lm1b45 lab=m1_45}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RMB1_46 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=lm1a46 lab=m1_45}
C {lab_pin.sym} 1000 530 0 0 {name=lm1b46 lab=m1_46}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RMB1_47 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=lm1a47 lab=m1_46}
C {lab_pin.sym} 1000 630 0 0 {name=lm1b47 lab=m1_47}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RMB1_48 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=lm1a48 lab=m1_47}
C {lab_pin.sym} 1000 730 0 0 {name=lm1b48 lab=m1_48}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RMB1_49 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=lm1a49 lab=m1_48}
C {lab_pin.sym} 1000 830 0 0 {name=lm1b49 lab=m1_49}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RMB1_50 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=lm1a50 lab=m1_49}
C {lab_pin.sym} 1000 930 0 0 {name=lm1b50 lab=m1_50}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RMB1_51 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=lm1a51 lab=m1_50}
C {lab_pin.sym} 1000 1030 0 0 {name=lm1b51 lab=m1_51}
C {sg13g2_pr/rppd.sym} 1000 1100 0 0 {name=RMB1_52 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=lm1a52 lab=m1_51}
C {lab_pin.sym} 1000 1130 0 0 {name=lm1b52 lab=m1_52}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RMB1_53 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=lm1a53 lab=m1_52}
C {lab_pin.sym} 1000 1230 0 0 {name=lm1b53 lab=m1_53}
C {sg13g2_pr/rppd.sym} 1000 1300 0 0 {name=RMB1_54 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=lm1a54 lab=m1_53}
C {lab_pin.sym} 1000 1330 0 0 {name=lm1b54 lab=m1_54}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=RMB1_55 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=lm1a55 lab=m1_54}
C {lab_pin.sym} 1000 1430 0 0 {name=lm1b55 lab=m1_55}
C {sg13g2_pr/rppd.sym} 1000 1500 0 0 {name=RMB1_56 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=lm1a56 lab=m1_55}
C {lab_pin.sym} 1000 1530 0 0 {name=lm1b56 lab=m1_56}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RMB1_57 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=lm1a57 lab=m1_56}
C {lab_pin.sym} 1000 1630 0 0 {name=lm1b57 lab=m1_57}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=RMB1_58 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=lm1a58 lab=m1_57}
C {lab_pin.sym} 1000 1730 0 0 {name=lm1b58 lab=m1_58}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RMB1_59 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=lm1a59 lab=m1_58}
C {lab_pin.sym} 1000 1830 0 0 {name=lm1b59 lab=m1_59}
C {sg13g2_pr/rppd.sym} 1000 1900 0 0 {name=RMB1_60 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1870 0 0 {name=lm1a60 lab=m1_59}
C {lab_pin.sym} 1000 1930 0 0 {name=lm1b60 lab=m1_60}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RMB1_61 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lm1a61 lab=m1_60}
C {lab_pin.sym} 1200 30 0 0 {name=lm1b61 lab=m1_61}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RMB1_62 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=lm1a62 lab=m1_61}
C {lab_pin.sym} 1200 130 0 0 {name=lm1b62 lab=m1_62}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RMB1_63 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=lm1a63 lab=m1_62}
C {lab_pin.sym} 1200 230 0 0 {name=lm1b63 lab=m1_63}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RMB1_64 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=lm1a64 lab=m1_63}
C {lab_pin.sym} 1200 330 0 0 {name=lm1b64 lab=m1_64}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RMB1_65 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=lm1a65 lab=m1_64}
C {lab_pin.sym} 1200 430 0 0 {name=lm1b65 lab=m1_65}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RMB1_66 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=lm1a66 lab=m1_65}
C {lab_pin.sym} 1200 530 0 0 {name=lm1b66 lab=m1_66}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RMB1_67 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=lm1a67 lab=m1_66}
C {lab_pin.sym} 1200 630 0 0 {name=lm1b67 lab=m1_67}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RMB1_68 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=lm1a68 lab=m1_67}
C {lab_pin.sym} 1200 730 0 0 {name=lm1b68 lab=m1_68}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RMB1_69 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=lm1a69 lab=m1_68}
C {lab_pin.sym} 1200 830 0 0 {name=lm1b69 lab=m1_69}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RMB1_70 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=lm1a70 lab=m1_69}
C {lab_pin.sym} 1200 930 0 0 {name=lm1b70 lab=m1_70}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RMB1_71 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=lm1a71 lab=m1_70}
C {lab_pin.sym} 1200 1030 0 0 {name=lm1b71 lab=m1_71}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RMB1_72 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=lm1a72 lab=m1_71}
C {lab_pin.sym} 1200 1130 0 0 {name=lm1b72 lab=m1_72}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RMB1_73 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=lm1a73 lab=m1_72}
C {lab_pin.sym} 1200 1230 0 0 {name=lm1b73 lab=m1_73}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RMB1_74 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=lm1a74 lab=m1_73}
C {lab_pin.sym} 1200 1330 0 0 {name=lm1b74 lab=m1_74}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RMB1_75 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=lm1a75 lab=m1_74}
C {lab_pin.sym} 1200 1430 0 0 {name=lm1b75 lab=m1_75}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RMB1_76 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=lm1a76 lab=m1_75}
C {lab_pin.sym} 1200 1530 0 0 {name=lm1b76 lab=m1_76}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RMB1_77 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=lm1a77 lab=m1_76}
C {lab_pin.sym} 1200 1630 0 0 {name=lm1b77 lab=m1_77}
C {sg13g2_pr/rppd.sym} 1200 1700 0 0 {name=RMB1_78 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=lm1a78 lab=m1_77}
C {lab_pin.sym} 1200 1730 0 0 {name=lm1b78 lab=m1_78}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RMB1_79 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=lm1a79 lab=m1_78}
C {lab_pin.sym} 1200 1830 0 0 {name=lm1b79 lab=m1_79}
C {sg13g2_pr/rppd.sym} 1200 1900 0 0 {name=RMB1_80 w=0.5e-6 l=245.9e-6 model=rppd body=vref spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1870 0 0 {name=lm1a80 lab=m1_79}
C {lab_pin.sym} 1200 1930 0 0 {name=lm1b80 lab=iin}
T {Ra0: 4 U + 48 kOhm (same w, l 94.25 um)} 1400 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RA0_1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=la0a1 lab=vx}
C {lab_pin.sym} 1400 30 0 0 {name=la0b1 lab=a0_1}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RA0_2 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=la0a2 lab=a0_1}
C {lab_pin.sym} 1400 130 0 0 {name=la0b2 lab=a0_2}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RA0_3 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=la0a3 lab=a0_2}
C {lab_pin.sym} 1400 230 0 0 {name=la0b3 lab=a0_3}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RA0_4 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=la0a4 lab=a0_3}
C {lab_pin.sym} 1400 330 0 0 {name=la0b4 lab=a0_4}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RA0_P w=0.5e-6 l=94.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=la0a5 lab=a0_4}
C {lab_pin.sym} 1400 430 0 0 {name=la0b5 lab=t4}
T {trim: 15 identical s units (11 kOhm, w 0.5, l 21.39 um): t4-t3 8s, t3-t2 4s, t2-t1 2s, t1-n3 s} 1600 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RS8_1 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=ls8a1 lab=t4}
C {lab_pin.sym} 1600 30 0 0 {name=ls8b1 lab=s8_1}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RS8_2 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=ls8a2 lab=s8_1}
C {lab_pin.sym} 1600 130 0 0 {name=ls8b2 lab=s8_2}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RS8_3 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=ls8a3 lab=s8_2}
C {lab_pin.sym} 1600 230 0 0 {name=ls8b3 lab=s8_3}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RS8_4 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=ls8a4 lab=s8_3}
C {lab_pin.sym} 1600 330 0 0 {name=ls8b4 lab=s8_4}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RS8_5 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=ls8a5 lab=s8_4}
C {lab_pin.sym} 1600 430 0 0 {name=ls8b5 lab=s8_5}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RS8_6 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=ls8a6 lab=s8_5}
C {lab_pin.sym} 1600 530 0 0 {name=ls8b6 lab=s8_6}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RS8_7 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=ls8a7 lab=s8_6}
C {lab_pin.sym} 1600 630 0 0 {name=ls8b7 lab=s8_7}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RS8_8 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=ls8a8 lab=s8_7}
C {lab_pin.sym} 1600 730 0 0 {name=ls8b8 lab=t3}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RS4_1 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=ls4a1 lab=t3}
C {lab_pin.sym} 1600 830 0 0 {name=ls4b1 lab=s4_1}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RS4_2 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=ls4a2 lab=s4_1}
C {lab_pin.sym} 1600 930 0 0 {name=ls4b2 lab=s4_2}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RS4_3 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=ls4a3 lab=s4_2}
C {lab_pin.sym} 1600 1030 0 0 {name=ls4b3 lab=s4_3}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=RS4_4 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=ls4a4 lab=s4_3}
C {lab_pin.sym} 1600 1130 0 0 {name=ls4b4 lab=t2}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RS2_1 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=ls2a1 lab=t2}
C {lab_pin.sym} 1600 1230 0 0 {name=ls2b1 lab=s2_1}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RS2_2 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=ls2a2 lab=s2_1}
C {lab_pin.sym} 1600 1330 0 0 {name=ls2b2 lab=t1}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=RS1_1 w=0.5e-6 l=21.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=ls1a1 lab=t1}
C {lab_pin.sym} 1600 1430 0 0 {name=ls1b1 lab=n3}
T {attenuator 3R: 24 U} 1800 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RT3_1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lt3a1 lab=vo}
C {lab_pin.sym} 1800 30 0 0 {name=lt3b1 lab=u_1}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RT3_2 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=lt3a2 lab=u_1}
C {lab_pin.sym} 1800 130 0 0 {name=lt3b2 lab=u_2}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RT3_3 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=lt3a3 lab=u_2}
C {lab_pin.sym} 1800 230 0 0 {name=lt3b3 lab=u_3}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RT3_4 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=lt3a4 lab=u_3}
C {lab_pin.sym} 1800 330 0 0 {name=lt3b4 lab=u_4}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RT3_5 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=lt3a5 lab=u_4}
C {lab_pin.sym} 1800 430 0 0 {name=lt3b5 lab=u_5}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RT3_6 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=lt3a6 lab=u_5}
C {lab_pin.sym} 1800 530 0 0 {name=lt3b6 lab=u_6}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RT3_7 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=lt3a7 lab=u_6}
C {lab_pin.sym} 1800 630 0 0 {name=lt3b7 lab=u_7}
C {sg13g2_pr/rppd.sym} 1800 700 0 0 {name=RT3_8 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 670 0 0 {name=lt3a8 lab=u_7}
C {lab_pin.sym} 1800 730 0 0 {name=lt3b8 lab=u_8}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RT3_9 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=lt3a9 lab=u_8}
C {lab_pin.sym} 1800 830 0 0 {name=lt3b9 lab=u_9}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RT3_10 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=lt3a10 lab=u_9}
C {lab_pin.sym} 1800 930 0 0 {name=lt3b10 lab=u_10}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RT3_11 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=lt3a11 lab=u_10}
C {lab_pin.sym} 1800 1030 0 0 {name=lt3b11 lab=u_11}
C {sg13g2_pr/rppd.sym} 1800 1100 0 0 {name=RT3_12 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1070 0 0 {name=lt3a12 lab=u_11}
C {lab_pin.sym} 1800 1130 0 0 {name=lt3b12 lab=u_12}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RT3_13 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=lt3a13 lab=u_12}
C {lab_pin.sym} 1800 1230 0 0 {name=lt3b13 lab=u_13}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=RT3_14 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=lt3a14 lab=u_13}
C {lab_pin.sym} 1800 1330 0 0 {name=lt3b14 lab=u_14}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=RT3_15 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=lt3a15 lab=u_14}
C {lab_pin.sym} 1800 1430 0 0 {name=lt3b15 lab=u_15}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=RT3_16 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=lt3a16 lab=u_15}
C {lab_pin.sym} 1800 1530 0 0 {name=lt3b16 lab=u_16}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RT3_17 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=lt3a17 lab=u_16}
C {lab_pin.sym} 1800 1630 0 0 {name=lt3b17 lab=u_17}
C {sg13g2_pr/rppd.sym} 1800 1700 0 0 {name=RT3_18 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=lt3a18 lab=u_17}
C {lab_pin.sym} 1800 1730 0 0 {name=lt3b18 lab=u_18}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RT3_19 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=lt3a19 lab=u_18}
C {lab_pin.sym} 1800 1830 0 0 {name=lt3b19 lab=u_19}
C {sg13g2_pr/rppd.sym} 1800 1900 0 0 {name=RT3_20 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1870 0 0 {name=lt3a20 lab=u_19}
C {lab_pin.sym} 1800 1930 0 0 {name=lt3b20 lab=u_20}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RT3_21 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=lt3a21 lab=u_20}
C {lab_pin.sym} 2000 30 0 0 {name=lt3b21 lab=u_21}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RT3_22 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 0 {name=lt3a22 lab=u_21}
C {lab_pin.sym} 2000 130 0 0 {name=lt3b22 lab=u_22}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RT3_23 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=lt3a23 lab=u_22}
C {lab_pin.sym} 2000 230 0 0 {name=lt3b23 lab=u_23}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RT3_24 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=lt3a24 lab=u_23}
C {lab_pin.sym} 2000 330 0 0 {name=lt3b24 lab=va}
T {attenuator R: 8 U} 2200 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RT1_1 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=lt1a1 lab=va}
C {lab_pin.sym} 2200 30 0 0 {name=lt1b1 lab=w_1}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RT1_2 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 70 0 0 {name=lt1a2 lab=w_1}
C {lab_pin.sym} 2200 130 0 0 {name=lt1b2 lab=w_2}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RT1_3 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=lt1a3 lab=w_2}
C {lab_pin.sym} 2200 230 0 0 {name=lt1b3 lab=w_3}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=RT1_4 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 0 {name=lt1a4 lab=w_3}
C {lab_pin.sym} 2200 330 0 0 {name=lt1b4 lab=w_4}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RT1_5 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=lt1a5 lab=w_4}
C {lab_pin.sym} 2200 430 0 0 {name=lt1b5 lab=w_5}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=RT1_6 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=lt1a6 lab=w_5}
C {lab_pin.sym} 2200 530 0 0 {name=lt1b6 lab=w_6}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RT1_7 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=lt1a7 lab=w_6}
C {lab_pin.sym} 2200 630 0 0 {name=lt1b7 lab=w_7}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=RT1_8 w=0.5e-6 l=245.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 670 0 0 {name=lt1a8 lab=w_7}
C {lab_pin.sym} 2200 730 0 0 {name=lt1b8 lab=vref}
