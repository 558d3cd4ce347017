raitune discharge loop

* supplies
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* bias cell from a 2 uA reference
iref vddb iref 2u
rref vddb iref 10meg
xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias

* pixel with its injector idle and its discriminator quiet
vrefsource vrefsource 0 0.3
rvref vrefsource vref 10k
xpix in vref vthr vtph vtpl tp ten t0 t1 t2 hit vbin vbcn vbcp vbfb vbd vbds vdda 0 pixel
vthrsource vthrsource 0 0.6
rvthr vthrsource vthr 10k
vt0 t0source 0 0
rt0 t0source t0 1k
vt1 t1source 0 0
rt1 t1source t1 1k
vt2 t2source 0 0
rt2 t2source t2 1k
vtpsource tpsource 0 0
rtp tpsource tp 1k
vtensource tensource 0 0
rten tensource ten 1k
vtph vtph 0 0.6
vtpl vtpl 0 0.6

* sensor
csensor in 0 100f
ileak in 0 1n

* 6,100 e and 8,800 e pulses, 2 ns each
* The post script takes the pulse times from its command line, so keep them
* at 200 ns and 1.2 us.
imedium in 0 pulse(0 488.6n 200n 0.1n 0.1n 1.9n 1)
ilarge in 0 pulse(0 704.9n 1.2u 0.1n 0.1n 1.9n 1)

.save v(xpix.out) v(vref) v(in)

.control
op
let v_in = v(in)
let vout_minus_vref = v(xpix.out) - v(vref)
print v_in vout_minus_vref

* fail the run outside the operating-point window
let window_ok = 1
if v_in < 0.1
  let window_ok = 0
end
if v_in > 0.6
  let window_ok = 0
end
if vout_minus_vref < 0.005
  let window_ok = 0
end
if vout_minus_vref > 0.03
  let window_ok = 0
end
if window_ok = 0
  echo "error: operating point outside its window (v_in 0.1 to 0.6 V, vout_minus_vref 5 to 30 mV)"
  quit 1
end

* write OUT for the post script
tran 0.1n 2.2u
set wr_singlescale
set wr_vecnames
wrdata discharge.txt v(xpix.out)
.endc

.end
