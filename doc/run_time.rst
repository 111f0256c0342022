Simulation time
===============

CI runs every bench of satin at each corner and sample that its rows name, then the planted faults, which rerun their rows at every corner. Each run is one ngspice process, or one model command, on one core. The table gives each bench's runs, the wall time of one run and the core-seconds of all its runs in the CI run on a clean clone at commit f375614 (24 December 2026, 2182 s on 8 cores), taken from the times at which each run's deck and log were written in build/signoff/satin. The runs shared the 8 cores with up to seven others, so a run alone is faster. The two columns on the right are the same sums in the CI runs at commit 00027fb, before wake, supply_step, droop, power and bias_wake went from trtol 50 to 200, and at commit 780e524, before the changes in doc/failures.rst (Time points at the control edges), where only the largest benches were summed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Core-seconds
     - At 00027fb
     - At 780e524
   * - supply_step
     - 13
     - 165 to 211
     - 2,412
     - 2,571
     - 3,430
   * - flat
     - 8
     - 260 to 279
     - 2,133
     - 2,160
     - 3,530
   * - ramp
     - 5
     - 348 to 401
     - 1,869
     - 1,847
     - 1,570
   * - ramp_1us
     - 5
     - 333 to 374
     - 1,763
     - 2,006
     - 2,100
   * - wake
     - 13
     - 78 to 119
     - 1,315
     - 1,477
     - 2,500
   * - exposure
     - 5
     - 245 to 254
     - 1,241
     - 1,085
     - 2,160
   * - model
     - 5
     - 150 to 211
     - 856
     - 736
     - 
   * - fault store4_store5_crossed
     - 5
     - 129 to 159
     - 724
     - 847
     - 
   * - noise
     - 5
     - 101 to 125
     - 567
     - 555
     - 
   * - droop
     - 5
     - 87 to 90
     - 440
     - 690
     - 
   * - fault reference_tg_on_reset_b
     - 5
     - 68 to 82
     - 375
     - 627
     - 
   * - flow
     - 1
     - 118
     - 118
     - 99
     - 
   * - integrator_loop
     - 5
     - 19 to 25
     - 110
     - 99
     - 
   * - power
     - 1
     - 91
     - 91
     - 126
     - 
   * - bias_wake
     - 5
     - 5 to 9
     - 32
     - 41
     - 
   * - buffer_loop
     - 5
     - 1
     - 4
     - 3
     - 
   * - buffer_settle
     - 5
     - 0 to 1
     - 3
     - 2
     - 
   * - level_shifter
     - 5
     - 0
     - 2
     - 1
     - 
   * - sequencer
     - 1
     - 1
     - 1
     - 0
     - 
   * - fault sequencer_frame8_in_slot7
     - 1
     - 0
     - 0
     - 0
     - 

The runs took 14,056 core-seconds (14,972 at commit 00027fb), and the drawn blocks' own configurations about 100 more. Most of each transient run goes into the control edges, where every level shifter and control buffer is evaluated at each time point (doc/failures.rst, Ramp run time). The spec's runs start in the order of its rows, so flat and ramp_1us, whose stretch rows come last, run at the end with cores idle, and the faults then run after the spec, four at a time. CI therefore took 36 min against the 30 min it should take (signoff/pending, ci_wall_time). On a machine with 2 cores the same runs would take about 117 min, close to the 120 min that CI may take.
