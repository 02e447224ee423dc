* static trim pins as codes.sp, but the fc code changes from fccode to next_fccode at
* code_change, each bit with a 10 ns edge as from a chip's driver (the power-up runs that serve
* two fc codes). The bits are parameters of their own: a brace expression inside a B source's
* expression is misread (floor(255/1) - 2 floor(255/2) came out as 255)
.param fc0_first={floor(fccode/1)-2*floor(fccode/2)} fc0_next={floor(next_fccode/1)-2*floor(next_fccode/2)}
.param fc1_first={floor(fccode/2)-2*floor(fccode/4)} fc1_next={floor(next_fccode/2)-2*floor(next_fccode/4)}
.param fc2_first={floor(fccode/4)-2*floor(fccode/8)} fc2_next={floor(next_fccode/4)-2*floor(next_fccode/8)}
.param fc3_first={floor(fccode/8)-2*floor(fccode/16)} fc3_next={floor(next_fccode/8)-2*floor(next_fccode/16)}
.param fc4_first={floor(fccode/16)-2*floor(fccode/32)} fc4_next={floor(next_fccode/16)-2*floor(next_fccode/32)}
.param fc5_first={floor(fccode/32)-2*floor(fccode/64)} fc5_next={floor(next_fccode/32)-2*floor(next_fccode/64)}
.param fc6_first={floor(fccode/64)-2*floor(fccode/128)} fc6_next={floor(next_fccode/64)-2*floor(next_fccode/128)}
.param fc7_first={floor(fccode/128)-2*floor(fccode/256)} fc7_next={floor(next_fccode/128)-2*floor(next_fccode/256)}
vcode_change code_change 0 pwl(0 0 {code_change} 0 {code_change+10n} 1)
etz0 tz0s 0 vddd 0 {floor(tzcode/1)-2*floor(tzcode/2)}
etz1 tz1s 0 vddd 0 {floor(tzcode/2)-2*floor(tzcode/4)}
etz2 tz2s 0 vddd 0 {floor(tzcode/4)-2*floor(tzcode/8)}
etz3 tz3s 0 vddd 0 {floor(tzcode/8)-2*floor(tzcode/16)}
rtz0 tz0s tz0 1k
rtz1 tz1s tz1 1k
rtz2 tz2s tz2 1k
rtz3 tz3s tz3 1k
bfc0 fc0s 0 v = v(vddd)*({fc0_first}*(1 - v(code_change)) + {fc0_next}*v(code_change))
bfc1 fc1s 0 v = v(vddd)*({fc1_first}*(1 - v(code_change)) + {fc1_next}*v(code_change))
bfc2 fc2s 0 v = v(vddd)*({fc2_first}*(1 - v(code_change)) + {fc2_next}*v(code_change))
bfc3 fc3s 0 v = v(vddd)*({fc3_first}*(1 - v(code_change)) + {fc3_next}*v(code_change))
bfc4 fc4s 0 v = v(vddd)*({fc4_first}*(1 - v(code_change)) + {fc4_next}*v(code_change))
bfc5 fc5s 0 v = v(vddd)*({fc5_first}*(1 - v(code_change)) + {fc5_next}*v(code_change))
bfc6 fc6s 0 v = v(vddd)*({fc6_first}*(1 - v(code_change)) + {fc6_next}*v(code_change))
bfc7 fc7s 0 v = v(vddd)*({fc7_first}*(1 - v(code_change)) + {fc7_next}*v(code_change))
rfc0 fc0s fc0 1k
rfc1 fc1s fc1 1k
rfc2 fc2s fc2 1k
rfc3 fc3s fc3 1k
rfc4 fc4s fc4 1k
rfc5 fc5s fc5 1k
rfc6 fc6s fc6 1k
rfc7 fc7s fc7 1k
