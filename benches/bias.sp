* Nitrel bias and cascode lines

.include ../cells/nitrel_bias.sp
.include ../cells/nitrel_cas.sp

.param vdd = 1.8
.param tup = 20n

* supply and reference ramp together
vsup vdd 0 pwl(0 0 {tup} {vdd})
iref 0 iref pwl(0 0 {tup} 100u)
rirefsrc iref 0 100meg

* split the supply between the two blocks
vcasm vdd vddcas 0

* range pin through its driver: high, low at 400 ns, high again at 700 ns
vrng rngs 0 pwl(0 0 {tup} {vdd} 400n {vdd} 401n 0 700n 0 701n {vdd})
rrng rngs rng 1k

* blocks, servo loop closed
* trim pins tied to the default code, 1000; the core's switched units take its lines
xbias vdd 0 iref rng vca vbi vba vbb icas sg sg vdd 0 0 0
+ tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0 nitrel_bias
* The cascode bias's current arrives through icas; the bias block's current includes it.
vicas icas icasin 0
xcas vddcas 0 icasin vca nitrel_cas

* amplifier as the load
* The real input and output blocks, supplied apart so the measured current is the bias's.
* The drains reach their supply through the balun's primary.
.include ../cells/nitrel_inp.sp
.include ../cells/nitrel_out.sp
.include ../balun/balun_seg.sp
vload vload 0 pwl(0 0 {tup} {vdd})
rsp pinp 0 50
rsn pinn 0 50
xinp vload 0 pinp pinn gip gin gip gin dip din vbi nitrel_inp
xout 0 dip din vba vbb vca outp outn tg3 tg2 tg1 tg0 tb3 tb2 tb1 tb0 nitrel_out
xbalun outp outn vload rfout 0 balun_seg
rload rfout 0 50

.control
set num_threads=1
save v(vbi) v(vba) v(vbb) v(vca) v(iref) i(vsup) i(vcasm) i(vicas) v(xout.xap) v(xout.xbp)
+ @m.xbias.xmrep.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmra.msky130_fd_pr__nfet_01v8[id]
+ v(vdd) v(icasin) @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
+ v(tb0) v(tb1) v(tb2) v(tb3)
tran 0.1n 1000n 0 0.5n

* mark every figure unmeasured
let bias_idd_ma = 1e99
let cas_idd_ma = 1e99
let vca_v = 1e99
let vbi_v = 1e99
let vba_v = 1e99
let vbb_v = 1e99
let vbb_lo_v = 1e99
let ivbi_ua = 1e99
let ivba_ua = 1e99
let iref_v = 1e99
let vbb_end = 1e99
let cs_vds_v = 1e99
let mpc_vds_v = 1e99
let mpc_vdsat_v = 1e99
let mpc_margin_v = 1e99
let tb_off_min_v = 1e99
let tb_off_max_v = 1e99
let tb_on_v = 1e99

