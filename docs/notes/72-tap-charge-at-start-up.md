# 72: the held start at slow sat at its row's limit; the trip string's tap capacitors made smaller, 1 pF (open: the ramp start got slower)

**Seen.** Held start at slow (held-start bench, `signoff sim`, slow, 2026-12-25, schematic):
499.2 us against the row's 500 us; typ 426.8 us, fast 158 us. In the variant with c1 at its
leakage point (a scratch copy of the bench: c1 left out of the `.ic`), the operating point
at slow no longer converged after leakcomp's replica mirror (design note 68: dynamic gmin,
true gmin and source stepping all failed, and the transient started from a core already at
1.27 V, 315.8 us, not a held start). Seeded with ra and rb at their held values (0.374 V, the
zero state's) it converged with c1 at 1.663 V (0.34 V below vdd, as in design note 69):
416.4 / 578.6 / 159 us at typ / slow / fast (same copy and date, schematic). Waveforms of
VB, e, t85, t105, vi, c2 and x at slow: the taps climb as one exponential from about 120 us
to 500 us, as design note 70 traced; in the c1 variant the start-up's second pull brings a
second overshoot and fall back, and the climb starts only at about 170 us.

**Tried** (held-start bench, scratch copies, 2026-12-25, schematic; settle time held state /
c1 at its leakage point, in us):

| Ct (each tap) | Cvi | typ | slow | fast |
|---|---|---|---|---|
| 2 pF (as built) | 2 pF | 426.8 / 416.4 | 499.2 / 578.6 | 158 / 159 |
| 1.5 pF | 2 pF | | 415 / 501.4 | |
| 1 pF | 2 pF | 309.4 / 337.8 | 341.6 / 428 | 171.8 / 173.8 |
| 0.75 pF | 2 pF | 282.2 / 318.4 | 311.4 / 394.8 | 177 / 179.4 |
| 0.5 pF | 2 pF | 358.6 / 407.2 | 283.8 / 362.4 | 174.6 / 177.4 |
| 3 x 3 um | 2 pF | | 449.2 / 495 | |
| 1 pF | 1 pF | 275.2 / 320.4 | 458.6 / 441.4 | 100.4 / 101 |
| 1 pF | 1.5 pF | | 373.4 / 403.8 | |
| 0.75 pF | 0.75 pF | | 409 / 513.8 | |

Below about 0.75 pF the fall back after the first overshoot (design note 69) sets the time,
not the taps; a smaller capacitor on vi moves where the start-up's second pull falls and made
slow worse. Also tried, not kept: a start-up NMOS (0.3/0.45 um, gate on the start-up's node
x) from VB to t85, so that M5's microamps charge the taps while the start-up is on (2 pF taps:
slow, c1 at its leakage point, 423.6 us; 1 pF taps: 373.4 us); the overshoot rose from 9 to
14-17 %, the held state's operating point no longer converged at slow, and the cell would
need a port on the string.

**Cause.** Design note 70: VREF lacks RP (I6 - I_RT1) until the taps are charged, and I6 is
IC alone (19 nA at slow). The charge is Ct x the tap voltage on each tap and Ch behind t85:
3.2 pC at slow with 2 pF taps, the time constant (2 Ct + Ch) (RT1 + RP) about 94 us at slow.

**First fix, not kept: 0.75 pF** (22.4 x 22.4 um cap_cmim, vi's 2 pF and the hold capacitors
unchanged). The charge at slow falls to about 1.3 pC and the time constant to about 40 us; a
tap's connection moves the tap by a quarter of its distance from VREF and recovers in 17 us.

