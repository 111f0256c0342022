Simulation time
===============

CI runs every bench of satin at each corner and sample that its rows name, then the planted faults, which rerun their rows at every corner. Each run is one ngspice process, or one model command, on one core. The table gives each bench's runs, the wall time of one run and the core-seconds of all its runs in the CI run on a clean clone at commit 45b658b (24 December 2026, 2188 s on 8 cores), taken from the times at which each run's deck and log were written in build/signoff/satin, or for a command from its first and last file. The runs shared the 8 cores with up to seven others, so a run alone is faster. The column on the right gives the same sums in the CI run at commit f375614, before the integrator slept while the buffer reads, supply_step ran four exposures and flat, ramp_1us and supply_step went to tmax 40 ns.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Core-seconds
     - At f375614
   * - supply_step
     - 13
     - 211 to 242
     - 2,973
     - 2,412
   * - flat
     - 8
     - 223 to 254
     - 1,874
     - 2,133
   * - ramp_1us
     - 5
     - 348 to 386
     - 1,809
     - 1,763
   * - ramp
     - 5
     - 300 to 333
     - 1,602
     - 1,869
   * - wake
     - 13
     - 74 to 95
     - 1,099
     - 1,315
   * - exposure
     - 5
     - 208 to 216
     - 1,062
     - 1,241
   * - fault store4_store5_crossed
     - 5
     - 163 to 182
     - 861
     - 724
   * - model
     - 5
     - 138 to 145
     - 707
     - 856
   * - droop
     - 5
     - 91 to 97
     - 472
     - 440
   * - fault reference_tg_on_reset_b
     - 5
     - 83 to 99
     - 470
     - 375
   * - noise
     - 5
     - 49 to 66
     - 297
     - 567
   * - power
     - 1
     - 179
     - 179
     - 91
   * - flow
     - 1
     - 94
     - 94
     - 118
   * - integrator_loop
     - 5
     - 16 to 20
     - 93
     - 110
   * - bias_wake
     - 5
     - 5
     - 25
     - 32
   * - buffer_loop
     - 5
     - 0 to 1
     - 3
     - 4
   * - buffer_settle
     - 5
     - 0
     - 2
     - 3
   * - level_shifter
     - 5
     - 0
     - 2
     - 2
   * - sequencer
     - 1
     - 0
     - 0
     - 1
   * - fault sequencer_frame8_in_slot7
     - 1
     - 0
     - 0
     - 0

The runs took 13,624 core-seconds (14,056 at commit f375614), and the drawn blocks' own configurations about 100 more. supply_step now runs four exposures, each read and put to sleep, and power an exposure and its readout, which add about 650 core-seconds, while wake, flat and noise take less. Most of each transient run goes into the control edges, where every level shifter and control buffer is evaluated at each time point (doc/failures.rst, Ramp run time). The spec's runs start in the order of its rows, so flat and ramp_1us, whose stretch rows come last, run at the end with cores idle, and the faults then run after the spec. CI therefore took 36 min against the 30 min it should take (signoff/pending, ci_wall_time). On a machine with 2 cores the same runs would take about 114 min, close to the 120 min that CI may take.
