CSA pulse response

* supplies, the amplifier on its own
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}

* bias cell from a 2 uA reference
iref vddb iref 2u
rref vddb iref 10meg
xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias

* amplifier and injector
.include circuits/csa.sp
.include circuits/injector.sp
vrefsource vrefsource 0 0.3
rvref vrefsource vref 10k
xcsa in out vref vbin vbcn vbcp vbfb vdda 0 csa
xinjector in tp ten vtph vtpl vddi 0 injector
vtpsource tpsource 0 pulse(0 {vdd} 8u 1n 1n 1u 3u 2)
rtp tpsource tp 1k
vtensource tensource 0 pwl(0 0 10.5u 0 10.501u {vdd})
rten tensource ten 1k
vtphsource vtphsource 0 0.666
rvtph vtphsource vtph 1k
vtplsource vtplsource 0 0.6
rvtpl vtplsource vtpl 1k

* sensor, wire loads and discriminator stand-in
csensor in 0 100f
ileak in 0 1n
cwirein in 0 15f
cwireout out 0 5f
cdiscinput out 0 20f

* 1,400, 6,100 and 8,800 e pulses, 2 ns each
ismall in 0 pulse(0 112.1n 1u 0.1n 0.1n 1.9n 1)
imedium in 0 pulse(0 488.6n 3u 0.1n 0.1n 1.9n 1)
ilarge in 0 pulse(0 704.9n 5u 0.1n 0.1n 1.9n 1)

.save v(in) v(out) v(vref) i(vdda) v(vbin) v(vbcn) v(vbcp) v(vbfb) v(vbd) v(vbds)

.control
op
let v_in = v(in)
let vout_minus_vref = v(out) - v(vref)
let supply_ua = -i(vdda) * 1e6
print v_in vout_minus_vref supply_ua v(vbin) v(vbcn) v(vbcp) v(vbfb) v(vbd) v(vbds)

tran 0.1n 14u
meas tran baseline find v(out) at=0.99u
meas tran small_peak max v(out) from=1u to=1.5u
meas tran medium_peak max v(out) from=3u to=3.5u
meas tran large_peak max v(out) from=5u to=5.5u
let gain_1400_uv_per_e = (small_peak - baseline) / 1400 * 1e6
let gain_6100_uv_per_e = (medium_peak - baseline) / 6100 * 1e6
let gain_8800_uv_per_e = (large_peak - baseline) / 8800 * 1e6
meas tran t10 when v(out)=baseline+0.1*(medium_peak-baseline) rise=1 from=3u
meas tran t90 when v(out)=baseline+0.9*(medium_peak-baseline) rise=1 from=3u
meas tran half_time when v(out)=baseline+0.5*(medium_peak-baseline) fall=1 from=3u
let rise_ns = (t90 - t10) * 1e9
let return_half_ns = (half_time - 3u) * 1e9
meas tran large_later find v(out) at=5.502u
let residual_e = (large_later - baseline) / gain_6100_uv_per_e * 1e6

* injector, TP at 8 us with TEN low, at 11 us with TEN high, 66 mV step
meas tran quiet_peak max v(out) from=8u to=8.5u
meas tran quiet_base find v(out) at=7.99u
meas tran test_peak max v(out) from=11u to=11.5u
meas tran test_base find v(out) at=10.99u
let disabled_e = (quiet_peak - quiet_base) / gain_6100_uv_per_e * 1e6
let injected_e = (test_peak - test_base) / gain_6100_uv_per_e * 1e6

print gain_1400_uv_per_e gain_6100_uv_per_e gain_8800_uv_per_e rise_ns return_half_ns residual_e disabled_e injected_e
.endc

.end
