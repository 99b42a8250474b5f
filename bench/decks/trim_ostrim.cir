* trim_ostrim: OTA1's offset at each of its 64 trim codes
* vref makes V_X (tap code 8); OTA1 is a unity follower on V_X, so OUT settles
* at SUM's balance point, V_X plus the offset with the trim. The code's bits
* follow the swept source Vcode (0..63) through B-sources.
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib3   0 ib3 10u
Vtz   tz 0 0
Vt3   t3 0 {vdd}
Xref  VDD 0 vx vcm vt0 tz tz tz t3 ib1 vref
Vcode code 0 0
Bos0  os0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bos1  os1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bos2  os2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bos3  os3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bos4  os4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bos5  os5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Xo1   VDD 0 vx out out ib3 os0 os1 os2 os3 os4 os5 ota1
Cl    out 0 2p
