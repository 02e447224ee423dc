v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac: sets R2 through the current I_ctl it sinks from ictl (integ mirrors it).
I_ctl = I_u (code + 1) + fast_h I_fast, I_u = I_s / 8 / 29 = 0.54 nA at tt (PTAT like the bias).
Always-on unit Mu (code 0 never opens the DC loop), binary branches Mb0..Mb7 with series switches.
Fast: Mpf copies 0.5 uA x 112/32 = 1.75 uA (about 3200 I_u) through Msf when fast_h = 1.
Supply-independent unit current: the bias current follows vdd (+5.5 % from 3.0 to 3.6 V at ff_hot,
27 C: its core's 1 um MN2 and uncascoded mirror), and the trimmed cutoff followed it (+7 % in g2).
So the units take their current from a stage of their own: Mpi copies a quarter of the bias current
(I_in, 125 nA at tt) into the diode Mna; Mnb, 8 times Mna, with Rs in its source, carries I_s with
I_s Rs = UT ln(8 I_in / I_s) (bulk on vss, so UT, not n UT): PTAT over an rppd R, as the bias, but a
change of I_in reaches I_s only as 1/(1 + I_s Rs / UT) = 0.32 of it. Cascodes hold every drain of the
chain against vdd: Mnbc on Mnb (gate on the stack Mnac-Mna), Mp1d on the copy Mp1 (gate on the stack
Mpr-Mprc), Mcas on the output units (gate on the stack Mnc0-Mn0), so the units' drains (cs) sit near
Mn0's, not at ictl (vdd less a PMOS Vsg). No loop, so no start-up: no bias current, no current here.
Block runs (bias, dac, integ, schematics, ff_hot), R2's g2 at code 17 from 3.0 to 3.6 V at 27 C:
+7.1 % with the bias current copied (+5.5 % bias, +0.9 % DAC, +0.2 % integ's mirrors), +2.6 % now;
at 0 C / 3.6 V and 70 C / 3.0 V against 27 C / 3.3 V: +5.2 / -4.2 % before, +1.6 / -1.3 % now.
Matching (design review V1): every ratio is set by repeated identical units, PMOS 2u/8u and NMOS 2u/8u
(16 um2 each; sigma(VT) = A_VT/sqrt(WL) = 1.13 mV PMOS, 1.75 mV NMOS). In weak inversion
sigma(dI/I) = sigma(VT)/(n UT), n UT ~ 32 mV at 0 C. The two single-unit copies (Mp1, Mu) are each
9 units, 3 in parallel (ng=3) times 3 in series, which carries one unit's current with 9 units' area.
Estimate (ss_cold): Mu 0.58 mV 1.8 %, Mp1 0.38 mV 1.2 %, Mn0 0.33 mV 1.0 %, Mpr 0.40 mV 1.3 %,
binary array 0.11 mV 0.3 %; the stage: Mna and Mnb 0.59 mV over I_s Rs + UT (~80 mV) 0.7 %, Mpi
against Mp0 1.3 % of I_in, 0.4 % of I_s; the bias's own mismatch reaches I_s at 0.32 of its size.
Before the stage (Mp0 as Mp1's diode), DAC alone, 200 samples at ss_cold (ngspice, kit mismatch
models): 2.2 % (code 0) and 1.4 % (code 255); the 1u/4u units before that: 13.3 % and 5.3 %.
The whole cutoff bench, 20 samples at ss_cold: 5.2 % (code 0) and 5.0 % (code 255); the rest is R2's
stage mismatch in integ (follower pair F/G, 8 um2 each, by hand ~4 %).
Centre: Mn0 = 29 units (32 put code 255 at 110 Hz at ss_cold), and Rs = 846 um of rppd, which gives
the former I_ctl at tt, 27 C, 3.3 V (block run); cutoff bench figures in docs/failures.md.
The fast cutoff is set against the fast-mode upper pair (twice wn, see fastgain), not the normal one.
No en_h: in power-down the bias sinks nothing from iref, so every mirror here carries no current,
and the diodes Mp0, Mna, Mpr, Mn0 and Mnfd hold the mirror gates at their rails.} -1000 -1850 0 0 0.3 0.3 {}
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
T {bias diode, 0.5 uA from bias; 32 units of 2u/8u; feeds Mpi and Mpf only} 40 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1000 0 0 {name=Mp1a l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l6 lab=pr}
C {lab_pin.sym} 320 -970 0 0 {name=l7 lab=p1a}
C {lab_pin.sym} 320 -1000 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -880 0 0 {name=Mp1b l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -910 0 0 {name=l101 lab=p1a}
C {lab_pin.sym} 280 -880 0 0 {name=l102 lab=pr}
C {lab_pin.sym} 320 -850 0 0 {name=l103 lab=p1b}
C {lab_pin.sym} 320 -880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -760 0 0 {name=Mp1c l=8u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -790 0 0 {name=l105 lab=p1b}
C {lab_pin.sym} 280 -760 0 0 {name=l106 lab=pr}
C {lab_pin.sym} 320 -730 0 0 {name=l107 lab=p1c}
C {lab_pin.sym} 320 -760 0 0 {name=l108 lab=vdd}
T {1/8 copy of Mpr: 9 units of 2u/8u (3 parallel x 3 series = one unit's W/L),
15.6 nA into Mn0; 144 um2: sigma(VT) 0.38 mV (was one 1u/4u, 2.25 mV)} 340 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=Mpf l=8u w=224u ng=112 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -1000 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 -970 0 0 {name=l11 lab=nf}
C {lab_pin.sym} 620 -1000 0 0 {name=l12 lab=vdd}
T {fast current: this width alone sets the fast cutoff. 112 units of 2u/8u as Mp0 -> 1.75 uA.
Fast mode halves the transimpedance (fastgain) and A1 runs at twice its GBW, so the TIA's upper pair
sits near twice wn. With an ideal switch for Rg and A1's bias doubled by copies, 96 and 128 units both
settled a step of leakage at every corner within fast's 1 ms (settle bench, +0.9 nA); 112 units is the
middle, and the settle_leak_fast_1ms row checks it on the cells themselves} 640 -1100 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1620 -490 0 0 {name=l29 lab=cs}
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
C {lab_pin.sym} 20 -130 0 0 {name=l41 lab=cs}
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
C {lab_pin.sym} 320 -130 0 0 {name=l49 lab=cs}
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
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=cs}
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
C {lab_pin.sym} 920 -130 0 0 {name=l65 lab=cs}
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
C {lab_pin.sym} 1220 -130 0 0 {name=l73 lab=cs}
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
C {lab_pin.sym} 1520 -130 0 0 {name=l81 lab=cs}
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
C {lab_pin.sym} 1820 -130 0 0 {name=l89 lab=cs}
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
C {lab_pin.sym} 2120 -130 0 0 {name=l97 lab=cs}
C {lab_pin.sym} 2080 -100 0 0 {name=l98 lab=fc7_h}
C {lab_pin.sym} 2120 -70 0 0 {name=l99 lab=x7}
C {lab_pin.sym} 2120 -100 0 0 {name=l100 lab=vss}
T {128 units} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=Mp1d l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 0 {name=l117 lab=p1c}
C {lab_pin.sym} 280 -640 0 0 {name=l118 lab=prc}
C {lab_pin.sym} 320 -610 0 0 {name=l119 lab=ndc}
C {lab_pin.sym} 320 -640 0 0 {name=l120 lab=vdd}
T {cascode of Mp1: one unit, the density of Mprc, so Mp1's drain sits at Mpr's (vdd - Vsg)} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -560 0 0 {name=Mnc0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=l121 lab=ndc}
C {lab_pin.sym} -20 -560 0 0 {name=l122 lab=ndc}
C {lab_pin.sym} 20 -530 0 0 {name=l123 lab=nd}
C {lab_pin.sym} 20 -560 0 0 {name=l124 lab=vss}
T {cascode bias: diode on Mn0, ndc = Vgs(Mn0) + Vgs(Mnc0) ~ 0.9 V} 40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -250 0 0 {name=Mcas l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l125 lab=ictl}
C {lab_pin.sym} 1280 -250 0 0 {name=l126 lab=ndc}
C {lab_pin.sym} 1320 -220 0 0 {name=l127 lab=cs}
C {lab_pin.sym} 1320 -250 0 0 {name=l128 lab=vss}
T {output cascode: holds cs, the drain of every unit (through its switch), 0.3-0.5 V
above vss for every code (W/L 8: weak inversion up to code 255), whatever vdd} 1340 -310 0 0 0.2 0.2 {}
C {capa.sym} 1000 -250 0 0 {name=Cws m=1 value=10f}
C {lab_pin.sym} 1000 -280 0 0 {name=l129 lab=cs}
C {lab_pin.sym} 1000 -220 0 0 {name=l130 lab=vss}
T {wire estimate: cs across the binary array} 1020 -310 0 0 0.2 0.2 {}
T {unit-current stage: I_s = UT ln(8 I_in / I_s) / Rs, 125 nA at tt; its input's changes 0.32 as large} 2380 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1000 0 0 {name=Mpi l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2380 -1000 0 0 {name=l132 lab=iref}
C {lab_pin.sym} 2420 -970 0 0 {name=l133 lab=nac}
C {lab_pin.sym} 2420 -1000 0 0 {name=l134 lab=vdd}
T {I_in: 8 units of Mp0's 32, a quarter of the bias current} 2440 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -820 0 0 {name=Mnac l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -850 0 0 {name=l135 lab=nac}
C {lab_pin.sym} 2380 -820 0 0 {name=l136 lab=nac}
C {lab_pin.sym} 2420 -790 0 0 {name=l137 lab=na}
C {lab_pin.sym} 2420 -820 0 0 {name=l138 lab=vss}
T {cascode bias: diode on Mna, as Mnbc} 2440 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -700 0 0 {name=Mna l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l139 lab=na}
C {lab_pin.sym} 2380 -700 0 0 {name=l140 lab=na}
C {lab_pin.sym} 2420 -670 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2420 -700 0 0 {name=l142 lab=vss}
T {diode: 4 fingers of 10u/4u (W/L 10, weak inversion: gm/Id 27/V at 27 C);
160 um2, sigma(VT) 0.55 mV} 2440 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1000 0 0 {name=Mpr l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1030 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2780 -1000 0 0 {name=l144 lab=pr}
C {lab_pin.sym} 2820 -970 0 0 {name=l145 lab=pr}
C {lab_pin.sym} 2820 -1000 0 0 {name=l146 lab=vdd}
T {I_s diode: 8 units of 2u/8u, 15.6 nA a unit as Mp0 (Mp1 copies 1/8)} 2840 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -880 0 0 {name=Mprc l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -910 0 0 {name=l147 lab=pr}
C {lab_pin.sym} 2780 -880 0 0 {name=l148 lab=prc}
C {lab_pin.sym} 2820 -850 0 0 {name=l149 lab=prc}
C {lab_pin.sym} 2820 -880 0 0 {name=l150 lab=vdd}
T {cascode bias for Mp1d: diode under Mpr} 2840 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -760 0 0 {name=Mnbc l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -790 0 0 {name=l151 lab=prc}
C {lab_pin.sym} 2780 -760 0 0 {name=l152 lab=nac}
C {lab_pin.sym} 2820 -730 0 0 {name=l153 lab=nb}
C {lab_pin.sym} 2820 -760 0 0 {name=l154 lab=vss}
T {cascode of Mnb: nb ~ na, Mnb's drain held against vdd (its 4 um channel still
moved I_s by 1.8 % over 3.0-3.6 V without it)} 2840 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -640 0 0 {name=Mnb l=4u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -670 0 0 {name=l155 lab=nb}
C {lab_pin.sym} 2780 -640 0 0 {name=l156 lab=na}
C {lab_pin.sym} 2820 -610 0 0 {name=l157 lab=rs}
C {lab_pin.sym} 2820 -640 0 0 {name=l158 lab=vss}
T {8 x Mna (32 fingers); 1280 um2, sigma(VT) 0.20 mV} 2840 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -500 0 0 {name=Rs w=0.5e-6 l=846e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -530 0 0 {name=l159 lab=rs}
C {lab_pin.sym} 2800 -470 0 0 {name=l160 lab=vss}
T {about 430 kOhm at tt (rppd as the bias's R1, so the same tempco): I_s Rs ~ 55 mV;
its length sets the centre of the code range} 2840 -520 0 0 0.2 0.2 {}
