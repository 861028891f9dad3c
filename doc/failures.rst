Design failures
===============

Each failure met while building ocadelta, with its cause and the fix. Figures name the bench and corner that
showed them.

Clock generator and DAC logic
-----------------------------

Integration window short at ss_cold
   The clocks bench gave 9.15 ns from DAC switch on to virtual-ground switch off at ss_cold, under the 9.2 ns
   that the settling budget assumes. The non-overlap was 0.54 ns because the NOR gates that close the
   non-overlap loop were minimum size and drove the first buffer slowly. Wider NOR devices (8u pMOS, 2u nMOS)
   brought the window to 9.21 ns with 0.37 ns of non-overlap left at ff_cold. Making the first buffer wider
   too cut the ff_cold non-overlap to 0.26 ns, under its 0.3 ns floor, so that step was undone.

Measures in a control block
   ``meas ... val={vdd/2}`` and ``val=$&h`` are not accepted by ngspice inside ``.control``. The threshold is
   now set as a string variable (``set h = "$&half"``) and used as ``val=$h``.

Master bias and trim
--------------------

Temperature of a trim reading ignored
   The first trim bench reported a drift of exactly 0 % over temperature. The tester's ``.option temp`` did
   not override the ``.temp`` card of the corner's header. The tester now sets ``option temp`` in the control
   block before the transient, and ngspice reports the analysis temperature it used.

gm/ID tables
------------

Empty pMOS sweep
   The first pMOS table was empty because the DC sweep ran from 0 to -2 V with a positive step. The step
   now takes the sign of the sweep.
