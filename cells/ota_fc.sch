v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota_fc (A2): folded cascode, PMOS input, PMOS common-source output stage, Miller Cc with nulling Rz.
Follower in the DC loop (inp = va, inn = y, out = vx) driving Ra (625 kOhm to vref) and C2.
Bias: 0.5 uA sunk from ib; tail 3 uA, folded branches 0.75 uA, output 4 uA; about 10 uA in all.
Cin on inp holds the attenuator tap against the tail's coupling through M1's well.
Power-down (en_h = 0): PMOS gates to vdd, NMOS gates to vss, out high impedance.} -1000 -1250 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -900 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -800 0 0 {name=p3 lab=inp}
C {ipin.sym} -1000 -700 0 0 {name=p4 lab=inn}
C {opin.sym} -1000 -600 0 0 {name=p5 lab=out}
C {ipin.sym} -1000 -500 0 0 {name=p6 lab=ib}
C {ipin.sym} -1000 -400 0 0 {name=p7 lab=en_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=Mb0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {bias diode, 0.5 uA from bias; unit of the PMOS mirrors} 40 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=Mt l=4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vdd}
T {tail 6x = 3 uA} 340 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=Mb1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 -570 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vdd}
T {0.5 uA into the vbn diode} 640 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=Mb2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 920 -570 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vdd}
T {0.25 uA into the vcn diode} 940 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=Mpcb l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 1220 -570 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 1220 -600 0 0 {name=l20 lab=vdd}
T {vcp diode, long: Vsg ~1.25 V at 0.25 uA
leaves ~0.5 V across Mp1/Mp2} 1240 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=Mp1 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 1520 -570 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 lab=vdd}
T {load mirror, strong inversion (W/L 1/4):
36 um2 -> 0.10 mV of Vos; mirror pole > 3 MHz} 1540 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=Mp2 l=12u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 1820 -570 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 1820 -600 0 0 {name=l28 lab=vdd}
T {matched to Mp1} 1840 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=Mop l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 2120 -570 0 0 {name=l31 lab=out}
C {lab_pin.sym} 2120 -600 0 0 {name=l32 lab=vdd}
T {output stage, 4 uA: gm2 ~35 uS puts the
output pole above 2x the loop crossover;
Vsg ~0.85 V keeps Mpc1 saturated} 2140 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 l=6u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 320 -270 0 0 {name=l35 lab=f1}
C {lab_pin.sym} 320 -300 0 0 {name=l36 lab=tail}
T {input pair, 1.5 uA each, near weak inversion (gm ~32 uS);
1800 um2 each -> sigma(Vos) 0.15 mV. Bulk on the common source: with the well at vdd
the gate-bulk capacitance (~2 pF) loaded y and set vx = (1 + Cy/C2) va, 19 % low Tz;
on the common source it couples inp to the tail instead, which Cin holds} 340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M2 l=6u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 580 -300 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 620 -270 0 0 {name=l39 lab=f2}
C {lab_pin.sym} 620 -300 0 0 {name=l40 lab=tail}
T {matched to M1} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=Mpc1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 1520 -270 0 0 {name=l43 lab=o1}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 lab=vdd}
T {PMOS cascode, short for a high pole} 1540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=Mpc2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 1780 -300 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1820 -270 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 1820 -300 0 0 {name=l48 lab=vdd}
T {diode side of the low-voltage cascode mirror} 1840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=Rz w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 2400 -270 0 0 {name=l50 lab=cz}
T {nulling R ~25 kOhm > 1/gm2: Miller zero in the LHP} 2420 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 0 0 {name=Cc model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l51 lab=cz}
C {lab_pin.sym} 2700 -270 0 0 {name=l52 lab=out}
T {Cc ~3.9 pF: GBW = gm1/(2 pi Cc) ~1.2 MHz} 2720 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=Cin model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l127 lab=inp}
C {lab_pin.sym} 3000 -270 0 0 {name=l128 lab=vss}
T {Cin ~2 pF: inp is the 750 kOhm attenuator tap; with the wells on the tail,
M1's gate-well capacitance (~3 pF) let inp follow the tail above ~50 kHz, M1 lost
its share of the signal and the local loop's margin fell to 33 deg; 1-5 pF hold inp
(2 pF gives the most margin); its pole with the tap (~100 kHz) is far above the band} 3020 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mc1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 320 30 0 0 {name=l55 lab=f1}
C {lab_pin.sym} 320 0 0 0 {name=l56 lab=vss}
T {NMOS cascode, 0.75 uA} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mc2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=d2}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=f2}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vss}
T {matched to Mc1} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mnc l=80u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l61 lab=vcn}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 920 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l64 lab=vss}
T {vcn diode, long: vcn ~1.3 V keeps the sinks
Mn1/Mn2 saturated (f1 ~0.55 V)} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mnb l=48u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {vbn diode, 0.5 uA; unit of the NMOS sinks} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mnb2 l=48u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 1480 0 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1520 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l72 lab=vss}
T {0.25 uA out of the vcp diode} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Mon l=48u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l73 lab=out}
C {lab_pin.sym} 2080 0 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 2120 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l76 lab=vss}
T {output sink 8x = 4 uA (> 1 uA into Ra at vref - 0.6 V)} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=Mn1 l=48u w=9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l77 lab=f1}
C {lab_pin.sym} 280 300 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l80 lab=vss}
T {folding sink 4.5x = 2.25 uA, strong inversion (gm 8.6 uS);
432 um2 -> 0.13 mV of Vos} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mn2 l=48u w=9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l81 lab=f2}
C {lab_pin.sym} 580 300 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l84 lab=vss}
T {matched to Mn1} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=Mi1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l86 lab=en_h}
C {lab_pin.sym} 920 330 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 920 300 0 0 {name=l88 lab=vdd}
T {local inverter: enb = not en_h} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Mi2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1180 300 0 0 {name=l90 lab=en_h}
C {lab_pin.sym} 1220 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l92 lab=vss}
C {capa.sym} 2400 300 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 2400 270 0 0 {name=l93 lab=out}
C {lab_pin.sym} 2400 330 0 0 {name=l94 lab=vss}
T {wire estimate: out to vx, Ra and C2} 2420 250 0 0 0.2 0.2 {}
C {capa.sym} 2700 300 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 2700 270 0 0 {name=l95 lab=f1}
C {lab_pin.sym} 2700 330 0 0 {name=l96 lab=vss}
T {wire estimate: f1 across the 30-finger pair} 2720 250 0 0 0.2 0.2 {}
C {capa.sym} 3000 300 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 3000 270 0 0 {name=l97 lab=f2}
C {lab_pin.sym} 3000 330 0 0 {name=l98 lab=vss}
T {wire estimate: f2} 3020 250 0 0 0.2 0.2 {}
T {power-down switches (1u/1u, off when en_h = 1)} 0 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mq1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l100 lab=en_h}
C {lab_pin.sym} 20 630 0 0 {name=l101 lab=ib}
C {lab_pin.sym} 20 600 0 0 {name=l102 lab=vdd}
T {ib to vdd} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=Mq2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=en_h}
C {lab_pin.sym} 320 630 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 320 600 0 0 {name=l106 lab=vdd}
T {vcp to vdd} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=Mq3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l108 lab=en_h}
C {lab_pin.sym} 620 630 0 0 {name=l109 lab=d2}
C {lab_pin.sym} 620 600 0 0 {name=l110 lab=vdd}
T {mirror gate d2 to vdd} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=Mq4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 880 600 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 920 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l114 lab=vss}
T {vbn to vss} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=Mq5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l115 lab=vcn}
C {lab_pin.sym} 1180 600 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 1220 630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l118 lab=vss}
T {vcn to vss} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=Mq6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l120 lab=en_h}
C {lab_pin.sym} 1520 630 0 0 {name=l121 lab=o1}
C {lab_pin.sym} 1520 600 0 0 {name=l122 lab=vdd}
T {o1 to vdd: Mop off, out high impedance} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=Mq7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l123 lab=inp}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=en_h}
C {lab_pin.sym} 1820 630 0 0 {name=l125 lab=tail}
C {lab_pin.sym} 1820 600 0 0 {name=l126 lab=vdd}
T {tail to inp (~vref): the pair sits at Vsg = 0 in power-down instead of strongly
inverted with tail near vdd, so its gate charge at wake (dumped into y, i.e. onto C2) is small} 1840 650 0 0 0.2 0.2 {}
