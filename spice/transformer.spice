* Oscillator transformer

* Four coupled pi-model coils. Each winding is two halves around its centre tap with
* khalf between them; a ring couples to each half with kp*sqrt((1+khalf)/2), which is
* kp to the whole winding. Series resistance sets Q at fq, the shunt capacitors are the
* coil's capacitance to substrate. Rings are not coupled to each other.
.subckt transformer p1p p1n p2p p2n rap ran rbp rbn ct1 ct2 vss
+ l1=1n l2=1n la=0.5n lb=0.5n kp=0.27 k12=0 khalf=0.6 q=10 fq=6e9
+ c1sub=30f c2sub=30f casub=15f cbsub=15f

.param l1half={l1/(2*(1+khalf))}
.param l2half={l2/(2*(1+khalf))}
.param r1half={3.14159265*fq*l1/q}
.param r2half={3.14159265*fq*l2/q}
.param ra={6.2831853*fq*la/q}
.param rb={6.2831853*fq*lb/q}
.param kring={kp*sqrt((1+khalf)/2)}
.param kwinding={k12*(1+khalf)/2}

* primary, p1p to ct1 to p1n
L1a p1p n1a {l1half}
R1a n1a ct1 {r1half}
L1b ct1 n1b {l1half}
R1b n1b p1n {r1half}
C1p p1p vss {c1sub}
C1n p1n vss {c1sub}

* secondary, p2p to ct2 to p2n
L2a p2p n2a {l2half}
R2a n2a ct2 {r2half}
L2b ct2 n2b {l2half}
R2b n2b p2n {r2half}
C2p p2p vss {c2sub}
C2n p2n vss {c2sub}

* ring A
LA rap nra {la}
RA nra ran {ra}
CAp rap vss {casub}
CAn ran vss {casub}

* ring B
LB rbp nrb {lb}
RB nrb rbn {rb}
CBp rbp vss {cbsub}
CBn rbn vss {cbsub}

* halves of each winding
K1 L1a L1b {khalf}
K2 L2a L2b {khalf}

* primary to secondary
K12aa L1a L2a {kwinding}
K12ab L1a L2b {kwinding}
K12ba L1b L2a {kwinding}
K12bb L1b L2b {kwinding}

* ring A, +kp to both windings
KA1a LA L1a {kring}
KA1b LA L1b {kring}
KA2a LA L2a {kring}
KA2b LA L2b {kring}

* ring B, +kp to the primary and -kp to the secondary
KB1a LB L1a {kring}
KB1b LB L1b {kring}
KB2a LB L2a {-kring}
KB2b LB L2b {-kring}
.ends transformer
