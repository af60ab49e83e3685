* ls_dn: 2.2 V -> 1.2 V level shifter, non-inverting overall (cmp = 1 stays 1).
* An hv inverter on vddl takes the 2.2 V input (its gates see 2.2 V, so hv devices;
* with in at vdd the hv PMOS has VGS = +1 V and is firmly off, so no static current),
* then an lv inverter on vddl restores the polarity and the edge.
.subckt ls_dn in out vdd vddl vss
Xn1 mid in  vss  vss  sg13_hv_nmos w=0.3u l=0.45u ng=1
Xp1 mid in  vddl vddl sg13_hv_pmos w=0.6u l=0.4u  ng=1
Xn2 out mid vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp2 out mid vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
* estimated wire loads
Cwm mid vss 1f
Cwo out vss 2f
.ends ls_dn
