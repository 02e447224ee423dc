v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac: sets R2 through the current I_ctl it sinks from ictl (integ mirrors it).
I_ctl = I_u (code + 1) + fast_h I_fast, I_u = 0.5 uA / 32 / 29 = 0.54 nA (PTAT like the bias).
Always-on unit Mu (code 0 never opens the DC loop), binary branches Mb0..Mb7 with series switches.
Fast: Mpf copies 0.5 uA x 32/32 = 0.5 uA (about 1000 I_u, f_L ~600 Hz) through Msf when fast_h = 1.
Matching (design review V1): every ratio is set by repeated identical units, PMOS 2u/8u and NMOS 2u/8u
(16 um2 each; sigma(VT) = A_VT/sqrt(WL) = 1.13 mV PMOS, 1.75 mV NMOS). In weak inversion
sigma(dI/I) = sigma(VT)/(n UT), n UT ~ 32 mV at 0 C. The two single-unit copies (Mp1, Mu) are each
9 units, 3 in parallel (ng=3) times 3 in series, which carries one unit's current with 9 units' area.
Estimate (ss_cold): Mu 0.58 mV 1.8 %, Mp1 0.38 mV 1.2 %, Mn0 0.33 mV 1.0 %, Mp0 0.20 mV 0.6 %,
binary array 0.11 mV 0.3 %: code 0 2.5 %, code 255 1.7 %. DAC alone, 200 samples at ss_cold
(ngspice, kit mismatch models): 2.2 % and 1.4 % (the 1u/4u units before: 13.3 % and 5.3 %).
The whole cutoff bench, 20 samples at ss_cold: 5.2 % (code 0) and 5.0 % (code 255); the rest is R2's
stage mismatch in integ (follower pair F/G, 8 um2 each, by hand ~4 %).
Recentred with Mn0 = 29 units (was 32): nominal f_L code 0 / 255 on the schematic, cutoff bench:
tt 0.584 / 167 Hz, ss_cold 0.459 / 129 Hz, ff_hot 0.804 / 221 Hz; limits 1 Hz and 100 Hz.
The fast cutoff sits near 0.3 of the TIA's 2 kHz upper edge: at 1 kHz the slow pair of the third-order
wake response had a damping of about 0.3 and rang through the fast window.
No en_h: in power-down the bias sinks nothing from iref, so every mirror here carries no current,
and the diodes Mp0, Mn0 and Mnfd hold the mirror gates at their rails.} -1000 -1850 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -1100 0 0 {name=p1 lab=fc0_h}
C {ipin.sym} -1000 -1000 0 0 {name=p2 lab=fc1_h}
C {ipin.sym} -1000 -900 0 0 {name=p3 lab=fc2_h}
C {ipin.sym} -1000 -800 0 0 {name=p4 lab=fc3_h}
C {ipin.sym} -1000 -700 0 0 {name=p5 lab=fc4_h}
C {ipin.sym} -1000 -600 0 0 {name=p6 lab=fc5_h}
C {ipin.sym} -1000 -500 0 0 {name=p7 lab=fc6_h}
C {ipin.sym} -1000 -400 0 0 {name=p8 lab=fc7_h}
C {ipin.sym} -1000 -300 0 0 {name=p9 lab=fast_h}
C {iopin.sym} -1000 -200 0 0 {name=p10 lab=iref}
C {iopin.sym} -1000 -100 0 0 {name=p11 lab=ictl}
C {iopin.sym} -1000 0 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1000 100 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=Mp0 l=8u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -970 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vdd}
T {bias diode, 0.5 uA from bias; 32 units of 2u/8u (W/L 8 as before)} 40 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1000 0 0 {name=Mp1a l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 -970 0 0 {name=l7 lab=p1a}
C {lab_pin.sym} 320 -1000 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -880 0 0 {name=Mp1b l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -910 0 0 {name=l101 lab=p1a}
C {lab_pin.sym} 280 -880 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 320 -850 0 0 {name=l103 lab=p1b}
C {lab_pin.sym} 320 -880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -760 0 0 {name=Mp1c l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -790 0 0 {name=l105 lab=p1b}
C {lab_pin.sym} 280 -760 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 320 -730 0 0 {name=l107 lab=nd}
C {lab_pin.sym} 320 -760 0 0 {name=l108 lab=vdd}
T {1/32 copy: 9 units of 2u/8u (3 parallel x 3 series = one unit's W/L),
15.6 nA into Mn0; 144 um2: sigma(VT) 0.38 mV (was one 1u/4u, 2.25 mV)} 340 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=Mpf l=8u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -1000 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 -970 0 0 {name=l11 lab=nf}
C {lab_pin.sym} 620 -1000 0 0 {name=l12 lab=vdd}
T {fast current: this width alone sets the fast cutoff.
32 units of 2u/8u as Mp0 -> 0.5 uA -> f_L ~600 Hz (w=56u l=4u gave 1.05 kHz); f_L roughly scales with w} 640 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -700 0 0 {name=Msf l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l13 lab=nf}
C {lab_pin.sym} 580 -700 0 0 {name=l14 lab=fast_h}
C {lab_pin.sym} 620 -670 0 0 {name=l15 lab=nfd}
C {lab_pin.sym} 620 -700 0 0 {name=l16 lab=vss}
T {fast switch: off -> no current anywhere in the fast path} 640 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -700 0 0 {name=Mnfd l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l17 lab=nfd}
C {lab_pin.sym} 880 -700 0 0 {name=l18 lab=nfd}
C {lab_pin.sym} 920 -670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 -700 0 0 {name=l20 lab=vss}
T {fast diode} 940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=Mnfo l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l21 lab=ictl}
C {lab_pin.sym} 1180 -700 0 0 {name=l22 lab=nfd}
C {lab_pin.sym} 1220 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -700 0 0 {name=l24 lab=vss}
T {fast output 1:1} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=Mn0 l=8u w=58u ng=29 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l25 lab=nd}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 20 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l28 lab=vss}
T {NMOS diode, 29 units of 2u/8u (weak inversion): I_u = 15.6 nA / 29;
29 sets the centre of the range (32 put code 255 at 110 Hz at ss_cold)} 40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -460 0 0 {name=Mua l=8u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 0 {name=l29 lab=ictl}
C {lab_pin.sym} 1580 -460 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 1620 -430 0 0 {name=l31 lab=ua}
C {lab_pin.sym} 1620 -460 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -340 0 0 {name=Mub l=8u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l109 lab=ua}
C {lab_pin.sym} 1580 -340 0 0 {name=l110 lab=nd}
C {lab_pin.sym} 1620 -310 0 0 {name=l111 lab=ub}
C {lab_pin.sym} 1620 -340 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -220 0 0 {name=Muc l=8u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 0 {name=l113 lab=ub}
C {lab_pin.sym} 1580 -220 0 0 {name=l114 lab=nd}
C {lab_pin.sym} 1620 -190 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 -220 0 0 {name=l116 lab=vss}
T {always-on unit (code 0): 9 units of 2u/8u, 3 parallel x 3 series,
I_u = 0.54 nA; 144 um2: sigma(VT) 0.58 mV, 1.8 % (was one 1u/4u, 11 %)} 1640 -560 0 0 0.2 0.2 {}
C {capa.sym} 900 -400 0 0 {name=Cwn m=1 value=10f}
C {lab_pin.sym} 900 -430 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 900 -370 0 0 {name=l34 lab=vss}
T {wire estimate: nd across the binary array} 920 -460 0 0 0.2 0.2 {}
C {capa.sym} 1200 -400 0 0 {name=Cwc m=1 value=10f}
C {lab_pin.sym} 1200 -430 0 0 {name=l35 lab=ictl}
C {lab_pin.sym} 1200 -370 0 0 {name=l36 lab=vss}
T {wire estimate: ictl to integ} 1220 -460 0 0 0.2 0.2 {}
T {binary branches: weight 2^i units of 2u/8u (ng = 2^i), switch 1u/2u (long: off leakage
at 70 C is pA against I_u = 0.5 nA); switch in series so the off branch leaks only through it} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Mb0 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=x0}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=nd}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Ms0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l41 lab=ictl}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=fc0_h}
C {lab_pin.sym} 20 -70 0 0 {name=l43 lab=x0}
C {lab_pin.sym} 20 -100 0 0 {name=l44 lab=vss}
T {1 unit} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=Mb1 l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 280 100 0 0 {name=l46 lab=nd}
C {lab_pin.sym} 320 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=Ms1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l49 lab=ictl}
C {lab_pin.sym} 280 -100 0 0 {name=l50 lab=fc1_h}
C {lab_pin.sym} 320 -70 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 320 -100 0 0 {name=l52 lab=vss}
T {2 units} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=Mb2 l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 580 100 0 0 {name=l54 lab=nd}
C {lab_pin.sym} 620 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Ms2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=ictl}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=fc2_h}
C {lab_pin.sym} 620 -70 0 0 {name=l59 lab=x2}
C {lab_pin.sym} 620 -100 0 0 {name=l60 lab=vss}
T {4 units} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Mb3 l=8u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l61 lab=x3}
C {lab_pin.sym} 880 100 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 920 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=Ms3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l65 lab=ictl}
C {lab_pin.sym} 880 -100 0 0 {name=l66 lab=fc3_h}
C {lab_pin.sym} 920 -70 0 0 {name=l67 lab=x3}
C {lab_pin.sym} 920 -100 0 0 {name=l68 lab=vss}
T {8 units} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=Mb4 l=8u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l69 lab=x4}
C {lab_pin.sym} 1180 100 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 1220 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=Ms4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l73 lab=ictl}
C {lab_pin.sym} 1180 -100 0 0 {name=l74 lab=fc4_h}
C {lab_pin.sym} 1220 -70 0 0 {name=l75 lab=x4}
C {lab_pin.sym} 1220 -100 0 0 {name=l76 lab=vss}
T {16 units} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=Mb5 l=8u w=64u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l77 lab=x5}
C {lab_pin.sym} 1480 100 0 0 {name=l78 lab=nd}
C {lab_pin.sym} 1520 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=Ms5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l81 lab=ictl}
C {lab_pin.sym} 1480 -100 0 0 {name=l82 lab=fc5_h}
C {lab_pin.sym} 1520 -70 0 0 {name=l83 lab=x5}
C {lab_pin.sym} 1520 -100 0 0 {name=l84 lab=vss}
T {32 units} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=Mb6 l=8u w=128u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l85 lab=x6}
C {lab_pin.sym} 1780 100 0 0 {name=l86 lab=nd}
C {lab_pin.sym} 1820 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=Ms6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l89 lab=ictl}
C {lab_pin.sym} 1780 -100 0 0 {name=l90 lab=fc6_h}
C {lab_pin.sym} 1820 -70 0 0 {name=l91 lab=x6}
C {lab_pin.sym} 1820 -100 0 0 {name=l92 lab=vss}
T {64 units} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=Mb7 l=8u w=256u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l93 lab=x7}
C {lab_pin.sym} 2080 100 0 0 {name=l94 lab=nd}
C {lab_pin.sym} 2120 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=Ms7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l97 lab=ictl}
C {lab_pin.sym} 2080 -100 0 0 {name=l98 lab=fc7_h}
C {lab_pin.sym} 2120 -70 0 0 {name=l99 lab=x7}
C {lab_pin.sym} 2120 -100 0 0 {name=l100 lab=vss}
T {128 units} 2140 150 0 0 0.2 0.2 {}
