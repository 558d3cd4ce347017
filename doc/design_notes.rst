Design notes
============

Each note records a failure met while the design was built, with its cause and the fix that is now in the design or its benches. The figures in these notes come from ``signoff sim`` runs of the bench named in the note at the corner given, while the block was being designed. They are on the schematic, except in the notes on the pixel layout and where a note says that the extracted pixel was simulated. The figures of the current design are those of the results table in the README.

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

Induced gate noise of the discharge units
   The noise summary of the noise bench at ff_hot put 28% of the output noise power in the three 0.5 by 20 um tail units, most of it in the PSP term ``igig``, the noise that the channel induces on a large gate. It grows with the square of the gate capacitance over gm, so a long unit at a few nA is the worst case, and it reaches IN through the tail node. The tunnelling shot terms (``igs``, ``igd``) are below 0.1%, so the gate noise of the 25 um2 sink in the note above was this induced noise as well. The tail units, the half-tail units and the VBFB references are now 0.3 by 10 um, which took ENC at ff_hot from 137 e to 125 e. Units of 0.15 by 40 um, in stronger inversion, gave 2 e more than 0.3 by 10 um.

Sink share and mirror length
   A sink of one third of the tail through a 1:2 mirror put 13% of the noise power in the sink. The sink now mirrors two units through three diodes (two ninths of the tail) and the pair ratio is about 4:1, which gave 116 e at ff_hot. A one-sixth sink (one unit into two diodes) gained 2 e more but left the diode at 42 mV at ff_hot and the baseline offset at 29 mV. Lengthening the mirror from 15 to 20 um cut the baseline sigma from 2.6 to 2.4 mV but raised the sink's share from 14 to 19% (induced gate noise again) and ENC at ff_hot from 115 to 118 e, so the mirror is 0.3 by 15 um.

VBCP noise
   The VBCP branch of the bias cell gave 4% of the noise power at ff_hot, and it is common to every pixel. VBCP is now filtered by 100 kOhm and 1 pF like VBCN, which took 4 e off ENC at ff_hot.

Longer discharge pair
   A 3 um long pair (4 by 3 and 1 by 3 um) gave 111 e at ff_hot, but its gate on OUT stretched the rise to 17 ns. A 2 by 3 um VREF-side device alone slowed the tail node, so less charge left during the rise, the gain reached 21.8 uV/e and the rise 15.1 ns at ff_hot. The VREF-side device is 1.4 by 2 um, which lowers the baseline sigma to 2.6 mV and keeps the rise at 13.9 ns.

Fold source noise against headroom
   The fold source gives 15% of the noise power, about three times its long-channel share against the input device, because its noise follows the inversion charge, 2I/Vov, and not gm. A longer VBCP drop device that put the fold 0.55 V below VDD at ff_hot left that share unchanged and sped the rise at typical to 11.3 ns, so the drop device is unchanged. A larger Vov would need about 0.6 V of drop, which the cascode cannot give at ss_cold.

Leakage compensation
--------------------

The compensation is not in the pixel yet. A first circuit was built as a schematic beside the amplifier and run with it in design decks that are not part of the project, and the notes below record where it failed. The figures come from DC and transient runs of those decks at the corner given, with the amplifier's schematic and 1 nA of leakage unless stated.

Gate leakage into the hold node
   The first compensation source was a stack of thirty 0.3/10 um pMOS devices whose 90 um2 of gate was also the hold capacitor. The thin oxide leaked 0.5 to 5 nA from the channel into the hold node at ff_hot, as much as the 0.5 nA that pulls the hold node down, so OUT's baseline moved 2.6 mV between -1 and 10 nA of leakage at ff_hot against 0.35 mV at tt. The source is now fifteen 0.15/10 um devices (22 um2 of gate, about 0.3 nA at ff_hot), and a MIM capacitor holds the node. The baseline then moves 0.1 to 0.4 mV over -1 to 10 nA at every corner (DC).