| run (0.75 pF taps, 2026-12-25, schematic) | typ | slow | fast |
|---|---|---|---|
| held start, `signoff sim` (vref_settle_us) | 282.2 | 311.4 | 177 |
| held start, c1 at its leakage point (scratch copy, ra and rb seeded) | 318.4 | 394.8 | 179.4 |
| start-up bench, `signoff sim`: vref_settle_us (was 194 / 289 / 121) | 294.8 | 412.5 | 168.1 |
| start-up bench: sel_vref_dev_pct (was 0.055 / 0.035 / 0.098 %) | 0.0874 | 0.0627 | 0.1367 |
| start-up bench: cal_done_us | 1500.1 | 1500.1 | 1500.1 |
| start-up bench: vref_overshoot_pct | 36.95 | 24.91 | 26.81 |
| kick bench: vref_ripple_mv / vref_shift_mv / dvin_max_mv | 0.047 / 0.0014 / 0.0071 | stopped | 0.128 / 0.0004 / 0.0045 |
| trip bench: trips (C), input moved (mV) | 84.508 / 104.42, 0.018 | 85.741 / 105.75, 0.010 | not run |
| comp_noise: the sampled noise against kT/C (ratio; the deck's check 0.6 to 1.05) | | | 1.056: failed |

The kick bench at slow stopped at 405.7 us of its clocked run, 'timestep too small' at the
core's Q1a (with 2 pF at the same commit it ran: ripple 0.028 mV). At fast the sampled noise
at the inputs rose above kT/C of the hold capacitors (1.056 against 1.012 with 2 pF): with
less capacitance on the tap, more of the string's and M6's own noise reaches inp.

**Fix kept: 1 pF** (25.8 x 25.8 um cap_cmim; vi 2 pF and the hold capacitors unchanged): a
tap's connection moves the tap by a fifth of its distance from VREF and recovers in 21 us;
inn's RC (17 MOhm x 2.25 pF) is about twice inp's (17 MOhm x 1.25 pF). The comp_noise deck's
kT/C check now takes each side's capacitance (1.2565 and 2.2565 pF below 50 kHz).

| run (1 pF taps, `signoff sim`, 2026-12-25, schematic) | typ | slow | fast |
|---|---|---|---|
| held start (vref_settle_us) | 309.4 | 341.6 | 171.8 |
| start-up bench: vref_settle_us / sel_vref_dev_pct / cal_done_us | 294.3 / 0.080 / 1500.1 | 400.0 / 0.055 / 1500.1 | 173.6 / 0.128 / 1500.1 |
| kick bench: vref_ripple_mv / vref_shift_mv | 0.045 / 0.0009 | 0.056 / 0.0065 | 0.131 / 0.0003 |
| comp_noise (uV; sampled noise against kT/C) | 197.1 | 187.7 | 227.5 (1.035) |
| trip bench: trips (C) | see the CI run | see the CI run | 84.802 / 104.79 (input moved 0.012 mV) |

The held start keeps a margin of 32 % at slow and the ramp start (the specification's row)
20 %, against 0.2 % and 42 % with 2 pF.

**Open: the ramp start is slower.** Start-up bench at typ (a scratch copy of its deck with
e, the taps, c1 and c2 saved, to 700 us, 2026-12-25, schematic), 2 pF against 0.75 pF (1 pF lies between):

| t (us) | VB (V) | t85 (V) | c2 - c1 (V) |
|---|---|---|---|
| 30 | 0.993 / 0.951 | 0.509 / 0.828 | +0.461 / +0.176 |
| 60 | 0.794 / 1.035 | 0.564 / 0.715 | -0.236 / -0.266 |
| 150 | 0.990 / 1.050 | 0.745 / 0.893 | -0.072 / -0.050 |
| 300 | 1.023 / 1.032 | 0.845 / 0.871 | -0.012 / +0.007 |
| final | 1.023 | 0.850 | -0.003 |

In the ramp the first overshoot (VB 1.40 V at 15 us) runs the core at several times its
current; with 0.75 pF I6 then charges the taps past their final value (t85 0.83 V at 30 us,
0.90 V at 200 us, against 0.85 V), the string gives e more than I6 (I_RT1 > I6) and VREF comes
in from above, 2.6 % high at 150 us, as fast as the taps discharge through RT1 and the loop's
integrator brings c2 to c1. With 2 pF the same overshoot left the taps below their final
value and VREF came in from below. The start-up that brings VB in from below without the
overshoot (design notes on the overshoot and on the start-up from below) would remove both.

**Later: the figures with the NMOS leakcomp.** The 1 pF runs above were made with the
amplified PMOS leakcomp of design note 68, which was kept out of the IP afterwards. With
the NMOS mirror back and the taps at 1 pF, the CI run of 2026-12-25 (schematic) read: held
start 311.8 / 332 / 172 us, vref_settle 296 / 404 / 174 us, sel_change_vref 0.079 / 0.055 /
0.127 %, kick ripple 0.044 / 0.057 / 0.129 mV, comp_noise 197.1 / 187.6 / 227.5 uV, trips
unchanged (84.51 / 104.42, 85.74 / 105.75, 84.80 / 104.79 C), loop_pm 64.6 to 91.0 deg.
