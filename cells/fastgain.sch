v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {fastgain: while fast_h = 1, Rg = 2.5 MOhm from vout into n3, A3's virtual ground, beside Ra. The transconductor then feeds back
i3 = vout (1/(4 Ra) + 1/Rg) + I_int/Ra: the proportional gain doubles (Rg = 4 Ra, both rppd, so the ratio holds over corners) and the
transimpedance halves to 500 MOhm, while C2's integral path is unchanged. With A1 at 1 uA (GBW 42 MHz against 24 at 0.5 uA) the TIA's upper
pair sits near twice wn with Q ~ 0.76 from Cf, so the DC loop may run with 3.5 times the former fast current and settle without ringing.} 0 -560 0 0 0.3 0.3 {}
T {The switch is on the n3 side: n3 sits at vref, so the TG is on, and its charge and off leakage reach iin divided by M1 M2 = 400.
Off, Rg hangs on vout (the buffer's output, low impedance): n3 sees only the TG's drain. rppd bodies to vss.} 0 -440 0 0 0.2 0.2 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=vout}
C {iopin.sym} 100 -600 0 0 {name=p2 lab=n3}
C {ipin.sym} 200 -600 0 0 {name=p3 lab=fast_h}
C {ipin.sym} 300 -600 0 0 {name=p4 lab=fast_hb}
C {iopin.sym} 400 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -600 0 0 {name=p6 lab=vss}
T {Rg: four bars of five divider units each (w 0.5 um, l 1229.5 um, b 0), 2.5 MOhm = 4 Ra at tz 8} 0 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rg1 w=0.5e-6 l=1229.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=g1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=Rg2 w=0.5e-6 l=1229.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=g1}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=g2}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Rg3 w=0.5e-6 l=1229.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=g2}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=g3}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=Rg4 w=0.5e-6 l=1229.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l7 lab=g3}
C {lab_pin.sym} 600 -170 0 0 {name=l8 lab=fg}
T {TG on the n3 side: a few kOhm at mid-rail against 2.5 MOhm; minimum hv sizes} 0 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MNg l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=fg}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=fast_h}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=n3}
C {lab_pin.sym} 120 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MPg l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=fast_hb}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=fg}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vdd}
T {wire estimates: Rg's route to the TG, and the TG to tcore's n3 pin} 0 240 0 0 0.2 0.2 {}
C {capa.sym} 100 400 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 100 370 0 0 {name=l17 lab=fg}
C {lab_pin.sym} 100 430 0 0 {name=l18 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw2 m=1 value=15f}
C {lab_pin.sym} 400 370 0 0 {name=l19 lab=n3}
C {lab_pin.sym} 400 430 0 0 {name=l20 lab=vss}
