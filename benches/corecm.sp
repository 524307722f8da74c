* Nitrel common-mode resonance at the output drains

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param rngv = 1
.param side_n = 1

* supply and reference
vsup vdd 0 {vdd}
iref 0 iref 100u
rirefsrc iref 0 100meg

* range pin through its driver
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k

* source and load
rsp inp 0 50
rsn inn 0 50
rload rfout 0 50

* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel

* AC current into both drains: same sign for common mode, opposite for differential
iinjp 0 xdut.xcore.outp dc 0 ac 1
iinjn 0 xdut.xcore.outn dc 0 ac {side_n}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
foreach rangeval 1 0
  alterparam rngv = $rangeval
  set range = hi
  if $rangeval = 0
    set range = lo
  end
  foreach sign 1 -1
    alterparam side_n = $sign
    set mode = cm
    if $sign < 0
      set mode = dm
    end
    reset
    ac dec 200 1e9 1e11
    let vp = v(xdut.xcore.outp)
    let vn = v(xdut.xcore.outn)
    wrdata drain_{$mode}_{$range}.dat vp vn
  end
end
.endc
.end
