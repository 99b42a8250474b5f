# Outer loop gain 1.6 times the plan after the common-gate packets

**Symptom.** With the converter's V_T slope taken from the shift bench (2.41 fC
per mV of V_T at tt) the loop model, measured by injection, gave an outer
bandwidth of 1.45 MHz and 2.6 dB of peaking at tt, against 0.5 to 1.0 MHz and
1.5 dB. K_oeq / N came out at 164 MHz/V where the plan has 100 MHz/V. The
model had hidden this until then, because it took C_T as Q_T / V_T, which is
0.6 of the slope once the REF packet ends on a fixed level.

**Cause.** The common-gate converter's packets are C_D (V_X - 0.2 VDD), 0.6 of
the first converter's C_D V_X, while C_T stayed at 0.14 C_D. The outer loop's
gain goes as C_T over the packet, so it rose by the same 1.6 times.

**Fix.** C_T is 1.7 pF (0.085 C_D) and C_F 17.548 pF, so C_F + C_T and the
balance at V_TB = V_X are unchanged; their a-plate switches are resized with
them. The model's C_T is now the shift bench's slope (`conv_vt_slope_fc_per_mv`).
The residual charge slope of the converter still has the destabilising sign,
which the same model turns into peaking above the limit
(`conv-common-gate-long.md`).

Run: the model bench's block runs at tt (schematic), the model fitted to them
with the measured slope; the validation run of `signoff run` gives the figures
after the change.