Sense amplifier slower than the photons
   A 20 nA sense amplifier with 40 um2 loads and large gates on its output took microseconds to return after each photon, its timer tripped under 6,100 e pulses at 2 MHz, and the compensation pulled OUT 300 mV below VREF within 20 us at tt. A 0.8 uA amplifier with a partly diode-connected load returns in 300 to 400 ns, but that is still most of a 500 ns period. The hold node then sees the baseline only in the last 100 ns, and OUT settled 8 to 14 mV (400 to 700 e) below its baseline without photons. Freezing both hold paths while OUT is a few mV above VREF and for 100 ns after left OUT 7 mV low after 20 us, from charge sharing in the gated paths and from a 2 to 5 mV undershoot of the amplifier after each photon. A compensation that holds the baseline between photons at 2 MHz needs a faster return of the amplifier itself or a sense that is blind to the return, and is the next design step.

Second circuit: two hold nodes and blanking
   A second circuit answered the review of the plan (C1 to C7 in the design review). The halfsink was cut to 0.55 nA, and a pMOS source and an nMOS sink on IN each got a hold node of their own, with stops that pass the hold current from one node to the other where its device turns off, so only one of them conducts at a time (class B). At 1 nA the sink then carries about 1.1 nA, and the amplifier's ENC fell from 104 to 101 e at tt. Both hold paths were frozen while OUT was a few mV above VREF and about 100 ns after. DC runs held OUT within 0.5 mV from -1 to 10 nA at tt and ss_cold, but at ff_hot the switches and stops leaked several nA onto the hold nodes and OUT moved 3.4 mV. Under 6,100 e at 2 MHz the stops and gated paths pumped charge between the hold nodes at every photon, and the amplifier undershot by 2 to 3.5 mV after each photon inside the window that the loop reads, so OUT settled 4 to 6 mV low (200 to 300 e). The sense pair's gates on OUT also slowed the rise from 14 to 20 ns and cut the gain from 20.6 to 16.7 uV/e. The circuit was not taken into the pixel.

Third circuit: one hold node, class B and a timer
   A third circuit holds one node (HOLD, about 1 pF of MIM) that drives an nMOS sink on IN directly and a pMOS source on IN through a subtractor of four sink replicas, so only the sink conducts below about 2.6 nA of leakage (1.7 nA at 1 nA) and only the source above. A 1.5 uA sense amplifier with its diode on the OUT side feeds a steering pair (up) against a constant 0.55 nA (down), and a pMOS timer pair with a fast 32-fold reset trips a 15 nA down path when OUT stays a few mV above VREF. Three failures were met on the way. Two hold nodes joined by overflow devices had no robust DC operating point and leaked charge between the nodes during every photon. A down path that switched off with each photon made the DC operating point singular. The first timers either missed OUT a few tens of mV high (start-up with HOLD at VDD never settled) or accumulated under 2 MHz photons and ran away, because their reset mirror took microseconds to recover. On the schematic at tt, in the pixel benches, ENC fell to 88 e (gain 22 uV/e, rise 21 ns), the leakage shift over -1 to 10 nA was 1 e, the steps settled in 27 to 40 us and the start-up cases in 30 to 109 us at the three corners. Under 6,100 e at 2 MHz the baseline moved 0.7 to 1.1 mV (about 30 to 55 e) in decks of the amplifier and compensation alone. This circuit is not drawn yet, so it is not in the pixel, and its rows stand in the pending list as not built.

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

Trim span in the 8-sample record
   With units of 0.94 times the VBDS reference, the first 8-sample mismatch record on the extracted pixel gave a trimmed dispersion of 35.5 to 55.2 e, but sample 7 spanned only 6.14 to 6.18 untrimmed sigma at the three corners, under the 6.3 sigma aimed at, because its untrimmed spread was the largest (up to 188 e at ss_cold). The units were made copies of the reference (1/4 um), which raises the LSB by about 6% (3.42 to 3.58 mV, trimdac bench on the extracted pixel). The record after that change (``doc/mismatch.rst``) did not reach the aim either. The new unit width changed the drawn layout, and so the order of the extracted devices, which deals each seed's mismatch draws to other devices. Sample 3 of the new record has an untrimmed spread of 191 to 218 e and spans only 5.63 to 5.84 sigma, and the larger LSB (up to 215 e at ss_cold) lifts the trimmed dispersion of CI's second sample at ss_cold to 68.3 e, over the 60 e stretch. A 32-pixel sample reads its spread to about 12%, so a span of 6 sigma in every sample needs 7 LSB of about 7.5 times the true spread, and a residual under 60 e then needs an untrimmed spread near 150 e at ss_cold. The CSA baseline (about 2.6 mV sigma) is now the larger share of the spread, and cutting it is the next step.

