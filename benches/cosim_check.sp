Pixel logic cosimulation check

.include $ROOT/benches/pixel_logic_cosim.inc

* Supply
vsupply vdd 0 {vdd}

* Counter under test
xlogic hit clk shutter equalize load reset_n din dout t0 t1 t2 mask ten vdd 0 pixel_logic_cosim

* Hits, 16 pulses at 2 MHz
vhit hit_source 0 pulse(0 {vdd} 200n 1n 1n 50n 500n 16)
rhit hit_source hit 1k
chit hit 0 30f

* Readout clock at 10 MHz, running through the counting window
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 1k

* Shutter opens with CLK high and closes after 15 rising edges
vshutter shutter_source 0 pwl(0 0 8010n 0 8011n {vdd} 9510n {vdd} 9511n 0)
rshutter shutter_source shutter 1k

* Reset pulse
* RESET_N starts high and falls after time zero, because the cosimulated
* inputs start at 0 before the flip-flops wait for an edge, so a reset that is
* already low at time zero is never seen.
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})
rreset reset_source reset_n 1k

* Ones on DIN refill the chain, LOAD and EQUALIZE idle
rdin vdd din 1k
rload load 0 1k
requalize equalize 0 1k

.tran 1n 9700n

.control
run

* Sample DOUT ahead of each rising CLK edge
* Each level is preset to -1 V, so a measure that fails leaves a level that the
* decoder rejects instead of the previous bit.
echo "* DOUT ahead of each rising CLK edge, bit 15 first" > dout_bits.txt
let index = 0
while index < 15
  let sample_time = 8090e-9 + index * 100e-9
  let dout_level = -1
  meas tran dout_level find v(dout) at=sample_time
  echo "$&dout_level" >> dout_bits.txt
  let index = index + 1
end

* Check the idle levels
meas tran dout_after_reset find v(dout) at=150n
meas tran mask_level find v(mask) at=150n
.endc

.end
