* Segmented 1:1 balun, lumped model
* The specification's model of the three-segment interleaved winding, not a circuit: the
* primary is two coupled halves around the centre tap ct, and each winding's series
* resistance stands for its loss at exactly 4.5 GHz (R = 2 pi f L / Q).

.subckt balun_seg p1 p2 ct s1 s2
.param f0 = 4.5e9
.param lp = 0.46e-9 ls = 0.45e-9 qp = 10.44 qs = 11.13 kps = 0.72

* split primary
* The halves' mutual coupling is not given by the specification. 0.5 is taken for a
* centre-tapped octagon; the differential Lp, Ls, k and Q do not depend on it.
.param khalf = 0.5
.param lhalf = {lp / (2 * (1 + khalf))}
.param khs = {kps * sqrt((1 + khalf) / 2)}
.param rp = {2 * 3.14159265358979 * f0 * lp / qp}
.param rs = {2 * 3.14159265358979 * f0 * ls / qs}

* primary halves
lp1 p1 np1 {lhalf}
rp1 np1 ct {rp / 2}
lp2 ct np2 {lhalf}
rp2 np2 p2 {rp / 2}

* secondary
ls1 s1 ns1 {ls}
rs1 ns1 s2 {rs}

* couplings
kp12 lp1 lp2 {khalf}
kp1s lp1 ls1 {khs}
kp2s lp2 ls1 {khs}
.ends balun_seg
