* ls_up: 1.2 V -> 2.2 V level shifter, no static current.
*   in (vddl domain) -> out (vdd domain) follows in; outb is its inverse.
* Cross-coupled hv PMOS loads with hv NMOS pull-downs; the pull-downs are driven by
* in and by its inverse from a small inverter on vddl (sg13_lv). The NMOS must win
* against the PMOS with only vddl on its gate (1.08 V at the slow corner, 0 C), so the
* NMOS are wide and short and the PMOS narrow and long (ratio about 1:20 in W/L).
.subckt ls_up in out outb vddl vdd vss
* input inverter on vddl (lv devices: only 1.2 V on them)
Xin  inb in vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Xip  inb in vddl vddl sg13_lv_pmos w=0.6u  l=0.13u ng=1
* pull-downs (hv: their drains swing to 2.2 V); in high pulls outb low
Xn1  outb in  vss vss sg13_hv_nmos w=2u   l=0.45u ng=1
Xn2  out  inb vss vss sg13_hv_nmos w=2u   l=0.45u ng=1
* cross-coupled loads, weak
Xp1  outb out  vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
Xp2  out  outb vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
* estimated wire loads
Cwo  out  vss 2f
Cwob outb vss 2f
.ends ls_up
