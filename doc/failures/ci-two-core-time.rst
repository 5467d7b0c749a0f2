Two-core CI over its time after the offset loop
===============================================

Seen
   The whole ``.ci/run`` of d6043f6, pinned to two cores on a clean clone,
   took 127.3 minutes and 237.4 CPU minutes against the 100 minutes that the
   project allows. The offset bench had grown from about 13 to 77.7 CPU
   minutes with the calibration's six steps of 25-sample runs, and the flow
   bench from 17.2 to 25.5 with ``offset_cal``'s cells. With two benches at a
   time the wall time is close to the CPU time over 1.86.

Cause
   Every calibration step simulates 8 decisions of every sample, and a
   BSIM-CMG device costs the same at every Newton iteration whether it
   switches or not. Three things made each decision dearer than it had to be:

   * Device evaluations cost more in a large deck. The same 25 samples of
     one step at tt took 29.6 CPU seconds as one deck and 20.3 as five decks
     of five, with the same accepted time points (551 a deck), the same
     Newton iterations within 2% and the same decisions on every sample.
     Decks of ten took 26.2 s and decks of three 20.8 s (per 25 samples).
   * The held input of a calibration step was a PWL source with a corner at
     every level change, although every level was the same, and each corner
     cut the time step. As DC sources the same five-sample deck needed 495
     time points and 1678 iterations in place of 551 and 1832.
   * In the flow, detailed routing began with 1394 violations and spent 980
     to 1060 CPU seconds in four iterations, 92 s of them on pin access.

Fix
   * The offset bench draws its samples in decks of five, writes held
     inputs as DC sources and runs its decks through a pool of at most half
     the processors it may use (one run at a time on two cores). Each search
     round and each calibration step writes every group's deck in one Python
     call and reads every run in one more. At tt the bench took 1013 CPU
     seconds against 1466 in the CI run, at ff 1090 against 1853, with the
     untrimmed offset at 8.58 and 8.26 mV and the trimmed offset at 0.95 and
     0.76 mV (0.95 and 0.74 before).
   * The flow pads every cell by one site and holds back half the M2 and M3
     tracks from global routing. Routing ends with no violation, detailed
     routing took 623 CPU seconds and the bench 903 (1384 in a baseline run
     of the same machine), and all four slacks stay positive (hold at the
     fast corner 16.8 ps against 19.4 ps).
   * The lane's PRBS7 runs end 24 UI after the flight of the word behind the
     compared bits in place of 60 UI. The demux hands out a word about 11 UI
     after its first bit's flight. The lane at tt gave the same errors, eye
     and energy as before.

Tried and dropped
   * A 6 ps step limit on the lane's PRBS7 runs cut the time points of a
     5 ns test by a quarter and the iterations by 17%, but the whole runs at
     tt and ff stopped on a timestep too small. An 8 ps limit stopped within
     50 ps in the channel.
   * For the law's 64 operating points: node sets from the neighbouring
     code, a loop of codes in one deck with or without direct Newton, other
     gmin stepping settings and pseudo-transient stepping. None took fewer
     than about 500 iterations a code.
   * Running fewer ngspice processes than there are runs: four lane decks on
     one core took 5% more CPU each than one alone, so oversubscription is
     not where the time goes.

Attempts
   Three whole two-core runs, each ``env HOME=$(mktemp -d) CI=true taskset
   -c 0,1 /usr/bin/time -v bash .ci/run`` on a clean clone with a copy of
   the shared lock beside it:

   ========  ==========  ============  ========================================
   Commit    Wall, min   CPU, min      Notes
   ========  ==========  ============  ========================================
   d6043f6   127.3       237.4         before the cuts above, machine idle
   db0622f   over 102    not known     with the cuts; stopped while its law
                                       crossings ran at 102 minutes
   1ce302d   115.3       213.0         with the cuts, green (SIGNOFF OPEN on
                                       the rows of ``signoff/pending``)
   ========  ==========  ============  ========================================

   In the run of 1ce302d the benches summed to 210.6 CPU minutes (``make
   cputable``): offset 46.2 against 77.7, flow 14.8 against 25.5, but lane
   85.4 against 66.5. The lane ran in the run's first 45 minutes, when the
   reference five-sample offset deck took 6.6 to 10.3 CPU seconds against
   3.9 on a fast hour, so the lane's rise is the machine's. From its 49th
   minute to its end, law, blocks and lane benches of this session ran on
   the other six cores for most of the time, so that run was not on an
   otherwise idle machine.

Left
   The CPU of each run on this machine varies by up to a factor of 2.6 over
   a day with nothing else running (the same five-sample deck took 3.9 s and
   10.3 s of CPU), so a two-core CI time is a figure of one run. On the
   CPU of the 1ce302d run with the lane at the d6043f6 run's 66.5 minutes
   the benches would sum to about 192 CPU minutes, about 103 minutes of wall
   time at the 1.86 cores that the runs keep busy, still over 100. What
   remains costs what its decisions and bits cost: the lane bench 66 to 85
   CPU minutes, the offset bench about 46, the blocks bench 27 and the law
   15. The operating point of a five-sample calibration deck took 0.47 of
   its 7.8 CPU seconds at tt, so one continuous ngspice run a group with
   ``offset_cal`` in ``d_cosim`` would save about 6% of the loop, about
   three CPU minutes in all. The change that would remove the cause is in
   the benches' structure: the lane bench measures again, at each corner,
   the blocks that the ``blocks`` bench measures (about 5.5 of its 19 CPU
   minutes at tt in the run of db0622f: the detector, clock, slicer
   threshold and large-signal steps), because benches share no results.