* read the settled high range (350 to 390 ns)
let ibias_t = -i(vsup) - i(vcasm)
meas tran ibias avg ibias_t from=350n to=390n
let icas_t = i(vcasm) + i(vicas)
meas tran icas avg icas_t from=350n to=390n
meas tran vca_m find v(vca) at=390n
meas tran vbi_m find v(vbi) at=390n
meas tran vba_m find v(vba) at=390n
meas tran vbb_m find v(vbb) at=390n
meas tran irep_m find @m.xbias.xmrep.msky130_fd_pr__nfet_01v8[id] at=390n
meas tran irea_m find @m.xbias.xmra.msky130_fd_pr__nfet_01v8[id] at=390n
meas tran iref_m find v(iref) at=390n
meas tran vxa_m find v(xout.xap) at=390n
meas tran vxb_m find v(xout.xbp) at=390n
* read the icas source xmpc: the model's Vds and Vdsat (taken as magnitudes), and its
* Vds from the terminals (icasin: xmpc's drain through the 0 V ammeter; the name icas
* is taken by the measure of its current)
meas tran mpcvds_m find @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds] at=390n
meas tran mpcvdsat_m find @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat] at=390n
meas tran vicas_m find v(icasin) at=390n
meas tran vdd_m find v(vdd) at=390n
* read the trim's side-bias lines at the default code 1000: units 0 to 2 off, unit 3 on
meas tran tb0_m find v(tb0) at=390n
meas tran tb1_m find v(tb1) at=390n
meas tran tb2_m find v(tb2) at=390n
meas tran tb3_m find v(tb3) at=390n
* read the low range and the end of the second high range
meas tran vbblo_m find v(vbb) at=690n
meas tran vbbend_m find v(vbb) at=990n
let bias_idd_ma = ibias * 1e3
let cas_idd_ma = icas * 1e3
let vca_v = vca_m
let vbi_v = vbi_m
let vba_v = vba_m
let vbb_v = vbb_m
let vbb_lo_v = vbblo_m
let ivbi_ua = irep_m * 1e6
let ivba_ua = irea_m * 1e6
let iref_v = iref_m
let vbb_end = vbbend_m
* the output CS devices' Vds, the lesser of segments A and B
let cs_vds_v = vxa_m
if vxb_m < vxa_m
  let cs_vds_v = vxb_m
end
* xmpc's distance from triode, Vds - Vdsat
let mpc_vds_v = abs(mpcvds_m)
let mpc_vdsat_v = abs(mpcvdsat_m)
let mpc_margin_v = mpc_vds_v - mpc_vdsat_v
* check that the model's Vds is xmpc's, vdd - v(icas), within 10 mV: the model's is the
* intrinsic Vds, 0.14 mV under the terminals' at 270 uA (the diffusions' resistance)
let mpc_vds_terminals = 1e99
let mpc_vds_terminals = vdd_m - vicas_m
if abs(mpc_vds_v - mpc_vds_terminals) > 10e-3
  echo "error: xmpc's Vds from the model ($&mpc_vds_v V) is not vdd - v(icas) ($&mpc_vds_terminals V)"
  quit 1
end

* the off units' side bias, least and greatest, and the on unit's
let tb_off_min_v = tb0_m
let tb_off_max_v = tb0_m
if tb1_m < tb_off_min_v
  let tb_off_min_v = tb1_m
end
if tb2_m < tb_off_min_v
  let tb_off_min_v = tb2_m
end
if tb1_m > tb_off_max_v
  let tb_off_max_v = tb1_m
end
if tb2_m > tb_off_max_v
  let tb_off_max_v = tb2_m
end
let tb_on_v = tb3_m

* check that every measure ran
foreach name bias_idd_ma cas_idd_ma vca_v vbi_v vba_v vbb_v vbb_lo_v ivbi_ua ivba_ua iref_v vbb_end cs_vds_v mpc_vds_v mpc_vdsat_v mpc_margin_v tb_off_min_v tb_off_max_v tb_on_v
  if $name > 1e98
    echo "error: measure $name did not run"
    quit 1
  end
end

* find power-up settling: the last time each line is outside 1 % of its final value
* (final = value at 390 ns; the window ends at 395 ns)
let inwin = time lt 395n
let settle_vbi_ns = vecmax(time * inwin * (abs(v(vbi) - vbi_v) gt 0.01 * vbi_v)) * 1e9
let settle_vba_ns = vecmax(time * inwin * (abs(v(vba) - vba_v) gt 0.01 * vba_v)) * 1e9
let settle_vbb_ns = vecmax(time * inwin * (abs(v(vbb) - vbb_v) gt 0.01 * vbb_v)) * 1e9
let settle_vca_ns = vecmax(time * inwin * (abs(v(vca) - vca_v) gt 0.01 * vca_v)) * 1e9

