v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_gm (A3, A4): two-stage Miller OTA, PMOS input (bulk to source), NMOS mirror load, NMOS common-source second stage.
Bias: 0.5 uA sunk from ib; diode MB mirrors it 1:1 to the tail (0.5 uA) and 7:1 to the output stage (3.5 uA).
Drives its feedback resistor (125 kOhm A3, 500 kOhm A4) directly; GBW ~ 110-160 kHz keeps the n3/n4 node pole out of the loop (DR8).
Power-down (en_h = 0): MPU pulls the PMOS gates (ib) to vdd, MD1/MD2 pull the NMOS gates (d1, o1) to vss.} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -400 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=en_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {bias diode, 0.5 uA unit (4/4 u)} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {tail 0.5 uA (1 unit): gm1 ~ 6 uS sets GBW with Cc} 350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M7 l=4u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=out}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
T {output source 3.5 uA (7 units): covers +-0.7 uA into Rb with M6 never below 2.8 uA} 650 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=en_h}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=ib}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vdd}
T {power-down: PMOS gates (ib) to vdd; minimum size} 950 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=en_h}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=enb}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vdd}
T {local inverter en_h -> enb; minimum size} 1250 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=6u w=280u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=d1}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=tail}
T {input (-): 1680 um2 for sigma(Vos) (pair 0.155 mV); weak inversion (gm/id ~ 24).
Bulk to source (own n-well): bootstraps Cgb so n3/n4 see ~1 pF, not 2 pF (DR8)} 50 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=6u w=280u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=tail}
T {input (+): matched to M1, same well} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RZ w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=cz}
T {Rz ~ 210 kOhm >> 1/gm6 (~80 k): LHP zero ~ 200 kHz raises the phase at the loop crossover} 630 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l31 lab=cz}
C {lab_pin.sym} 800 -70 0 1 {name=l32 lab=out}
T {Cc ~ 5.5 pF: gm1/Cc = 2 pi 110-160 kHz (DR8 window 100-300 kHz)} 830 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=100u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l38 lab=vss}
T {mirror diode: W/L = 0.01 (strong inversion, gm3/gm1 ~ 0.11) so its mismatch adds ~ 0.11 mV;
Vgs3 ~ 1.35 V, with M6 sized to keep o1 ~ 1 V so M4 stays saturated} 50 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M4 l=100u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 320 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l42 lab=vss}
T {mirror output, matched to M3} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vss}
T {second stage 3.5 uA: W/L = 0.4 puts Vgs6 (o1) near 1 V, above M4's saturation voltage at ff_hot} 650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 880 200 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 920 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l50 lab=vss}
T {power-down: mirror gate to vss} 950 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=o1}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=vss}
T {power-down: M6 gate to vss} 1250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 1480 200 0 0 {name=l56 lab=en_h}
C {lab_pin.sym} 1520 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l58 lab=vss}
T {local inverter, NMOS half} 1550 130 0 0 0.2 0.2 {}
