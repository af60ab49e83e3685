* A small stand-in for the kit's resistor models: only the declarations kit_default reads.
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 rzspec=4.5e-6
R1 1 2 r=1
.ends rsil
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 b=0 m=1
+kappa=1.85
+rzspec=80e-6
+cax=90e-18
R1 1 2 r=1
.ends rhigh
