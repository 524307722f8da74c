* Nitrel bench trim: the tank's capacitance at each trim code
* benches/trim.py runs this deck once a corner, in the corner's run folder, and reads the
* files that it writes for each code C = 0 to 15 (trim3..trim0 = the bits of C):
*   tank_pins_C.txt   the trim pins at the operating point (the code as the deck set it)
*   tank_C.dat        y, the output core's differential admittance at 4.5 GHz
* The circuit is the amplifier's top (nitrel) with its balun replaced by two wires, from the
* drains outp and outn to the pins rfout and rfgnd, where the deck drives the drains
* differentially about the supply: the output core with its own bias and cascode blocks
* and the drains' loads (nitrel_drains), as the top wires them, trim pins included, high
* range, the inputs terminated in 50 ohm. The output gates then hang on the input stage's
* drains, not on AC ground as in bench model's output-stack run (benches/model_blocks.sp,
* run 3): through the cascode they swing by about 0.3 % of the drains' drive, and on the
* schematic at tt C(code) reads 4.3 fF above that run's, every step the same within 0.01 fF.
* The top's wiring of the trim pins is what a code sets on the die, so the tank is read
* through it. y = i_d / v_d, with i_d the differential current into the drains,
* (i_p - i_n) / 2, and v_d = v_p - v_n, so that a capacitor C across the drains reads
* j 2 pi f C.

* the corner's models and the leaf blocks, as sign-off gives them; the top level from the
* project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp

* the balun replaced by wires from the drains to rfout and rfgnd; the centre tap unused
.subckt balun_seg p1 p2 ct s1 s2
vwp p1 s1 dc 0
vwn p2 s2 dc 0
.ends balun_seg

* the code and its bits, trim3 the most significant
.param code = 8
.param bit3 = {floor(code / 8)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* supply, reference, range pin (high range through its 1k driver)
vsup vdd 0 {vdd}
iref 0 iref 100u
rirefsrc iref 0 100meg
vrng rngs 0 {vdd}
rrng rngs rng 1k

* trim pins, static CMOS levels
vtrim3 trim3 0 {bit3 * vdd}
vtrim2 trim2 0 {bit2 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim0 trim0 0 {bit0 * vdd}

* amplifier, inputs terminated; its drains, through rfout and rfgnd, driven about the supply
xdut vdd 0 0 inp inn dp dn iref rng trim3 trim2 trim1 trim0 nitrel
rinp inp 0 50
rinn inn 0 50
vdp dp 0 dc {vdd} ac 0.5
vdn dn 0 dc {vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15

* Each code: the old plots are destroyed first, so that an analysis that fails leaves no
* vectors for wrdata to write under the new code's name (an error, which voids the run).
let c = 0
while c < 16
  alterparam code = $&c
  reset
  destroy all
  op
  print v(trim3) v(trim2) v(trim1) v(trim0) > tank_pins_{$&c}.txt
  ac lin 1 4.5e9 4.5e9
  let y = (i(vdn) - i(vdp)) / 2 / (v(dp) - v(dn))
  wrdata tank_{$&c}.dat y
  let c = c + 1
end
.endc
.end
