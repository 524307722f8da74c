* Synthetic coupled pair, unlike either balun winding

* Each winding's series resistance is its loss at exactly 4.5 GHz (R = 2 pi f L / Q).
.subckt zpair a b
.param f0 = 4.5e9
.param lone = 1.3e-9 qone = 6 ltwo = 0.8e-9 qtwo = 17 kpair = 0.35
.param rone = {2 * 3.14159265358979 * f0 * lone / qone}
.param rtwo = {2 * 3.14159265358979 * f0 * ltwo / qtwo}

* winding 1
l1 a n1 {lone}
r1 n1 0 {rone}

* winding 2
l2 b n2 {ltwo}
r2 n2 0 {rtwo}

k12 l1 l2 {kpair}
.ends
