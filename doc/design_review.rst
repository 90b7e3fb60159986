Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (R1 to R8). A second
reading of the plan found four more cases (C1 to C4). Each finding is listed with its failing case,
its severity, the fix or the reason for none, the test or run that covers it, and its result now.
Every figure is from the schematic and names the run that made it: "signoff run" is
``signoff run signoff/tapcoiltune.toml`` at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 25 15 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - The tank answers a code change only after about four counts, so a gear that rises on every run climbs to x16 and the code swings 40 codes.
     - blocks phase, relock and wake
     - The gear starts at x1/8 after wake and LOAD, rises only after 12 same-direction counts and then every 4, falls one step at a reversal and steps back 3 steps of the old gear (``ttune_integrator`` parameters).
     - step bench (phase, relock, limit cycle), wake bench
     - Not shown: the loop does not lock yet (lock 93.46 deg at tt; no relock after the step). The limit cycle at tt is 0.5 LSB while the code rests.
   * - R2
     - pfet_01v8 input pairs have no headroom at ss, 1.62 V, -40 C, below every slice level.
     - blocks at ss
     - pfet_01v8_lvt slice pairs, triangle mean at 0.2 VDDA, op-amp with an nfet_01v8_lvt pair at VHALF.
     - ``benches/slice_trip.sp`` at ss, one run
     - Trip errors -0.035 to +0.085 mV across 0.1 to 0.7 V at ss, tt and ff; the tail node keeps 0.14 V above its 0.3 V floor at ss, 0.7 V.
   * - R3
     - The sampler's reference holds the switch and VMID IR drops, about 75 mV at ss, which locks 1.1 deg late.
     - blocks at ss
     - Divided SWN is compared with divided SWP, both reset to VHALF together.
     - ``benches/sampler.sp`` with the switches carrying tank current
     - The sampler bench flips the sign within 0.17 to 0.22 deg of the centred window at tt (helper run of ``benches/sampler.sp``, before the last switch resize); not part of ``signoff run``.
   * - R4
     - A strobe at the window's fall lands before the gate path, so the lock centres the current zero d_g/2 late.
     - costs margin
     - The strobe comes through a scaled copy of the gate path, a little faster than it.
     - strobe-to-closure interval in the step bench and the sampler bench
     - In a whole-circuit run at tt the strobe led the gate crossing by 0 to 13 ns; the step bench's own figure pairs the wrong edges and is not valid yet.
   * - R5
     - VMID needs seconds through its divider at first power-up, and the PMOS switch cannot close with VMID near 0 V.
     - blocks first power-up
     - A VMID charger runs during the first wake after RST_N, with the drive held for 2^13 CLK cycles.
     - cold-start run with VMID from 0 V
     - Not run. The charger is in the vmid cell; the cold-start run is still to be written.
   * - R6
     - A wake at one edge loses integrator current while the bias starts, and the triangle mean moves by up to half its amplitude.
     - costs margin, can fail wake
     - Two-step wake: bias, string, op-amp and servo start with inputs open, the inputs reconnect three cycles later, and the count is held for 8 cycles.
     - wake bench, triangle mean error after wake
     - Wake 58 to 98 us at tt, ss and ff (signoff run). The triangle mean one cycle after the hold is -33 mV (tt), -23 mV (ss) and -26 mV (ff) from VREFM, so the mean has not settled when counting resumes.
   * - R7
     - If CLK stops before EN falls, power-down never happens and the integrator winds to a rail.
     - minor
     - A clock-loss one-shot of about three periods forces power-down asynchronously.
     - ``make records`` (clock stop), sequencer test in ``make check``
     - The sequencer test passes the clock-loss cases; the whole-circuit clock-stop run (``make records``) has not been run.
   * - R8
     - Whole-circuit runs of 12 to 24 minutes each may not let CI close.
     - costs the CI aim
     - Preloaded, rung-up starts, row/column tap selectors, and ``.option xtrtol=7 bypass=1`` in the whole-circuit decks.
     - run times printed by every bench, CI time in the README
     - Missed: one thread takes 874 s (lock), 1099 to 1448 s (step) and 930 to 1082 s (wake); the whole signoff run took 33 minutes on 8 cores.
   * - C1
     - Power-down keeps the servo and triangle state as capacitor charge, which leaks away in a long power-down at ff, 85 C; the triangle then restarts near VHALF and the PMOS window never opens.
     - can fail wake after a long power-down
     - None yet. The servo correction is to move into flip-flops and the integrator capacitor is to be preset from the string during the three wake cycles.
     - none yet: on the pending list
     - Still open.
   * - C2
     - A first wake interrupted by EN or a clock loss left VMID uncharged, and the next wake skipped the charger.
     - blocks first power-up
     - The first-wake flag is set only when the 2^13-cycle charge completes, so an interrupted charge restarts.
     - ``tests/logic/tb_sequencer.sv`` in ``make check``
     - 11 of 11 cases pass, among them an interrupt by EN, an interrupt by clock loss and a reset.
   * - C3
     - With no drawn slice core, the offset rows can pass on a schematic.
     - blocks the offset rows' intent
     - The drawn core is to hold both comparators and their reference taps, in a configuration of kind analog, with the offsets taken from its extraction.
     - none yet: on the pending list
     - Not built yet; the offset rows are met on the schematic only.
   * - C4
     - T has no DC path, so the node rows only test the bench's starting voltage.
     - can hide node excursions
     - Every whole-circuit bench has 10 Mohm from T to VMID, listed with the tank parts.
     - step bench, node_low and node_high
     - With the resistor in, the step bench keeps T, SWN and SWP between 0.79 V and VGATE - 0.59 V at every corner (signoff run).
