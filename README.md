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

RESULTS_TABLE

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
