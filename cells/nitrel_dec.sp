* Nitrel supply decoupling

* one damped unit: a MOS capacitor behind its own res_high_po
* 30 fingers of 5 um at L = 2 um: 2.45 pF in inversion with the gate at vdd. The short
* channel keeps its own resistance, which the model leaves out, near 3 ohm a unit by hand.
* 128 ohm (l = 1 um): forty in parallel give the 3.2 ohm that damps the package
.subckt nitrel_dec_unit vdd vss
xr vdd g vss sky130_fd_pr__res_high_po w=5.73 l=1
xm vss g vss vss sky130_fd_pr__nfet_01v8 l=2 w=150 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28
.ends nitrel_dec_unit

.subckt nitrel_dec vdd vss
* Keeps the output stage's RF current between vdd and its ground on chip. 98 pF is
* 0.95 ohm at 1.7 GHz against 12.8 ohm of the 1 nH bond pair. In scratch runs an ideal
* 20 pF behind 5 ohm still let the common mode oscillate at ff_cold with 2 nH bonds, and
* 30 pF left little margin there. The 3.2 ohm is about sqrt(L / C) of the bond loop
* (2.4 to 4.9 ohm for 0.5 to 2 nH), so its resonance with this capacitor (330 to 650 MHz)
* stays near Q = 1.
xu1 vdd vss nitrel_dec_unit
xu2 vdd vss nitrel_dec_unit
xu3 vdd vss nitrel_dec_unit
xu4 vdd vss nitrel_dec_unit
xu5 vdd vss nitrel_dec_unit
xu6 vdd vss nitrel_dec_unit
xu7 vdd vss nitrel_dec_unit
xu8 vdd vss nitrel_dec_unit
xu9 vdd vss nitrel_dec_unit
xu10 vdd vss nitrel_dec_unit
xu11 vdd vss nitrel_dec_unit
xu12 vdd vss nitrel_dec_unit
xu13 vdd vss nitrel_dec_unit
xu14 vdd vss nitrel_dec_unit
xu15 vdd vss nitrel_dec_unit
xu16 vdd vss nitrel_dec_unit
xu17 vdd vss nitrel_dec_unit
xu18 vdd vss nitrel_dec_unit
xu19 vdd vss nitrel_dec_unit
xu20 vdd vss nitrel_dec_unit
xu21 vdd vss nitrel_dec_unit
xu22 vdd vss nitrel_dec_unit
xu23 vdd vss nitrel_dec_unit
xu24 vdd vss nitrel_dec_unit
xu25 vdd vss nitrel_dec_unit
xu26 vdd vss nitrel_dec_unit
xu27 vdd vss nitrel_dec_unit
xu28 vdd vss nitrel_dec_unit
xu29 vdd vss nitrel_dec_unit
xu30 vdd vss nitrel_dec_unit
xu31 vdd vss nitrel_dec_unit
xu32 vdd vss nitrel_dec_unit
xu33 vdd vss nitrel_dec_unit
xu34 vdd vss nitrel_dec_unit
xu35 vdd vss nitrel_dec_unit
xu36 vdd vss nitrel_dec_unit
xu37 vdd vss nitrel_dec_unit
xu38 vdd vss nitrel_dec_unit
xu39 vdd vss nitrel_dec_unit
xu40 vdd vss nitrel_dec_unit
.ends nitrel_dec