Tail headroom at the slow and cold crossing
   The crossing run at ss, 1.08 V, -20 C with bcs passives, where the gain and so the top of the threshold window are highest, left the 4/1 um tail only 91 mV from saturation with VTHR at the 8,800 e boundary (range bench), against 100 mV in the plan. The tail, the VBD diode and the second-stage load are now 16/1 um in two fingers, which gives 105 mV there (crossing run, schematic) and 142 mV at ss_cold on the extracted pixel (range bench in CI). The drawn core grew from 55.6 to 58.4 um in width.

Input capacitance read at the trip point
   With the wider second-stage load, the disc bench read a negative input capacitance, because it took the 1 MHz input current with the discriminator at its trip point. There the second stage and the inverter have a large gain, and their swing couples back through the load's gate overlap onto the bench's single VBD line. The bench now reads the capacitance 50 mV below the trip point, 21 fF at typical.

pMOS steering switches in the trim DAC
   pMOS switches were tried to keep the unit sinks out of triode, but a switch into a 0.27 V node gets no Vsg from a grounded gate and never conducted. The DAC uses nMOS switches.

Threshold that followed the pixel's own supply
   The discriminator tail is a pMOS on VBD, which the bias cell refers to its own VDD, and the trim units were nMOS on VBDS, referred to its VSS. A pixel whose supply differs from the bias cell's across the matrix grid therefore moved the tail against the units by about 20% for 10 mV, and the 3.5-unit pedestal cancelled that only near mid scale. The supply bench (schematic) moved the edge of codes 0 and 7 by 10 to 23 e/mV against the discriminator alone, and code 3 by at most 1.4 e/mV. The units are now pMOS on VBD like the tail, and each one feeds TRIMB when its bit is set and TRIMA when it is clear, so the pedestal is gone. The discriminator's part is now at most 1.2 e/mV at the three corners. The amplifier's part, the move of OUT's baseline with the pixel's VDD, is 16 to 21 e/mV and is left to the leakage compensation of the amplifier, so the supply row stays open until it is in.

   The table gives the edge's move and the discriminator's part in e/mV at codes 0, 3 and 7 (supply bench, schematic). A lower pixel VDD raises the edge by the amplifier's part as well.

   ============  ======================  ======================  ======================  ======================
   Corner        VDD 10 mV low, before   VDD 10 mV low, after    VSS 10 mV high, before  VSS 10 mV high, after
   ============  ======================  ======================  ======================  ======================
   tt            29.8, 17.2, 0.3         15.1, 15.8, 16.7        -12.4, -1.1, 14.0       0.1, 0.1, 0.0
   (discrim.)    13.5, 0.9, -15.9        -1.2, -0.5, 0.4         -12.5, -1.1, 13.9       0.0, 0.0, 0.0
   ss_cold       39.0, 21.1, -3.2        18.6, 19.2, 19.9        -15.9, -1.3, 18.2       0.1, 0.0, 0.0
   (discrim.)    19.3, 1.3, -23.0        -1.2, -0.6, 0.2         -16.0, -1.4, 18.1       0.0, 0.0, 0.0
   ff_hot        30.6, 21.4, 9.2         19.8, 20.4, 21.2        -9.7, -0.8, 11.0        0.2, 0.2, 0.1
   (discrim.)    9.9, 0.7, -11.6         -1.0, -0.4, 0.4         -9.8, -0.9, 10.9        0.0, 0.0, 0.0
   ============  ======================  ======================  ======================  ======================

Trim LSB that follows absolute temperature again
   With the units and the tail on one line, the LSB is set by their ratio and the pair's n UT, so it rises with temperature. Units of 1.06/4 um gave 2.87 mV at ss_cold and 4.25 mV at ff_hot (trimdac, schematic), 145 to 186 e against 150 to 180 e before. Units of 1.12/4 um spanned only 5.92 untrimmed sigma in the second uniformity sample at tt, and units of 1.2/4 um only 5.19 sigma in the second sample at ss_cold (schematic), whose untrimmed spread was 209 e. The units are now 1.42/4 um, which gives 3.79, 4.48 and 5.42 mV (191, 210 and 237 e) at ss_cold, tt and ff_hot. The uniformity bench then spans 6.10 and 8.48 sigma at ss_cold and 8.72 and 12.09 sigma at ff_hot, and the trimmed dispersion is 53 to 67 e at those corners, over the 60 e stretch. The mismatch draws of the samples changed with the device list, so the spreads of the two netlists do not belong to the same pixels.