* find range-edge settling of vbb, from each edge
* The low final is near 0 V, so the band is 1 % of the high level for both edges.
let lowwin = (time gt 400n) * (time lt 695n)
let highwin = (time gt 700n) * (time lt 995n)
let settle_vbb_fall_ns = vecmax((time - 400n) * lowwin * (abs(v(vbb) - vbb_lo_v) gt 0.01 * vbb_v)) * 1e9
let settle_vbb_rise_ns = vecmax((time - 700n) * highwin * (abs(v(vbb) - vbb_end) gt 0.01 * vbb_v)) * 1e9

* find the disturbance of vba and vca across both edges
let edgewin = time gt 400n
let vba_step_mv = vecmax(edgewin * abs(v(vba) - vba_v)) * 1e3
let vca_step_mv = vecmax(edgewin * abs(v(vca) - vca_v)) * 1e3

* print the figures
echo "bias_idd_ma = $&bias_idd_ma"
echo "cas_idd_ma = $&cas_idd_ma"
echo "iref_v = $&iref_v"
echo "vca_v = $&vca_v"
echo "cs_vds_v = $&cs_vds_v"
echo "mpc_vds_v = $&mpc_vds_v"
echo "mpc_vdsat_v = $&mpc_vdsat_v"
echo "mpc_margin_v = $&mpc_margin_v"
echo "vbi_v = $&vbi_v"
echo "vba_v = $&vba_v"
echo "vbb_v = $&vbb_v"
echo "vbb_lo_v = $&vbb_lo_v"
echo "ivbi_ua = $&ivbi_ua"
echo "ivba_ua = $&ivba_ua"
echo "settle_vbi_ns = $&settle_vbi_ns"
echo "settle_vba_ns = $&settle_vba_ns"
echo "settle_vbb_ns = $&settle_vbb_ns"
echo "settle_vca_ns = $&settle_vca_ns"
echo "settle_vbb_fall_ns = $&settle_vbb_fall_ns"
echo "settle_vbb_rise_ns = $&settle_vbb_rise_ns"
echo "vba_step_mv = $&vba_step_mv"
echo "vca_step_mv = $&vca_step_mv"
echo "tb_off_min_v = $&tb_off_min_v"
echo "tb_off_max_v = $&tb_off_max_v"
echo "tb_on_v = $&tb_on_v"

* vca at both ends of the supply range, this corner's process and temperature
* Each run ramps up as the first and reads vca and xmpc at 390 ns, in the high range.
foreach supply 1.71 1.89
  alterparam vdd = $supply
  reset
  save v(vca) @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
  tran 0.1n 400n 0 0.5n
  let vca_s = 1e99
  let margin_s = 1e99
  meas tran vcas_m find v(vca) at=390n
  meas tran vdss_m find @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds] at=390n
  meas tran vdsats_m find @m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat] at=390n
  let vca_s = vcas_m
  let margin_s = abs(vdss_m) - abs(vdsats_m)
  if vca_s > 1e98
    echo "error: measure of vca at $supply V did not run"
    quit 1
  end
  if margin_s > 1e98
    echo "error: measure of xmpc at $supply V did not run"
    quit 1
  end
  * keep the figures as variables, which outlive the run's plot
  if $supply < 1.8
    set vca_lv = "$&vca_s"
    set margin_lv = "$&margin_s"
  else
    set vca_hv = "$&vca_s"
    set margin_hv = "$&margin_s"
  end
end
let vca_supply_mv = 1e99
let vca_supply_mv = ($vca_hv - $vca_lv) * 1e3
if abs(vca_supply_mv) > 1e98
  echo "error: vca's change over the supply was not computed"
  quit 1
end
let vca_supply_mv_per_v = vca_supply_mv / (1.89 - 1.71)
echo "vca_1v71_v = $vca_lv"
echo "vca_1v89_v = $vca_hv"
echo "mpc_margin_1v71_v = $margin_lv"
echo "mpc_margin_1v89_v = $margin_hv"
echo "vca_supply_mv = $&vca_supply_mv"
echo "vca_supply_mv_per_v = $&vca_supply_mv_per_v"
.endc
.end
