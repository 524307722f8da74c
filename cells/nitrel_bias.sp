* Nitrel bias lines

* six copies of the input pair's load in series
* 960 ohm; ten of these make the 60x copy (9.6 kohm) that tracks the load's spread
.subckt nitrel_bias_load6 top bottom vss
xr1 top t1 vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.54
xr6 t5 bottom vss sky130_fd_pr__res_high_po w=5.73 l=1.54
.ends nitrel_bias_load6

* one trim bit's drivers
* tg follows the pin through two inverters, and gates the core's switch (up to 320 um of
* gate, static). tb, the switch sides' bias, is vss when the unit is on and vmid when it
* is off, through a transmission gate: vmid sits mid-rail, where neither device alone
* passes it well at 1.71 V and -40 C. Minimum devices: nothing here switches at speed.
.subckt nitrel_bias_trimbit trim tg tb vmid vdd vss
xmn1 nb trim vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 nb trim vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 tg nb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 tg nb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn vmid nb tb vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp vmid tg tb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpull tb tg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nitrel_bias_trimbit

.subckt nitrel_bias vdd vss iref rng vca vbi vba vbb icas so sg
+ trim3 trim2 trim1 trim0 tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0
* Every current is a ratio of iref and no loop biases itself, so the block needs no start-up
* path. The servo's output so and the replica's gate line sg are joined outside.

* reference input and NMOS mirror
* 20 uA fingers, L = 2 um: the sinks' drains sit 0.4 V below the diode at ss_cold
xmnref iref iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=40 nf=5 ad=6.96 as=6.96 pd=17.74 ps=17.74
* 100 uA into the reference string
xmnstr rstr iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=40 nf=5 ad=6.96 as=6.96 pd=17.74 ps=17.74
* 80 uA into the PMOS mirror's diode: four fingers, twice the first build's, so the diode
* (the mirror's largest mismatch term) has twice the area and the sink twice its own
xmnpd pd iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* 40 uA tail of the servo amplifier
xmntail tail iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16

* PMOS mirror
* 5 uA fingers of 2 um at L = 0.5 um: the current density of the first build's 4 um fingers,
* split so that a ratio can move in 3 % steps. At L = 1 um the mirror's 4.6 pF of gate took
* 130 ns to slew on the diode's 40 uA and held vca back after power-up.
* The diode is the mirror's largest mismatch term, common to every line (alone, 0.63 mA of
* sigma in the supply current at 4 fingers, against 1.33 mA with all mismatch, 30 samples):
* 16 fingers at 80 uA halve its variance and slew the mirror's gate twice as fast.
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
* 150 uA into the vba replica: 30 fingers, 12 % under the first build's 170 uA. One replica
* finger sets each segment and its spread is copied 100 times, so the output pair's current
* (about 30 mA) has to sit low enough for mean + 3 sigma of the supply current over
* mismatch to stay under 48 mA; at 160 uA one of four sets of 10 samples read 47.7 mA.
* With the input pair at 60 fingers, 31 fingers (155 uA) read 48.5 mA in the row's set
* (44.15 mA nominal); 30 fingers give 43.2 mA and cost about 0.1 dB of P1dB.
xmpa dra pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=30 ad=8.70 as=9.28 pd=8.70 ps=13.28
* 150 uA into the vbb replica
xmpb drb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=60 nf=30 ad=8.70 as=9.28 pd=8.70 ps=13.28