LSB read from one half of the pair
   At the trip point the two halves carry unequal currents, so the gm of one half predicted the LSB 5 to 15% low. The block bench uses the differential gm of both halves in series.

Pixel layout
------------

Buried layer beside the well taps
   The kit's deck derives a buried n-layer under every NWell wider than 3 um, and the ntap1 cell draws its own. Where a tap sat near a well edge, the two layers left slivers under 1 um (NBL.a) and notches under 1.5 um (NBL.b). Each well is now one rectangle that reaches 1.3 um around each of its taps, so the tap's buried layer lies inside the derived one.

Trim DAC dummies on the bias gate
   The first trim row shared one gate strip over the units and both dummies, and LVS kept the two dummies as an extra device, because only a device with every terminal on one net is dropped. Each dummy now has its own gate strip on the net of its source and drain, which is VDD in the pMOS unit row.

Minimum metal areas
   A contact on a 0.3 um strip, a lone gate contact and a via pad at a track end fell under the 0.09 um2 Metal1 and 0.144 um2 Metal3 minimum areas. Every strip end and gate contact carries a Metal1 pad, and every track is at least 0.8 um long.

Test capacitor far from the feedback capacitor
   The test capacitor was first drawn over the injector, and a 20 um TopMetal1 strap carried IN over the TP and TEN lines. It now sits beside the feedback capacitor, and the two top plates are joined by a 6 um strap over the amplifier.

IN beside OUT in the amplifier channels
   The first track order put IN next to OUT and the half-tail diode node, and the extraction gave 0.74 fF from IN to OUT, which adds to the 6.8 fF feedback capacitor, and 3.6 fF to the diode node. IN now runs between the supply and bias tracks, and OUT and fold have a supply track between them (now an empty track), so the extraction gave 0.49 fF from IN to OUT, 0.9 fF from OUT to fold and 1.2 fF from IN to the diode node. INP and INN of the discriminator are kept apart by the tail track (OUT to VTHR fell from 3.5 fF to 1.1 fF). The HIT track was moved away from INP in the discriminator for the same reason (0.17 fF to 0.06 fF).

Wiring on the amplifier's fast nodes
   With every riser of the amplifier in one column at its left edge, the extraction gave 37 fF of wiring on OUT, 22 fF on the fold node and 15 fF on the tail, and the noise bench rise grew from 10 ns on the schematic to 18.5 ns at typical. The input device and the output sink are now flipped so that their drains face the pmos row, and each signal riser stands beside its pins, which gives 22, 5 and 8 fF and a rise of 15 ns.

Sizes changed under the drawn core
   The amplifier's discharge tail and half-tail moved to 0.3 um wide units (three half-tail diodes of 0.3/15 um), the discriminator pair to eight 4/0.8 um devices of two fingers, and the mirror load and trim units to 4 um length. LVS then reported six devices of the wrong size. The size tables at the top of each drawing function were updated and a third diode was drawn, and LVS matched with DRC clean.

Wiring on the signal nodes
   With the new sizes in the old floorplan, the extraction gave 23.5 fF on OUT, 29.8 fF on TRIMA and 27.0 fF on TRIMB (11.7 fF between them), and 8.8 fF on the amplifier tail. The noise bench on the extracted pixel gave a rise of 16.4 ns at typical. On the first drawing, with 40 fF on TRIMA and TRIMB, the range bench at typical put the 1,400 e setting only 4.4 noise sigma above the noise edge (5 needed, so range_low failed), because the slower first stage lets a small pulse pass without tripping. OUT climbed a 13 um spine to the discriminator, TRIMA and TRIMB ran side by side in every channel and in the spine, and the tail units' drains sat at the top of 10 um devices, 12 um above the pair. The floorplan and channels were changed as follows.

   - The discriminator now sits beside the amplifier, lowered until INP lines up with the amplifier's OUT track, so OUT runs straight across on one Metal3 track. The trim DAC sits above the discriminator.
   - The lower pair row is flipped, so both rows bring their gates into one channel and INP and VTHR are one short track each.
   - The trim switches are flipped to face the discriminator, and the discriminator's top channel and the switch channel are one channel, in which both blocks draw their TRIMA, TRIMB and VDD tracks at the same heights. TRIMA and TRIMB no longer use the spine.
   - Where TRIMA and TRIMB run side by side, a supply or an empty track lies between them, and their risers stand about 4 um apart.
   - The mirror and gain gates join TRIMA and TRIMB on short risers beside their own devices.
   - The tail units are turned so that their drains face the lower channel, and the discharge pair stands beside them. The OUT-side pair device is flipped, so its gate joins OUT in the middle channel.
   - Empty tracks separate OUT from fold, INP and VTHR from the discriminator tail, and TRIMB from that tail.

   The extraction now gives the wiring below, and the noise bench on the extracted pixel gives a rise of 13.1 ns at typical (12.0 ns at ss_cold and 14.6 ns at ff_hot).

   ===================  ===========  ===========
   Net                  Before (fF)  Now (fF)
   ===================  ===========  ===========
   OUT                  23.5         11.3
   IN                   9.6          9.0
   TRIMA                29.8         10.8
   TRIMB                27.0         11.5
   TRIMA to TRIMB       11.7         1.2
   Amplifier tail       8.8          3.0
   Fold                 4.9          4.5
   ===================  ===========  ===========

