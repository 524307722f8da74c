* Nitrel loop gain, input pair and vbi servo

.include ../cells/nitrel.sp
.include ../balun/balun_seg.sp

.param vdd = 1.8
.param rngv = 1
.param vac_p = 0 vac_n = 0 iac_p = 0 iac_n = 0
.param vac_s = 0 iac_s = 0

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

* amplifier with both loops broken
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 fp fn gp gn so sg nitrel_open

* injection at the feedback return
vinjp gp fp dc 0 ac {vac_p}
vinjn gn fn dc 0 ac {vac_n}
iinjp 0 gp dc 0 ac {iac_p}
iinjn 0 gn dc 0 ac {iac_n}

* injection at the servo output
vinjs sg so dc 0 ac {vac_s}
iinjs 0 sg dc 0 ac {iac_s}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15

* Run each case as one voltage and one current injection.
* Differential drive puts -1 on the n side, so the p side carries the half circuit.
foreach rangeval 1 0
  alterparam rngv = $rangeval
  set range = hi
  if $rangeval = 0
    set range = lo
  end
  foreach sign -1 1
    set mode = dm
    if $sign > 0
      set mode = cm
    end
    foreach voltage 1 0
      alterparam vac_p = $voltage
      alterparam vac_n = {$sign * $voltage}
      alterparam iac_p = {1 - $voltage}
      alterparam iac_n = {$sign * (1 - $voltage)}
      set kind = v
      if $voltage = 0
        set kind = i
      end
      reset
      ac dec 20 1e3 1e11
      let va = v(fp)
      let vb = v(gp)
      let iv = i(vinjp)
      let va_n = v(fn)
      let vb_n = v(gn)
      let iv_n = i(vinjn)
      wrdata loop_{$mode}_{$range}_{$kind}.dat va vb iv va_n vb_n iv_n
    end
  end
end

* servo, high range
alterparam rngv = 1
alterparam vac_p = 0
alterparam vac_n = 0
alterparam iac_p = 0
alterparam iac_n = 0
foreach voltage 1 0
  alterparam vac_s = $voltage
  alterparam iac_s = {1 - $voltage}
  set kind = v
  if $voltage = 0
    set kind = i
  end
  reset
  ac dec 20 1e3 1e11
  let va = v(so)
  let vb = v(sg)
  let iv = i(vinjs)
  wrdata servo_{$kind}.dat va vb iv
end
.endc
.end
