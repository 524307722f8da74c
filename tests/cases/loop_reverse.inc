* Transconductance loop with a reverse path from x back to the input

* gate: input node; ret: return node
.subckt loopnet gate ret gm=20m rb=1k cb=1p rx=1k cx=0.5p rf=500 ra=2k rr=5k
rb gate 0 {rb}
cb gate 0 {cb}
gm x 0 gate 0 {gm}
rx x 0 {rx}
cx x 0 {cx}
rfb x ret {rf}
ra ret 0 {ra}
* reverse path: couples x back to the input, so the opening is bilateral both ways
rr gate x {rr}
.ends