Drops from both sides of one channel
   Where a channel serves two rows, a drop that comes down from the upper row and one that comes up from the lower row met at the same x. The gate drops of the two pair rows collided for that reason (an A device sits over a B device), and in the first channel a mirror source drop crossed a pair drain drop. The upper pair row now contacts each gate on its second finger, and a channel lists the nets of the lower row first, then the shared nets, then those of the upper row.

Short gate drop under the Metal2 area
   In the flipped pair row the gate contact lies 0.05 um under its track, and the Metal2 drop fell under the 0.144 um2 minimum area (M2.d). A drop shorter than 0.3 um is now carried back 0.75 um past its pin.

Joints on the spine
   When the trim DAC moved above the discriminator, two VDD joints came so close on the spine that their Via3 cuts overlapped (V3.a). Each supply now joins the spine on a track at least 0.6 um from the other joints of its net, or not at all where its track is one that has already joined. Once INP lined up with the amplifier's OUT track, the OUT spine shrank to a Metal4 stub under the 0.144 um2 minimum area (M4.d). OUT now runs on Metal3 alone, and its text label stands on that track.

Test pulse reaching IN
   The injector bench on the extracted pixel gave 53 to 76 e with TEN low, against 50 e. TP ran in the injector track nearest the amplifier, whose top channel holds the IN and half-tail tracks, and the extraction gave 0.25 fF from TP to the half-tail node, which sets the sink current on IN. TP now runs in the farthest track and TEN, which holds still during a pulse, in the nearest. The coupling to the half-tail node fell to 4 aF, and the bench gives 23 e at typical.

Shared tracks tried in the middle channels
   A single VSS track for both rows of the trim DAC and a single OUT track for both rows of the amplifier were tried to save height. In the trim DAC, drops of VSS from both rows met on the shared track and broke the Metal2 and Via2 spacing rules. In the amplifier, OUT rose from 11.8 fF to 12.8 fF, with 1.6 fF to the sink's middle node beside it. Both channels keep a track for each side.

Height of the core
   The core was 55.6 um wide and 36.5 um high before the discriminator tail was widened (58.4 um wide after it). The discriminator and the trim DAC stand in one column that was 36.5 um high even with their shared channel, while the amplifier and the injector need 30.6 um, and the 15 um half-tail diodes set the amplifier's height. The shorter tail units therefore did not lower the core. A core near 30 um high would need the trim units beside their switches, which would widen that column to about 35 um by the row widths. The pMOS trim units need no pedestal, so the redrawn trim DAC has four tracks fewer, and the column and the core are now 34.9 um high.

Concurrent KLayout starts
   A clean-clone CI run stopped in a planted fault's ``make gds`` with a FileNotFoundError, because signoff builds the faults' copies side by side. The kit's PCell library writes its preprocessed bondpad code to one fixed file (``bondpad_code_pre.py``) in the temporary folder and removes it after loading, so one of two starts can lose the file to the other and draw nothing. The layout and picture rules of the Makefile and the logic flow's stages now run with a ``TMPDIR`` of their own, which is removed afterwards. Twenty starts of ``make gds``, two at a time, all drew the layout.

