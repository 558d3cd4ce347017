Design notes
============

Each note records a failure met while the first cut was built, with its cause and the fix that is now in the design or its benches. The figures in these notes come from ``signoff sim`` runs of the bench named in the note (the noise, csa, disc, mismatch, range, trimdac and uniformity benches) on the schematic, at the corner given, while the block was being designed. The figures of the current design are those of the results table in the README.

Charge-sensitive amplifier and bias
-----------------------------------

Discharge tail at twice its current
   The first bias mirrors ran their nMOS devices at L = 2 um in weak inversion, which gained about 25% of current between the diode and a 0.8 V drain, and the errors compounded to twice the intended tail. The gain fell to 13.6 uV/e. The nMOS mirrors of the bias cell now run strongly inverted at W/L = 0.5/8, and the VBFB branch has a cascode on VBCN.

Gain lost to the discharge during the rise
   With the tail corrected, a return time constant of about 65 ns still took about 22% of the peak during a 14 ns rise (15.4 uV/e). The discharge pair was moved out of weak inversion to a lower gm (return time constant about 100 ns), and Cf was cut from 8 fF to 6.8 fF.

Fold source in triode
   The fold node sat only 0.22 V below VDD, and the 5 uA source gave 5.06 uA against a 5.83 uA reference. The pMOS that sets VBCP was lengthened, so the fold now sits 0.34 to 0.42 V below VDD.

Bias noise
   The diode noise on VBIN was as large as the pixel source's own. VBIN and VBCN are filtered by 100 kOhm rppd resistors with 2 pF and 1 pF, and VBFB by 1 pF.

Half-tail mirror noise
   The unit that feeds the half-tail diode, the diode and the sink each added shot noise on IN, about three times the leakage's. A MIM capacitor filters the mirror gate inside the amplifier. A MOS gate capacitor tried first leaked about 1 nA into the 8 nA diode and moved the baseline offset to 22 mV.

Baseline offset at ff_hot
   The half-tail diode sat at 67 mV, below 4 UT, so the sink ran 17% high and the offset reached 29 mV. The mirror was lengthened to L = 10 um (offset now 17 mV), and the tail units were made narrow and long to cut their noise.

Baseline spread from the discharge network
   The first array run spread the untrimmed noise edges over 43 mV at code 0, about 11 mV sigma of amplifier baseline, which no 3-bit trim can span. Mismatch switched on one group of devices at a time showed that the 0.15 um wide half-tail diode and sink gave about 9 mV, the discharge pair 4 to 7 mV and the units feeding the sink 4 to 6 mV. At 0.15 um the kit's fixed 4 nm width mismatch alone gives about 2.7% of current error a device. The sink now takes one third of a 10 nA tail through a 1:2 mirror of 0.5 um wide devices, the pair runs in weak inversion with a 2:1 width ratio, and the baseline sigma over 32 amplifiers is about 3 mV.

Gate tunnelling noise on IN
   With every device of the sink path at 0.5 by 50 um, the spread fell under 2 mV but ENC rose to 151 e at typical and 165 e at ff_hot. The noise summary showed that the largest source was the gate current noise of the 25 um2 sink, whose gate tunnelling current lands on IN. The sink and its diodes are 0.5 by 10 um and the pMOS units 0.5 by 20 um, which gives 122 e at typical and 137 e at ff_hot.

Large VREF-side device
   A 3 by 9 um VREF-side pair device put its source capacitance on the tail node, which only the pair's gm of about 0.3 uS drives. The slow pole stretched the rise to 28 ns and the return to 189 ns, with an undershoot. That device stays 2 by 1.5 um.

Underdamped discharge loop
   A tail of six units with a one-sixth sink was tried to speed up the tail node, and the discharge loop rang with undershoots of 160 to 650 e. Unequal pair lengths tried with it also cancelled the leakage offset. The tail has three units, and the pair has equal lengths with a 2:1 width ratio.

Rise time lost to the larger pair
   The larger discharge pair loaded OUT and stretched the rise to 18 to 20 ns. The input branch now runs at 6 uA (7 uA from the source), which brought the rise back to about 12 ns at typical on the pixel and costs about 2 uW.

Stability phase wrap
   The stability bench read 445 deg, because it took the continuous phase of the loop gain, which had turned by a full cycle. It now takes the wrapped phase and counts a margin above 180 deg as a negative one.

Discriminator
-------------

Input pair fingers over 10 um
   Fingers of 20 um or more (ng=1) fall outside the range of the kit's pMOS model, and the threshold voltage jumped to 0.58 to 0.73 V, so Vsg rose with W. The pair is now built from 5 um fingers set by ``ng``.

Short pair devices
   At L = 0.13 um the pair showed a higher threshold voltage than at 0.2 to 0.4 um (reverse short-channel effect). The pair uses L = 0.2 um.

First-stage slewing
   The first cut had a 40 um pair, a long second-stage gate and 32 fF on INP, and took 127 ns to respond at 10 mV overdrive. Below threshold TRIMA sits near ground and must slew to the second-stage trip point on only gm times the overdrive. The pair was halved to 20 um per side, the second-stage gate made small and the mirror load widened so that TRIMA trips lower. The delay is now about 52 ns at typical.

A faster discriminator that was not taken
   A second cut with diode loads on both pair drains, folded into one high-impedance output node, reached 23 to 28 ns at 10 mV overdrive and moved the 1,400 e setting from 6.3 to 9.7 noise sigma above the noise edge. Its mirror units raised the estimated offset sigma from about 2 to about 3.8 mV, which adds straight to the untrimmed spread. The first cut is kept, because it already meets the range rows and the untrimmed spread sets the headline figure.

