* Randles electrode: 1 kOhm solution, 10 MOhm charge transfer, 1 nF double layer,
* plus 2 pF of pad and wiring at iin
rsol  vref   ecell 1k
rct   ecell  iin   10meg
cdl   ecell  iin   1n
cpad  iin    0     2p
