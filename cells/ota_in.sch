v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_in (A1): two-stage Miller OTA, PMOS input, NMOS mirror load, NMOS common-source second stage.
Bias: 1 uA sunk from ib by the bias block (two of its 0.5 uA outputs); diode MB mirrors it (tail 16x = 16 uA, second stage 28x = 28 uA).
Contains Cf (out to the cf pin). Not unity-gain stable by design: it runs at noise gain >= 20 (own input capacitance).
Power-down (en_h = 0): MPU pulls the PMOS gates (ib) to vdd, MD1/MD2 pull the NMOS gates (d1, o1) to vss.} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -400 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=en_h}
C {iopin.sym} -400 -250 0 0 {name=p8 lab=cf}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {bias diode, 1 uA (5/4 u); L = 4 u for mirror accuracy} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT l=4u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {tail 16 uA = 16x MB: gm1 about twice its 95 uS at 8 uA (weak to moderate inversion)} 350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M7 l=4u w=140u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=out}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
T {second-stage load 28 uA = 28x MB; L = 4 u for ro (A0 >= 100 dB)} 650 -470 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=5u w=800u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=d1}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=tail}
T {input (-): 4000 um2, L = 5 u for sigma(Vos) (4.5 mV um, pair 0.10 mV; the kit's 3 nm of L
mismatch adds 0.04 mV, falling as 1/L); W/L = 160 keeps 8 uA near weak inversion.
Well on its source (tail): no gate-to-well capacitance from iin to vdd (design review W1)} 50 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=5u w=800u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=tail}
T {input (+): matched to M1, well on tail} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RZ w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=cz}
T {Rz ~ 23 kOhm > 1/gm6 (about 4 k at 28 uA): LHP zero near the output pole} 630 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CC model=cap_cmim w=19.2e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l31 lab=cz}
C {lab_pin.sym} 800 -70 0 1 {name=l32 lab=out}
T {Cc ~ 0.56 pF: gm1/Cc = 2 pi 42 MHz at 1 uA (a1_gain bench, tt; 24 MHz at 0.5 uA). 19.2 um square: with the
pair's well on tail gm1 is 8 % lower, and the TIA's peaking and so both band edges follow gm1/Cc} 830 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CF model=cap_cmim w=8.65e-6 l=8.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l33 lab=cf}
C {lab_pin.sym} 1000 -70 0 1 {name=l34 lab=out}
T {Cf ~ 114 fF: sqrt(2) wn C_in / w_GBW = 123 fF at GBW 42 MHz, Req 500 MOhm (fast mode, fastgain), C_in 1 nF:
the upper pair is near Butterworth while fast (Q ~ 0.76); at Req 1 GOhm the same Cf damps it to Q ~ 0.54,
less C_dl/A0 (~1 fF); the drawn block's out-to-cf and out-to-inn coupling is in its extraction.
Top plate (first pin) on cf, so that the bottom plate, on out, shields it from below.
Cf has its own pin (cf, tied to iin at the top) so a loop probe at inn breaks the whole TIA loop} 1030 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=40u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l38 lab=vss}
T {mirror diode: long L (strong inversion, gm3/gm1 ~ 0.17) so its
7 mV um mismatch adds 0.08 mV; pole ~ 1 MHz (above the loop crossover)} 50 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M4 l=40u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 320 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l42 lab=vss}
T {mirror output, matched to M3} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6 l=3u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vss}
T {second stage, 14 uA: W/L = 6.7 lifts o1 toward d1 (systematic offset -0.1 mV), gm6 ~ 117 uS; L = 3 u for ro} 650 150 0 0 0.2 0.2 {}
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
