* Nitrel bench trim: S-parameters of the high range at each trim code
* benches/trim.py runs this deck in the corner's run folder for the codes 0 to 15, and twice
* more, each in a folder of its own, for the default code alone (the switch's loss: once on
* the netlist as given, once on a copy with the on unit's switch shorted). It writes
* trim_codes.inc, the first and last code to run, and reads the files that the deck writes
* for each code C (trim3..trim0 = the bits of C):
*   trim_pins_C.txt   the trim pins at the operating point (the code as the deck set it)
*   trim_ch_C.dat     UWB channel 3, 4243.2 to 4742.4 MHz in 4.8 MHz steps (105 points:
*                     both edges and the centre, 4492.8 MHz, on the grid)
*   trim_f0_C.dat     4.5 GHz
*   trim_wide_C.dat   3.5 to 5.5 GHz in 10 MHz steps, for the gain's peak (bench silicon's grid)

* the corner's models and the leaf blocks, as sign-off gives them; the top level and the
* balun from the project's root (sourcepath, set in the run folder's .spiceinit)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/nitrel.sp
.include balun/balun_seg.sp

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

* amplifier
xdut vdd 0 0 inp inn rfout 0 iref rng trim3 trim2 trim1 trim0 nitrel

* ports: inp, inn, rfout
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15

* Each code: the old plots are destroyed first, so that an analysis that fails leaves no
* vectors for wrdata to write under the new code's name (an error, which voids the run).
* the codes to run, the control variables first and last
.include trim_codes.inc
let c = $first
while c <= $last
  alterparam code = $&c
  reset
  destroy all
  op
  print v(trim3) v(trim2) v(trim1) v(trim0) > trim_pins_{$&c}.txt
  sp lin 105 4243.2e6 4742.4e6
  wrdata trim_ch_{$&c}.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
  destroy all
  sp lin 1 4.5e9 4.5e9
  wrdata trim_f0_{$&c}.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
  destroy all
  sp lin 201 3.5e9 5.5e9
  wrdata trim_wide_{$&c}.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
  let c = c + 1
end
.endc
.end
