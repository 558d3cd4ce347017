raitune amplifier baseline spread

* supplies
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* bias cell from a 2 uA reference, shared by the array
iref vddb iref 2u
rref vddb iref 10meg
xbias iref vbin vbcn vbcp vbfb vbd vbds vddb 0 bias

* global reference
.include circuits/csa.sp
vrefsource vrefsource 0 0.3
rvref vrefsource vref 10k

* 32 amplifiers with their sensors and loads
csensor0 in0 0 100f
ileak0 in0 0 1n
cwirein0 in0 0 15f
cload0 out0 0 25f
x0 in0 out0 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor1 in1 0 100f
ileak1 in1 0 1n
cwirein1 in1 0 15f
cload1 out1 0 25f
x1 in1 out1 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor2 in2 0 100f
ileak2 in2 0 1n
cwirein2 in2 0 15f
cload2 out2 0 25f
x2 in2 out2 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor3 in3 0 100f
ileak3 in3 0 1n
cwirein3 in3 0 15f
cload3 out3 0 25f
x3 in3 out3 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor4 in4 0 100f
ileak4 in4 0 1n
cwirein4 in4 0 15f
cload4 out4 0 25f
x4 in4 out4 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor5 in5 0 100f
ileak5 in5 0 1n
cwirein5 in5 0 15f
cload5 out5 0 25f
x5 in5 out5 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor6 in6 0 100f
ileak6 in6 0 1n
cwirein6 in6 0 15f
cload6 out6 0 25f
x6 in6 out6 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor7 in7 0 100f
ileak7 in7 0 1n
cwirein7 in7 0 15f
cload7 out7 0 25f
x7 in7 out7 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor8 in8 0 100f
ileak8 in8 0 1n
cwirein8 in8 0 15f
cload8 out8 0 25f
x8 in8 out8 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor9 in9 0 100f
ileak9 in9 0 1n
cwirein9 in9 0 15f
cload9 out9 0 25f
x9 in9 out9 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor10 in10 0 100f
ileak10 in10 0 1n
cwirein10 in10 0 15f
cload10 out10 0 25f
x10 in10 out10 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor11 in11 0 100f
ileak11 in11 0 1n
cwirein11 in11 0 15f
cload11 out11 0 25f
x11 in11 out11 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor12 in12 0 100f
ileak12 in12 0 1n
cwirein12 in12 0 15f
cload12 out12 0 25f
x12 in12 out12 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor13 in13 0 100f
ileak13 in13 0 1n
cwirein13 in13 0 15f
cload13 out13 0 25f
x13 in13 out13 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor14 in14 0 100f
ileak14 in14 0 1n
cwirein14 in14 0 15f
cload14 out14 0 25f
x14 in14 out14 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor15 in15 0 100f
ileak15 in15 0 1n
cwirein15 in15 0 15f
cload15 out15 0 25f
x15 in15 out15 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor16 in16 0 100f
ileak16 in16 0 1n
cwirein16 in16 0 15f
cload16 out16 0 25f
x16 in16 out16 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor17 in17 0 100f
ileak17 in17 0 1n
cwirein17 in17 0 15f
cload17 out17 0 25f
x17 in17 out17 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor18 in18 0 100f
ileak18 in18 0 1n
cwirein18 in18 0 15f
cload18 out18 0 25f
x18 in18 out18 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor19 in19 0 100f
ileak19 in19 0 1n
cwirein19 in19 0 15f
cload19 out19 0 25f
x19 in19 out19 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor20 in20 0 100f
ileak20 in20 0 1n
cwirein20 in20 0 15f
cload20 out20 0 25f
x20 in20 out20 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor21 in21 0 100f
ileak21 in21 0 1n
cwirein21 in21 0 15f
cload21 out21 0 25f
x21 in21 out21 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor22 in22 0 100f
ileak22 in22 0 1n
cwirein22 in22 0 15f
cload22 out22 0 25f
x22 in22 out22 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor23 in23 0 100f
ileak23 in23 0 1n
cwirein23 in23 0 15f
cload23 out23 0 25f
x23 in23 out23 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor24 in24 0 100f
ileak24 in24 0 1n
cwirein24 in24 0 15f
cload24 out24 0 25f
x24 in24 out24 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor25 in25 0 100f
ileak25 in25 0 1n
cwirein25 in25 0 15f
cload25 out25 0 25f
x25 in25 out25 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor26 in26 0 100f
ileak26 in26 0 1n
cwirein26 in26 0 15f
cload26 out26 0 25f
x26 in26 out26 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor27 in27 0 100f
ileak27 in27 0 1n
cwirein27 in27 0 15f
cload27 out27 0 25f
x27 in27 out27 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor28 in28 0 100f
ileak28 in28 0 1n
cwirein28 in28 0 15f
cload28 out28 0 25f
x28 in28 out28 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor29 in29 0 100f
ileak29 in29 0 1n
cwirein29 in29 0 15f
cload29 out29 0 25f
x29 in29 out29 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor30 in30 0 100f
ileak30 in30 0 1n
cwirein30 in30 0 15f
cload30 out30 0 25f
x30 in30 out30 vref vbin vbcn vbcp vbfb vdda 0 csa
csensor31 in31 0 100f
ileak31 in31 0 1n
cwirein31 in31 0 15f
cload31 out31 0 25f
x31 in31 out31 vref vbin vbcn vbcp vbfb vdda 0 csa

