Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan and the specification added five cases, the review of the first circuit six more, and the reading of the revised plan six. The revised discriminator, trim DAC and bias cell were then given to one more reviewer, who had only the specification and the changed plan, and the equalization mode and trim engine to another. These tables keep each finding with its fix and the test or run that covers it. A finding whose run misses its figure stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V, -20 C with VREF at 0.40 V, the 8,000 e threshold lifts VTHR past the input range of a strong-inversion pMOS pair, the tail starves and HIT follows the trim code.
     - Serious
     - VREF is 0.30 V. The pair runs in weak inversion (W/L of 20 or more) in an n-well tied to its common source.
     - ``range_high`` at ss_cold, with the tail headroom printed by the range bench at the 8,800 e crossing and the code that puts VTHR highest. The ss_cold crossing with bcs passives (``doc/crossings.rst``, schematic) gives 105 mV of headroom and no wrong decision.
   * - R2
     - A count of HIT edges peaks around the baseline, so a noise edge taken at half the window lands 130 to 240 e away from the DC crossing and the model cannot agree with the transistors.
     - Serious
     - In equalization mode the logic counts the CLK cycles in which the synchronized HIT is high over 1,024 cycles. The edge is at 50% occupancy.
     - ``model_agreement`` at every corner, where the model walks its occupancy through ``pixel_logic`` in equalization mode and lands within 8.1 to 9.4 e of the extracted pixel's DC edges at all 8 codes (model bench in the sign-off run of the datasheet), the model's walk tests, which find the edges of a model pixel with a known offset, and ``logic_bench``, whose engine finds its target from occupancy through the real pixel logic.
   * - R3
     - At a 5 ns rise time the series noise alone is about 131 e, and with the discharge transconductor and leakage shot noise ENC exceeds 150 e.
     - Serious
     - The rise time is held at 12 to 15 ns, and the schematic ENC budget of 120 e lists all three terms.
     - ``noise`` at every corner, with the leakage shot noise from a noise-equivalent resistor and the rise time printed by the noise bench.
   * - R4
     - The 1 nA leakage unbalances the discharge pair by 12 to 17 mV, so the baseline is not VREF.
     - Moderate
     - The baseline is taken as VREF plus the leakage offset. Every bench carries the 1 nA source.
     - ``vout_minus_vref`` printed by the noise and stability benches, and ``model_agreement``, whose model takes the baseline from the extracted pixel with the 1 nA source at each corner.
   * - R5
     - A 10 nA discharge tail gives a 108 ns return, so an 8,000 e pulse does not return within 500 ns.
     - Moderate
     - The tail is about 16 nA (about 70 ns).
     - ``range_high`` at every corner, whose train puts each 7,200 e pulse 500 ns after an 8,800 e pulse. The ff_hot crossing with wcs passives (``doc/crossings.rst``, schematic) leaves 44 e of an 8,800 e pulse 500 ns later.
   * - R6
     - The crossing runs left the passives out.
     - Moderate
     - The crossing record includes ss cold with bcs capacitors and hot with wcs capacitors.
     - The crossing record, ``doc/crossings.rst`` (``make crossings``, schematic), with ss_cold_bcs and ff_hot_wcs among its five crossings.
   * - R7
     - A failing measure corrupts the range bisection, and a failed operating point passes unseen.
     - Moderate
     - Firing is decided from the maximum of v(HIT) in each trial window. The noise and stability benches print v(IN) and v(OUT) - VREF and fail outside their windows.
     - The range bench's decision windows, the range rows at every corner, and the printed operating points.
   * - R8
     - A 60 nA trim unit gives a residual above the 60 e stretch.
     - Moderate
     - A unit of about 50 nA with the pair in weak inversion.
     - ``uniformity``, ``uniformity_stretch`` and ``trim_range`` at every corner.
   * - R9
     - A planted fault aimed at the uniformity bench adds about 18 minutes to CI.
     - Moderate
     - Circuit faults aim at the short rows, and the uniformity sweeps cover 30 mV either side of the expected edge.
     - The CI wall time printed by ``.ci/run``. In the sign-off run of the datasheet the spec stage of ``signoff/raitune.toml`` took 1,273 s, 13.2 minutes of it the stock flow, and the four planted faults, each aimed at a short row, a test or LVS, took 130 s more (122 s and 8 s in the two configurations).
   * - R10
     - About 20 flip-flops do not fit a 55 um pitch below the analog core.
     - Moderate
     - The pitch follows from the drawn core and the routed logic, and the datasheet prints both areas.
     - The drawn core's area (``pixel.area_um2``, 2,035 um2) and the routed die of the pixel logic from the flow bench (3,159 um2), both in the datasheet.

