# raitune

raitune is the photon-counting front end of one pixel of an X-ray imaging chip in IHP SG13G2, delivered as a hard macro. A charge-sensitive amplifier integrates the charge of each photon from a silicon sensor pixel, a two-stage discriminator compares its output with a global threshold, and every discriminator edge steps a 15-bit pseudo-random counter. A 3-bit trim DAC shifts the threshold of each pixel alone, and the noise-floor equalization procedure picks each pixel's code so that every pixel's noise edge lands nearest a common target. The headline figure is the threshold dispersion after trim.

The analog blocks are hand-written SPICE on the kit's 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim), and the counter is synthesisable SystemVerilog that runs inside the transistor benches through ngspice's d_cosim. The trim engine, also SystemVerilog, runs the equalization in the chip periphery, and a timed real-number model of the pixel serves its testbench and the records too long for transistors. The datasheet is `doc/datasheet.rst`.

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
 100 fF, 1 nA       Cf, constant   VTHR ->|  2-stage  |            LFSR15, occupancy, config
                    discharge             +-----------+            CLK SHUTTER EQUALIZE LOAD RESET_N DIN
 IREF --> [ bias ] --> VBIN VBCN VBCP VBFB VBD (one bias cell serves the whole matrix)

 periphery: [ trim_engine ] -- threshold code --> DAC --> VTHR
                  | SHUTTER EQUALIZE LOAD DIN PIXEL_CLK           ^
                  +------------> chain of N pixels --> DOUT ------+ (back to the engine)
