* static trim pins from the parameters tzcode and fccode: a chip driver on vddd behind 1 kOhm
etz0 tz0s 0 vddd 0 {floor(tzcode/1)-2*floor(tzcode/2)}
etz1 tz1s 0 vddd 0 {floor(tzcode/2)-2*floor(tzcode/4)}
etz2 tz2s 0 vddd 0 {floor(tzcode/4)-2*floor(tzcode/8)}
etz3 tz3s 0 vddd 0 {floor(tzcode/8)-2*floor(tzcode/16)}
rtz0 tz0s tz0 1k
rtz1 tz1s tz1 1k
rtz2 tz2s tz2 1k
rtz3 tz3s tz3 1k
efc0 fc0s 0 vddd 0 {floor(fccode/1)-2*floor(fccode/2)}
efc1 fc1s 0 vddd 0 {floor(fccode/2)-2*floor(fccode/4)}
efc2 fc2s 0 vddd 0 {floor(fccode/4)-2*floor(fccode/8)}
efc3 fc3s 0 vddd 0 {floor(fccode/8)-2*floor(fccode/16)}
efc4 fc4s 0 vddd 0 {floor(fccode/16)-2*floor(fccode/32)}
efc5 fc5s 0 vddd 0 {floor(fccode/32)-2*floor(fccode/64)}
efc6 fc6s 0 vddd 0 {floor(fccode/64)-2*floor(fccode/128)}
efc7 fc7s 0 vddd 0 {floor(fccode/128)-2*floor(fccode/256)}
rfc0 fc0s fc0 1k
rfc1 fc1s fc1 1k
rfc2 fc2s fc2 1k
rfc3 fc3s fc3 1k
rfc4 fc4s fc4 1k
rfc5 fc5s fc5 1k
rfc6 fc6s fc6 1k
rfc7 fc7s fc7 1k
