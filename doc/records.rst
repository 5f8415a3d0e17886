Records
=======

Simulation cost
---------------

The whole converter holds about 360 PSP instances (the blocks, four level
shifters and the kit standard cells around the sequencer). One Newton
iteration takes about 2.2 ms on this machine, so the cost of a run follows
its timepoints.

.. list-table::
   :header-rows: 1

   * - Phase of a cycle at 1.0 V EMF
     - Timepoints
     - Source
   * - on-time (4.2 us)
     - about 200 a microsecond, held by the 5 ns step limit
     - profile run at typical, trapezoidal, trtol 2, schematic
   * - discharge (about 2 us)
     - about 4,300 a microsecond, set by the ring oscillator's five stages
       and the clocked detector
     - same run

CPU_RECORD

The budget of the plan is 15 CPU-seconds a switching cycle. It is missed by
about ten times. These attempts were made, each measured on the whole
converter at the typical corner (schematic):

#. The 100 MHz bench clock moved from an analog source and adc_bridge into
   the co-simulation wrapper. Before, each clock period cost four or more
   timepoints with nothing analog moving (profile: 4,237 timepoints and
   28.9 s for the first microsecond).
#. ngspice's truncation tolerance for XSPICE circuits raised from 1 to 7
   (``xtrtol``): about half the CPU time of gear at trtol 1, but a step could
   jump a detector clock edge and flip its latch, so rectifiers opened at 0.2
   to 0.8 A. Rejected. At trtol 1 the run stalls at M1's turn-off.
#. Trapezoidal instead of gear integration at trtol 2: about a third of the
   CPU time of gear at the same tolerance, with trips at -5 mA.
#. Each detector clocked only while its own rectifier may conduct (kit AND
   gates on the ring output), so the idle detector costs no timepoints.

Further cuts need fewer switching stages in a ring period (a three-stage
ring) or a shorter bench, and are not made yet.

Continuous integration
----------------------

CI_RECORD

Attempts at missed limits
-------------------------

ATTEMPTS_RECORD