The plan also stated that gm rises with temperature. In weak inversion it falls, so the trim LSB rises with temperature and the span is sized at -20 C.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A HIT-to-IN coupling of 0.2 fF in the drawn pixel moves 1,500 e when HIT falls, which can lift OUT back over the threshold and count one photon twice. No bench counts on the extracted pixel.
     - Serious
     - The counting bench can add a coupling capacitance from HIT to IN, and a row of the project holds the count with 0.2 fF at every corner. Once the pixel is drawn, the counting and range benches run on the extracted netlist with its coupling kept.
     - ``counting_hit_coupling`` at every corner, and the counting and range rows, on the extracted pixel. The project row ``hit_in_coupling`` holds the extracted HIT-to-IN capacitance (0 fF) under 0.2 fF.
   * - S2
     - The pixel logic had no signal that turns shifted bits into configuration, and the trim engine's ports do not fit the pixel's serial interface.
     - Serious
     - pixel_logic has a LOAD input that copies chain bits 1 to 5 into T0 to T2, MASK and TEN, only with SHUTTER high and CLK low, so a readout never writes them. The trim engine must drive SHUTTER, LOAD, DIN and CLK and decode DOUT, and its bench must run through the real pixel_logic.
     - The logic testbench (LOAD of two words, and a readout that leaves the configuration unchanged), and ``logic_bench``, whose engine writes the codes through the real pixel logic and compares the pixels' latches with its own store.
   * - S3
     - A readout with DIN low leaves all zeros in the chain, which locks the XOR feedback, so the next frame counts nothing. Clearing the configuration with the counter loses the trim.
     - Serious
     - DIN is held high during readout and after a configuration load, so the chain restarts at all ones. RESET_N is needed only at power-up.
     - The counting bench counts two successive frames (16 and 4 photons) without RESET_N at every corner, and the logic testbench does the same.
   * - S4
     - No bench operates the test-charge injector, so swapped switch controls or a TEN that does not isolate would ship unseen.
     - Moderate
     - An injector bench on the whole pixel compares the peaks of 15, 66 and 86 mV steps with the same charges from the sensor, and checks the response to the largest step with TEN low.
     - ``injector_charge`` and ``injector_isolation`` at every corner.
   * - S5
     - HIT and CLK clock the same flip-flops, so a SHUTTER edge during a high CLK or close to a HIT edge can add a shift or leave the register arbitrary.
     - Moderate
     - A break-before-make selector of two latch-based clock gates, each transparent only while its own clock is low. SHUTTER was first to change while CLK is low. After the review of the equalization mode (L1, L2) it changes while CLK is high, and every clocked use takes its copy from the falling edge.
     - The logic testbench, and the sweep of SHUTTER edges across HIT edges on the routed netlist of the pixel logic with SDF delays at the slow and fast corners (``doc/clock_changeover.rst``, ``make clock-changeover``), where all 604 trials read the hits sent or one more.

Review of the first circuit
---------------------------

