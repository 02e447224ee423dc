v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier, I = n UT ln(8) / R1 = 0.5 uA at tt 27 C (PTAT-like: UT over an rppd R with +170 ppm/K).} 0 -700 0 0 0.3 0.3 {}
T {Core MP1/MP2 (1:1) over MN1 (diode) and MN2 (8x MN1, 10 um fingers) with R1 in MN2's source. MPO copies the core into the output diode MNO;} 0 -665 0 0 0.2 0.2 {}
T {seven equal NMOS drains sink 0.5 uA each from the consumers' diode PMOS: MO1 and MO1B together 1 uA for A1, MO2..MO6 one each. Start-up: CST couples st up on the vdd ramp (or MPST precharges st} 0 -640 0 0 0.2 0.2 {}
T {in power-down); MS3 then pulls pg down until MS2, driven by the running core, discharges st: no static start-up current afterwards.} 0 -615 0 0 0.2 0.2 {}
T {ok window: half-current copies of the core (MPDL, MPDH) against replicas of MN2 with 2R in the source and 4x (MNDL) / 6.5x (MNDH) width:} 0 -590 0 0 0.2 0.2 {}
T {dl is high above 0.9 of the final current, dh above 1.1 (a ratio of two weak-inversion logs, so it tracks corners). ok_h = dl & !dh & !st.} 0 -565 0 0 0.2 0.2 {}
T {Power-down (en_h = 0): pg to vdd, ng and no to vss, dl and dh to vss, st to vdd with MS4 open: every branch is cut, ok_h = 0.} 0 -540 0 0 0.2 0.2 {}
C {iopin.sym} 0 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -800 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -800 0 0 {name=p3 lab=en_h}
C {opin.sym} 300 -800 0 0 {name=p4 lab=ok_h}
C {iopin.sym} 400 -800 0 0 {name=p5 lab=ib_a1}
C {iopin.sym} 500 -800 0 0 {name=p6 lab=ib_a2}
C {iopin.sym} 600 -800 0 0 {name=p7 lab=ib_a3}
C {iopin.sym} 700 -800 0 0 {name=p8 lab=ib_a4}
C {iopin.sym} 800 -800 0 0 {name=p9 lab=ib_buf}
C {iopin.sym} 900 -800 0 0 {name=p10 lab=ib_dac}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIEP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_h}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter: static, min size} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MIEN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=en_h}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {core mirror: strong-ish inversion (Vov ~0.3 V), L 8u for ro and matching} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {= MP1} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=ng}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=vss}
T {W/L 10 at 0.5 uA: weak/moderate inversion (IC ~0.3)} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 1220 330 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 1220 300 0 0 {name=l24 lab=vss}
T {K = 8: eight fingers of MN1's 10u; dVgs = 66 mV} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=0.5e-6 l=262e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 1200 630 0 0 {name=l26 lab=vss}
T {133 kOhm: sets 0.50 uA at tt 27 C (trimmed by sim); w 0.5 as the divider} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPPD l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=en_h}
C {lab_pin.sym} 1820 30 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=vdd}
T {power-down: pg to vdd} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MNPD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l31 lab=ng}
C {lab_pin.sym} 1780 300 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1820 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l34 lab=vss}
T {power-down: ng to vss} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPO l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 2420 30 0 0 {name=l37 lab=no}
C {lab_pin.sym} 2420 0 0 0 {name=l38 lab=vdd}
T {= MP1: copies 0.5 uA into the output diode} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNO l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l39 lab=no}
C {lab_pin.sym} 2380 300 0 0 {name=l40 lab=no}
C {lab_pin.sym} 2420 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l42 lab=vss}
T {output diode: 4u/16u, Vov ~0.2 V, sigma(dI/I) ~1 % per output; compliance ~0.3 V} 2460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNOPD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l43 lab=no}
C {lab_pin.sym} 2380 600 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 2420 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l46 lab=vss}
T {power-down: output gates to vss} 2460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=CST model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l47 lab=st}
C {lab_pin.sym} 3000 -270 0 0 {name=l48 lab=vdd}
T {~100 fF from st to vdd (top plate on st): st follows a vdd ramp at ~0.9 vdd} 3040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPST l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=en_h}
C {lab_pin.sym} 3020 30 0 0 {name=l51 lab=st}
C {lab_pin.sym} 3020 0 0 0 {name=l52 lab=vdd}
T {precharges st to vdd in power-down (for the en_h edge)} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l53 lab=st}
C {lab_pin.sym} 2980 300 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 3020 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l56 lab=vss}
T {discharges st once the core runs (0.4 of MN1's W/L: ~0.2 uA, st low in ~1 us), then holds it at 0} 3060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MS3 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 2980 600 0 0 {name=l58 lab=st}
C {lab_pin.sym} 3020 630 0 0 {name=l59 lab=nsx}
C {lab_pin.sym} 3020 600 0 0 {name=l60 lab=vss}
T {injector: long L limits the kick to a few uA (overshoot < 2x, then ok waits for the window)} 3060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 900 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l61 lab=nsx}
C {lab_pin.sym} 2980 900 0 0 {name=l62 lab=en_h}
C {lab_pin.sym} 3020 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l64 lab=vss}
T {opens the injector in power-down (st is high there)} 3060 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MPDL l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 3620 30 0 0 {name=l67 lab=dl}
C {lab_pin.sym} 3620 0 0 0 {name=l68 lab=vdd}
T {half of MP1: 0.25 uA} 3660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 300 0 0 {name=MNDL l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l69 lab=dl}
C {lab_pin.sym} 3580 300 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 3620 330 0 0 {name=l71 lab=rdl}
C {lab_pin.sym} 3620 300 0 0 {name=l72 lab=vss}
T {4 fingers of 10u: trips at 0.90 of final current} 3660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=RDL1 w=0.5e-6 l=262e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 570 0 0 {name=l73 lab=rdl}
C {lab_pin.sym} 3600 630 0 0 {name=l74 lab=rdl2}
T {= R1} 3640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 900 0 0 {name=RDL2 w=0.5e-6 l=262e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 870 0 0 {name=l75 lab=rdl2}
C {lab_pin.sym} 3600 930 0 0 {name=l76 lab=vss}
T {= R1 (2R for the half current)} 3640 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1200 0 0 {name=MNDLPD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l77 lab=dl}
C {lab_pin.sym} 3580 1200 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 3620 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3620 1200 0 0 {name=l80 lab=vss}
T {power-down: dl to vss (ok_h = 0)} 3660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MPDH l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 4220 30 0 0 {name=l83 lab=dh}
C {lab_pin.sym} 4220 0 0 0 {name=l84 lab=vdd}
T {half of MP1: 0.25 uA} 4260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 300 0 0 {name=MNDH l=1u w=65u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l85 lab=dh}
C {lab_pin.sym} 4180 300 0 0 {name=l86 lab=ng}
C {lab_pin.sym} 4220 330 0 0 {name=l87 lab=rdh}
C {lab_pin.sym} 4220 300 0 0 {name=l88 lab=vss}
T {6.5x MN1: trips at 1.10 of final current} 4260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 600 0 0 {name=RDH1 w=0.5e-6 l=262e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 570 0 0 {name=l89 lab=rdh}
C {lab_pin.sym} 4200 630 0 0 {name=l90 lab=rdh2}
T {= R1} 4240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 900 0 0 {name=RDH2 w=0.5e-6 l=262e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 870 0 0 {name=l91 lab=rdh2}
C {lab_pin.sym} 4200 930 0 0 {name=l92 lab=vss}
T {= R1} 4240 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1200 0 0 {name=MNDHPD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 0 {name=l93 lab=dh}
C {lab_pin.sym} 4180 1200 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 4220 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 4220 1200 0 0 {name=l96 lab=vss}
T {power-down: dh to vss} 4260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MI1P l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l98 lab=dl}
C {lab_pin.sym} 4820 30 0 0 {name=l99 lab=dlb}
C {lab_pin.sym} 4820 0 0 0 {name=l100 lab=vdd}
T {inverter on dl: min size (dl swings rail to rail)} 4860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 300 0 0 {name=MI1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l101 lab=dlb}
C {lab_pin.sym} 4780 300 0 0 {name=l102 lab=dl}
C {lab_pin.sym} 4820 330 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4820 300 0 0 {name=l104 lab=vss}
T {output mirror: seven equal drains, = MNO (0.5 uA each), each sinks from a consumer's diode PMOS} 0 1100 0 0 0.25 0.25 {}
T {MO1B: A1 runs at 1 uA (twice its GBW), so that with fast mode's halved transimpedance the upper pair stays near Butterworth (Q ~ 0.76)} 2400 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1300 0 0 {name=MO1B l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l901 lab=ib_a1}
C {lab_pin.sym} 2380 1300 0 0 {name=l902 lab=no}
C {lab_pin.sym} 2420 1330 0 0 {name=l903 lab=vss}
C {lab_pin.sym} 2420 1300 0 0 {name=l904 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MO1 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l105 lab=ib_a1}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=no}
C {lab_pin.sym} 20 1330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l108 lab=vss}
T {= MNO} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=MO2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l109 lab=ib_a2}
C {lab_pin.sym} 380 1300 0 0 {name=l110 lab=no}
C {lab_pin.sym} 420 1330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l112 lab=vss}
T {= MNO} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=MO3 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l113 lab=ib_a3}
C {lab_pin.sym} 780 1300 0 0 {name=l114 lab=no}
C {lab_pin.sym} 820 1330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l116 lab=vss}
T {= MNO} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MO4 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l117 lab=ib_a4}
C {lab_pin.sym} 1180 1300 0 0 {name=l118 lab=no}
C {lab_pin.sym} 1220 1330 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l120 lab=vss}
T {= MNO} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MO5 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l121 lab=ib_buf}
C {lab_pin.sym} 1580 1300 0 0 {name=l122 lab=no}
C {lab_pin.sym} 1620 1330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l124 lab=vss}
T {= MNO} 1660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=MO6 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l125 lab=ib_dac}
C {lab_pin.sym} 1980 1300 0 0 {name=l126 lab=no}
C {lab_pin.sym} 2020 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l128 lab=vss}
T {= MNO} 2060 1290 0 0 0.2 0.2 {}
T {ok_h = NOR3(dlb, dh, st): min-size gate, PMOS 3x for the series stack} 0 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MOK1P l=0.4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l130 lab=dlb}
C {lab_pin.sym} 20 1730 0 0 {name=l131 lab=ok1}
C {lab_pin.sym} 20 1700 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=MOK2P l=0.4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l133 lab=ok1}
C {lab_pin.sym} 380 1700 0 0 {name=l134 lab=dh}
C {lab_pin.sym} 420 1730 0 0 {name=l135 lab=ok2}
C {lab_pin.sym} 420 1700 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1700 0 0 {name=MOK3P l=0.4u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l137 lab=ok2}
C {lab_pin.sym} 780 1700 0 0 {name=l138 lab=st}
C {lab_pin.sym} 820 1730 0 0 {name=l139 lab=ok_h}
C {lab_pin.sym} 820 1700 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=MOK1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l141 lab=ok_h}
C {lab_pin.sym} 1180 1700 0 0 {name=l142 lab=dlb}
C {lab_pin.sym} 1220 1730 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1700 0 0 {name=MOK2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 0 {name=l145 lab=ok_h}
C {lab_pin.sym} 1580 1700 0 0 {name=l146 lab=dh}
C {lab_pin.sym} 1620 1730 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1620 1700 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1700 0 0 {name=MOK3N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=l149 lab=ok_h}
C {lab_pin.sym} 1980 1700 0 0 {name=l150 lab=st}
C {lab_pin.sym} 2020 1730 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2020 1700 0 0 {name=l152 lab=vss}
T {wire estimates: each ib_* runs ~300 um across the macro to its consumer (30 fF); ok_h and en_h ~100 um (10 fF); pg, ng local (5 fF)} 0 1900 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} 0 2070 0 0 {name=l153 lab=ib_a1}
C {lab_pin.sym} 0 2130 0 0 {name=l154 lab=vss}
C {capa.sym} 200 2100 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 200 2070 0 0 {name=l155 lab=ib_a2}
C {lab_pin.sym} 200 2130 0 0 {name=l156 lab=vss}
C {capa.sym} 400 2100 0 0 {name=Cw3 m=1 value=30f}
C {lab_pin.sym} 400 2070 0 0 {name=l157 lab=ib_a3}
C {lab_pin.sym} 400 2130 0 0 {name=l158 lab=vss}
C {capa.sym} 600 2100 0 0 {name=Cw4 m=1 value=30f}
C {lab_pin.sym} 600 2070 0 0 {name=l159 lab=ib_a4}
C {lab_pin.sym} 600 2130 0 0 {name=l160 lab=vss}
C {capa.sym} 800 2100 0 0 {name=Cw5 m=1 value=30f}
C {lab_pin.sym} 800 2070 0 0 {name=l161 lab=ib_buf}
C {lab_pin.sym} 800 2130 0 0 {name=l162 lab=vss}
C {capa.sym} 1000 2100 0 0 {name=Cw6 m=1 value=30f}
C {lab_pin.sym} 1000 2070 0 0 {name=l163 lab=ib_dac}
C {lab_pin.sym} 1000 2130 0 0 {name=l164 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=Cw7 m=1 value=10f}
C {lab_pin.sym} 1200 2070 0 0 {name=l165 lab=ok_h}
C {lab_pin.sym} 1200 2130 0 0 {name=l166 lab=vss}
C {capa.sym} 1400 2100 0 0 {name=Cw8 m=1 value=10f}
C {lab_pin.sym} 1400 2070 0 0 {name=l167 lab=en_h}
C {lab_pin.sym} 1400 2130 0 0 {name=l168 lab=vss}
C {capa.sym} 1600 2100 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 1600 2070 0 0 {name=l169 lab=pg}
C {lab_pin.sym} 1600 2130 0 0 {name=l170 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1800 2070 0 0 {name=l171 lab=ng}
C {lab_pin.sym} 1800 2130 0 0 {name=l172 lab=vss}
