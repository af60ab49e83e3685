* bg_core, a small extraction: a chain of three rhigh units from ra to t85, a dummy,
* two parallel pmos, couplings over and under 1 fF and a floating net
.subckt bg_core ra t85 vdd vss
X0 ra n1 vss rhigh l=61u w=0.5u b=0
X1 n1 n2 vss rhigh l=61u w=0.5u b=0
X2 n2 t85 vss rhigh l=61u w=0.5u b=0
X3 vss vss vss rhigh l=61u w=0.5u b=0
X4 ra ra vdd vdd sg13_hv_pmos w=0.67u l=40u
X5 ra ra vdd vdd sg13_hv_pmos w=0.67u l=40u
C0 n1 vss 2f
C1 n2 vss 4f
C2 ra t85 0.5f
C3 ra vdd 3f
C4 fl vss 1.5f
Rfloat0 fl 0 1e15
.ends bg_core
