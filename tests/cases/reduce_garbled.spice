* bg_core, an extraction cut short: a capacitor line without its value
.subckt bg_core ra t85 vss
X0 ra t85 vss rhigh l=61u w=0.5u b=0
C0 ra vss
.ends bg_core
