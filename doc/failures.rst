Design failures
===============

Each failure met while building ocadelta, with its cause and the fix. Figures name the bench and corner that
showed them.

Clock generator and DAC logic
-----------------------------

Integration window short at ss_cold
   The clocks bench gave 9.15 ns from DAC switch on to virtual-ground switch off at ss_cold, under the 9.2 ns that
   the settling budget assumes. The non-overlap was 0.54 ns because the NOR gates that close the non-overlap loop
   were minimum size and drove the first buffer slowly. Wider NOR devices (8u pMOS, 2u nMOS) brought the window to
   9.21 ns with 0.37 ns of non-overlap left at ff_cold. Making the first buffer wider too cut the ff_cold
   non-overlap to 0.26 ns, under its 0.3 ns floor, so that step was undone.

Measures in a control block
   ``meas ... val={vdd/2}`` and ``val=$&h`` are not accepted by ngspice inside ``.control``. The threshold is now
   set as a string variable (``set h = "$&half"``) and used as ``val=$h``.

Trim bench
----------

Temperature of a trim reading ignored
   The first trim bench run at tt reported a drift of exactly 0 % over temperature. The tester's ``.option temp``
   did not override the ``.temp`` card of the corner's header. The tester now sets ``option temp`` in the control
   block before the transient, and ngspice reports the analysis temperature it used.

Whole modulator
---------------

Whole-circuit run too slow for CI
   The first whole-modulator run at tt, with reltol 1e-4 and 50 ps steps, took 58 minutes for 200 cycles, so twelve
   runs would not fit CI. With reltol 1e-3, KLU and a 0.5 ns step limit, the same run took 12 minutes and its
   density at +0.3 of full scale moved by 0.0002. The clock now starts 0.1 us after the supply ramp and the count
   at 0.5 us.

Integrators and OTA
-------------------

Open-loop settling bench railed at ss_hot
   In the settling bench at ss_hot, v1 entered the test at +0.25 V with v2 railed at 2.83 V. The DAC ran from the
   first cycle while the OTAs had no bias yet, and an open-loop bench never removes the charge this leaves on Cint.
   Y and YB are now held low for the first 16 cycles.

False settling time at ss_hot
   A settling time of 48.7 ns came from reading the settled value 0.3 ns before the switch edge, after the CLK
   edge's feedthrough had already moved v1 by 2 mV. The settled value is now read 0.5 ns before that CLK edge.

DC gain short of 55 dB
   The first OTA gave 58.5 dB at tt, too close to the limit for the corners and extraction. The sinks (L = 1 um)
   and the nMOS cascodes (L = 0.5 um) set the output resistance. Sinks of 60u/1.5u and cascodes of 60u/0.7u gave
   61.5 dB for the worst state (ota bench, tt).

CMREF sharing the IBIAS net
   Two ports of a subcircuit can't be joined without a device, and the CMFB's switch charge would have landed on
   the bias input. CMREF now comes from a replica diode fed from the pMOS bias, at 10 uA more per OTA1.

Fold-pole measure found nothing
   The fold node never fell 3 dB because the pair's Cgd feeds the input straight through. The fold pole is taken
   where the short-circuit transconductance has lost 45 degrees.

Settling window past the phase edge
   A first settling figure of 10.09 ns (settling bench, tt) came from a window that ran past the falling edge of
   phase 2 and caught the switch's turn-off charge. The window now ends before the edge.

Settling measure voided at ss_hot
   When phase 2 never entered the 1 mV band, the measure found nothing and voided the run. The bench now prints the
   whole window as the settling time, with the residual, when the phase ends outside the band.

Summing nodes and CMC without a DC path
   The switched-capacitor network leaves the virtual grounds and CMC floating at DC. The transient benches start
   from ``.ic`` values, and the AC bench holds them with 1e12 H inductors that are open at AC.

Comparator
----------

Every decision the same
   A NAND SR latch fed straight from the StrongARM outputs loaded them unequally in its two states, which gave the
   latch a memory. Equal inverters now buffer both outputs into a NOR SR latch.

Kickback overstress
   In the comparator bench at ff_cold the preamplifier outputs reached 5.04 V on a 3.6 V supply when LATCH fell,
   lifted by the StrongARM input channels. The input devices went from 4u to 2u and 50 fF of MIM was added on each
   preamplifier output, which keeps the peak at 3.58 V.

Offset of about 9 mV sigma
   The first sizes gave about 9 mV sigma in the offset bench at tt (30 samples). A 16u/1u preamplifier pair,
   3u/0.9u cross-coupled nMOS devices and 1 um wide load resistors (the kit's width mismatch is 2 % on a 0.5 um
   resistor) brought it to 7 mV sigma, about 22 mV at 3 sigma (offset bench, tt, 30 samples). The MOS devices of
   the StrongARM still dominate, and the row is reported.

Offset bisection bounds lost
   The search bounds were made in the transient plot and removed by ``destroy all``, so the bisection gave
   nonsense. The bounds now live in the const plot.

Master bias
-----------

Trim steps uneven
   Trim bits drawn as single devices of different widths lost current in the narrow ones, so the step from code 7
   to 8 was 4.2 % instead of 3.4 % (bias_codes bench, tt). Every unit is now drawn from the same 1.333 um finger,
   the fixed part too, which brings the range to 1.664 (ideal 1.667) in the same bench.

Start-up parameter overridden
   The start-up deck's own ``.param tramp`` came after the corner's value and overrode it. The deck no longer sets
   it.

gm/ID tables
------------

Empty pMOS sweep
   The first pMOS table was empty because the DC sweep ran from 0 to -2 V with a positive step. The step now takes
   the sign of the sweep.
