* Nitrel top

* amplifier with its loops open
* The shunt-feedback loop (fp-gp, fn-gn) and the vbi servo (so-sg) are ports here, so the
* loop bench can break them; nitrel below closes both.
.subckt nitrel_open vdd vss inp inn rfout rfgnd iref rng fp fn gp gn so sg
xbias vdd vss iref rng vca vbi vba vbb icas so sg nitrel_bias
xcas vdd vss icas vca nitrel_cas
xinp vdd vss inp inn gp gn fp fn dp dn vbi nitrel_inp
xout vss dp dn vba vbb vca outp outn nitrel_out
* the secondary returns through its own pin, beside rfout
xbalun outp outn vdd rfout rfgnd balun_seg

* wire loads, estimated
* 100 um of metal 4 from the core's drains to the balun's ports
cwbp outp vss 15f
cwbn outn vss 15f
.ends nitrel_open

.subckt nitrel vdd vss inp inn rfout rfgnd iref rng
xcore vdd vss inp inn rfout rfgnd iref rng gp gn gp gn sg sg nitrel_open
.ends nitrel
