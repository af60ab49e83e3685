* tempco (small): a supply, the comparator's two bias loads and a walk over temperature
vdd vdd 0 DC 2.2
rbc vdd ib_cmp 20meg
rbt vdd ib_trim 40meg
xnbc ib_cmp  ib_cmp  0 0 sg13_hv_nmos w=1u l=4u
xnbt ib_trim ib_trim 0 0 sg13_hv_nmos w=1u l=4u
cw_ibc ib_cmp 0 5f
.control
op
print v(ib_cmp) v(ib_trim)
.endc
.end