The first circuit was read from its netlists, CI was rerun on a clean clone, and four more fixed-seed samples of the uniformity array were run at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A constant trim unit over a weak-inversion gm makes the LSB follow absolute temperature (227 to 257 e at ss_cold, 277 to 305 e at ff_hot). The span reached only 5.6 sigma in one ss_cold sample, and at ff_hot the residual is the LSB's quantization (about 87 e).
     - Serious
     - The discriminator tail comes from a Widlar mirror in the bias cell, so the pair's gm is set by an rppd, and the trim units come from a constant reference of their own. The pair and its mirror load are larger, and the array bench reads the trimmed dispersion from a final sweep with every pixel at its picked code.
     - ``trim_range``, ``uniformity`` and ``uniformity_stretch`` at every corner, and the 8-sample record in ``doc/mismatch.rst``.
   * - C2
     - ENC was 137 e at ff_hot on the schematic against the 150 e that the extracted pixel must meet, and more than half of the noise power came from the discharge network.
     - Serious
     - Short, narrow discharge units (0.3 by 10 um), whose induced gate noise was the largest term, a two-ninths sink through a 1:3 mirror, and a smaller VREF-side pair device.
     - ``noise`` at every corner in both configurations, with the five largest contributors printed by the noise bench.
   * - C3
     - VBCP left the bias cell unfiltered and put 4% of the output noise power into every pixel at once.
     - Moderate
     - VBCP is filtered by 100 kOhm and 1 pF, as VBIN and VBCN are.
     - The contributor list of the noise bench, where the bias cell no longer appears among the five largest.
   * - C4
     - The damping of the discharge loop (pair, Cf and tail node) was shown nowhere, and an earlier variant rang by 160 to 650 e.
     - Moderate
     - A discharge bench prints the undershoot after an 8,800 e pulse, the residual 500 ns later and the return time of a 6,100 e pulse.
     - The project rows ``discharge_undershoot``, ``discharge_residual`` and ``return_time`` at every corner, beside ``stability``.
   * - C5
     - The same supplies, bias cell, global voltages and controls were written out in six decks and in the command benches.
     - Style
     - One include, ``benches/surroundings.inc``, which the decks include and the command benches read.
     - Every bench that uses it, and ``tests/test_pixelbench.py``.
   * - C6
     - The power row measures the pixel's own supply alone, which the results did not say.
     - Docs
     - The README says beside the figure that the bias cell is shared by the matrix and that the counter's power comes with its flow.
     - The results table in the README.

Reading of the revised plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A source-degenerated discriminator pair needs about 110 mV across its resistor at -20 C against 122 mV of tail headroom.
     - Serious
     - No degeneration. The pair's gm is set through its tail current by the Widlar mirror.
     - ``range_high`` and the tail headroom printed by the range bench at ss_cold, and the ss_cold crossing with bcs passives in ``doc/crossings.rst``.
   * - V2
     - Trim currents dropped across a resistor in the threshold path add up on the shared VTHR line.
     - Serious
     - Every trim current returns inside the pixel through the first-stage load, and the array bench measures the trimmed dispersion from a final sweep at the picked codes.
     - ``uniformity`` from the final sweep, printed beside the dispersion predicted from the per-code sweeps.
   * - V3
     - A resistor-set LSB still moves about 10% with the rppd corner.
     - Serious
     - The span is sized at bcs and the residual at wcs.
     - ``trim_range`` at every corner, and the crossings with the passives swapped (ss_cold with bcs, ff_hot with wcs).
   * - V4
     - A smaller discharge tail buys no noise and breaks the 8,800 e return.
     - Serious
     - The tail stays at 10 nA, and the units not on IN were resized for their own noise instead.
     - ``noise`` with its contributors, ``range_high`` and ``discharge_residual`` at every corner.
   * - V5
     - The trim engine cannot keep the codes in the pixels' latches alone, because LOAD writes all five bits and they cannot be read back.
     - Serious
     - The engine keeps 4 bits a pixel (code and mask) and rewrites every pixel at each step of the search.
     - ``logic_bench``, which compares the codes in the pixels' latches with the engine's and prints the state and run time for 64 x 64.
   * - V6
     - Three bits have no middle code, so the engine's search must name its code and direction.
     - Moderate
     - The engine and the datasheet name the code and the direction. The target is the mean edge at code 4, and each pixel keeps the highest code whose edge is at or above it, because the edges fall as the code rises.
     - ``logic_bench``, which compares every pick with the nearest-code choice from the model's known edges. The datasheet names the target code (4) and the decision (keep the highest code whose edge is at or above the target).

Review of the revised discriminator, trim DAC and bias cell
-----------------------------------------------------------

