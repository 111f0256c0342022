Simulation time
===============

CI runs every bench of satin at each corner and sample that its rows name, then the planted faults, which rerun their rows at every corner. Each run is one ngspice process on one core. The table gives each bench's runs, the wall time of one run and the core-seconds of all its runs in the CI run on a clean clone at commit 00027fb (24 December 2026, 2345 s on 8 cores), taken from the times at which each run's deck and log were written in build/signoff/satin. The runs shared the 8 cores with up to seven others, so a run alone is faster. The earlier core-seconds are those of the CI run at commit 780e524, before the changes in doc/failures.rst (Time points at the control edges).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Core-seconds
     - Core-seconds at 780e524
   * - supply_step
     - 13
     - 184 to 217
     - 2,571
     - 3,430
   * - flat
     - 8
     - 249 to 304
     - 2,160
     - 3,530
   * - ramp_1us
     - 5
     - 366 to 412
     - 2,006
     - 2,100
   * - ramp
     - 5
     - 335 to 391
     - 1,847
     - 1,570
   * - wake
     - 13
     - 91 to 128
     - 1,477
     - 2,500
   * - exposure
     - 5
     - 210 to 224
     - 1,085
     - 2,160
   * - fault store4_store5_crossed
     - 5
     - 157 to 177
     - 847
     - 
   * - model
     - 5
     - 139 to 158
     - 736
     - 
   * - droop
     - 5
     - 132 to 146
     - 690
     - 
   * - fault reference_tg_on_reset_b
     - 5
     - 94 to 151
     - 627
     - 
   * - noise
     - 5
     - 92 to 142
     - 555
     - 
   * - power
     - 1
     - 126
     - 126
     - 
   * - flow
     - 1
     - 99
     - 99
     - 
   * - integrator_loop
     - 5
     - 18 to 21
     - 99
     - 
   * - bias_wake
     - 5
     - 7 to 9
     - 41
     - 
   * - buffer_loop
     - 5
     - 0 to 1
     - 3
     - 
   * - buffer_settle
     - 5
     - 0 to 1
     - 2
     - 
   * - level_shifter
     - 5
     - 0
     - 1
     - 
   * - fault sequencer_frame8_in_slot7
     - 1
     - 0
     - 0
     - 
   * - sequencer
     - 1
     - 0
     - 0
     - 

The runs took 14,972 core-seconds, and the drawn blocks' own configurations about 100 more. Most of each transient run goes into the control edges, where every level shifter and control buffer is evaluated at each time point (doc/failures.rst, Ramp run time). The spec's runs start in the order of its rows, so flat and ramp_1us, whose stretch rows come last, run at the end with cores idle, and the faults then run after the spec, four at a time. CI therefore took 39 min against the 30 min it should take (signoff/pending, ci_wall_time). On a machine with 2 cores the same runs would take about 125 min, over the 120 min that CI may take.
