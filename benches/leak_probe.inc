* leak_probe: the leakage that the real devices put into VB, measured on copies
* (measurement only, not part of the IP). Unity voltage-controlled sources copy the
* real collector, base and supply voltages onto probe nodes, so the probes load no node
* of the circuit. Q1's 16 devices and Q2's 128 emitters (as 16 of Nx=8) are copied cut off
* (base tied to emitter, VBE = 0): in the kit's VBIC model the collector-base current
* depends on VBC alone, so they carry the real devices' collector-base leakage at the real
* reverse bias. M5 is copied with its gate at the supply (off) and source and drain both on
* the VB copy: no channel current, two equal junctions, so half its current is M5's
* drain-well leakage.
*   i(vprq): Q1 + Q2 collector-base leakage pushed into VB
*   i(vprm): two drain-well junctions of M5's size at VB
Eprc1 prc1 0 c1 0 1
Eprc2 prc2 0 c2 0 1
Eprvb prvb 0 vb 0 1
Eprdd prdd 0 vdd 0 1
Vprq pbq prvb DC 0
Vprm pbm prvb DC 0
xpq1_1 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_2 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_3 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_4 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_5 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_6 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_7 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_8 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_9 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_10 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_11 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_12 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_13 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_14 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_15 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq1_16 prc1 pbq pbq 0 npn13G2 Nx=1 selft=0
xpq2_1 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_2 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_3 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_4 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_5 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_6 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_7 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_8 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_9 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_10 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_11 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_12 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_13 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_14 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_15 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpq2_16 prc2 pbq pbq 0 npn13G2 Nx=8 selft=0
xpm5 pbm prdd pbm prdd sg13_hv_pmos w=0.67u l=40u