.control
op
let baseline_mean_mv = 1e3 * ((v(out0) - v(vref)) + (v(out1) - v(vref)) + (v(out2) - v(vref)) + (v(out3) - v(vref)) + (v(out4) - v(vref)) + (v(out5) - v(vref)) + (v(out6) - v(vref)) + (v(out7) - v(vref)) + (v(out8) - v(vref)) + (v(out9) - v(vref)) + (v(out10) - v(vref)) + (v(out11) - v(vref)) + (v(out12) - v(vref)) + (v(out13) - v(vref)) + (v(out14) - v(vref)) + (v(out15) - v(vref)) + (v(out16) - v(vref)) + (v(out17) - v(vref)) + (v(out18) - v(vref)) + (v(out19) - v(vref)) + (v(out20) - v(vref)) + (v(out21) - v(vref)) + (v(out22) - v(vref)) + (v(out23) - v(vref)) + (v(out24) - v(vref)) + (v(out25) - v(vref)) + (v(out26) - v(vref)) + (v(out27) - v(vref)) + (v(out28) - v(vref)) + (v(out29) - v(vref)) + (v(out30) - v(vref)) + (v(out31) - v(vref))) / 32
let baseline_sigma_mv = 1e3 * sqrt((((v(out0) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out1) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out2) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out3) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out4) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out5) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out6) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out7) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out8) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out9) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out10) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out11) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out12) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out13) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out14) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out15) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out16) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out17) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out18) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out19) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out20) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out21) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out22) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out23) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out24) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out25) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out26) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out27) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out28) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out29) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out30) - v(vref)) - baseline_mean_mv / 1e3)^2 + ((v(out31) - v(vref)) - baseline_mean_mv / 1e3)^2) / 31)
let input_mean_v = (v(in0) + v(in1) + v(in2) + v(in3) + v(in4) + v(in5) + v(in6) + v(in7) + v(in8) + v(in9) + v(in10) + v(in11) + v(in12) + v(in13) + v(in14) + v(in15) + v(in16) + v(in17) + v(in18) + v(in19) + v(in20) + v(in21) + v(in22) + v(in23) + v(in24) + v(in25) + v(in26) + v(in27) + v(in28) + v(in29) + v(in30) + v(in31)) / 32
print baseline_mean_mv baseline_sigma_mv input_mean_v
.endc

.end
