*-------------------------------------------------------------------------------
* behav_vcodiv.cir  Bench-only behavioural oscillator and divider
*-------------------------------------------------------------------------------
* Stands in for the ring and the divider while closing the inner loop; never
* part of spice/. The ring's tuning f(V_CTRL) is a pwl table (vctrl -> f_hz);
* the divider is a phase integrator counted in DIV cycles:
*     d(ph)/dt = f(V_CTRL) / ndiv,        ph(0) = ph0   (cycles)
* DIV is high while frac(ph) < 0.5, i.e. rises when ph crosses an integer and
* falls half a DIV period later. The square is shaped by a tanh of width set by
* tedge (10-90 % edge time, in seconds, converted through the phase slope), and
* leaves through rout (100 Ohm) like a real divider output.
* A phase step: at tstep the divider's phase falls by dph cycles (positive =
* DIV late), smoothly over some ttau; t0 is the segment's start, as time + t0.
* Ports: VDD VSS (supply, sets the DIV high level), VCTRL (input, cin to VSS:
* the bench gives the ring's own input load), DIV (output, 0..VDD).
* Params: tuning table v0,f0 v1,f1 v2,f2 (V, Hz), ndiv, ph0 (initial phase
* in DIV cycles, 0..1; DIV rises when ph0 + ph crosses an integer), tedge, rout,
* cin, dph, tstep, ttau, t0.
* Usage:  Xvco VDD 0 VCTRL DIV behav_vcodiv ndiv=19 ph0=0.25
*         (tuning table: .param fv0=.. etc., or override the defaults below)
*-------------------------------------------------------------------------------
.subckt behav_vcodiv VDD VSS VCTRL DIV ndiv=19 ph0=0.25 tedge=20p rout=100 tgate=0
+ cin=1f dph=0 tstep=1 ttau=0.1n t0=0
+ v0=0.15 f0=3.0e9 v1=0.35 f1=4.0e9 v2=0.55 f2=5.0e9
* Ring tuning: piecewise linear through (v0,f0) (v1,f1) (v2,f2), held flat
* beyond the ends; a B-source pwl() would need constant tables, so the three
* segments are written out and the params may be overridden per instance.
* The frequency node is in GHz (1 V = 1 GHz) to keep the matrix well scaled.
Bf fghz VSS V = '1e-9*(v(VCTRL,VSS) <= v1 ? f0 + (f1-f0)*(max(v(VCTRL,VSS),v0)-v0)/(v1-v0) : f1 + (f2-f1)*(min(v(VCTRL,VSS),v2)-v1)/(v2-v1))'
Cin VCTRL VSS {cin}
* Phase integrator: 1 nF charged by f/ndiv in GHz as amps holds the phase
* advanced since t = 0 in volts (1 V = one DIV cycle); amps, not gigamps, keep
* the source's internal node well scaled. The current is off at the operating
* point (time = 0), so ph starts at 0 with or without uic; ph0 is added below.
* A run continued with uic from a saved state sets tgate = -1, so the current
* flows from its first point and no phase is lost at the joint.
* Rph only gives the node a dc path (leak time constant 1e6 s).
Gph VSS ph cur = 'time > tgate ? v(fghz,VSS)/ndiv : 0'
Cph ph VSS 1n
Rph ph VSS 1e15
* The step as a tanh: no breakpoint; a bench puts it mid-way through DIV's low
* phase, so the phase moves well clear of an edge.
Bstep dstep VSS V = 'dph * 0.5 * (1 + tanh((time + t0 - tstep) / ttau))'
* Edge width in phase units: tedge (10-90 %) times the DIV rate; the tanh of
* the phase's distance from the nearest edge gives a 10-90 % time of tedge.
Bsq sq VSS V = 'v(VDD,VSS) * 0.5 * (1 + tanh(2.197 * sin(6.283185307 * (v(ph,VSS) + ph0 - v(dstep,VSS))) / (6.283185307 * tedge * 1e9 * v(fghz,VSS) / ndiv)))'
Rout sq DIV {rout}
.ends behav_vcodiv
