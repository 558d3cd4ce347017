# raitune

raitune is the photon-counting front end of one pixel of an X-ray imaging chip in IHP SG13G2, delivered as a hard macro. A charge-sensitive amplifier integrates the charge of each photon from a silicon sensor pixel, a two-stage discriminator compares its output with a global threshold, and every discriminator edge steps a 15-bit pseudo-random counter. A 3-bit trim DAC shifts the threshold of each pixel alone, and the noise-floor equalization procedure picks each pixel's code so that every pixel's noise edge lands nearest a common target. The headline figure is the threshold dispersion after trim.

The analog blocks are hand-written SPICE on the kit's 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim), and the counter is synthesisable SystemVerilog that runs inside the transistor benches through ngspice's d_cosim.

## Block diagram

```
 VTPH VTPL TP TEN                          T[2:0] (trim code)
   |   |   |   |                                |
 +-v---v---v---v-+                        +-----v-----+
 |   injector    |                        |  trimdac  |
 |   14.9 fF     |                        +--+-----+--+
 +-------+-------+                    TRIMA  |     | TRIMB
         |                                +--v-----v--+
 sensor -+-- IN --> [ csa ] -- OUT ------>|   disc    |-- HIT --> [ pixel_logic ] -- DOUT
 100 fF, 1 nA       Cf, constant   VTHR ->|  2-stage  |            LFSR15, config
                    discharge             +-----------+            CLK SHUTTER LOAD RESET_N DIN
 IREF --> [ bias ] --> VBIN VBCN VBCP VBFB VBD VBDS (one bias cell serves the whole matrix)
```

VREF (the amplifier baseline, 0.30 V) and VTHR (the threshold) are global voltages from the chip periphery, and IREF is a 2 uA reference current.

## Results

Every figure below comes from `signoff run signoff/raitune.toml` on this revision (the run that `make test` makes), on the schematic with estimated wire loads at the three corners: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). No figure comes from an extracted layout or from the model, because neither exists yet. Uniformity uses two fixed-seed mismatch samples of 32 pixels at each corner. Dispersion before trim is printed beside the result after trim.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Counting: 6,100 e at 2 MHz, counts lost or added (two frames, 16 and 4 photons) | 0 | 0 | 0 | 0 | met |
| Counting at typical alone | 0 | 0 | | | met |
| Threshold dispersion after trim (e rms) | 100 | 69 to 77 | 60 to 66 | 78 to 79 | met |
| Dispersion before trim, code 3 (e rms) | printed | 235 to 238 | 247 to 250 | 228 to 232 | |
| Trim span over untrimmed sigma | 6 | 6.5 to 7.4 | 5.6 to 6.5 | 7.6 to 8.6 | missed at ss_cold |
| Trim DNL (LSB), nominal devices | 0.49 | under 0.05 at every corner | | | met |
| Trim monotonic | 1 | 1 | 1 | 1 | met |
| ENC, .noise estimate (e rms) | 150 | 122 | 115 | 137 | met on the schematic |
| Range, 1,400 e threshold: wrong decisions | 0 | 0 | 0 | 0 | met |
| Range, 8,000 e threshold: wrong decisions | 0 | 0 | 0 | 0 | met |
| Power while counting (uW) | 20 | 10.2 | | | met |
| Amplifier loop phase margin (deg) | 60 | 85.6 | 85.7 | 86.2 | met |
| Test charge against the sensor's charge (%), project row | 15 | 0.1 | 9.6 | 9.5 | met |
| Response with TEN low (e), project row | 50 | 0.2 | 0.3 | 0.1 | met |
| Counting with 0.2 fF from HIT to IN, project row | 0 | 0 | 0 | 0 | met |
| Stretch: dispersion after trim (e rms) | 60 | 69 to 77 | 60 to 66 | 78 to 79 | missed |
| Stretch: ENC (e rms) | 100 | 122 | 115 | 137 | missed |
| Model agreement, logic bench, reset test, flow | | | | | not built |

The noise row of the specification applies to the extracted layout. On the schematic ENC is 115 to 137 e, so the drawn pixel has 13 e of room at ff_hot. The range bench puts the 1,400 e threshold 6.8 to 7.1 noise sigma above the noise edge and prints 122 mV of tail headroom for the discriminator pair at ss_cold with VTHR at the 8,800 e boundary and code 0, the code that puts VTHR highest. On 8 cores `.ci/run` took 628 s and 821 s in two runs of this revision, most of it the sign-off run, and it prints its own wall time at the end.

## Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and Icarus support, Icarus Verilog 13, Python 3 with `venv`, and GNU make. The IHP SG13G2 kit must be installed under `$PDK_ROOT`.

Two commands build and check everything:

```
make        # compile the counter for d_cosim and run the counting bench at typical
make test   # unit tests, the logic testbench, and signoff run on every configuration in signoff/
```

`make test` runs `signoff run signoff/raitune.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, which is where the project is now. While you work on one block, run its bench at one corner, for example `signoff sim signoff/raitune.toml counting --corner tt`.

## Pixel logic

| Port | Direction | Function |
|---|---|---|
| HIT | in | Discriminator output, clocks the counter while SHUTTER is low and MASK is low |
| CLK | in | Readout clock (10 MHz), shifts the chain while SHUTTER is high |
| SHUTTER | in | Low to count, high to read out and configure; change it only while CLK is low |
| LOAD | in | High with SHUTTER high and CLK low copies chain bits 1 to 5 into the configuration |
| RESET_N | in | Asynchronous, loads all ones into the counter and clears the configuration |
| DIN | in | Serial input of the chain; hold it high during readout |
| DOUT | out | Bit 15 of the chain |
| T0, T1, T2 | out | Trim code (chain bits 1, 2, 3) |
| MASK | out | Masks the pixel (chain bit 4) |
| TEN | out | Enables the test-charge injector (chain bit 5) |

The counter is a 15-bit linear feedback shift register with feedback from bits 14 and 15 (x^15 + x^14 + 1). It starts from all ones, because all zeros locks the XOR feedback. You read a frame by raising SHUTTER with CLK low and giving 15 CLK cycles with DIN high. Bit 15 leaves DOUT first, and the count is the number of steps from all ones to the word read (`scripts/lfsr.py decode`). Because DIN is high during readout, the chain holds all ones again at the end, so the next frame counts from the right start without a reset.

To write the configuration, shift the 15-bit word in with SHUTTER high (the last five bits sent are TEN, MASK, T2, T1, T0), pulse LOAD with CLK low, and then shift 15 ones in before you lower SHUTTER. HIT and CLK clock the same flip-flops through a break-before-make selector of two latch-based clock gates, each of which changes only while its own clock is low.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One analog block a file: `csa`, `injector`, `disc`, `trimdac`, `bias`, and `pixel`, which assembles the first four with the estimated wire loads |
| `rtl/` | `pixel_logic.sv` |
| `tb/` | Self-checking Icarus testbench of the pixel logic |
| `benches/` | ngspice decks and command benches, and the counter's d_cosim hook |
| `scripts/` | Measurement code: noise-edge finding, trim-code picking, linearity, LFSR decoding |
| `tests/` | Tests of the measurement code |
| `signoff/` | The configuration, the locked limits copy and the pending list |
| `doc/` | Design review and design notes |

## Open items

Everything that is not met or not built yet stands in `signoff/pending`, which `.ci/run` prints. Not built yet are the drawn core (so the noise row runs on the schematic, not on the extracted layout), the real-number pixel model, the equalization mode of the pixel logic, the trim-search engine with its bench and flow, the planted faults, the crossing runs and the datasheet.
