.. ===========================================================================
.. conversion_sim_time.rst  simulation time of one whole conversion
.. ===========================================================================

==================================
Simulation time of one conversion
==================================

One wide conversion at tt and 27 C (``make channel``, schematic, about
350 us of transient with the logic in Icarus through d_cosim) was timed on one
core of this machine. The design target is 60 s, so that the sweeps fit the CI
time. It is not met.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Wall time
     - Outcome
   * - 1
     - First integration: sky130_fd_sc_hd__buf_2 and inv_2 drivers, default
       sparse solver
     - 343 s
     - 52,901 time points, clustered at the clock edges
   * - 2
     - buf_1 and inv_1 drivers (about 100 fewer transistors) and the KLU solver
     - 245 s
     - kept
   * - 3
     - xtrtol = 7 in place of the trtol = 1 that XSPICE devices force
     - 40 s for the first 100 us
     - rejected: the Icarus shim reports time reversal and the logic state is
       lost
   * - 4
     - larger maximum time step (tstep 100 ns)
     - no gain
     - the time points sit at the clock edges, about 107 a cycle

The sweeps run their temperature points in parallel, so CI takes about four
conversion times for each sweep rather than seven or fourteen. The remaining
lever is the number of transistors switching at every clock edge (the latch
clock drivers, the comparator latch and the twenty control drivers).
