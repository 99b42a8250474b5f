* trim_offset: OTA1 in offset mode over its 64 trim codes, one mismatch sample
* vref$suffix makes V_X and VCM (tap code 8); SUM is tied to V_X, so OTA1 runs
* open loop with both inputs on V_X and its output goes to the rail set by the
* sign of its offset plus trim. The code's bits follow the swept source Vcode
* (0..63) through B-sources; OUT carries C_I1 to V_X.
Vdd   VDD 0 {vdd}
Ib1   0 ib1 10u
Ib3   0 ib3 10u
Vtz   tz 0 0
Vt3   t3 0 {vdd}
Xref  VDD 0 vx vcm vt0 tz tz tz t3 ib1 vref$suffix
Vcode code 0 0
Bos0  os0 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Bos1  os1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bos2  os2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bos3  os3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bos4  os4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bos5  os5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Xo1   VDD 0 vx vx v1 ib3 os0 os1 os2 os3 os4 os5 ota1$suffix
Ci1   v1 vx {40p*cap_scale}
