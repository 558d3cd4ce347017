raitune pixel front end
=======================

raitune is the photon-counting front end of one pixel of an X-ray imaging chip in IHP SG13G2, delivered as a hard macro. A charge-sensitive amplifier integrates the charge of each photon from a silicon sensor pixel, a two-stage continuous-time discriminator compares the amplifier output with a global threshold, and every discriminator edge steps a 15-bit pseudo-random counter. A 3-bit trim DAC shifts the threshold of each pixel alone. The trim engine in the chip periphery sets every pixel's code by noise-floor equalization, so that the noise edges of all pixels land nearest one target. The headline figure is the threshold dispersion after trim.

Block diagram
-------------

::

    VTPH VTPL TP                           T[2:0] (trim code)
      |   |   |   TEN                            |
    +-v---v---v---v-+                      +-----v-----+
    |   injector    |                      |  trimdac  |
    |   14.9 fF     |                      +--+-----+--+
    +-------+-------+                  TRIMA  |     | TRIMB
            |                              +--v-----v--+
    sensor -+-- IN --> [ csa ] -- OUT ---->|   disc    |-- HIT --> [ pixel_logic ] -- DOUT
    100 fF, 1 nA       Cf, constant  VTHR->|  2-stage  |           LFSR15, occupancy,
                       discharge           +-----------+           configuration
                                                                   CLK SHUTTER EQUALIZE
    IREF --> [ bias ] --> VBIN VBCN VBCP VBFB VBD                  LOAD RESET_N DIN

    periphery: [ trim_engine ] -- threshold code --> DAC --> VTHR
                     | SHUTTER EQUALIZE LOAD DIN PIXEL_CLK
                     +------------> chain of N pixels --> DOUT (back to the engine)

One bias cell serves the whole matrix. VREF, VTHR, VTPH and VTPL are global voltages from the periphery, and IREF is a 2 uA reference current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - IN
     - analog in
     - Sensor pixel (bump), amplifier input
   * - VREF
     - analog in
     - Amplifier reference, 0.30 V, global
   * - VTHR
     - analog in
     - Discriminator threshold, global
   * - VTPH, VTPL
     - analog in
     - Test-pulse levels, global
   * - TP
     - digital in
     - Test-pulse strobe, global
   * - VBIN, VBCN, VBCP, VBFB, VBD
     - bias in
     - Bias lines from the bias cell
   * - CLK
     - digital in
     - 10 MHz readout and equalization clock
   * - SHUTTER
     - digital in
     - Low to count, high to read out and configure
   * - EQUALIZE
     - digital in
     - High with SHUTTER low to count the occupancy of HIT on CLK
   * - LOAD
     - digital in
     - High with SHUTTER high and CLK low copies chain bits 1 to 5 into T0 to T2, MASK and TEN
   * - RESET_N
     - digital in
     - Asynchronous reset, loads all ones into the counter and clears the configuration
   * - DIN
     - digital in
     - Serial input of the chain
   * - DOUT
     - digital out
     - Bit 15 of the chain, to the next pixel's DIN
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground of the pixel

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 V to 1.32 V
   * - Temperature
     - -20 C to 85 C
   * - Reference current IREF (bias cell)
     - 2 uA
   * - VREF
     - 0.30 V
   * - Sensor capacitance and leakage
     - 100 fF, 1 nA
   * - Input charge
     - 1,400 e to 8,800 e a photon
   * - CLK
     - 10 MHz

SHUTTER and EQUALIZE must change while CLK is high, and LOAD is pulsed while CLK is low. The threshold DAC, VTHR and VREF reach the pixels through the matrix wiring, and the benches feed them through 10 kOhm.

