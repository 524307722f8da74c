# Bias and cascode-gate blocks: design failures

Schematic runs of benches/bias.sp and of scratch operating-point and loop decks, ngspice 45,
on the kit's continuous models at tt (27 C, 1.8 V), ss_hot (85 C, 1.71 V, R and C low),
ss_cold (-40 C, 1.71 V, R and C high) and ff_cold (-40 C, 1.89 V, R and C high). The tt
figures were also checked once through the kit's combined library (same figures). No
mismatch run, no crossings, no extraction.

## A replica stack could not hold vca in its window
Cause: with these models the cascode's Vgs at 170 uA a finger is 0.90 V at ff_cold and
1.02 V at ss_cold. vca = Vgs + a fixed Vds can not stay under 1.4 V at ss_cold and still
keep the cascode source at 0.45 V at ff_cold (about 1.39 V needed there).
Fix: nitrel_cas sets vca between vdd and an output-finger Vgs replica fed by icas (divider
ratio 0.526, matched res_high_po). vca 1.327 to 1.390 V; cascode source at ff_cold 0.451 V.
Open: only about 10 mV remain to 1.4 V and 1 mV to 0.45 V at ff_cold, and the CS devices get
0.33 to 0.40 V of Vds at tt and the ss corners, under the 0.4 to 0.6 V aimed for.

## The servo could not compare the replica's drain directly
Cause: the drains sit at 0.62 V at ss_cold (resistors high); an NMOS pair's tail collapses
there, and the PMOS threshold (about 1 V at L >= 0.5 um) rules out a PMOS pair.
Fix: the amplifier compares the two 9.6 kohm strings at a tap 6 kohm below vdd; equal taps
still mean equal currents. The pair keeps 0.25 V of Vds at ss_cold.

## vba replica wired with drain and gate swapped
Cause: typing slip in the CS finger of the cascode diode; its node stuck at vdd.
Fix: CS drain on the cascode's source, gate on the cascode's drain. Caught by the first
operating-point run.

## vba replica current low at ss_cold
Cause: the NMOS sink feeding the PMOS mirror's diode sits at 0.42 V against 0.82 V at the
iref diode; at L = 1 um the replica carried 156.6 uA for 170 uA.
Fix: NMOS mirror at L = 2 um, PMOS mirror at L = 1 um: 167.0 uA at tt, 162.3 uA at ss_cold.
Open: -4.5 % at ss_cold remains; a wide-swing cascode on the NMOS mirror would remove it.

## A range edge moved vba by 70 mV
Cause: the vbb switch hung on vba's replica node; rng 0 -> 1 drew segment B's gate charge
(about 2 pC) from a node of about 1 kohm.
Fix: a second replica (170 uA more) feeds only the switch: vba moves 0.3 mV at tt.

## vbb settled too slowly at ss_cold
Cause: both halves of the switch pass about 0.98 V below threshold at ss_cold; with 10 and
20 um devices vbb took 210 ns after the rising edge and was 2.8 mV short at 390 ns.
Fix: 40 um NMOS and 60 um PMOS: 115 ns after the edge, 175 ns from power-up.

## Servo phase margin thin at ss_cold
Cause: 1.25 pF on the gate line put the crossing at 135 to 148 MHz: 62 degrees at tt,
52 at ss_cold.
Fix: 2.6 pF: crossing 65 to 81 MHz, margin 70 to 82 degrees; min|1+T| 0.76 to 0.83
(Middlebrook's double injection at so/sg in a scratch deck, not yet the loop bench).
