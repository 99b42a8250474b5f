* noise_outer_ct_switch: C_T's transfer path as a filter on V_TB
* A copy of fv_conv's C_T a-plate switch pair and C_T, the switch on (RPT at
* VDD, RPTB at VSS), the b-plate held at VSS as the common gate holds it. V_TB
* is an ideal VDD/2 source with ac 1; |v(at)| is the filter the sample sees.
$cell
Vdd VDD 0 {vdd}
Vtb vtb 0 {vdd/2} ac 1
Vg  rpt 0 {vdd}
Vgb rptb 0 0
Xct VDD 0 vtb at rpt rptb 0 noise_ct_path
