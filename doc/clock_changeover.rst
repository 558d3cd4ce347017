Clock changeover sweep
======================

The sweep checks the changeover of pixel_logic from counting to readout on its routed gate-level netlist. The netlist is the final Verilog of the stock OpenROAD flow (``make flow``), simulated in Icarus Verilog with the standard-cell models of the ihp-sg13g2 platform. Cell and wire delays are annotated from SDF that OpenSTA writes from the routed design and its extracted parasitics, once with the slow and once with the fast Liberty corner. Icarus does not run the models' timing checks, so a setup or hold violation shows only through the value that a flip-flop or latch takes.

You run it with ``make clock-changeover``, which rebuilds the flow's netlist when the RTL or the flow configuration has changed and rewrites this document. The testbench is ``tb/clock_changeover_tb.sv``. The results below were made on commit 57e1970.

Procedure
---------

The configuration outputs are read right after a reset, when they must be all zeros. A configuration of zeros is then loaded through the chain. Every trial counts five hits, and a sixth HIT pulse, 20 ns wide, starts 20 ns into a high phase of CLK. SHUTTER rises in the same high phase, as the pixel's rule asks, at an offset from the rising edge of that pulse in the first sweep and from its falling edge in the second. The offset is the time of the SHUTTER edge less that of the HIT edge, and runs from -1.5 ns to +1.5 ns in steps of 20 ps. The chain is then read on 15 rising edges of CLK while a marker word is shifted in, and the marker is read back on 15 more edges, which shows a lost or an extra shift. No reset is given between trials, because the readout leaves the chain at all ones.

A trial passes when the decoded count equals the hits sent ahead of the SHUTTER edge. Within 0.5 ns of coincidence, one count more is also accepted, and across the rising edge the swept hit may fall on either side. An unknown bit, a word outside the counter's sequence or a marker that does not come back is a miss.

Results
-------

Slow corner
~~~~~~~~~~~

================================= ================= ======
Check                             TEN MASK T2 T1 T0 Result
================================= ================= ======
Configuration right after RESET_N 00000             pass
Configuration after loading zeros 00000             pass
================================= ================= ======

======== ============= ====== ========= ========== ======
HIT edge Offset (ps)   Trials Hits sent Count read Result
======== ============= ====== ========= ========== ======
rise     -1500 to -300 61     5         5          pass
rise     -280 to 0     15     5         6          pass
rise     20 to 1500    75     6         6          pass
fall     -1500 to 1500 151    6         6          pass
======== ============= ====== ========= ========== ======

302 trials at the slow corner, 0 missed.

Fast corner
~~~~~~~~~~~

================================= ================= ======
Check                             TEN MASK T2 T1 T0 Result
================================= ================= ======
Configuration right after RESET_N 00000             pass
Configuration after loading zeros 00000             pass
================================= ================= ======

======== ============= ====== ========= ========== ======
HIT edge Offset (ps)   Trials Hits sent Count read Result
======== ============= ====== ========= ========== ======
rise     -1500 to -120 70     5         5          pass
rise     -100 to 0     6      5         6          pass
rise     20 to 1500    75     6         6          pass
fall     -1500 to 1500 151    6         6          pass
======== ============= ====== ========= ========== ======

302 trials at the fast corner, 0 missed.
