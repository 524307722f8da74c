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
xbias vdd 0 iref rng vca vbi vba vbb icas sg sg nitrel_bias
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
xout 0 dip din vba vbb vca outp outn nitrel_out
xbalun outp outn vload rfout 0 balun_seg
rload rfout 0 50

.control
set num_threads=1
save v(vbi) v(vba) v(vbb) v(vca) v(iref) i(vsup) i(vcasm) i(vicas) v(xout.xap) v(xout.xbp)
+ @m.xbias.xmrep.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmra.msky130_fd_pr__nfet_01v8[id]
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

* check that every measure ran
foreach name bias_idd_ma cas_idd_ma vca_v vbi_v vba_v vbb_v vbb_lo_v ivbi_ua ivba_ua iref_v vbb_end cs_vds_v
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
.endc
.end
