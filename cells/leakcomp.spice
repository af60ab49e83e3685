* leakcomp: takes the leakage of bg_core's cut-off replica sets and sinks one set's copy
* from VB. Set B's leakage (collector-base of Q1b, Q2b; M5a's drain-well) flows INTO rb;
* the diode ML2 takes it to vss, and ML3, its copy, sinks the same current out of vb,
* where the real collector-base and drain-well leakage of Q1, Q2 and M5 flows in.
* Set A on ra is taken by ML1 alike, so both sets sit at the same bias.
* No bias current of its own: every device carries leakage only.
* sg13_hv_nmos, L = 10 um: long, so that the sink's VDS (about VREF) against the
* diode's (about 0.2 V) changes the copy little, and the zero-VGS current stays in fA.
* At 125 C it takes 103 to 106 % of the leakage into VB (0.16 to 0.18 nA; tempco at
* gmin 1e-15 S, design note 11). The specification names a PMOS replica mirror; PMOS
* devices with no bias of their own do not copy (design note 14), so this NMOS mirror
* stands until the amplified PMOS version is built.
.subckt leakcomp ra rb vb vdd vss
xml1 ra ra vss vss sg13_hv_nmos w=1u l=10u
xml2 rb rb vss vss sg13_hv_nmos w=1u l=10u
xml3 vb rb vss vss sg13_hv_nmos w=1u l=10u
.ends leakcomp