* icas source: its own low-density pair
* xmpc's drain is vca, 0.21 V under vdd at 1.71 V. On pd's 5 uA fingers (Vdsat 0.205 V at
* ss_hot) it sat 0.016 V from triode and vca followed vdd; at 0.6 uA a finger its Vdsat is
* 0.095 V there (row cas_source_headroom). Below that density Vdsat falls little (weak
* inversion: 0.087 V at 0.5 uA) and the larger gate delays vca after power-up.
* L = 0.5 um as the block's mirror: at 0.35 um vca moved 40 % more over the supply, and the
* gate charge per Vdsat grows as L squared, so a longer L slews too late.
* 40 uA into the pair's diode: two 20 uA fingers of the iref mirror. The gate (about 2 pF)
* slews 0.9 V on it after power-up, so icas starts about 20 ns later than from pd.
xmnpc pc iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* diode: 60 fingers of 2 um, 0.67 uA each
xmpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=120 nf=60 ad=17.4 as=17.98 pd=17.4 ps=21.98
* 270 uA into icas at tt: 440 fingers, 7.3 times the diode, as a finger carries about 8 %
* less at the mirror's 0.2 to 0.44 V of Vds than at the diode's 0.9 V
xmpc icas pc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=880 nf=440 ad=127.6 as=128.18 pd=127.6 ps=132.18

* reference string: vdd - 100 uA x 9.6 kohm
xsr1 vdd sr1 vss nitrel_bias_load6
xsr2 sr1 sr2 vss nitrel_bias_load6
xsr3 sr2 sr3 vss nitrel_bias_load6
xsr4 sr3 sr4 vss nitrel_bias_load6
xsr5 sr4 sr5 vss nitrel_bias_load6
xsr6 sr5 tapref vss nitrel_bias_load6
xsr7 tapref sr7 vss nitrel_bias_load6
xsr8 sr7 sr8 vss nitrel_bias_load6
xsr9 sr8 sr9 vss nitrel_bias_load6
xsr10 sr9 rstr vss nitrel_bias_load6

* vbi replica: one input finger (4.8 um, L = 0.18 um) under the same 9.6 kohm copy
* Its Vds is vdd - I x 9.6 kohm, as the pair's drain is vdd - 60 I x 160 ohm
xsp1 vdd sp1 vss nitrel_bias_load6
xsp2 sp1 sp2 vss nitrel_bias_load6
xsp3 sp2 sp3 vss nitrel_bias_load6
xsp4 sp3 sp4 vss nitrel_bias_load6
xsp5 sp4 sp5 vss nitrel_bias_load6
xsp6 sp5 taprep vss nitrel_bias_load6
xsp7 taprep sp7 vss nitrel_bias_load6
xsp8 sp7 sp8 vss nitrel_bias_load6
xsp9 sp8 sp9 vss nitrel_bias_load6
xsp10 sp9 rrep vss nitrel_bias_load6
xmrep rrep sg vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=4.8 nf=1 ad=1.39 as=1.39 pd=10.18 ps=10.18

* servo amplifier, first stage
* Compares the strings at 5.8 kohm below vdd, not at the drains: the drains sit too low
* for an NMOS pair at ss_cold, and equal taps mean equal currents all the same.
* The replica's tap drives the output side: with the inverting second stage and the
* inverting replica the loop is negative.
xmina ota tapref tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xminb drive taprep tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS load: wide, so its diode leaves the pair 0.25 V of Vds at ss_cold
xmpla ota ota vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=2 ad=2.32 as=4.64 pd=1.16 ps=33.16
xmplb drive ota vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=2 ad=2.32 as=4.64 pd=1.16 ps=33.16

* servo amplifier, second stage
* It drives sg and vbi. The input gates hang 1.1 kohm behind vbi with about 19 pF each
* (the feedback MIM, Miller-multiplied) and take 16 pC at power-up: more than a 40 uA
* tail can slew in time, so a class-A stage with a strong pull-up drives them.
* common-source PMOS: twice a load device at 40 uA, so the first stage sits balanced;
* pulled down it sources over 1 mA
xmpo so drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=33.74
* 40 uA sink from the iref mirror; the gates draw their start-up charge upward
xmno so iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16