```

VREF (the amplifier baseline, 0.30 V) and VTHR (the threshold) are global voltages from the chip periphery, and IREF is a 2 uA reference current.

## Results

Every figure below comes from `signoff run` on both configurations in `signoff/`, as `make test` runs it, in a clean clone of commit e3b01d4 with an empty HOME. The pixel core (csa, injector, disc and trimdac, whose units are pMOS on VBD steered between TRIMA and TRIMB) is simulated as the netlist extracted from its drawn layout, with wiring capacitance, and the bias cell, which is shared by the matrix and not drawn, as its schematic. Every bench loads IN with the bump pad and its route (34.8 fF) and HIT with the logic's input and its route (7.6 fF), from the shared surroundings. signoff labels these runs "on the schematic", because the bias cell is one. The model agreement row compares the pixel model with the extracted pixel, the logic rows come from RTL simulations in Icarus, and the flow rows from the routed netlists. The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Uniformity uses two fixed-seed mismatch samples of 32 pixels at each corner, and the figures give the two samples. The dispersion figures are the spread of the pixels' noise edges divided by the amplifier's gain, and a test-pulse scan reads them larger (the datasheet's Operating conditions define a threshold in electrons). The datasheet gives every row with its limit (`doc/characteristics.rst`, generated from that run).

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Counting: 6,100 e at 2 MHz, counts lost or added (two frames, 16 and 4 photons) | 0 | 0 | 0 | 0 | extracted pixel | met |
| Counting at typical alone | 0 | 0 | | | extracted pixel | met |
| Threshold dispersion after trim (e rms), final sweep at the picked codes | 100 | 70.3, 73.5 | 62.3, 63.6 | 73.6, 74.6 | extracted pixel | met |
| Dispersion before trim, code 3 (e rms) | printed | 181.4, 151.9 | 196.1, 166.8 | 171.4, 138.6 | extracted pixel | |
| Trim LSB (e) | printed | 227, 227 | 205, 205 | 259, 259 | extracted pixel | |
| Trim span over untrimmed sigma | 6 | 8.57, 10.08 | 7.16, 8.25 | 10.43, 12.62 | extracted pixel | met |
| Trim DNL (LSB), nominal devices | 0.49 | 0.019 | 0.021 | 0.025 | extracted pixel | met |
| Trim monotonic | 1 | 1 | 1 | 1 | extracted pixel | met |
| ENC, .noise estimate (e rms) | 150 | 105.1 | 99.4 | 117.0 | extracted pixel | met |
| Range, 1,400 e threshold: wrong decisions | 0 | 0 | 0 | 0 | extracted pixel | met |
| Range, 8,000 e threshold: wrong decisions | 0 | 0 | 0 | 0 | extracted pixel | met |
| Power while counting (uW), pixel supply alone | 20 | 10.44 | | | extracted pixel | met |
| Amplifier loop phase margin (deg) | 60 | 79.0 | 78.7 | 80.1 | extracted pixel | met |
| Test charge against the sensor's charge (%), project row | 15 | 2.8 | 12.9 | 7.1 | extracted pixel | met |
| Response with TEN low (e), project row | 50 | 23.3 | 20.7 | 25.8 | extracted pixel | met |
| Counting at the 1,400 e threshold with 0.05 fF from HIT to IN, project row | 0 | 0 | 0 | 0 | extracted pixel | met |
| Undershoot after 8,800 e (e), project row | 100 | 8.2 | 9.3 | 7.4 | extracted pixel | met |
| Residual 500 ns after 8,800 e (e), project row | 200 | 24.8 | 43.8 | 8.8 | extracted pixel | met |
| Return of 6,100 e to half height (ns), project row | 200 | 104.0 | 109.5 | 103.0 | extracted pixel | met |
| Supply: move of the noise edge for 10 mV less VDD or more VSS at the pixel (e), project row | 60 | 181 | 216 | 233 | extracted pixel | missed |
| Extracted HIT-to-IN capacitance (fF), project row | 0.05 | 0 | | | layout | met |
| DRC errors, LVS of the drawn pixel | 0, match | 0, match | | | layout | met |
| Stretch: dispersion after trim (e rms) | 60 | 70.3, 73.5 | 62.3, 63.6 | 73.6, 74.6 | extracted pixel | missed at every corner |
| Stretch: ENC (e rms) | 100 | 105.1 | 99.4 | 117.0 | extracted pixel | missed at tt and ff_hot |
| Model agreement: largest gap between model and transistor noise edges over the 8 codes (e) | 40 | 8.5 | 8.1 | 9.4 | model against extracted pixel | met |
| Trim engine testbench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | RTL with the model | met |
| Routing violations, worst slack at slow and fast with 5% derate (ns), both logic macros | 0, 0 | 0, 0 | | | routed netlists | met |

The power row measures the analog pixel's own supply while it counts. The bias cell has its own supply in the benches, because one bias cell serves the whole matrix, and the counter's power is not part of this row. In the noise bench of the sign-off run (extracted pixel), the five largest noise contributors are the input device (30.1 to 31.7% of the output noise power), the fold source, the VREF-side discharge device and the half-tail sink (11.3 to 16.5% each), and the OUT-side discharge device or, at ss_cold, the injector's hold switch (4.7 to 5.0%).

The drawn core is 58.4 um by 34.9 um (2,035 um2, `pixel.area_um2`) against an aim of 55 um by 30 um, with 193 fF of wiring capacitance. Its layout is in `doc/pixel_layout.png`. In the sign-off run on the extracted pixel, the range bench puts the 1,400 e threshold 8.6 to 9.0 noise sigma above the noise edge, and prints 149 mV of tail headroom for the discriminator pair at ss_cold with VTHR at the 8,800 e boundary, and the model bench times the discriminator at 45.5 to 66.5 ns for 10 mV of overdrive (disc and trimdac schematics), against a plan budget of 50 ns. The crossing runs (`doc/crossings.rst`) predate the redrawn trim DAC and were not rerun: they met every row at the five crossings on the extracted pixel with the loads outside the core and the former trim DAC. The 8-sample mismatch record (`doc/mismatch.rst`, extracted pixel, run on the current pixel) met the 100 e limit in every sample (47.7 to 76.7 e) and spans at least 6.74 untrimmed sigma in every sample, and it misses the 60 e stretch in 19 of its 24 samples. In the sign-off run the spec stage of `signoff/raitune.toml` took 1,273 s on 8 cores and its planted faults 122 s more, and `.ci/run` took 1,712 s in all. The stock flow took 13.2 minutes of the spec stage, and it ends that stage, because its bench starts only when the benches of the rows before it free a worker, 8 minutes in. `.ci/run` prints its own wall time at the end.

The pixel model (`rtl/pixel_model.sv`) is a timed real-number SystemVerilog pixel for the trim engine's bench and for records too long for transistors. The model bench takes its parameters at the corner being judged: gain, baseline, rise, discharge rate and ENC from the extracted pixel, and the discriminator offset, trim shifts, delay and pulse overdrive from the discriminator and trim DAC schematics with their input held at the measured baseline. The model then walks its occupancy through `pixel_logic` in equalization mode, and its noise edges at the 8 codes are compared with the extracted pixel's DC edges. The bench took 160 s of CPU time at tt (`make model-parameters`). Its parameters at each corner are in the datasheet, and `model/typical.params` holds those at tt.

## Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with its d_cosim and Icarus support, Icarus Verilog 13, KLayout 0.30 (it draws the layout and runs DRC), Magic and netgen (extraction and LVS), Python 3 with `venv`, and GNU make. The IHP SG13G2 kit must be installed under `$PDK_ROOT`, and `make picture` needs `$PYTHON_EXE`, a Python with the klayout module.

Two commands build and check everything:

```
make        # compile the counter, draw the layout and run the counting bench at typical
make test   # unit tests, the pixel logic testbench, and signoff run on every configuration in signoff/ (its logic bench runs the engine testbench and the reset test)
```

`make test` runs `signoff run` on `signoff/raitune.toml` (every row, on the extracted pixel) and on `signoff/raitune_pixel.toml` (DRC, LVS and extraction of the drawn pixel, its noise and coupling rows and the planted layout fault). The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, which is where the project is now. While you work on one block, run its bench at one corner, for example `signoff sim signoff/raitune.toml counting --corner tt`, and while you draw, `signoff extract signoff/raitune_pixel.toml pixel` checks LVS in seconds.

Two longer records run outside CI: `make -j6 crossings` runs each block's shortest bench at five crossings of process, supply, temperature and passives, and `make mismatch` runs the array with 8 fixed-seed samples at each corner. Each writes its tables into `doc/`. Three more run the pixel model: `make model-parameters` writes `model/typical.params` from the model bench at tt, and `make count-rate` and `make threshold-scan` run the model with those parameters and write `doc/count_rate.rst` and `doc/threshold_scan.rst`. `make curves` draws the datasheet's curves from the last `signoff run` in the tree and the model's count-rate run, and `make characteristics` writes the datasheet's tables from the same sign-off run. `make curves` needs matplotlib, which it installs in a virtual environment of its own.

## Pixel logic

| Port | Direction | Function |
|---|---|---|
| HIT | in | Discriminator output, clocks the counter while SHUTTER is low and MASK is low |
| CLK | in | Readout clock (10 MHz), shifts the chain while SHUTTER is high |
| SHUTTER | in | Low to count, high to read out and configure; change it only while CLK is high |
| EQUALIZE | in | High with SHUTTER low counts the CLK cycles in which HIT is high (occupancy); change it only while CLK is high |
| LOAD | in | High with SHUTTER high and CLK low copies chain bits 1 to 5 into the configuration |
| RESET_N | in | Asynchronous, loads all ones into the counter and clears the configuration |
| DIN | in | Serial input of the chain; hold it high during readout |
| DOUT | out | Bit 15 of the chain |
| T0, T1, T2 | out | Trim code (chain bits 1, 2, 3) |
| MASK | out | Masks the pixel (chain bit 4) |
| TEN | out | Enables the test-charge injector (chain bit 5) |

The counter is a 15-bit linear feedback shift register with feedback from bits 14 and 15 (x^15 + x^14 + 1). It starts from all ones, because all zeros locks the XOR feedback. You read a frame by raising SHUTTER while CLK is high and giving 15 rising CLK edges with DIN high. Bit 15 leaves DOUT first, and the count is the number of steps from all ones to the word read (`scripts/lfsr.py decode`). Because DIN is high during readout, the chain holds all ones again at the end, so the next frame counts from the right start without a reset.

To write the configuration, shift the 15-bit word in with SHUTTER high (the last five bits sent are TEN, MASK, T2, T1, T0), pulse LOAD with CLK low, and then shift 15 ones in before you lower SHUTTER. HIT and CLK clock the same flip-flops through a break-before-make selector of two latch-based clock gates, each of which changes only while its own clock is low. SHUTTER and EQUALIZE are also taken on the falling CLK edge, and that copy clears the HIT gate of a pixel whose HIT is still high, so such a pixel shifts on the first rising edge with the others. Counting resumes at the falling CLK edge after SHUTTER falls.

With EQUALIZE high and SHUTTER low, HIT passes a two-flip-flop synchronizer on CLK, and the counter steps on every rising CLK edge whose sample, taken two edges earlier, was high. A window of 1,024 rising edges with SHUTTER low counts the occupancy, and the noise edge is where it crosses 512. Between windows you keep EQUALIZE high and read the counts with SHUTTER, so that no pixel returns to counting HIT edges.

## Trim engine

The trim engine sits in the chip periphery and sets every pixel's trim code by noise-floor equalization through the pixels' own chain. It drives SHUTTER, EQUALIZE, LOAD, DIN and a gated copy of its clock to the chain, reads DOUT of the chain's last pixel, and sets VTHR through a threshold code for a DAC outside it. Pixel 0 is the one whose DIN the engine drives, so the first word read and the first word written both belong to pixel N - 1.

| Port | Direction | Function |
|---|---|---|
| CLK, RESET_N | in | 10 MHz clock, asynchronous reset |
| START | in | A rising edge starts a run; one during a run is ignored and sets START_IGNORED |
| BUSY, DONE | out | Run in progress, run ended (held until the next start) |
| UNTRIMMED | out | The pixels hold no codes of a completed run (high after reset and after a stop past the chain check) |
| CHAIN_LENGTH_ERROR, DOUT_STUCK_ERROR | out | The chain check failed, and nothing was written |
| START_IGNORED | out | A start came during the run |
| WORD_ERROR | out | A word read from the chain is no count of a window, and the run stopped |
| NO_PIXEL_ERROR | out | Every pixel was dead or noisy, and the run stopped |
| MASKED_COUNT | out | Pixels masked by the run |
| TARGET, BOUND | out | Threshold codes of the mean edges at codes 4 and 3 |
| SET_WINDOW, SET_BOTTOM, SET_STEPS | in | Writes the sweep window while the engine is not busy |
| WINDOW_BOTTOM, WINDOW_STEPS | out | The sweep window in force |
| READ_INDEX, READ_VALID, READ_CODE, READ_MASK | in, out | Read port of the code and mask of one pixel; READ_VALID is low for an index of N or more, while BUSY is high and while UNTRIMMED is high |
| THRESHOLD | out | Threshold code, VTHR = code x THRESHOLD_STEP_UV |
| PIXEL_CLK | out | CLK gated by an enable that changes while CLK is low; stopped between runs and for one cycle at each LOAD |
| SHUTTER, EQUALIZE | out | To the chain; low between runs, so that the pixels count; they change just after a rising edge, while PIXEL_CLK is high |
| LOAD, DIN | out | To the chain; they change on the falling edge, and LOAD is high for one whole cycle with PIXEL_CLK stopped |
| DOUT | in | From the chain's last pixel |

The sweep window is a register. A write with SET_WINDOW high is taken on a rising CLK edge while BUSY is low, and a write of fewer than 2 steps or one whose top passes the last threshold code is refused. The top of the window is WINDOW_BOTTOM + (WINDOW_STEPS - 1) x SWEEP_STRIDE.

| Register | Reset value | Range | Meaning |
|---|---|---|---|
| WINDOW_BOTTOM | 2,320 (290 mV) | 0 to 4,095 | Threshold code of the last sweep step |
| WINDOW_STEPS | 56 (top at 345 mV) | 2 to 127 | Sweep steps, SWEEP_STRIDE = 8 codes (1 mV) apart |

The reset window holds the edges at codes 3 and 4 of a pixel whose threshold is off by up to 4.3 LSB either way, at every corner. With the parameters that the model bench printed in the sign-off run (baseline from the extracted pixel, offset and trim shifts from the disc and trimdac schematics), the baselines are 311.9, 312.3 and 317.6 mV at tt, ss_cold and ff_hot, and the LSB is 4.48, 3.79 and 5.42 mV, so the window reaches 4.4, 5.3 and 4.8 LSB below the nominal code-4 edge and 6.9, 8.3 and 4.35 LSB above the nominal code-3 edge.

A run goes through these steps:

1. SHUTTER and EQUALIZE rise with the first pixel clock pulse. The chain is filled with 30N ones, and one zero is timed to DOUT. A zero that arrives after other than 15N cycles sets CHAIN_LENGTH_ERROR, and a DOUT that stays low after the ones or never falls sets DOUT_STUCK_ERROR. The run then ends, and the codes held from the last run are kept in the pixels and in the engine.
2. Every pixel is loaded with code 4, and VTHR is swept down from the top of the window. At each step every pixel counts its occupancy over 1,024 cycles, and the engine adds up the pixels whose count is 512 or more. A pixel at or above 512 at the top of the sweep (noisy) or below it at the bottom (dead) is masked. The sum gives the mean edge at code 4, which is the target.
3. The same sweep at code 3 over the same pixels gives the mean edge there, which bounds the reach from above. This sweep masks no pixel, and a pixel whose edge at code 3 lies above the window is counted as sitting at its top.
4. Each of the three code bits is decided for all pixels at once, from bit 2 down. Every pixel is loaded with its decided bits and the trial bit, and one window is counted at the target. A pixel keeps the trial bit when its count is 512 or more, that is when its edge is still at or above the target.
5. One window at the target and one at the bound mask any pixel at code 0 whose edge is still below the target and any pixel at code 7 whose edge is still above the bound.
6. The codes and masks are loaded, the chain is refilled with ones, and UNTRIMMED falls.

Because a pixel's edge falls as its code rises, keeping the highest code whose edge is at or above the mean edge at code 4 picks the code nearest the mean edge at mid scale (3.5), which is the choice that `scripts/trim.py` makes from measured edges. The engine keeps 4 bits a pixel, because LOAD writes all five configuration bits of every pixel at once and they cannot be read back. It waits 1,500 CLK (150 us) after each load and 100 CLK (10 us) after each threshold step before the first counted sample (LOAD_WAIT and STEP_WAIT). A step with a load costs 30N + 1,046 CLK cycles plus the larger of 15N + 1 and 1,500 (45N + 1,047 in a large matrix), and a threshold step costs 15N + 1,144.

Every run ends the same way. SHUTTER and EQUALIZE fall while PIXEL_CLK is high, and PIXEL_CLK gives one more whole pulse before it stops, so the copies that the pixels take on its falling edge return to counting. An engine reset drops SHUTTER, EQUALIZE, LOAD and the clock enable at once, and the pixels keep their last mode while RESET_N is low. After the release the engine gives one pixel clock pulse at the idle levels, which returns the pixels to counting within two CLK cycles.

The codes of an earlier run survive only a chain-check error. The engine gives them up once the chain check passes, so a WORD_ERROR or NO_PIXEL_ERROR after that loads the fallback, code 4 with no pixel masked, into every pixel and into the engine's store, refills the chain with ones and leaves UNTRIMMED high. The matrix then counts as an untrimmed matrix would, and you must run the engine again to trim it. If the chain itself has failed, the fallback may not reach every pixel, and the next run's chain check will report it. An engine reset during a run leaves the pixels at the codes last loaded, and UNTRIMMED high. A window with a bad word is not measured again.

For a 64 x 64 matrix with the reset window, the engine holds 16,780 bits of state, 16,384 of them codes and masks, and a run takes 8,366,286 CLK cycles (0.84 s at 10 MHz), mostly in the 112 sweep steps. Each step that you take off the window is swept twice, so it saves 125,168 cycles (12.5 ms) at that size. Yosys (`read_slang` and `synth`) gives 558 flip-flops for N = 64.

The engine testbench (`make engine-test`) runs 16 model pixels, each behind its own pixel logic, with offsets of 3 mV sigma drawn from a fixed seed, one dead pixel, one noisy pixel, and two pixels whose edges lie in the sweep but out of the trim's reach, each halfway between the reach and the end of the reset window as the parameter file (`model/typical.params`) places them. It runs the procedure in the reset window and in a narrow window (299 to 316 mV) whose top lies between the code-4 and code-3 edges of five pixels that are within reach. In both it checks every code against the nearest-code choice from the model's known edges (a pixel within two threshold steps plus a tenth of the noise sigma of a code midpoint may take either code), the masks and the step that set each, the codes in the pixels' latches, and TARGET and BOUND against a sweep of the known edges. The trimmed rms of n pixels must be at most sqrt(LSB^2/12 + q^2/12) x sqrt(chi2(0.999, n - 1)/(n - 1)), where q is the threshold step (125 uV), and under half the untrimmed rms at code 4. A normal residual exceeds that factor 0.1% of the time, and the uniform residual that a trim leaves does so less often. In the testbench's run on the model with `model/typical.params`, for the 12 pixels kept in the reset window the limit is 2.19 mV, against 1.52 mV trimmed and 4.25 mV untrimmed. It also checks the waits, the timing of SHUTTER, EQUALIZE and LOAD against the pixel clock, the chain faults, the window register, the fallback after a bad word in the window of code bit 1, after DOUT that toggles and after a window above every edge, READ_VALID during runs, and that every pixel counts its HIT edges after a run and after an engine reset in a window with CLK high and with CLK low. The reset test (`make reset-test`) counts the outputs of the engine and of four pixels that are unknown after reset, after a run and after an engine reset in a window, and it stops before its figure if a pixel does not count HIT pulses after the run or after that reset. Both run in the command bench `logic`, which prints `bench_failures` and `reset_unknown_outputs`, and the engine testbench takes about a minute of CPU time.

## Logic flow

The pixel logic and the trim engine (N = 64) go through the stock OpenROAD flow of the ihp-sg13g2 platform, each as a macro of its own. You run both with `make flow` (`flow/flow.py`), which gives the router every core that it may use, took 13.2 minutes on 8 cores in the sign-off run and leaves everything under `build/flow`. The script then loads each routed design with its extracted parasitics at the slow and at the fast Liberty corner, one at a time, with a 5% derate on every delay, and prints the figures that the `flow` bench hands to signoff. The route count is the detailed router's final count from its log, and a missing log, report or figure stops the script with an error. The figures below come from the flow bench of the sign-off run named under Results.

| Figure | Pixel logic | Trim engine |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst setup slack, slow / fast (ns) | 0 / 0 | 28.7 / 29.4 |
| Worst hold slack, slow / fast (ns) | 0.10 / 0.05 | 0.41 / 0.18 |
| Die area (um2) | 3,159 | 177,880 |
| Standard-cell area (um2) | 1,838 | 74,080 |
| Cells | 112 | 4,599 |

The setup slack of the pixel logic reads 0 because its configuration and enable latches borrow time, and the paths that leave them keep 18 ns or more. HIT is timed as a clock of its own (200 ns, 20 ns pulses), asynchronous to CLK. SHUTTER and EQUALIZE are launched on the rising edge of CLK, and LOAD, RESET_N and DIN on the falling edge, as the pixel's rules ask. Both macros use a grid of Metal1 rails and TopMetal1 straps in place of the stock core rings.

The clock changeover sweep (`make clock-changeover`, outside CI) runs the routed pixel logic in Icarus Verilog with SDF delays at both corners and rewrites `doc/clock_changeover.rst`, which names the commit it ran on. Every trial and both configuration checks pass at both corners.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One analog block a file: `csa`, `injector`, `disc`, `trimdac`, `bias`, and `pixel`, which assembles the first four |
| `layout/` | `pixel.py`, the klayout.db script that draws the pixel core, and `picture.py`, which renders it |
| `rtl/` | `pixel_logic.sv`, `trim_engine.sv`, and `pixel_model.sv`, the real-number pixel model |
| `tb/` | Self-checking Icarus testbenches of the pixel logic and the trim engine, the reset test, and the model's occupancy-walk, counting and array testbenches |
| `model/` | Typical parameters of the pixel model, written by `make model-parameters` |
| `benches/` | ngspice decks and command benches, their shared surroundings (`surroundings.inc`), and the counter's d_cosim hook |
| `scripts/` | Measurement code: noise-edge finding, trim-code picking, linearity, LFSR decoding, noise contributors, discharge figures, extracted coupling, the pixel model's parameters and occupancy walks, and the record tables |
| `tests/` | Tests of the measurement code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The two configurations, the locked limits copies and the pending list |
| `flow/` | Stock OpenROAD flow of the logic macros (`make flow`): one configuration and SDC for each design, the shared settings, and the script that runs both and judges the routed designs at the slow and fast corners |
| `crossings/` | The configuration of the crossing runs |
| `doc/` | Datasheet with its generated tables and curves, design review, design notes, crossing and mismatch records, the model's count-rate and threshold-scan records, the clock changeover record, and the layout picture |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. It must turn a passing item into a failing one.

| Fault | Patch | Caught by |
|---|---|---|
| Hold and step switch controls of the injector swapped, in the schematic and the layout | `tests/faults/injector_swapped_controls.patch` | `injector_charge` |
| One drain finger of the discriminator's input pair wired to the other side | `tests/faults/layout_pair_finger.patch` | LVS of the drawn pixel |
| Feedback capacitor drawn and netlisted at twice its area, which lowers the gain that the model takes | `tests/faults/feedback_cap_doubled.patch` | `discharge_residual` (432 e at tt and 345 to 512 e over the three corners on the patched, extracted pixel, in the sign-off run) |
| Counter feedback taken from bit 13 instead of bit 14 | `tests/faults/logic_feedback_bit.patch` | the logic testbench (`make logic-test`) |

## Open items

Everything that is not met stands in `signoff/pending`, which `.ci/run` prints. In the sign-off run the stretch rows are missed at tt and ff_hot (noise, 105.1 and 117.0 e against 100 e) and in every sample at every corner (dispersion, 62.3 to 74.6 e against 60 e, where the trim LSB of 205 to 259 e alone leaves 59 to 75 e of quantization), and the 8-sample record misses the stretch in 19 of 24 samples. `.ci/run` took 1,274 s on a clean clone of commit 1519a93 here, over its 20-minute aim (`ci_wall_time`). The supply row is not met, because OUT's baseline follows the pixel's own VDD against the bias cell's by 18 to 23 e/mV, and the leakage compensation that removes it is not in the pixel yet. The trim engine does not retry a window that gives an unreadable word, and the model's pulse behaviour (delay, overdrive, discharge) is compared with the transistors only through the parameters that it takes, not with transistor pulse trains.
