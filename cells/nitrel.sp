* Nitrel top

* drain loads
* What the top hangs on the output drains besides the core and the balun, in a cell of its
* own so the model's output-stack run can load the core with it.
.subckt nitrel_drains outp outn vss

* wire loads, estimated
* 100 um of metal 4 from the core's drains to the balun's ports
cwbp outp vss 15f
cwbn outn vss 15f

* common-mode damper at the drains
* The drains' common mode rings with the balun halves' leakage inductance near 26 GHz,
* damped only by the core: the first drawn core oscillated there, and the mirrored one
* kept a damping ratio of 0.010 (bench corecm). Differential current cancels at cmd, so
* the tank sees only the MIMs' 0.13 pF a side. R at the kit's least length, about
* 100 ohm with its heads, in series with the two MIMs' 23 ohm at 26 GHz in common mode:
* the damping ratio reads 0.054 at worst (ss_hot_rch, bench corecm, with the trim drawn).
xcdp outp cmd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdn outn cmd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrcd cmd vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
.ends nitrel_drains

* amplifier with its loops open
* The shunt-feedback loop (fp-gp, fn-gn) and the vbi servo (so-sg) are ports here, so the
* loop bench can break them; nitrel below closes both.
.subckt nitrel_open vdd vssi vsso inp inn rfout rfgnd iref rng trim3 trim2 trim1 trim0
+ fp fn gp gn so sg
* The input stage and the bias lines return through vssi, the output stage through
* vsso, so the output's class-A current does not bounce the input pair's sources.
xbias vdd vssi iref rng vca vbi vba vbb icas so sg
+ trim3 trim2 trim1 trim0 tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0 nitrel_bias
xcas vdd vssi icas vca nitrel_cas
xinp vdd vssi inp inn gp gn fp fn dp dn vbi nitrel_inp
xout vsso dp dn vba vbb vca outp outn tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0 nitrel_out
* the secondary returns through its own pin, beside rfout
xbalun outp outn vdd rfout rfgnd balun_seg

* damped decoupling of the output stage's supply loop
* 98 pF from vdd to vsso behind 3.2 ohm. Before the drains' common-mode damper,
* the split grounds without it still oscillated at ff_cold with vssi's bond beside vsso's
* (k = 0.4): at 1 nH with no substrate path, at 2 nH with the 20 ohm below; the mutual
* inductance brought the output's current back onto vssi. With the damper and the present
* input stage, bench pkg stays quiet without it (envelope ratio 0.05 at most, ss_cold with
* 0.5 nH bonds), and so it does with vssi and vsso joined; on the 1 nH package the gain,
* S11 and K move by under 0.01 dB and 1 % without it (bench pkgsp; scratch copies,
* 2026-12-25). It stays for the supply's own noise, which no bench here drives.
xdec vdd vsso nitrel_dec

* drain loads outside the core: wires and the common-mode damper
xdrains outp outn vsso nitrel_drains

* substrate between the two ground domains' taps, estimated
* 20 ohm; bench pkg also passed at ff_cold with this path open and with it shorted
rsub vssi vsso 20
.ends nitrel_open

.subckt nitrel vdd vssi vsso inp inn rfout rfgnd iref rng trim3 trim2 trim1 trim0
xcore vdd vssi vsso inp inn rfout rfgnd iref rng trim3 trim2 trim1 trim0 gp gn gp gn sg sg
+ nitrel_open
.ends nitrel