Trim DAC moved by its unit well
   The pMOS trim units share one well with a VDD tap at each end, and the well reaches 1.3 um around each tap. With the left tap at the block's edge, the well reached 1.3 um past it, and the trim DAC, which is placed by its left edge, moved right by as much. A switch's TRIMB drop then came within 0.19 um of a TRIMA drop of the discriminator pair in the shared channel, and the script's spacing check stopped the build. The left tap now stands 1.3 um in from the edge, so the well starts at the block's edge and the switches keep their places over the pair.

Supply joints after the trim DAC redraw
   With four tracks fewer, the trim DAC sits lower, and its only VSS track came to within 0.07 um of the height of an amplifier VDD track that joins the spine. The two joints overlapped on Metal3 between the VSS and VDD spines. VSS now takes the lowest track of the trim DAC's middle channel and VDD the next, which leaves 0.29 um between the two joints.

Pixel logic and d_cosim
-----------------------

Reset at time zero
   The Icarus co-simulation sets every input to 0 before the always blocks start waiting, so a RESET_N that is already low at time zero makes no falling edge and the counter stays unknown. Every bench pulses RESET_N low after time zero.

One transient for the counter
   A compiled Icarus design can be run only once in one ngspice process ("This VVP simulation has already run and can not be reused"), so the noise-edge sweep and the pulse-height transient cannot share a run with the counting transient. The counting bench is a command bench that runs two decks: a setup deck without the counter finds the edge and the pulse height, and the counting deck runs once with the counter.

Configuration word left in the chain
   After a configuration write the shift register still held the word, and the next frame counted from it. The write sequence ends with 15 ones shifted in, which restores the all-ones start.

Readout of a pixel whose HIT sticks high
   The HIT enable latch was transparent only while HIT was low, so it could leave counting mode only when HIT fell. A pixel whose discriminator stays high (a noisy pixel below its threshold) could then never be read out, masked or equalized, and it stopped the shift of every pixel behind it in the chain, because the CLK enable waits for the HIT enable to clear. The first repair cleared the HIT enable at once from SHUTTER, EQUALIZE and MASK. The gate-level sweep of SHUTTER edges across a HIT edge (``doc/clock_changeover.rst``) then left the counter at a word outside its sequence whenever SHUTTER rose within about 0.3 ns of a HIT rising edge, because the immediate clear cut the new HIT pulse to a runt that only some flip-flops took. SHUTTER and EQUALIZE are now taken on the falling CLK edge, that copy clears a HIT enable that is still high, and the rule for both inputs is that they change while CLK is high. By that falling edge the HIT pulse is at least as old as the SHUTTER edge plus the rest of the high phase, so the clear only ends it, and the remaining window is the latch's own. The pixel logic testbench reads out a pixel with HIT held high, opens the shutter during a hit, and equalizes a pixel with HIT stuck high (1,024 of 1,024).

Configuration after reset on the routed netlist
   The gate-level changeover run read TEN, MASK, T2, T1 and T0 as 11111 right after RESET_N, although the RTL clears them. Synthesis has no latch with a reset in its map, so it folded the reset into a plain latch's enable and data, and at the release of RESET_N the data turned to the chain's ones before the enable closed. The configuration latches now take data that stays zero until the held SHUTTER rises, and the HIT gate's data carries every term of its enable, so the release has nothing to race.

Occupancy window one edge long
   The testbench's occupancy windows held SHUTTER low for 1,025 rising edges, because the readout after a window waited for one more edge before it raised SHUTTER. The test patterns left that last sample low, which hid it. A window now ends with SHUTTER raised right after its 1,024th edge, and a window with HIT held high throughout must count exactly 1,024.

Icarus 13
   ``$isunknown`` on a concatenation returned 1 with every bit known, and a task input with a default value arrived as 0. The testbench compares an XOR reduction with ``1'bx`` and passes every task input explicitly.

Pixel model
-----------

Double counts from stepped noise
   The first count-rate run of the model counted 101.5% of the photons at 0.1 Mcps. The noise was redrawn in steps every 100 ns, and a step on the falling edge of a pulse took the output back over the threshold, so the discriminator fired twice. The noise is now interpolated linearly between draws.

HIT changes on the CLK edges
   The model's HIT changes at odd multiples of 50 ns, the same instants as the CLK edges of a 100 ns clock that starts at zero, so the order of events in Icarus decided some samples. The trim engine's testbench runs CLK 20 ns later, so that the two never coincide.