Trim span against the untrimmed spread
   With the baseline spread cut, the untrimmed sigma is 230 to 255 e at every corner, above the 190 e budget, and units equal to the 50 nA VBDS reference spanned only 4.1 to 5.8 sigma at ss_cold and typical. The units are now 1.25 times the reference. That meets six sigma at typical and ff_hot, and leaves ss_cold near 5.6 sigma. A larger unit would lift the trimmed dispersion at ff_hot, where the LSB is largest because gm falls as temperature rises, towards the 100 e limit.

Trim LSB that followed absolute temperature
   A constant unit current over the weak-inversion gm of a pair on a constant 1 uA tail gave an LSB of 227 to 257 e at ss_cold and 277 to 305 e at ff_hot (uniformity), so the span was smallest at -20 C and the residual largest at 85 C. The tail now comes from a Widlar mirror in the bias cell, and VBDS and VBCN from a constant pMOS reference of their own. The trim DAC bench reads an LSB of 3.45 to 3.64 mV at the three corners.

Trim units longer than their reference
   Units of 2/8 um against the 1/4 um VBDS diodes carried 1.6 to 2 times the intended current, because these long devices follow both their length and their drain voltage strongly. The LSB then ran from 4.3 mV at ff_hot to about 8 mV at ss_cold, and the steps of the top codes grew to 30 mV as the trim current took a large share of the tail. The units keep the 4 um length of the reference.

Delay of the larger pair
   A pair of 8/0.4 um devices with a 2/4 um mirror load halved the discriminator's offset sigma but took 86 ns at 10 mV overdrive at ss_cold (disc), against 56 ns for the first circuit. A 1/6 um load took 84 ns and a 2/8 um load 108 ns, because TRIMA slews from ground on only gm times the overdrive and the mirror settles through its own gate capacitance. The pair is now 4/0.8 um in 2 um fingers, whose drains load TRIMA less. The delay is 59 ns at typical, 70 ns at ss_cold and 49 ns at ff_hot, still above the 50 ns budget at the first two.

Unconverged DC points in the array
   At ss_cold a few DC points of the array sweeps came back with some comparators high between two points where they were low, after ngspice's gmin stepping failed. The edge finder refused them as a rising HIT and the sample gave no figure. Such a point also stands off the smooth VTHR sweep by about 5 uV, because the unconverged solution drives current through the 10 kOhm source resistance, while a converged point draws only gate leakage. A point that stands off the mean of its neighbours by more than 1% of the step is now left out and reported.

pMOS steering switches in the trim DAC
   pMOS switches were tried to keep the unit sinks out of triode, but a switch into a 0.27 V node gets no Vsg from a grounded gate and never conducted. The DAC uses nMOS switches.

LSB read from one half of the pair
   At the trip point the two halves carry unequal currents, so the gm of one half predicted the LSB 5 to 15% low. The block bench uses the differential gm of both halves in series.

Pixel logic and d_cosim
-----------------------

Reset at time zero
   The Icarus co-simulation sets every input to 0 before the always blocks start waiting, so a RESET_N that is already low at time zero makes no falling edge and the counter stays unknown. Every bench pulses RESET_N low after time zero.

One transient for the counter
   A compiled Icarus design can be run only once in one ngspice process ("This VVP simulation has already run and can not be reused"), so the noise-edge sweep and the pulse-height transient cannot share a run with the counting transient. The counting bench is a command bench that runs two decks: a setup deck without the counter finds the edge and the pulse height, and the counting deck runs once with the counter.

Configuration word left in the chain
   After a configuration write the shift register still held the word, and the next frame counted from it. The write sequence ends with 15 ones shifted in, which restores the all-ones start.

Icarus 13
   ``$isunknown`` on a concatenation returned 1 with every bit known, and a task input with a default value arrived as 0. The testbench compares an XOR reduction with ``1'bx`` and passes every task input explicitly.

Benches
-------

Vectors made in one plot
   An ngspice control loop failed because a vector made with ``let`` lives in the plot that was current, and the next analysis makes a new plot where it is not found. Loop state is declared before the first analysis, so it lives in the constant plot, and is written as ``const.NAME``.

Integrated noise
   The range bench took the square root of ``onoise_total`` and read 58 mV of output noise. ngspice already integrates to V rms, so the figure is now used as it is.

Tail headroom measure at ff_hot
   The range bench took the tail voltage when OUT crossed 2 mV below the 8,800 e boundary. At code 0 the effective threshold on OUT lies 3.5 LSB below VTHR, and at ff_hot the larger LSB kept OUT from ever reaching that level, so the measure failed and voided the run. The bench now takes the highest tail voltage during the pulse, because the common source follows the lower input and peaks with OUT.

Gain read on the whole array
   The array bench pulsed all 32 pixels at once and read a gain about 25% low, because the common swing kicks the shared VREF and bias lines. The gain is now taken from four pixels pulsed one after the other.

Sweep windows narrower than the spread
   With the first amplifier the edges of one code spread over more than 40 mV, and pixels fell outside the fixed 14 mV windows, so the edge search found no crossing and the sample gave no figure. Each window now grows to the spread of the edges found at the codes before it, plus 5 mV.

Uniformity run time
   The first array bench took about 13 minutes a sample. Every DC sweep of the 32-pixel array starts with an operating point that needs about 30 s of gmin stepping, and a sweep point costs more after a large step than after a small one. Code 0 is now swept once over the trim span in 0.25 mV steps, and each later window is centred on the previous code's middle edge less the measured step and spans 14 mV either side, which gives about 7 minutes a sample. A single serpentine sweep through all codes was tried and was slower, because every code change also fell into gmin stepping.
