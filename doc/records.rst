Records
=======

Simulation cost
---------------

The whole converter holds about 360 PSP instances (the blocks, four level
shifters and 16 kit standard cells). One Newton iteration takes about 2.2 ms
on this machine, so the cost of a run follows the number of timepoints.

.. list-table::
   :header-rows: 1

   * - Phase of a cycle at 1.0 V EMF
     - Timepoints
     - Source
   * - on-time (4.2 us)
     - about 200 a microsecond, held by the 5 ns step limit
     - profile run, typical, trapezoidal, trtol 2
   * - discharge (about 2 us)
     - about 4,300 a microsecond, set by the ring oscillator's five stages
       and the clocked detector
     - same run

CPU_RECORD

Continuous integration
----------------------

CI_RECORD

Attempts at missed limits
-------------------------

ATTEMPTS_RECORD
