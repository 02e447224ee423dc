v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer: two-stage Miller OTA wired as a unity follower (inverting input M1 on pin fb, tied to out at the top level), PMOS input with bulk to source,
NMOS mirror load, NMOS common-source output with PMOS source load; drives 10 pF plus the 4 MOhm attenuator.
Bias: 0.5 uA sunk from ib; diode MB mirrors it 2:1 to the tail (1 uA) and 20:1 to the output stage (10 uA).
Power-down (en_h = 0): ib to vdd (M7, MT off), o1 and d1 to vss (M6 off): out is high impedance.} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=in}
C {opin.sym} -400 -450 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=en_h}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {bias diode, 0.5 uA unit (4/4 u)} 50 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MT l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdd}
T {tail 1 uA (2 units): gm1 ~ 11 uS; low Vsd(sat) keeps in = 2.1 V at vdd = 3.0 V} 350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M7 l=4u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=out}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
T {output source 10 uA (20 units): slew 1 V/us into 10 pF, ample for a 1 kHz passband} 650 -470 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=d1}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=tail}
T {input (-) = fb, tied to out at the top level: short L and bulk to source (own n-well) give the lowest Vsg for the top of the swing;
80 um2 gives 0.7 mV of the 1.5 mV sigma(Vos) budget} 50 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=1u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=in}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=tail}
T {input (+): matched to M1, same well} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RZ w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=cz}
T {Rz ~ 47 kOhm > 1/gm6 (~8 k): LHP zero below the 10 pF output pole, PM 62-73 deg} 630 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CC model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l31 lab=cz}
C {lab_pin.sym} 800 -70 0 1 {name=l32 lab=out}
T {Cc ~ 2.2 pF: loop crossover ~ 0.8 MHz, below gm6 / 10 pF ~ 2 MHz} 830 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l38 lab=vss}
T {mirror diode, 0.5 uA: same current density as M6 (W/L 0.5 vs 10 at 1:20) so o1 sits at Vgs3} 50 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M4 l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l39 lab=o1}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 320 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l42 lab=vss}
T {mirror output, matched to M3} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M6 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=vss}
T {output sink, 10 uA: gm6 ~ 120 uS puts the 10 pF pole near 2 MHz} 650 150 0 0 0.2 0.2 {}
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
T {power-down: M6 gate to vss (out high impedance)} 1250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 1480 200 0 0 {name=l56 lab=en_h}
C {lab_pin.sym} 1520 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l58 lab=vss}
T {local inverter, NMOS half} 1550 130 0 0 0.2 0.2 {}
C {capa.sym} 1500 -400 0 0 {name=Cw1 m=1 value=50f}
C {lab_pin.sym} 1500 -430 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1500 -370 0 1 {name=l60 lab=vss}
C {capa.sym} 1700 -400 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 1700 -430 0 1 {name=l61 lab=in}
C {lab_pin.sym} 1700 -370 0 1 {name=l62 lab=vss}
C {capa.sym} 1900 -400 0 0 {name=Cw3 m=1 value=50f}
C {lab_pin.sym} 1900 -430 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1900 -370 0 1 {name=l64 lab=vss}
T {wire estimate: out to the pad and the attenuator, ~300 um} 1480 -480 0 0 0.2 0.2 {}
T {wire estimate: in (vo) inside the cell} 1680 -500 0 0 0.2 0.2 {}
T {estimate: pair n-well to substrate on tail, not in the MOS model} 1880 -520 0 0 0.2 0.2 {}
