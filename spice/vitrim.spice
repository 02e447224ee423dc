* vitrim: 1 GOhm transimpedance amplifier macro, top level
* Leaf cells (xschem) are netlisted into build/; this file wires them.

.subckt vitrim vdd vss vddd vref iin vout en pre fast ok
+ tz0 tz1 tz2 tz3 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7

* level shifters, vddd to vdd
xls_en   vddd vdd vss en   en_h   en_hb   lvlshift
xls_pre  vddd vdd vss pre  pre_h  pre_hb  lvlshift
xls_fast vddd vdd vss fast fast_h fast_hb lvlshift
xls_tz0  vddd vdd vss tz0  tz0_h  tz0_hb  lvlshift
xls_tz1  vddd vdd vss tz1  tz1_h  tz1_hb  lvlshift
xls_tz2  vddd vdd vss tz2  tz2_h  tz2_hb  lvlshift
xls_tz3  vddd vdd vss tz3  tz3_h  tz3_hb  lvlshift
xls_fc0  vddd vdd vss fc0  fc0_h  fc0_hb  lvlshift
xls_fc1  vddd vdd vss fc1  fc1_h  fc1_hb  lvlshift
xls_fc2  vddd vdd vss fc2  fc2_h  fc2_hb  lvlshift
xls_fc3  vddd vdd vss fc3  fc3_h  fc3_hb  lvlshift
xls_fc4  vddd vdd vss fc4  fc4_h  fc4_hb  lvlshift
xls_fc5  vddd vdd vss fc5  fc5_h  fc5_hb  lvlshift
xls_fc6  vddd vdd vss fc6  fc6_h  fc6_hb  lvlshift
xls_fc7  vddd vdd vss fc7  fc7_h  fc7_hb  lvlshift

* bias and its good flag, vdd to vddd
xbias vdd vss en_h ok_h ib_a1 ib_a2 ib_a3 ib_a4 ib_buf ib_dac bias
xls_ok vdd vddd vss ok_h ok lvlshift_dn

* input amplifier A1 with Cf, precharge path and output buffer
xa1  vdd vss vref iin vo ib_a1 en_h iin ota_in
xpre iin vo vref pre_h vdd vss precharge
xbuf vdd vss vo vout ib_buf en_h vout buffer

* DC loop: attenuator (in tcore), integrator A2 with R2 and C2, cutoff DAC
xa2  vdd vss va y vx ib_a2 en_h ota_fc
xint y vx vref ictl en_h vdd vss pre_hb integ
xdac fc0_h fc1_h fc2_h fc3_h fc4_h fc5_h fc6_h fc7_h fast_h ib_dac ictl vdd vss dac

* fast mode's second half: Rg from vout into n3 doubles the transconductor's proportional gain
* (transimpedance 500 MOhm while fast), so that with A1 at twice its GBW the DC loop runs at the
* fast cutoff with the upper pair still near Butterworth
xfg vout n3 fast_h fast_hb vdd vss fastgain

* transconductor core, drawn: divider, A3 and A4, Ra trim switches
* A3's and A4's inverting inputs (n3_inn, n4_inn) are joined to n3 and n4 here, where the
* stability bench breaks those loops
xtcore vdd vss vref iin vx vout va n3 n3 n4 n4 ib_a3 ib_a4 en_h tz0_h tz1_h tz2_h tz3_h tcore

* wire estimates between blocks (to ground only; coupling into iin adds to Cf)
cw_iin  iin  vss 40f
cw_vo   vo   vss 30f
cw_vout vout vss 60f
cw_vx   vx   vss 30f
cw_va   va   vss 20f
cw_vref vref vss 80f
.ends vitrim