A threshold of Q electrons is the VTHR at which a pulse of Q electrons just fires, the 50% point of a test-pulse scan with the injector; it lies below the noise edge plus Q times the gain, because a short pulse must overdrive the discriminator. The range bench sets VTHR midway between the VTHRs at which pulses of 0.9 Q and 1.1 Q just fire. In the sign-off run on the extracted pixel that setting lay 14.2 to 21.0 mV above the noise edge for 1,400 e, 0.55 to 0.72 of 1,400 e times the gain of the model table, and 107 to 135 mV above it for 8,000 e, 0.73 to 0.81 of 8,000 e times the gain (the range bench's printed margin times its printed noise sigma, at tt, ss_cold and ff_hot).

Electrical characteristics
--------------------------

The table below comes from ``signoff run`` on both configurations, as ``.ci/run`` runs them, in a clean clone of commit e3b01d4 with an empty HOME (the sign-off run). The pixel core (amplifier, injector, discriminator and trim DAC with its pMOS units) is simulated as the netlist extracted from its drawn layout, with wiring capacitance, the bump pad and its route (34.8 fF) on IN and the logic's input and its route (7.6 fF) on HIT, and the bias cell, which serves the whole matrix and is not drawn, as its schematic. signoff therefore marks these rows "on the schematic". The model agreement row compares the pixel model with the extracted pixel, the logic rows come from RTL simulations in Icarus, and the flow rows from the routed netlists of the stock OpenROAD flow. Uniformity and trim span give both fixed-seed mismatch samples of 32 pixels at each corner. Every limit is the specification's, except the rows of ``signoff/raitune.toml`` that the project added after its design reviews (injector, discharge and coupling rows).

.. include:: characteristics.rst

The dispersion figures are the spread of the 32 pixels' noise edges divided by the amplifier's gain, the height of a 6,100 e pulse over its charge in the same array. A test-pulse scan reads them larger, because the VTHR at which a pulse just fires moves by less than the charge times the gain (Operating conditions). The dispersion before trim (code 3) in the same uniformity runs was 181.4 and 151.9 e at tt, 196.1 and 166.8 e at ss_cold, and 171.4 and 138.6 e at ff_hot, with a trim LSB of 227 e at tt, 205 e at ss_cold and 259 e at ff_hot.

The ENC rows are .noise estimates. ngspice has no periodic noise analysis, so the estimate leaves out any noise folded by the clocked logic, which is quiet while the pixel counts.

Pixel model
-----------

The pixel model (``rtl/pixel_model.sv``) is a timed real-number SystemVerilog pixel. The amplifier output rises with the measured rise time to the charge times the gain and falls back at the measured discharge rate. The discriminator trips at the threshold plus its offset and the shift of the trim code, after its delay, and a pulse needs the measured overdrive above its DC edge. Gaussian noise of the measured ENC is drawn from a fixed seed every 100 ns and interpolated in between. The model bench (``benches/model.py``) measures these parameters at each corner, runs the model's occupancy walk through ``pixel_logic`` at all 8 codes, and compares the model's noise edges with the extracted pixel's DC edges. The model takes nothing from the edges that it is compared with. The parameters below are those that the model bench printed in the sign-off run. The model's worst error over the 8 codes was 8.5 e at tt, 8.1 e at ss_cold and 9.4 e at ff_hot.

.. include:: model_parameters.rst

Trim procedure
--------------

The trim engine (``rtl/trim_engine.sv``) runs noise-floor equalization through the pixels' own chain. A pixel's noise edge is the threshold at which its occupancy, the share of 1,024 CLK cycles in which its discriminator output is high, crosses 512. For symmetric noise this is the median of the baseline, which is the DC crossing that the transistor benches find. The engine runs these steps:

1. It fills the chain with 30N ones and times one zero to DOUT. A zero that arrives after other than 15N cycles, or a DOUT that never changes, is reported, and nothing is written.
2. It loads every pixel with code 4 and sweeps VTHR down from the top of its window. At each step every pixel counts its occupancy, and the engine adds up the pixels at or above 512. A pixel at or above 512 at the top of the sweep (noisy) or below it at the bottom (dead) is masked. The sum gives the mean edge at code 4, which is the target.
3. It repeats the sweep at code 3, which gives the upper bound of the trim's reach.
4. It decides the three code bits of all pixels at once, from bit 2 down. Every pixel is loaded with its decided bits and the trial bit, one window is counted at the target, and a pixel keeps the trial bit when its occupancy is 512 or more.
5. One window at the target and one at the bound mask every pixel that no code brings to the target.
6. It loads the codes and masks and refills the chain with ones.

Because a pixel's edge falls as its code rises, keeping the highest code whose edge is at or above the mean edge at code 4 gives the code nearest the mean edge at mid scale (3.5). That is the choice that the uniformity row makes from the transistor edges. The engine waits 150 us after each load and 10 us after each threshold step before it counts. It keeps 4 bits a pixel (code and mask), because LOAD writes all five configuration bits of every pixel at once and the latches cannot be read back. For a 64 x 64 matrix on one chain the engine holds 16,780 bits of state, 16,384 of them codes and masks, and a run takes 8,366,286 CLK cycles (0.84 s at 10 MHz), mostly in the 112 sweep steps of its default window (290 to 345 mV in 1 mV steps). A run that stops after the chain check loads code 4 with every mask cleared and keeps UNTRIMMED high. The engine's ports are listed in the README.

Areas
-----

The analog core is drawn by ``layout/pixel.py`` and measures 58.4 um by 34.9 um (2,035 um2), against the plan's aim of 55 um by 30 um. The pixel logic goes through the stock OpenROAD flow as a macro of its own (``make flow``). Its routed die is 3,159 um2 (2,524 um2 of core), with 1,838 um2 of standard cells (112 cells), from the flow bench of the sign-off run. The pixel needs the two together, about 5,200 um2, or a pitch of about 72 um. The trim engine for one chain of 64 pixels routes in 177,877 um2 (4,599 cells) and sits in the periphery. Both routed with no violation, and the worst slack at the slow and fast corners with a 5% derate is 0 ns, where the pixel logic's latches borrow time (the paths that leave them keep 18.9 ns or more).

.. image:: pixel_layout.png
   :width: 480

Curves
------

The curves are drawn by ``scripts/curves.py`` (``make curves``). The amplifier pulses come from the pulse bench on the extracted pixel, run by ``make curves`` at the three corners on commit 91c3a5f, whose pixel is that of the sign-off run. The noise edges come from the first mismatch sample of the uniformity bench, and the trim transfer from the trim DAC bench, both in the sign-off run. The count rate comes from the pixel model (``make count-rate``).

.. image:: curves/pulses.png
   :width: 480

The amplifier output for 1,400, 6,100 and 8,000 e at tt, ss_cold and ff_hot (extracted pixel). The constant-current discharge brings every pulse back to within 1 mV of its baseline 500 ns after the charge (the residual row gives at most 43.8 e after 8,800 e).

.. image:: curves/noise_edges.png
   :width: 640

The noise edges of the 32 pixels of one mismatch sample at code 3 (untrimmed) and at the codes that the equalization picked (extracted pixel), each about its own mean.

.. image:: curves/trim_transfer.png
   :width: 480

The noise edge at each trim code from code 0, with nominal devices (extracted pixel).

.. image:: curves/count_rate.png
   :width: 480

The counted rate against the photon rate for 6,100 e photons with the threshold at half height (pixel model). The constant discharge current limits the rate at which the amplifier can return, so the pixel counts 90% of the photons at 1 Mcps and 52% at 3 Mcps, and stops near 5 Mcps, where the pile-up no longer falls below the threshold (``doc/count_rate.rst``).
