* Differential attenuator into an ideal 1:1 transformer

* inp, inn: differential input; out: single-ended output
.subckt atten inp inn out rs=25 rp=100
* series legs and shunt
rsp inp p {rs}
rsn inn n {rs}
rpar p n {rp}
* ideal 1:1 transformer: the secondary copies the primary voltage,
* the primary carries the secondary current sensed by vsense
esec x 0 p n 1
vsense x out dc 0
fpri p n vsense 1
.ends