* compensation
* 3.2 pF on the first stage's output sets the dominant pole: 69 degrees of phase margin
* at tt, 57 at ss_hot (bench loop). Its far plate is the load's diode, not vdd: drive then starts near its balanced
* level after the ramp; to vdd it had to slew 0.8 V at 40 uA first and vbi came 60 ns late.
xcc drive ota sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vbi filter
* 100 ohm (two 200 ohm units in parallel) and 2 pF, 0.8 GHz: the gates' 1.1 kohm into 2 pF
* keeps 4.5 GHz off sg. The input gates charge through it after power-up, and their slow
* tail pulls vbb through segment B's coupling MIMs: with the replicas at 160 uA, 200 ohm
* left vbb outside 1 % until 202 ns at ff_cold, 100 ohm until 190 ns. 8 kohm here added
* 16 kohm to each gate's charging path in common mode.
xrfi1 sg vbi vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrfi2 sg vbi vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xcfi vbi vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* vba replica: one output finger under one cascode finger at vca
* Wide-swing cascode diode: the CS gate hangs on the cascode's drain
xmra xra dra vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc dra vca xra vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vba filter
* 200 ohm and 1.25 pF, 0.6 GHz; segment A's 5 kohm gate resistors into 1.25 pF keep
* 4.5 GHz off the replica. 4.3 kohm let the input drains' settling drag vba through segment A's MIMs.
xrfa dra vba vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xcfa vba vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* vbb replica: a copy of the vba replica, 155 uA
* The switch and segment B's 2 pC of gate charge hang on this copy, not on vba's: on the
* shared node a range edge moved vba by 70 mV.
xmrb xrb drb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd drb vca xrb vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range inverter
* minimum devices: it drives only the shunt switch gate
xminv rngb rng vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpinv rngb rng vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbb switch, shunt
* Pulls the replica's node to vss in the low range, where the replica's 155 uA flows
* through it. No switch sits in the line: a series pair passed 0.98 V below threshold at
* ss_cold and, at 3 kohm, let segment B's gate charge hold vbb 10 % low 230 ns after the ramp.
* 40 um: 3 mV on vbb in the low range at tt, 4 mV at ss_hot
xmoff drb rngb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74

* vbb filter
* as vba's; segment B's gates hang 1 kohm behind it
xrfb drb vbb vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xcfb vbb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* tuning trim's drivers
* vmid: two strings of four 0.35 um res_high_po units, about 185 kohm each, 5 uA from
* the supply. The MIM holds it against the off sides' common-mode swing, which reaches it
* through 20 kohm. At power-up the drains lift the off units' side nodes through their
* MIMs (about 2.4 pF in all at the default code), and they come down to vmid through the
* strings' 92 kohm with a time constant near 0.3 us: 1.19 V at 100 ns and 1.02 V at 390 ns
* at tt (bench bias, tb lines). Sides above vmid hold the off switches further off; a
* stiffer vmid costs current that the block's 1 mA does not have.
xrm1 vdd vm1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm2 vm1 vm2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm3 vm2 vm3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm4 vm3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm5 vmid vm5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm6 vm5 vm6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm7 vm6 vm7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrm8 vm7 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xt3 trim3 tg3 tb3 vmid vdd vss nitrel_bias_trimbit
xt2 trim2 tg2 tb2 vmid vdd vss nitrel_bias_trimbit
xt1 trim1 tg1 tb1 vmid vdd vss nitrel_bias_trimbit
xt0 trim0 tg0 tb0 vmid vdd vss nitrel_bias_trimbit

* wire loads, estimated
* Lines to the amplifier's gate resistors, about 30 um each, until the block is drawn
cwvbi vbi vss 5f
cwvba vba vss 5f
cwvbb vbb vss 5f
cwsg sg vss 3f
* trim lines, about 100 um each to the core's switched units
cwtg3 tg3 vss 10f
cwtg2 tg2 vss 10f
cwtg1 tg1 vss 10f
cwtg0 tg0 vss 10f
cwtb3 tb3 vss 10f
cwtb2 tb2 vss 10f
cwtb1 tb1 vss 10f
cwtb0 tb0 vss 10f
.ends nitrel_bias
