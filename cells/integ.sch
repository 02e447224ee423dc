v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {integ: C2 = 10 pF (y to vx) and R2 = pseudo-resistor (y to vref), four equal stages in series.
Stage i: Ma, Mb back to back about the stage's middle node m, common gate g, so each stage is I = I0 tanh(V/2UT):
odd (no rectification), four stages make it linear to ~7 % at +-0.1 V. Wells: every p+ on y, m1-m4 and a1-a3 sits in
a well on vref, where each node of R2 rests at DC, so its junction is at zero bias and the well's own junction to the
substrate leaks into vref, not into a gigaohm node. Ma, Mb and D share that well: the bulk term then cancels
between the pair and its replica (EKV: one pinch-off voltage Vp(g - vref) for all three).
Gate g = m - Vsg(D): F (PMOS follower, gain 1, well at u) lifts m by Vsg(F); G (copy of F, same current)
drops it back; D (22x replica of Ma) drops it by its own Vsg at ~I_ctl/4. I0 ~ I_ctl/73, R2 = 8 UT / I0.
I_ctl is sunk from ictl by the DAC; Mr0 mirrors it (1/2 to each stage, split between F and G by the
NMOS mirror H/K). Power-down (en_h = 0): y and vx clamped to vref, each gate g tied to its m (R2 off), ictl to vdd.
Precharge (pre_hb = 0): C2 shorted, so the DC loop starts fast mode from an empty C2.} -1000 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=y}
C {iopin.sym} -1000 -900 0 0 {name=p2 lab=vx}
C {ipin.sym} -1000 -800 0 0 {name=p3 lab=vref}
C {iopin.sym} -1000 -700 0 0 {name=p4 lab=ictl}
C {ipin.sym} -1000 -600 0 0 {name=p5 lab=en_h}
C {iopin.sym} -1000 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1000 -400 0 0 {name=p7 lab=vss}
C {ipin.sym} -1000 -300 0 0 {name=p8 lab=pre_hb}
C {sg13g2_pr/cap_cmim.sym} 0 -900 0 0 {name=C2a model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -930 0 0 {name=l1 lab=y}
C {lab_pin.sym} 0 -870 0 0 {name=l2 lab=vx}
T {C2 = C2a + C2b = 2 x 5.0 pF (kit limit 8 pF a device); 1.5 fF/um2;
bottom plate (MINUS) on the driven node vx} 20 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 0 {name=C2b model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -930 0 0 {name=l237 lab=y}
C {lab_pin.sym} 400 -870 0 0 {name=l238 lab=vx}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=Mr0 l=12u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 880 -900 0 0 {name=l4 lab=ictl}
C {lab_pin.sym} 920 -870 0 0 {name=l5 lab=ictl}
C {lab_pin.sym} 920 -900 0 0 {name=l6 lab=vdd}
T {I_ctl diode, 4 units of 6u/12u (long: high ro, so the copies do not follow their drains)} 940 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -900 0 0 {name=Mi1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1780 -900 0 0 {name=l8 lab=en_h}
C {lab_pin.sym} 1820 -870 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 1820 -900 0 0 {name=l10 lab=vdd}
T {local inverter: enb = not en_h} 1840 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -900 0 0 {name=Mi2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 2080 -900 0 0 {name=l12 lab=en_h}
C {lab_pin.sym} 2120 -870 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 2120 -900 0 0 {name=l14 lab=vss}
T {stage 1: y - a1} -300 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Ma1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l15 lab=m1}
C {lab_pin.sym} -20 -500 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 20 -470 0 0 {name=l17 lab=y}
C {lab_pin.sym} 20 -500 0 0 {name=l18 lab=vref}
T {pseudo-R half, W/L 1 (weak inversion at the codes'
currents, near moderate at the 1.75 uA fast current, by hand); 16 um2: Ma/Mb mismatch sets the residual
rectification; well on vref (with Mb and D)} 40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=Mb1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l19 lab=m1}
C {lab_pin.sym} 280 -500 0 0 {name=l20 lab=g1}
C {lab_pin.sym} 320 -470 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 320 -500 0 0 {name=l22 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=Ms1 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l24 lab=ictl}
C {lab_pin.sym} 620 -470 0 0 {name=l25 lab=u1}
C {lab_pin.sym} 620 -500 0 0 {name=l26 lab=vdd}
T {source I_ctl/2 into u1} 640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=Mf1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l27 lab=u1}
C {lab_pin.sym} 880 -500 0 0 {name=l28 lab=m1}
C {lab_pin.sym} 920 -470 0 0 {name=l29 lab=h1}
C {lab_pin.sym} 920 -500 0 0 {name=l30 lab=u1}
T {F: follower, well = source (gain 1),
senses m1 with its gate only} 940 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -500 0 0 {name=Mh1 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l31 lab=h1}
C {lab_pin.sym} 1180 -500 0 0 {name=l32 lab=h1}
C {lab_pin.sym} 1220 -470 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1220 -500 0 0 {name=l34 lab=vss}
T {H: takes F's current...} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -500 0 0 {name=Mk1 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l35 lab=g1}
C {lab_pin.sym} 1480 -500 0 0 {name=l36 lab=h1}
C {lab_pin.sym} 1520 -470 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1520 -500 0 0 {name=l38 lab=vss}
T {...K copies it through G and D:
F and G carry equal currents} 1540 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -500 0 0 {name=Mg1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l39 lab=u1}
C {lab_pin.sym} 1780 -500 0 0 {name=l40 lab=w1}
C {lab_pin.sym} 1820 -470 0 0 {name=l41 lab=w1}
C {lab_pin.sym} 1820 -500 0 0 {name=l42 lab=u1}
T {G: copy of F, cancels Vsg(F): w1 = m1} 1840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=Md1 l=4u w=88u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l43 lab=w1}
C {lab_pin.sym} 2080 -500 0 0 {name=l44 lab=g1}
C {lab_pin.sym} 2120 -470 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 2120 -500 0 0 {name=l46 lab=vref}
T {D: replica, 22 x Ma; sets the value of R2
(f_L trim: this W); well on vref as Ma, Mb} 2140 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=Mz1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l47 lab=m1}
C {lab_pin.sym} 2380 -500 0 0 {name=l48 lab=en_h}
C {lab_pin.sym} 2420 -470 0 0 {name=l49 lab=g1}
C {lab_pin.sym} 2420 -500 0 0 {name=l50 lab=vref}
T {power-down: g1 to m1 (Vsg = 0, pseudo-R off), so at wake
R2 starts high and C2 keeps its zero charge while A2
starts up; well on vref: its p+ on m1 at 0 V, and its
drain's GIDL (gate at vdd) goes to vref, not to m1} 2440 -590 0 0 0.2 0.2 {}
T {stage 2: a1 - a2 (same sizes as stage 1)} -300 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=Ma2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l51 lab=m2}
C {lab_pin.sym} -20 -100 0 0 {name=l52 lab=g2}
C {lab_pin.sym} 20 -70 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 20 -100 0 0 {name=l54 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=Mb2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l55 lab=m2}
C {lab_pin.sym} 280 -100 0 0 {name=l56 lab=g2}
C {lab_pin.sym} 320 -70 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 320 -100 0 0 {name=l58 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=Ms2 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l60 lab=ictl}
C {lab_pin.sym} 620 -70 0 0 {name=l61 lab=u2}
C {lab_pin.sym} 620 -100 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=Mf2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l63 lab=u2}
C {lab_pin.sym} 880 -100 0 0 {name=l64 lab=m2}
C {lab_pin.sym} 920 -70 0 0 {name=l65 lab=h2}
C {lab_pin.sym} 920 -100 0 0 {name=l66 lab=u2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Mh2 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l67 lab=h2}
C {lab_pin.sym} 1180 -100 0 0 {name=l68 lab=h2}
C {lab_pin.sym} 1220 -70 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=Mk2 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l71 lab=g2}
C {lab_pin.sym} 1480 -100 0 0 {name=l72 lab=h2}
C {lab_pin.sym} 1520 -70 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=Mg2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l75 lab=u2}
C {lab_pin.sym} 1780 -100 0 0 {name=l76 lab=w2}
C {lab_pin.sym} 1820 -70 0 0 {name=l77 lab=w2}
C {lab_pin.sym} 1820 -100 0 0 {name=l78 lab=u2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=Md2 l=4u w=88u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l79 lab=w2}
C {lab_pin.sym} 2080 -100 0 0 {name=l80 lab=g2}
C {lab_pin.sym} 2120 -70 0 0 {name=l81 lab=g2}
C {lab_pin.sym} 2120 -100 0 0 {name=l82 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=Mz2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l83 lab=m2}
C {lab_pin.sym} 2380 -100 0 0 {name=l84 lab=en_h}
C {lab_pin.sym} 2420 -70 0 0 {name=l85 lab=g2}
C {lab_pin.sym} 2420 -100 0 0 {name=l86 lab=vref}
T {stage 3: a2 - a3 (same sizes as stage 1)} -300 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Ma3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l87 lab=m3}
C {lab_pin.sym} -20 300 0 0 {name=l88 lab=g3}
C {lab_pin.sym} 20 330 0 0 {name=l89 lab=a2}
C {lab_pin.sym} 20 300 0 0 {name=l90 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=Mb3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l91 lab=m3}
C {lab_pin.sym} 280 300 0 0 {name=l92 lab=g3}
C {lab_pin.sym} 320 330 0 0 {name=l93 lab=a3}
C {lab_pin.sym} 320 300 0 0 {name=l94 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Ms3 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l96 lab=ictl}
C {lab_pin.sym} 620 330 0 0 {name=l97 lab=u3}
C {lab_pin.sym} 620 300 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=Mf3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l99 lab=u3}
C {lab_pin.sym} 880 300 0 0 {name=l100 lab=m3}
C {lab_pin.sym} 920 330 0 0 {name=l101 lab=h3}
C {lab_pin.sym} 920 300 0 0 {name=l102 lab=u3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Mh3 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l103 lab=h3}
C {lab_pin.sym} 1180 300 0 0 {name=l104 lab=h3}
C {lab_pin.sym} 1220 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=Mk3 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l107 lab=g3}
C {lab_pin.sym} 1480 300 0 0 {name=l108 lab=h3}
C {lab_pin.sym} 1520 330 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=Mg3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l111 lab=u3}
C {lab_pin.sym} 1780 300 0 0 {name=l112 lab=w3}
C {lab_pin.sym} 1820 330 0 0 {name=l113 lab=w3}
C {lab_pin.sym} 1820 300 0 0 {name=l114 lab=u3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=Md3 l=4u w=88u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l115 lab=w3}
C {lab_pin.sym} 2080 300 0 0 {name=l116 lab=g3}
C {lab_pin.sym} 2120 330 0 0 {name=l117 lab=g3}
C {lab_pin.sym} 2120 300 0 0 {name=l118 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=Mz3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 2380 300 0 0 {name=l120 lab=en_h}
C {lab_pin.sym} 2420 330 0 0 {name=l121 lab=g3}
C {lab_pin.sym} 2420 300 0 0 {name=l122 lab=vref}
T {stage 4: a3 - vref (same sizes as stage 1)} -300 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=Ma4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l123 lab=m4}
C {lab_pin.sym} -20 700 0 0 {name=l124 lab=g4}
C {lab_pin.sym} 20 730 0 0 {name=l125 lab=a3}
C {lab_pin.sym} 20 700 0 0 {name=l126 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=Mb4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l127 lab=m4}
C {lab_pin.sym} 280 700 0 0 {name=l128 lab=g4}
C {lab_pin.sym} 320 730 0 0 {name=l129 lab=vref}
C {lab_pin.sym} 320 700 0 0 {name=l130 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=Ms4 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l132 lab=ictl}
C {lab_pin.sym} 620 730 0 0 {name=l133 lab=u4}
C {lab_pin.sym} 620 700 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=Mf4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l135 lab=u4}
C {lab_pin.sym} 880 700 0 0 {name=l136 lab=m4}
C {lab_pin.sym} 920 730 0 0 {name=l137 lab=h4}
C {lab_pin.sym} 920 700 0 0 {name=l138 lab=u4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=Mh4 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l139 lab=h4}
C {lab_pin.sym} 1180 700 0 0 {name=l140 lab=h4}
C {lab_pin.sym} 1220 730 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=Mk4 l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l143 lab=g4}
C {lab_pin.sym} 1480 700 0 0 {name=l144 lab=h4}
C {lab_pin.sym} 1520 730 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=Mg4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l147 lab=u4}
C {lab_pin.sym} 1780 700 0 0 {name=l148 lab=w4}
C {lab_pin.sym} 1820 730 0 0 {name=l149 lab=w4}
C {lab_pin.sym} 1820 700 0 0 {name=l150 lab=u4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 700 0 0 {name=Md4 l=4u w=88u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l151 lab=w4}
C {lab_pin.sym} 2080 700 0 0 {name=l152 lab=g4}
C {lab_pin.sym} 2120 730 0 0 {name=l153 lab=g4}
C {lab_pin.sym} 2120 700 0 0 {name=l154 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 700 0 0 {name=Mz4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l155 lab=m4}
C {lab_pin.sym} 2380 700 0 0 {name=l156 lab=en_h}
C {lab_pin.sym} 2420 730 0 0 {name=l157 lab=g4}
C {lab_pin.sym} 2420 700 0 0 {name=l158 lab=vref}
T {power-down clamps and pull-ups} -300 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mcy l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l159 lab=vref}
C {lab_pin.sym} -20 1100 0 0 {name=l160 lab=en_h}
C {lab_pin.sym} 20 1130 0 0 {name=l161 lab=y}
C {lab_pin.sym} 20 1100 0 0 {name=l162 lab=vref}
T {y clamp; well on vref so the off switch has
~0 V on every junction at y (leakage into y)} 40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=Mcxp l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l163 lab=vref}
C {lab_pin.sym} 280 1100 0 0 {name=l164 lab=en_h}
C {lab_pin.sym} 320 1130 0 0 {name=l165 lab=vx}
C {lab_pin.sym} 320 1100 0 0 {name=l166 lab=vdd}
T {vx clamp (transmission gate)} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=Mcxn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l167 lab=vx}
C {lab_pin.sym} 580 1100 0 0 {name=l168 lab=enb}
C {lab_pin.sym} 620 1130 0 0 {name=l169 lab=vref}
C {lab_pin.sym} 620 1100 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=Mpu l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l172 lab=en_h}
C {lab_pin.sym} 920 1130 0 0 {name=l173 lab=ictl}
C {lab_pin.sym} 920 1100 0 0 {name=l174 lab=vdd}
T {mirror gate ictl to vdd} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1100 0 0 {name=Mrst l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l250 lab=vx}
C {lab_pin.sym} 2380 1100 0 0 {name=l251 lab=pre_hb}
C {lab_pin.sym} 2420 1130 0 0 {name=l252 lab=y}
C {lab_pin.sym} 2420 1100 0 0 {name=l253 lab=vref}
T {C2 reset while pre (pre_hb = 0): A2 follows va and C2 leaves pre empty.
Without it C2 kept ~130 mV from the wake transient, which drove 0.5 nA
into iin at the end of pre (vout -0.48 V) and left fast mode too short.
~35 kOhm on; small for a ~2 fC kick; well on vref as Mcy (leakage into y)} 2440 1010 0 0 0.2 0.2 {}
T {power-down clamps of the chain's inner nodes (middles m1..m4, links a1..a3) to vref: at wake every node of R2
starts at its equilibrium (vref) with R2 off, so no charge reaches y. Off: gate at vdd, ~0 V on each junction.} -300 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mcm1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l181 lab=vref}
C {lab_pin.sym} -20 1400 0 0 {name=l182 lab=en_h}
C {lab_pin.sym} 20 1430 0 0 {name=l183 lab=m1}
C {lab_pin.sym} 20 1400 0 0 {name=l184 lab=vref}
T {m1 to vref, well on vref} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=Mcm2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l185 lab=vref}
C {lab_pin.sym} 280 1400 0 0 {name=l186 lab=en_h}
C {lab_pin.sym} 320 1430 0 0 {name=l187 lab=m2}
C {lab_pin.sym} 320 1400 0 0 {name=l188 lab=vref}
T {m2 to vref} 340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=Mcm3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l189 lab=vref}
C {lab_pin.sym} 580 1400 0 0 {name=l190 lab=en_h}
C {lab_pin.sym} 620 1430 0 0 {name=l191 lab=m3}
C {lab_pin.sym} 620 1400 0 0 {name=l192 lab=vref}
T {m3 to vref} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=Mcm4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l193 lab=vref}
C {lab_pin.sym} 880 1400 0 0 {name=l194 lab=en_h}
C {lab_pin.sym} 920 1430 0 0 {name=l195 lab=m4}
C {lab_pin.sym} 920 1400 0 0 {name=l196 lab=vref}
T {m4 to vref} 940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=Mca1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l197 lab=vref}
C {lab_pin.sym} 1180 1400 0 0 {name=l198 lab=en_h}
C {lab_pin.sym} 1220 1430 0 0 {name=l199 lab=a1}
C {lab_pin.sym} 1220 1400 0 0 {name=l200 lab=vref}
T {a1 to vref, well on vref} 1240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=Mca2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l201 lab=vref}
C {lab_pin.sym} 1480 1400 0 0 {name=l202 lab=en_h}
C {lab_pin.sym} 1520 1430 0 0 {name=l203 lab=a2}
C {lab_pin.sym} 1520 1400 0 0 {name=l204 lab=vref}
T {a2 to vref} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=Mca3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l205 lab=vref}
C {lab_pin.sym} 1780 1400 0 0 {name=l206 lab=en_h}
C {lab_pin.sym} 1820 1430 0 0 {name=l207 lab=a3}
C {lab_pin.sym} 1820 1400 0 0 {name=l208 lab=vref}
T {a3 to vref} 1840 1450 0 0 0.2 0.2 {}
T {keeper: a small sink on every gate g from a global copy of I_ctl, so that a disturbed stage (m pushed up until
its follower F runs out of headroom) always finds its gate pulled down and recovers; without it that state latches.} -300 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=Mrc l=12u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l210 lab=ictl}
C {lab_pin.sym} 20 1730 0 0 {name=l211 lab=nref}
C {lab_pin.sym} 20 1700 0 0 {name=l212 lab=vdd}
T {I_ctl/4 copy} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1700 0 0 {name=Mrn l=12u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l213 lab=nref}
C {lab_pin.sym} 280 1700 0 0 {name=l214 lab=nref}
C {lab_pin.sym} 320 1730 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 320 1700 0 0 {name=l216 lab=vss}
T {keeper reference diode} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=Mpn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l217 lab=nref}
C {lab_pin.sym} 580 1700 0 0 {name=l218 lab=enb}
C {lab_pin.sym} 620 1730 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l220 lab=vss}
T {power-down: nref to vss} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1700 0 0 {name=Mkk1 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l221 lab=g1}
C {lab_pin.sym} 880 1700 0 0 {name=l222 lab=nref}
C {lab_pin.sym} 920 1730 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 920 1700 0 0 {name=l224 lab=vss}
T {keeper 1/8 of Mrn: I_ctl/32; it unbalances F and G by 13 %
(4.7 mV), taken into the width of D} 940 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=Mkk2 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l225 lab=g2}
C {lab_pin.sym} 1180 1700 0 0 {name=l226 lab=nref}
C {lab_pin.sym} 1220 1730 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1700 0 0 {name=Mkk3 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l229 lab=g3}
C {lab_pin.sym} 1480 1700 0 0 {name=l230 lab=nref}
C {lab_pin.sym} 1520 1730 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1700 0 0 {name=Mkk4 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=l233 lab=g4}
C {lab_pin.sym} 1780 1700 0 0 {name=l234 lab=nref}
C {lab_pin.sym} 1820 1730 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1820 1700 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1700 0 0 {name=Ck model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 0 {name=l254 lab=y}
C {lab_pin.sym} 2100 1730 0 0 {name=l255 lab=ictl}
T {Ck ~37 fF from y to ictl, fast-end kick cancel: when fast ends I_ctl falls ~180x (1.75 uA to ~10 nA at code 17); each follower's u falls by
dVsg(F) at once and pulls its m down (F's gate, the m-u wiring), while the gates g rise against m only as fast
as D's gate charge lets them, so the chain drains a net negative charge into y (~2.9 mV at vout at tt, extracted,
without Ck, with the former 0.5 uA fast current). ictl (the Mr0 diode) rises by its own log step (~0.22 V at tt then)
at the same moment and Ck gives the charge back. Both steps go as n UT ln(I_fast/I_ctl), so the cancellation holds for any fast current. 0.4 % of C2 on y (Tz)} 2140 1610 0 0 0.2 0.2 {}
