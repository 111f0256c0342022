Design failures
===============

Buffer feedback polarity
  The first buffer netlist put fb on the pair's output side, which made positive feedback and railed the output at vdda. The pair gates were swapped so that fb sits on the mirror-diode side.

Buffer bandwidth
  A 4u/2u input pair gave a unity-gain frequency of 1.8 MHz, and the larger Miller capacitor this forced made settling slew-limited (0.2 to 0.3 mV error at 400 ns). A wide pair near weak inversion with a 1.35 pF Miller capacitor gives 5 MHz and 16 to 61 uV error.

Buffer bias filter
  An RC filter on the buffer's local bias gate lowered noise by about 5 uV and doubled the settling error at tt. It was dropped.

Keeper discharged asleep
  vref sat at 0.17 V asleep because the followers' PMOS input pairs leaked into their grounded mirror gates. Each follower's tail node is now grounded asleep.

Keeper diodes
  hv NMOS diodes at l=10u conduct 0.2 uA at Vgs 0.18 V in the kit model, so a three-diode keeper held only 0.17 V. Two w=1u l=2u diodes give 1.48 V.

iref series switch
  The iref series switch was first wired gate to drain, so nothing conducted and the operating point fell back to a transient one. Its gate is now on sleep_b.

vref kick
  With a 20u/1u follower input pair (about 58 uS) vref was still 3 mV short when kick ended. An 80u/0.5u pair and 6 pF bring the tt error to -50 uV at 3 us.

Sequencer read slot
  The planned read slot (bus reset 5, gap 1, read 20 cycles) closed the next bus reset on the edge where the read switch opened. A gap cycle after each read makes the slot 27 cycles, so every hand-over breaks before it makes.

Exposure operating point
  The whole channel's asleep operating point did not converge (gmin and source stepping failed), because the column, the held nodes and other switched-off nodes have no DC path asleep. A 1 Tohm shunt on every node (rshunt) lets it converge. The transient then stops 10 ns after wake with 'timestep too small' on vdda; its cause is not found yet.
