v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trim_sw: four hv transmission gates; switch i closed (tzi_h = 1) bypasses segment t(i+1)-t(i) of Ra (s, 2s, 4s, 8s; s = 11 kOhm).} 0 -500 0 0 0.3 0.3 {}
T {t0..t4 sit within ~10 mV of vref = vdd/2, so each switch sees a fixed Vgs: Ron does not follow the signal.} 0 -470 0 0 0.2 0.2 {}
T {Sizes: Ron <= 440 Ohm (4 % of s) at ss_cold 3.0 V, vref 1.5 V (both devices have ~1.5 V of Vgs with body effect): measured 338 Ohm.} 0 -445 0 0 0.2 0.2 {}
T {Off leakage into the t nodes <= 10 pA at ff_hot (junctions of the wide devices): measured 6 pA. Each tz has its own local inverter for the PMOS gate.} 0 -420 0 0 0.2 0.2 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=t0}
C {iopin.sym} 100 -600 0 0 {name=p2 lab=t1}
C {iopin.sym} 200 -600 0 0 {name=p3 lab=t2}
C {iopin.sym} 300 -600 0 0 {name=p4 lab=t3}
C {iopin.sym} 400 -600 0 0 {name=p5 lab=t4}
C {ipin.sym} 500 -600 0 0 {name=p6 lab=tz0_h}
C {ipin.sym} 600 -600 0 0 {name=p7 lab=tz1_h}
C {ipin.sym} 700 -600 0 0 {name=p8 lab=tz2_h}
C {ipin.sym} 800 -600 0 0 {name=p9 lab=tz3_h}
C {iopin.sym} 900 -600 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1000 -600 0 0 {name=p11 lab=vss}
T {switch 0: t1-t0 (s)} 0 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MI0P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=tz0_h}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=tb0}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {local inverter, static signal: min size} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MI0N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=tb0}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=tz0_h}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MN0 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=t1}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=tz0_h}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {10u/0.45u: with MP0, 338 Ohm at ss_cold} 160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MP0 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l13 lab=t0}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=tb0}
C {lab_pin.sym} 120 430 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 120 400 0 0 {name=l16 lab=vdd}
T {2x NMOS width (hole mobility)} 160 390 0 0 0.2 0.2 {}
T {switch 1: t2-t1 (2s)} 600 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MI1P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=tz1_h}
C {lab_pin.sym} 720 -170 0 0 {name=l19 lab=tb1}
C {lab_pin.sym} 720 -200 0 0 {name=l20 lab=vdd}
T {as MI0P} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MI1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=tb1}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=tz1_h}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MN1 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l25 lab=t2}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=tz1_h}
C {lab_pin.sym} 720 230 0 0 {name=l27 lab=t1}
C {lab_pin.sym} 720 200 0 0 {name=l28 lab=vss}
T {as MN0 (same Ron on every segment)} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MP1 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=tb1}
C {lab_pin.sym} 720 430 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 720 400 0 0 {name=l32 lab=vdd}
T {as MP0} 760 390 0 0 0.2 0.2 {}
T {switch 2: t3-t2 (4s)} 1200 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MI2P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 lab=tz2_h}
C {lab_pin.sym} 1320 -170 0 0 {name=l35 lab=tb2}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 lab=vdd}
T {as MI0P} 1360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MI2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l37 lab=tb2}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=tz2_h}
C {lab_pin.sym} 1320 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MN2 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=t3}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=tz2_h}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=vss}
T {as MN0} 1360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MP2 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l45 lab=t2}
C {lab_pin.sym} 1280 400 0 0 {name=l46 lab=tb2}
C {lab_pin.sym} 1320 430 0 0 {name=l47 lab=t3}
C {lab_pin.sym} 1320 400 0 0 {name=l48 lab=vdd}
T {as MP0} 1360 390 0 0 0.2 0.2 {}
T {switch 3: t4-t3 (8s)} 1800 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MI3P l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l50 lab=tz3_h}
C {lab_pin.sym} 1920 -170 0 0 {name=l51 lab=tb3}
C {lab_pin.sym} 1920 -200 0 0 {name=l52 lab=vdd}
T {as MI0P} 1960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=MI3N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l53 lab=tb3}
C {lab_pin.sym} 1880 0 0 0 {name=l54 lab=tz3_h}
C {lab_pin.sym} 1920 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MN3 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l57 lab=t4}
C {lab_pin.sym} 1880 200 0 0 {name=l58 lab=tz3_h}
C {lab_pin.sym} 1920 230 0 0 {name=l59 lab=t3}
C {lab_pin.sym} 1920 200 0 0 {name=l60 lab=vss}
T {as MN0} 1960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=MP3 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l61 lab=t3}
C {lab_pin.sym} 1880 400 0 0 {name=l62 lab=tb3}
C {lab_pin.sym} 1920 430 0 0 {name=l63 lab=t4}
C {lab_pin.sym} 1920 400 0 0 {name=l64 lab=vdd}
T {as MP0} 1960 390 0 0 0.2 0.2 {}
