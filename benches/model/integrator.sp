model_integrator: the DAC's current I_ctl and R2's conductance at fc codes 0, 17 and 255
* Plain deck; vitrim.model adds the models and the cell netlists (dac, integ) and sets ib_dac to the
* bias cell's own output current. DAC and integrator are joined at ictl as in the macro (fast off,
* C2's reset off); I_ctl is read through a 0 V source, and R2's conductance g2 and C2 from the
* admittance at y at 1 Hz, with y and vx held at vref.
.param ib_dac=0.5u fcc=17
.option itl1=2000 gmin=1e-13

Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Ven en_h 0 {vdd}

Vbit0 fc0 0 {vdd*(floor(fcc/1)-2*floor(fcc/2))}
Vbit1 fc1 0 {vdd*(floor(fcc/2)-2*floor(fcc/4))}
Vbit2 fc2 0 {vdd*(floor(fcc/4)-2*floor(fcc/8))}
Vbit3 fc3 0 {vdd*(floor(fcc/8)-2*floor(fcc/16))}
Vbit4 fc4 0 {vdd*(floor(fcc/16)-2*floor(fcc/32))}
Vbit5 fc5 0 {vdd*(floor(fcc/32)-2*floor(fcc/64))}
Vbit6 fc6 0 {vdd*(floor(fcc/64)-2*floor(fcc/128))}
Vbit7 fc7 0 {vdd*(floor(fcc/128)-2*floor(fcc/256))}
XD fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 0 ibd ictlD vdd 0 dac
Ibd ibd 0 {ib_dac}
XI yI vxI vref ictlI en_h vdd 0 vdd integ
Vim ictlI ictlD 0
Vvx vxI vref 0
Vy yI vref dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
option numdgt=8
foreach code 0 17 255
  alterparam fcc=$code
  reset
  op
  let ictl = i(Vim)
  echo "code $code ictl $&ictl"
  ac lin 1 1 1
  let y = -i(Vy)
  let g2 = real(y)
  let c2 = imag(y)/(2*pi)
  echo "code $code g2 $&g2 c2 $&c2"
end
.endc
.end
