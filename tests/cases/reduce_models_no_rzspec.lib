* A resistor model library whose rhigh declares no rzspec (rsil's must not be taken).
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 b=0 m=1
+kappa=1.85
R1 1 2 r=1
.ends rhigh
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 rzspec=4.5e-6
R1 1 2 r=1
.ends rsil
