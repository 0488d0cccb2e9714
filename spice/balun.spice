* lumped transformer balun, bench-side model only
* Dot convention: P1 and S1 are dotted, so V(S1)-V(S2) is in phase with V(P1)-V(P2) at low frequency.
* Primary lp, secondary ls end to end with its centre tap at SCT. Caps are total values, drawn as square cmim.
.subckt balun P1 P2 S1 SCT S2 lp=1n ls=1n cp=0.66p cs=0.25p
Xcoils P1 P2 S1 SCT S2 balun_coils lp={lp} ls={ls}

* tuning
XCP P1 P2 cap_cmim w={sqrt(cp/1.5e-15)*1e-6} l={sqrt(cp/1.5e-15)*1e-6}
XCS S1 S2 cap_cmim w={sqrt(cs/1.5e-15)*1e-6} l={sqrt(cs/1.5e-15)*1e-6}
.ends balun

* coupled windings with their loss, Q = 10 at 5.8 GHz
.subckt balun_coils P1 P2 S1 SCT S2 lp=1n ls=1n
.param kc=0.8
.param kab=0.8
.param wq={2*3.14159265*5.8e9/10}
.param lh={ls/(2*(1+kab))}

* primary
Lpri P1 pm {lp}
Rpri pm P2 {wq*lp}

* secondary halves, one Q for the whole winding
Lsa S1 sa {lh}
Rsa sa SCT {wq*ls/2}
Lsb SCT sb {lh}
Rsb sb S2 {wq*ls/2}

* Each half couples to the primary at kc*sqrt((1+kab)/2), so that the primary and the whole
* secondary couple at kc. Coupling every pair at kc would give 0.843.
Kpa Lpri Lsa {kc*sqrt((1+kab)/2)}
Kpb Lpri Lsb {kc*sqrt((1+kab)/2)}
Kab Lsa Lsb {kab}
.ends balun_coils