One reviewer had only the specification and the changed plan of these blocks. The figures below are the reviewer's, by hand or from operating-point runs of single devices and of the bias cell written from the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_cold the first stage (gm about 16 uS) charges about 23 fF on TRIMA, and a real amplifier pulse stays above the trip point for only 15 to 25 ns, so a pulse must peak 15 to 20 mV (750 to 1,000 e) over the DC threshold to fire. The 50 ns delay goal holds only for a step at the input.
     - Moderate
     - The wiring on TRIMA and TRIMB of the drawn pixel is kept short. The range bench sets its thresholds from real pulses, so the offset between the DC noise edge and the pulse threshold is inside its rows, and the 1,400 e setting must stay 5 noise sigma above the noise edge. The pixel model must take that offset from a pulse run, not from the DC edge alone. A first stage at four times the current was not taken, because it costs about 4 uW and needs a unit current three times larger for the same LSB.
     - ``range_low`` and ``range_high`` on the extracted pixel at every corner, and the printed ``low_margin_sigma``. The model bench measures the pulse offset from amplifier-shaped pulses on the discriminator schematic against a trip point 1,400 e above the baseline (18 to 22 mV over the three corners) and the model adds it on pulses.
   * - W2
     - In a 64 x 64 matrix, VBDS carries about 0.74 nF of unit gates and settles with a time constant of about 26 us, so a code load that swings every unit drain dips VBDS by about 17 mV for about 100 us. VTHR through 10 kOhm into about 0.25 nF needs about 10 us a step. The 32-pixel benches cannot show this.
     - Moderate
     - The trim procedure waits at least 150 us after each code load and 10 us after each VTHR step before it counts, and the datasheet gives both waits.
     - ``logic_bench``, which measures the shortest wait before every counting window (1,501 cycles after a load and 100 after a threshold step). The datasheet gives both waits.
   * - W3
     - Over the crossings the LSB moves by about 32% (2.99 mV at ff_cold with bcs passives to 3.96 mV at ss, 1.08 V, 85 C), because the unit current moves 54 to 61 nA with the drain voltage and the IREF source resistance, and ln(N I1/I2) falls with temperature. At ss_hot the residual LSB/sqrt(12) is 54 to 63 e.
     - Minor
     - No change to the circuit. The larger sink mirror that the reviewer proposes to lower the untrimmed spread raises the induced gate noise on IN (a 0.3 by 20 um mirror raised ENC at ff_hot from 115 to 118 e), so it was not taken.
     - The crossing record in ``doc/crossings.rst`` (trim DAC LSB and DNL at each crossing). The stretch row ``uniformity_stretch`` at the three corners.
   * - W4
     - At ss, 1.08 V, -20 C with VTHR at 0.517 V the 4/1 um tail has 0.18 V of Vsd and its current falls to 90% at 0.09 V, so the margin to that point is 0.03 to 0.09 V against the 0.1 V of the plan.
     - Minor
     - The tail, the VBD diode and the second-stage load are 16/1 um (two 8 um fingers), which lowers the tail's saturation voltage at the same current. The crossing at ss, 1.08 V, -20 C with bcs passives had shown 91 mV of headroom with the 4/1 um tail, and shows 105 mV with the wider one (range bench, crossing run on the schematic).
     - ``range_high`` at ss_cold, the printed ``tail_headroom_mv``, and the ss_cold crossing with bcs passives in ``doc/crossings.rst``.

Review of the equalization mode and the trim engine
---------------------------------------------------

The equalization mode of the pixel logic changed its clock selection, and the trim engine added a procedure that the plan had only outlined. Both were given to one more reviewer, who had only the specification, the plan and the changed description of the pixel logic and the engine.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - SHUTTER changed just after a rising edge of CLK and the pixel used it unregistered at the next rising edge, both in the CLK gate's latch and in the select that breaks the feedback. A pixel whose CLK arrives 0.5 ns after SHUTTER (a buffered chain) takes a shift at the last edge of a window, so its word leaves the LFSR sequence and the run stops, every run.
     - Serious
     - Every clocked use of SHUTTER and EQUALIZE takes their copies from the falling CLK edge, which leaves half a period of margin on both sides. The direct inputs only close the HIT gate.
     - The pixel logic testbench, which runs a second pixel with CLK 8 ns late beside the first and checks its counts and occupancies. The previous logic fails its 1,024 of 1,024 window.
   * - L2
     - A HIT edge 0.1 ns ahead of a SHUTTER edge reaches the flip-flops after SHUTTER has switched bit 1's select to DIN, so the word leaves the sequence (about one pixel in 4,096 a frame at 2 MHz).
     - Moderate
     - The same change. The select stays in counting until the falling edge, and the HIT gate opens again only after the copies have returned to counting.
     - The gate-level sweep of SHUTTER edges across HIT edges (``doc/clock_changeover.rst``).
   * - L3
     - A run stopped after the chain check (one unreadable word in the window of code bit 1) left the pixels at trial codes and the store with partly decided bits, lost the previous run's codes, and still reported them as valid.
     - Moderate
     - Any stop after the chain check loads code 4 with every mask cleared into the store and the pixels, and refills the chain. UNTRIMMED stays high until a run completes, and READ_VALID is low while BUSY or UNTRIMMED. The previous codes survive only a chain-check error. A bad window is not retried.
     - ``logic_bench``: a run with one bad word right after a good run, a DOUT that toggles, and a window above every edge, each checked for the fallback codes and latches, no valid index and refilled counters.
   * - L4
     - A run ended with SHUTTER and EQUALIZE high and the pixel clock stopped, so the pixels' held copies kept EQUALIZE and never counted photons. An engine reset during a window did the same.
     - Moderate
     - Every run ends with SHUTTER and EQUALIZE low while the pixel clock is high and one more whole clock pulse. The engine's clock enable comes out of reset on, which gives one pulse at the idle levels after a reset.
     - ``logic_bench`` and ``logic_reset``, which check that every unmasked pixel counts its HIT edges after a run and after an engine reset in a window.
   * - L5
     - The fixed sweep window of 290 to 336 mV sits low for ff_hot (baseline 317.6 mV, LSB 3.9 mV), where a pixel within reach has its code-3 edge above the top and the code-3 sweep masked it as noisy. The two sweeps also masked different pixels.
     - Minor
     - Only the code-4 sweep masks, and the code-3 mean is over the same pixels, with a pixel above the window counted at its top. The window is a register (reset value 290 to 345 mV in 1 mV steps).
     - ``logic_bench``, with a narrow window that puts four pixels within reach above its top at code 3.
   * - L6
     - The bench's dispersion check (LSB/sqrt(12) plus two threshold steps plus a tenth of the noise) passed 74 to 85% of matrices left at code 4.
     - Minor
     - The trimmed rms must be within sqrt(LSB^2/12 + q^2/12) times a chi-square factor for the number of pixels (1.69 for 12), and under half the untrimmed rms.
     - ``logic_bench``.

