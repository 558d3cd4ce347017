raitune trim DAC noise edges
* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bias cell on its own supply
iref vddb iref 2u
rref vddb iref 10meg
xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias

* global references
vref vrefsrc 0 0.3
rref2 vrefsrc vref 10k
vthr vthrsrc 0 0.3
rthr vthrsrc vthr 10k

* test charge inputs held idle
vtph vtphsrc 0 0.5
rtph vtphsrc vtph 10k
vtpl vtplsrc 0 0.5
rtpl vtplsrc vtpl 10k
vtp tpsrc 0 0
rtp tpsrc tp 1k
vten tensrc 0 0
rten tensrc ten 1k

* trim code
vt0 t0src 0 0
vt1 t1src 0 0
vt2 t2src 0 0
rt0 t0src t0 1k
rt1 t1src t1 1k
rt2 t2src t2 1k

* sensor
csensor in 0 100f
ileak in 0 1n

xpixel in vref vthr vtph vtpl tp ten t0 t1 t2 hit vbin vbcn vbcp vbfb vbd vbds vdd 0 pixel

.control
set noaskquit
save v(hit) v(in) v(vdd) v(vref) v(xpixel.out)

* check the operating point
op
let supply = v(vdd)
let halfway = supply/2
let baseline = v(xpixel.out) - v(vref)
print v(in) baseline
set supply = "$&supply"
set halfway = "$&halfway"
set missing = 0

* find the noise edge at every code
* each sweep is checked for a falling HIT before the crossing is measured, so no measure can fail
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alter vt0 dc = bit0*$supply
  alter vt1 dc = bit1*$supply
  alter vt2 dc = bit2*$supply

  dc vthr 0.15 0.55 1m
  let hit = v(hit)
  let last = length(hit) - 1
  if hit[0] > $halfway and hit[last] < $halfway
    meas dc rough_edge when v(hit)=$halfway fall=1
    let low = rough_edge - 2m
    let high = rough_edge + 2m
    dc vthr $&low $&high 5u
    let hit = v(hit)
    let last = length(hit) - 1
    if hit[0] > $halfway and hit[last] < $halfway
      meas dc exact_edge when v(hit)=$halfway fall=1
      set edge$code = "$&exact_edge"
      let edge_mv = exact_edge*1000
      echo "edge_mv_$code = $&edge_mv"
    else
      set missing = 1
      echo "error: fine sweep lost the noise edge at code $code"
    end
  else
    set missing = 1
    echo "error: no noise edge between 0.15 V and 0.55 V at code $code"
  end
end

if $missing = 1
  echo "error: noise edge missing"
  quit 1
end
.endc
.end
