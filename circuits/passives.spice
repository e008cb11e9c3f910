* series resistances are fixed at the value that gives the stated q at 9 GHz,
* so the dc resistance of every winding equals its 9 GHz resistance

.subckt coil a b gnd l=1n q=15 cw=15f
* winding
L1 a m {l}
R1 m b {2*3.14159265*9e9*l/q}
* winding to substrate, cw per nH, split over both ends
C1 a gnd {cw*l/2e-9}
C2 b gnd {cw*l/2e-9}
.ends

.subckt xfmr p1 p2 ct s1 s2 gnd lp=1n ls=1n k=0.75 kpp=0.3 q=12 cps=40f cpg=20f csg=20f
* primary halves, both written in the direction of differential current p1 to ct to p2
Lp1 p1 p1m {lp/(2*(1+kpp))}
Rp1 p1m ct {2*3.14159265*9e9*lp/(2*q)}
Rp2 ct p2m {2*3.14159265*9e9*lp/(2*q)}
Lp2 p2m p2 {lp/(2*(1+kpp))}
* secondary, s1 in phase with p1
Ls s1 s1m {ls}
Rs s1m s2 {2*3.14159265*9e9*ls/q}
* coupling
* the halves in series aiding give lp and k*sqrt(lp*ls) to the secondary.
* the matrix stays positive definite for k below 1 and kpp between -1 and 1.
Kpp Lp1 Lp2 {kpp}
Kp1 Lp1 Ls {k*sqrt((1+kpp)/2)}
Kp2 Ls Lp2 {k*sqrt((1+kpp)/2)}
* interwinding, hot ends facing, so common-mode rejection is finite
C1 p1 s1 {cps/2}
C2 p2 s2 {cps/2}
* winding to substrate
C3 p1 gnd {cpg}
C4 p2 gnd {cpg}
C5 s1 gnd {csg}
C6 s2 gnd {csg}
.ends