Review of the drawn, extracted pixel with its model and engine
--------------------------------------------------------------

The landed design was read as a design review: every circuit, the benches, the layout picture, the sign-off configurations and the open items. One fresh reviewer read the same files and worked its cases by hand. Figures marked "run" come from DC and transient runs of the extracted pixel at tt with nominal devices, or from a clean-clone run of ``.ci/run`` with an empty HOME. A second fresh reviewer then read the specification, these findings and the work that follows them (Z1 to Z5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The planted fault ``injector_swapped_controls`` died in its ``make gds`` on a clean clone: concurrent KLayout starts race on the kit's preprocessed PCell file in the shared temporary folder (``FileNotFoundError`` on ``bondpad_code_pre.py``), so signoff ended SIGNOFF FAIL. Eight concurrent starts failed 2 times in 40.
     - Serious
     - Every KLayout run gets a temporary folder of its own.
     - CI on a clean clone, which builds the planted faults' layouts side by side, and the design note "Concurrent KLayout starts".
   * - X2
     - The noise row of the drawn pixel's configuration stood open with a 'tool:' reason, but kind analog signs a row off only where every listed cell that it simulates is drawn, and the bias cell was listed without a layout.
     - Serious
     - ``signoff/raitune_pixel.toml`` lists the pixel alone and gives the bias cell's schematic through ``[spice] include``. The 'tool:' row left ``signoff/pending``.
     - ``signoff run signoff/raitune_pixel.toml``.
   * - X3
     - The discharge pair absorbs the sensor leakage by an imbalance, so OUT's baseline rises 13.9 mV (about 690 e) from 0 to 1 nA and 60 mV at 5 nA, and the amplifier saturates at 9 nA (run).
     - Serious
     - Leakage compensation at the amplifier input that holds the baseline between photons. Not built yet: the first plan and its circuit failed their review (C1 to C7 below) and their runs (design notes, "Leakage compensation").
     - Open. The rows ``leakage_shift``, ``rate_shift``, ``counting_leakage``, ``compensation_settling``, ``compensation_startup`` and ``counting_compensation_off`` stand in ``signoff/pending`` as not built.
   * - X4
     - 10 mV less VDD at the pixel than at the bias cell moves the noise edge 4.6 mV (about 227 e), and 10 mV more VSS moves it 1.0 mV (about 50 e), because the pMOS bias lines are referred to the bias cell's VDD and the nMOS ones to its VSS (run).
     - Serious
     - The compensation removes the amplifier's share. The discriminator's share comes from a tail referred to VDD against trim units referred to VSS, and needs a change of the discriminator and trim DAC that is still in design.
     - ``supply_shift`` at every corner, worst of codes 0, 3 and 7. Not met yet, so it stands in ``signoff/pending`` with its figures.
   * - X5
     - The array bench read the gain 25% low with all 32 pixels pulsed at once through the 10 kOhm lines, and was changed to pulse four pixels one after another.
     - Serious
     - A slice of 32 pixels with each line's periphery impedance times 128 and its decoupling divided by 128.
     - Open, with the matrix slice that follows the compensation.
   * - X6
     - Disabled pixels hold their test capacitor on VTPH, which enabled pixels switch: about 96 e into each disabled pixel with a column of 64 enabled and 770 e with 512 (hand).
     - Moderate
     - A static hold line for disabled pixels.
     - Open, with the matrix slice.
   * - X7
     - 0.2 fF from HIT to IN puts about 1,500 e on IN at every HIT fall, above the 1,400 e threshold, while the coupled counting row ran at half height.
     - Moderate
     - The coupled counting row runs at the lowest threshold, 1,400 e above the noise edge, with a coupling that this threshold tolerates, and the extracted HIT-to-IN capacitance is held to that budget.
     - ``counting_hit_coupling`` and ``hit_in_coupling``.
   * - X8
     - No bench carried the bump pad and route on IN or the logic's pins and route on HIT, and the crossings still ran the schematic.
     - Moderate
     - Both loads are in the benches' shared surroundings, and the crossings run the extracted pixel.
     - Every row, and the crossing record (``doc/crossings.rst``).
   * - X9
     - Sample 3 of the 8-sample record spans 5.6 to 5.8 untrimmed sigma, and a second seed's first sample 5.94 to 6.02.
     - Serious
     - A smaller untrimmed spread, which the compensation can give if it holds OUT against the discharge network's mismatch, and an LSB in electrons that moves less between corners.
     - Met on the current pixel: its 8-sample record spans at least 6.74 untrimmed sigma in every sample (``doc/mismatch.rst``), with the redrawn trim DAC's larger LSB; the record of the former trim DAC had missed.
   * - X10
     - Datasheet, README and model parameters kept the former trim DAC's figures, and no threshold in electrons was defined.
     - Moderate
     - Regenerated from one sign-off run; threshold in electrons defined.
     - ``make characteristics``, ``make curves``, ``make model-parameters``.
   * - Z1
     - A slow compensation's rate and leakage rows could pass without it, because a bench of a few microseconds checks only its DC state and a hold node preset without photons reads no rate shift.
     - Serious
     - The rate and leakage counting runs start from the settled state under the photons, found by bisection on the held hold node and shown by a free run of 20 periods that drifts less than 5 e over its last 10.
     - Open with X3.
   * - Z2
     - The supply row named no trim code, and the pedestal cancels the supply's effect only near mid scale.
     - Serious
     - The row takes the worst of codes 0, 3 and 7.
     - ``supply_shift``.
   * - Z3
     - The compensation loop had no stability, start-up or recovery row.
     - Serious
     - Settling and start-up rows with a limit of 200 us, and the wait before the trim engine starts in the datasheet.
     - Open with X3.
   * - Z4
     - Trim codes picked with the compensation in one mode are wrong in the other.
     - Serious
     - Every row, the model and the trim are judged with the compensation on. Off is a fallback with its own trim and one counting row.
     - Open with X3.
   * - Z5
     - A compensation that only feeds IN cannot null a discharge mismatch of either sign near 0 nA of leakage.
     - Serious
     - The compensation's range is a net current at IN from -1 nA to +10 nA.
     - Open with X3. The first plan's answer fails at -1 nA (C6).

Review of the leakage compensation plan
---------------------------------------

The first plan of the compensation had a long pMOS source from VDD into IN whose gate is the hold node, a sense amplifier of OUT against VREF with a gain of about 50, an up path for the hold node from a copy of the amplifier's load, a constant 0.5 nA down path, and a timer that pulls the hold node down when OUT stays above VREF for about 2 us. A larger sink and a smaller VREF-side discharge device gave the other sign. One reviewer had only the specification and the plan. It worked its cases by hand, with operating-point and noise runs of single devices on the kit and a time-domain model of the loop. The plan was not built as it stood, and the first circuit met C1, C3 and C7 in its own runs (design notes, "Leakage compensation").

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Under 6,100 e at 2 MHz, OUT is still 200 to 390 e above its baseline 500 ns after a photon, and the sense amplifier's 1 us output pole never returns. The up path stays off, the down path lowers the hold node, and OUT settles 1,460 to 1,750 e low before each photon (model). A pole at 3e7 rad/s still leaves 370 to 810 e.
     - Serious
     - The sense must be blind to the photons and their return, not only clip them, for example by freezing both hold paths after each photon, and the amplifier's own return must be fast enough to leave a baseline window at 2 MHz.
     - Open. ``rate_shift``, not built.
   * - C2
     - The hold capacitance of the source's gate is 0.21 to 0.24 pF, not 1 pF, and the source's transconductance is 36 to 92 nS. The loop then crosses unity above the sense amplifier's pole, with -12 to -34 degrees of margin.
     - Serious
     - About 1 pF on the hold node and about six times less gain from OUT to the hold current.
     - Open. ``compensation_settling``, not built.
   * - C3
     - The timer trips only when OUT is 73 to 93 mV high, so smaller errors are corrected at 0.5 mV/us. With the hold node at VDD at 1 nA the timer never trips and OUT sits 36 to 55 mV high for about 1 ms. Switching on at 10 nA takes 250 to 280 us, and the 1 to 10 nA step 185 to 205 us.
     - Serious
     - A proportional down path once OUT has stayed a few mV high for about 2 us, blanked after photons.
     - Open. ``compensation_startup`` and ``compensation_settling``, not built.
   * - C4
     - After the 10 to -1 nA step, or with the hold node at VSS, the source exceeds the need by 9.5 to 167 nA, IN charges to about 0.65 V, and the up path slews on until IN has discharged. OUT overshoots by about 900 e and takes 210 to 343 us.
     - Serious
     - Clamp IN, and hold the up path while OUT sits at its rail.
     - Open. ``compensation_startup`` and ``compensation_settling``, not built.
   * - C5
     - The smaller pair current halves the discharge transconductance (about 34 nS), which raises the parallel noise at OUT, and the long source stack is not quasi-static above about 30 kHz, so its noise is about 1.9 times shot noise over the band. ENC comes to 110 to 126 e, 54 to 82 e more in quadrature against the 20 e budget.
     - Serious
     - Plan the source and the pair again from a ``.noise`` run of the real stack, with the discharge transconductance kept near today's 72 nS.
     - Open. The noise bench's share of the compensation, not built.
   * - C6
     - The 0.96/2 um VREF-side device delivers 1.77 to 2.21 nA at VREF, not 1.5 nA, so the source must carry only 0.09 to 0.38 nA at -1 nA, and with a mismatch sigma of about 0.19 nA, 1.4% of pixels at tt and 24% at ff and -20 C cannot be compensated there.
     - Moderate
     - Size for about 1 nA of source current at -1 nA at the worst corner plus four sigma, and count that current in the noise.
     - Open. ``leakage_shift``, not built.
   * - C7
     - At ff, 85 C and 1.32 V a minimum pMOS enable switch leaks 0.83 to 0.93 nA into the hold node, more than the 0.5 nA down path, and a 0.3/1 um nMOS switch drains 1.0 nA.
     - Moderate
     - At most 0.05 nA of leakage on the hold node: longer or stacked switches.
     - Open. ``leakage_shift`` at ff_hot, not built.

Review of the repairs, the supply row and the pMOS trim units
-------------------------------------------------------------

The landing with the repairs X1, X2, X7 and X8, the supply bench and the redrawn trim DAC was read as a design review, with a clean-clone run of ``.ci/run`` and four uniformity samples a corner from a seed that no project run uses (extracted pixel). Figures marked as the reviewer's come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With the units on VBD like the tail, the trim LSB follows absolute temperature: 201 to 205 e at ss_cold, 223 to 228 e at tt and 255 to 259 e at ff_hot (reviewer's runs). CI's trimmed dispersion rose to 62 to 75 e, and a sample of the reviewer's seed reached 84.2 e at ff_hot.
     - Serious
     - An LSB in electrons that holds over the corners while the units stay referred to the pixel's VDD, for example units on a pMOS line of their own with a constant current, made smaller once the compensation has shrunk the spread.
     - Open. ``uniformity`` and ``uniformity_stretch`` at every corner (sign-off run: LSB 205 to 259 e, 62.3 to 74.6 e after trim), and the 8-sample record (``doc/mismatch.rst``).
   * - Y2
     - The third compensation circuit exists only as a description in the design notes; it ran in design decks that were never committed, so its netlist and sizes can be lost and its figures cannot be checked.
     - Serious
     - A block is committed as its own subcircuit with the deck that runs it as soon as its first cut works.
     - Open. The netlist is not in the project, so the compensation starts again from its notes; ``leakage_compensation`` in ``signoff/pending``.
   * - Y3
     - CI took 1,759 s on another machine of the same kind, 987 s of it the flow bench, whose detailed route of the trim engine ran 775 s on 2 cores.
     - Moderate
     - A routing setup that starts near zero violations, and a CI under 20 minutes where it is measured.
     - Partly. The flow gives its router every core (478 s for the route on 8). The engine testbench and the reset test run once. ``.ci/run`` still took 1,274 s here; ``ci_wall_time`` in ``signoff/pending``.
   * - Y4
     - Pending rows gave the figures of an earlier design: ``uniformity_stretch`` named 68.3 e at ss_cold, and ``mismatch_record_span`` came from the record of the former trim DAC.
     - Minor
     - Each pending row gives the figures of the last run of the current design, and the record is rerun.
     - ``signoff/pending`` as CI prints it, and the 8-sample record rerun on the current pixel (``doc/mismatch.rst``).
   * - Y5
     - A loop that holds OUT's DC level at VREF holds it at VREF plus its sense amplifier's offset, so the discharge network's mismatch is replaced, not removed. OUT's baseline is 124 to 199 e of the untrimmed spread in the reviewer's samples.
     - Serious
     - A sense pair and load sized for offset (about 1.2 mV, 60 e, at every corner), and the array bench prints the makeup of the spread.
     - Open. ``spread_makeup`` and the compensation rows in ``signoff/pending``.

