# PFD and pump: charge of the wrong sign at -5 ps

**Symptom.** At zero phase error the PFD and pump delivered a net +26 aC a cycle (tt),
about +5 ps of I_cp, so a DIV edge 5 ps early still gave a positive charge and
`pfd_gain_ok` was 0. At ss_0p665v_125c the offset was +4 ps after a first fix.

**Cause.** Two timing asymmetries. UPB and DNB came from the PFD's internal state inverter,
which also drives the hold and reset gates, so they lagged UP and DN by 5 ps; the up side
switches from UP and the down side from DNB, so their on-times differed. The lvt PMOS and
NMOS steering switches also reach their thresholds at different points of their gate edges.

**Fix.** UPB and DNB now come from a dedicated, lightly loaded inverter (skew below 1 ps),
the down switches are slvt and the up switches rvt. The zero-error charge is now within
about 2 ps of I_cp at all three corners and the sign test passes for +-5, +-20 and +-100 ps.
A static phase offset of this size stays in lock; it is not trimmed.