Out-of-reach pixels that the redrawn trim reached
   The engine testbench gave two pixels fixed offsets of 16 and -17 mV, out of the former trim DAC's reach of about 14 mV either way. With the parameters of the redrawn trim DAC (4.48 mV LSB at tt) both came within reach, and the bench's check of the step that masks them failed. Each offset is now computed from the parameter file, halfway between the trim's reach and the end of the reset window.

Benches
-------

Flow time-out on a slower machine
   On a machine where the detailed router of the trim engine took 1,062 s on the flow's 2 threads, the flow bench passed its 20-minute time-out in the sign-off run and both flow rows gave no value. The flow now gives the router every core that the process may use, and 8 threads gave the same wires, vias and slacks in 478 s.

Vectors made in one plot
   An ngspice control loop failed because a vector made with ``let`` lives in the plot that was current, and the next analysis makes a new plot where it is not found. Loop state is declared before the first analysis, so it lives in the constant plot, and is written as ``const.NAME``.

Loads outside the drawn core
   Once the estimated wire loads left the pixel schematic, no bench carried the bump pad and its route on IN, or the logic's input and route on HIT, so every row ran the extracted core with those nodes unloaded. The shared surroundings now place them on every pixel of every bench. IN carries 34.8 fF, the kit's copper pillar pad (a 50 um TopMetal2 disc) over a TopMetal1 shield and 20 um of TopMetal2 route. HIT carries 7.6 fF, the input of the clock-tree root buffer that the flow puts on HIT, the macro's own HIT wiring and 30 um of Metal3. The kit's bondpad model is an empty placeholder, so these are plain capacitors from the kit's extraction coefficients. On the extracted pixel at tt, the noise bench went from 96.3 e to 105.1 e of ENC and the rise from 13.5 ns to 15.3 ns, and the range bench puts the 1,400 e setting 6.6 noise sigma above the noise edge. Note that the copper pillar rules (35 um opening, 40 um space) ask for a pitch of at least 75 um, slightly more than the 73 um that the core and the routed logic need.

Integrated noise
   The range bench took the square root of ``onoise_total`` and read 58 mV of output noise. ngspice already integrates to V rms, so the figure is now used as it is.

Device probe on the extracted pixel
   The range bench read the tail device's saturation voltage through ``@n.xpix.xdisc.xtail.nsg13_lv_pmos[vdss]``. The extracted pixel renumbers its devices, so that probe gave 0 and voided the run. The bench now reads the saturation voltage from a copy of the tail device on VBD, with its drain held at the highest tail voltage found in the transient.

Noise contributors of the extracted pixel
   On the extracted pixel the noise bench named its contributors ``xpix.x3`` and the like, because the extraction renumbers the devices, so the record no longer showed where the noise is. The bench's post script now reads the run's netlist and gives each contributor's model, size, drain and gate (for example the 8/0.5 um input device, drain on the fold node and gate on IN).

Tail headroom measure at ff_hot
   The range bench took the tail voltage when OUT crossed 2 mV below the 8,800 e boundary. At code 0 the effective threshold on OUT lies 3.5 LSB below VTHR, and at ff_hot the larger LSB kept OUT from ever reaching that level, so the measure failed and voided the run. The bench now takes the highest tail voltage during the pulse, because the common source follows the lower input and peaks with OUT.

Gain read on the whole array
   The array bench pulsed all 32 pixels at once and read a gain about 25% low, because the common swing kicks the shared VREF and bias lines. The gain is now taken from four pixels pulsed one after the other.

Sweep windows narrower than the spread
   With the first amplifier the edges of one code spread over more than 40 mV, and pixels fell outside the fixed 14 mV windows, so the edge search found no crossing and the sample gave no figure. Each window now grows to the spread of the edges found at the codes before it, plus 5 mV.

Uniformity run time
   The first array bench took about 13 minutes a sample. Every DC sweep of the 32-pixel array starts with an operating point that needs about 30 s of gmin stepping, and a sweep point costs more after a large step than after a small one. Code 0 is now swept once over the trim span in 0.25 mV steps, and each later window is centred on the previous code's middle edge less the measured step and spans 14 mV either side, which gives about 7 minutes a sample. A single serpentine sweep through all codes was tried and was slower, because every code change also fell into gmin stepping.