Reading of the third compensation circuit against the pixel
-----------------------------------------------------------

One reviewer read the specification, the plan, the landed circuits and the notes' description of the third compensation circuit, with runs of single kit devices and a time-domain model of the loop. These W findings are the compensation's and are not the W findings of the discriminator review above. None is covered yet, because the compensation is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Just above the class-B crossover the source mirror's input pole falls towards zero, giving 9 to 30 degrees of margin at 2.65 to 4 nA, and a 2 to 3 nA step leaves OUT over 3,050 e low for 15 to 66 us.
     - Serious
     - A standing current in the source mirror, and no timer path below the crossover.
     - Open. ``compensation_settling``, with loop margins across the crossover and steps that end at 3 nA.
   * - W2
     - The injector's bipolar pulse drives OUT about 134 mV below VREF when TP falls, and the up path runs through that lobe, so test pulses move the baseline 11 to 95 e high where photons move it the other way.
     - Serious
     - Both hold paths frozen while TP and TEN are high and for about 1 us after TP falls.
     - Open. ``test_pulse_rate`` in ``signoff/pending``.
   * - W3
     - A sink carrying 1.7 nA at 1 nA of leakage adds about 26 e of ENC in quadrature (38 e at -1 nA), against a 20 e budget.
     - Moderate
     - A crossover at or below 2 nA once W1 is answered, or a quieter sink.
     - Open. ``compensation_noise_share`` in ``signoff/pending``.
   * - W4
     - With the sink and source off at 1 nA, OUT rests about 31 mV (1,450 e) below VREF, and there is no operating point below -0.55 nA.
     - Moderate
     - State what the off switch does to the hold node and paths, and run the off counting at 0 nA and 1 nA.
     - Open. ``counting_compensation_off``.
   * - W5
     - 4,096 pixels load VBFB with about 270 pF behind one 50 nA diode unit: about 1.8 ms of slew and a 184 us time constant, against 7 us in a one-pixel bench.
     - Moderate
     - The start-up cases run with the bias lines loaded as the matrix loads them, and the datasheet's wait comes from them.
     - Open. ``compensation_startup`` with matrix loads.
   * - W6
     - A loop that acts only above VREF rectifies the amplifier's own noise and lifts the baseline 16 to 40 e at 88 e of ENC (loop model), which the silent DC benches and the model do not see.
     - Moderate
     - Estimate it with seeded noise sized from ``.noise``, and put it in the model and the datasheet.
     - Open. ``rectified_noise`` in ``signoff/pending``.
   * - W7
     - At 2 Mcps with random arrivals, 25 to 55% of busy periods hold two or more photons, and a timer delay of one to two pulse lengths then dumps about 1.5 fC each time, as much as the whole down path.
     - Moderate
     - State the timer's delay, and run the rate case with seeded random arrivals too.
     - Open. The random-arrival case of ``rate_shift``, not built.
