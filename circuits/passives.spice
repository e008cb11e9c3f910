* winding loss
* each winding is a dc resistance, a coupled inductance and two parallel r-l sections. the sections
* raise the series resistance in proportion to frequency, so q stays within 1% of its 9 GHz value
* from 6 to 27 GHz. the dc resistance is 0.26 of the 9 GHz resistance.

.subckt coil a b gnd l=1n q=15 cw=15f
.param rnom={56.549e9*l/q}
.param lskin={rnom*(0.92/54.664e9/(1+(9/8.7)**2)+6.0/263.894e9/(1+(9/42)**2))}
L0 a m0 {l-lskin}
R0 m0 m1 {0.26*rnom}
R1 m1 m2 {0.92*rnom}
L1 m1 m2 {0.92*rnom/54.664e9}
R2 m2 b {6.0*rnom}
L2 m2 b {6.0*rnom/263.894e9}

* winding to substrate, cw per nH, split over both ends
C1 a gnd {cw*l/2e-9}
C2 b gnd {cw*l/2e-9}
.ends

.subckt xfmr p1 p2 ct s1 s2 gnd lp=1n ls=1n k=0.75 kpp=0.3 q=12 cps=40f cpg=20f csg=20f
* k, kpp and q hold at 9 GHz, where the loss sections add the inductance lskin to each winding
.param rhalf={56.549e9*lp/(2*q)}
.param rsec={56.549e9*ls/q}
.param shalf={rhalf*(0.92/54.664e9/(1+(9/8.7)**2)+6.0/263.894e9/(1+(9/42)**2))}
.param ssec={rsec*(0.92/54.664e9/(1+(9/8.7)**2)+6.0/263.894e9/(1+(9/42)**2))}
.param lhalf={lp/(2*(1+kpp))}
.param lphalf={lhalf-shalf}
.param lpsec={ls-ssec}

* primary halves, both written in the direction of differential current p1 to ct to p2
Lp1 p1 p1a {lphalf}
Rp1 p1a p1b {0.26*rhalf}
Rp1s p1b p1c {0.92*rhalf}
Lp1s p1b p1c {0.92*rhalf/54.664e9}
Rp1t p1c ct {6.0*rhalf}
Lp1t p1c ct {6.0*rhalf/263.894e9}
Rp2t ct p2c {6.0*rhalf}
Lp2t ct p2c {6.0*rhalf/263.894e9}
Rp2s p2c p2b {0.92*rhalf}
Lp2s p2c p2b {0.92*rhalf/54.664e9}
Rp2 p2b p2a {0.26*rhalf}
Lp2 p2a p2 {lphalf}

* secondary, s1 in phase with p1
Ls s1 s1a {lpsec}
Rs s1a s1b {0.26*rsec}
Rss s1b s1c {0.92*rsec}
Lss s1b s1c {0.92*rsec/54.664e9}
Rst s1c s2 {6.0*rsec}
Lst s1c s2 {6.0*rsec/263.894e9}

* coupling
* only Lp1, Lp2 and Ls couple, so their coefficients are raised to give kpp between the halves and
* k*sqrt(lp*ls) to the secondary at 9 GHz. the matrix stays positive definite for k up to about 0.85.
Kpp Lp1 Lp2 {kpp*lhalf/lphalf}
Kp1 Lp1 Ls {k*sqrt(lp*ls)/(2*sqrt(lphalf*lpsec))}
Kp2 Ls Lp2 {k*sqrt(lp*ls)/(2*sqrt(lphalf*lpsec))}

* interwinding, hot ends facing, so common-mode rejection is finite
C1 p1 s1 {cps/2}
C2 p2 s2 {cps/2}

* winding to substrate
C3 p1 gnd {cpg}
C4 p2 gnd {cpg}
C5 s1 gnd {csg}
C6 s2 gnd {csg}
.ends
