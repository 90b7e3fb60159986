Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (R1 to R8). A second
reading of the plan found four more cases (C1 to C4). Each finding is listed with its failing case,
its severity, the fix or the reason for none, the test or run that covers it, and its result now.
Every figure is from the schematic and names the run that made it: "signoff run" is
``signoff run signoff/tapcoiltune.toml`` at tt, ss and ff, and "CI run" is that run in the last
clean-clone CI.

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
     - The gear starts at x1/8 after wake and LOAD, rises only after 16 same-direction counts and then on every count of the run, falls one step at a reversal and steps back 4 steps of the old gear (``ttune_integrator`` parameters), under a ceiling of x8 (GAIN 6) in the benches. The first landing's 12, 4 and 3 under x16 crossed to the floor and relocked in 268 us at ss (doc/failures.rst).
     - step bench (phase, relock, limit cycle), wake bench, step bench with 5 mismatch samples
     - The step bench relocks in 173 (tt), 165 (ss) and 158 us (ff) with a limit cycle of 0 to 1 LSB (signoff sim, extracted core; the CI run repeats them). With 5 mismatch samples at tt it relocks in 142 to 173 us (``make stepmismatch``).
   * - R2
     - pfet_01v8 input pairs have no headroom at ss, 1.62 V, -40 C, below every slice level.
     - blocks at ss
     - pfet_01v8_lvt slice pairs, triangle mean at 0.2 VDDA, op-amp with an nfet_01v8_lvt pair at VHALF.
     - ``benches/slice_trip.sp`` at ss, one run (records, slice_trip)
     - At ss every level from 0.1 to 0.7 V trips within 0.034 to 0.049 mV, with delays of 17.7 to 18.8 ns.
   * - R3
     - The sampler's reference holds the switch and VMID IR drops, about 75 mV at ss, which locks 1.1 deg late.
     - blocks at ss
     - Divided SWN is compared with divided SWP, both reset together to the divider's own reference (R11).
     - sampler bench with the real switches and their kick (records)
     - The decision flips at a reading of -0.62 to -0.80 mV at the switch nodes at tt, ss and ff, about 0.02 deg (a degree is 35.6 mV there); the fine sampler bench agrees within 0.05 mV.
   * - R4
     - A strobe at the window's fall lands before the gate path, so the lock centres the current zero d_g/2 late.
     - costs margin
     - Replaced by R9: the hold is driven from the gate driver's own first stage, and the strobe follows the hold.
     - hold-to-conduction lead in the sampler bench (records); hold-to-closure interval printed by the whole-circuit benches
     - The hold leads conduction by 3.4 to 4.6 ns at tt, ss and ff, at 10 ns and at 10 ps. The whole-circuit benches print 1.2 to 9.9 ns, a figure their 10 ns step does not resolve: the lockfine record at 5 ns and reltol 1e-4 prints 4.4 ns.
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
     - Wake 50.04 to 50.07 us at tt, ss and ff (CI run). With the settled start the triangle mean one cycle after the hold is 0.34 (tt), 0.21 (ss) and 0.26 mV (ff) from VREFM.
   * - R7
     - If CLK stops before EN falls, power-down never happens and the integrator winds to a rail.
     - minor
     - A clock-loss one-shot of about three periods forces power-down asynchronously.
     - ``make records`` (clock stop), sequencer test in ``make check``
     - The sequencer test passes the clock-loss cases. In the clock-stop run at tt (``make records``, extracted core) the clock stops for 60 us while enabled: the one-shot forces power-down 24.4 us after the last edge with the code kept (91 before and after), and the phase is back within 2.5 deg 136.05 us after EN, inside the wake row's 250 us (89.28 deg at the end).
   * - R8
     - Whole-circuit runs of 12 to 24 minutes each may not let CI close.
     - costs the CI aim
     - Preloaded, rung-up starts, row/column tap selectors, and ``.option xtrtol=7 bypass=1`` in the whole-circuit decks.
     - run times printed by every bench, CI time in the README
     - See R16.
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
     - With the resistor in, the step bench keeps T, SWN and SWP between 0.47 V and VGATE - 0.49 V at every corner (CI run).

Review of the first landing
---------------------------

The first whole-circuit landing was reviewed with its internal nodes saved (R9 to R20), and the
segmented DAC by a reviewer who had no part in it (S1, S2). "records" names
``signoff sim records/records.toml BENCH --corner C``, which runs outside CI; "sampler bench" is
``benches/sampler.sp`` (10 ns maximum step, as the whole-circuit decks) and "fine sampler bench"
``benches/sampler_fine.sp`` (10 ps).

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 25 15 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R9
     - The StrongARM's small-input decision followed the time step (inverted at 0.5 ns and more), so near lock the closing switch's kick decided it and the loop rested 3.5 deg off.
     - blocks lock, phase, relock
     - A hold switch in the sample cell, driven from the gate driver's first stage (``gatedrv`` STAGE1), isolates the divided nodes before the switch conducts; the logic strobes the StrongARM after the hold through a bridge and a kit buffer, so the strobe edge is a breakpoint.
     - sampler bench and fine sampler bench at tt, ss and ff (records); lock and step benches
     - At a 10 ns step (sampler bench) the decision flips at a reading of -0.62 and -0.76 mV (NMOS and PMOS switch, tt), -0.79 and -0.80 mV (ss), -0.76 and -0.67 mV (ff); at 10 ps (fine sampler bench) -0.67 and -0.80, -0.83 and -0.84, -0.80 and -0.70 mV. The hold leads conduction by 3.4 to 4.6 ns and the latch decides 1 mV in 15.8 to 20.5 ns at every corner and both steps. Listed miss: in the ff fine run one of 29 NMOS windows reads a lead of -2.1 ns (failed_events 1), while its saved waveform shows the hold 3.3 ns before the gate leaves 0 V as in the window before; the probe's current rings between -4 and +4 against its threshold of 1 at the 10 ns steps ahead of each fine stretch, the likely reading. In the whole circuit the lock bench at 10 ns and the lockfine record (5 ns, reltol 1e-4) move the code through the same 29 cycles, first differing at 240 us near lock; the phase at 250 us is 90.87 and 90.86 deg.
   * - R10
     - SIGN changed between the decision and the CLK edge that counted it.
     - blocks lock
     - Each decision goes into its own flip-flop at DONE (``ttune_capture`` in ``rtl/ttune_logic.sv``), one capture per window; the integrator counts SIGN_N and SIGN_P.
     - ``tests/logic/tb_logic.sv`` (case "glitches on SIGN between capture and count"); sampler bench
     - The logic bench passes 13 of 13 cases. In the sampler bench SIGN settles 0.46 to 0.98 ns before DONE and no decision is lost (failed_events 0 at tt, ss and ff).
   * - R11
     - A divider reset kicked VTRI by 15 mV through VHALF, and the PMOS switch opened a second time.
     - blocks phase
     - The divider resets onto a reference of its own inside the ``divider`` cell (0.64 VDDA), which no other block uses.
     - lock and step benches: windows per cycle, largest VTRI and VHALF step at a reset
     - One window per switch per cycle in every whole-circuit bench at tt, ss and ff (CI run). The largest VTRI step at a divider reset is 0.67 to 1.43 mV, an upper bound since the resets at the count edges fall where the triangle turns; VHALF moves 0.009 to 0.025 mV. The divider's own reference ripples 8.9 to 10.2 mV (sampler bench) and feeds nothing else.
   * - R12
     - The long benches fell through power-down at the start and began far from their settled state.
     - costs run time, hides the loop
     - The benches run from an operating point with the logic active from t = 0 (``benches/rtl/ttune_logic_preload.sv``, no clock-loss mask), the clock-loss ramps charged, and the triangle, op-amp and servo states of ``benches/lib/start.spice``, made by ``make start`` from 801 us runs of the triangle block (``benches/settle.sp``) at each corner; the step and wake benches preload the codes locked at their corner.
     - lock, step and wake benches: triangle mean error over the last 8 cycles
     - The triangle mean over the last 8 cycles is within 0.11 mV of VREFM in every whole-circuit bench at tt, ss and ff (CI run); the lock and step benches never pass through power-down, and the lock bench's code moves from its third cycle.
   * - R13
     - A 100 ns maximum step put edges on its grid (up to 38 ns) and made the latch nodes ring.
     - blocks every phase row
     - Every whole-circuit deck runs at a 10 ns maximum step.
     - ``make halfstep`` (40 us of the lock deck at tt at 10 and 5 ns, ``tools/edges.tcl``); ``lockfine`` (records: 5 ns, reltol 1e-4)
     - Every whole-circuit deck runs at 10 ns, and the lockfine record confirms the lock figures (R9). Missed: the half-step run moves window edges by 3.6 to 7.5 ns, DR by 4.8 ns and the strobe by 7.5 ns, against 2 ns (doc/failures.rst gives the cause), and reordering the deck's elements alone moves them by up to 6.8 ns; listed on ``signoff/pending`` as ``halfstep_edges``.
   * - R14
     - DR came about 22 ns after the switch-window centres at tt, 1 deg.
     - costs margin
     - The drive's matched delay in ``lsdrv`` is trimmed to the window centres of the drawn slice core: 69 kohm (L = 107 um) for the rise, 68 kohm (L = 106 um) for the fall. Its RC follows the resistor and capacitor corners, so DR moves 31 ns from ss to ff against the windows, and the trim centres that spread.
     - step bench: DR against the window centres at the switch gates, row dr_offset (at most 18 ns either way)
     - Met at every corner: DR comes 15.4 and 4.7 ns (ss), -3.6 and -5.9 ns (tt) and -16.0 and -15.5 ns (ff) after the NMOS and PMOS window centres (signoff sim, extracted core). The earlier trims are in doc/failures.rst.
   * - R15
     - The StrongARM's offset reaches the switch node multiplied by 1/k; the whole-circuit benches carry no mismatch.
     - costs margin
     - Divider at k = 2/7 as before; StrongARM input pair and latch sized for 0.6 mV input sigma.
     - ``benches/sampler_mismatch.sp``, 30 fixed-seed samples at tt (``make mismatch``, records)
     - Met: input-referred sigma 0.397 mV (mean -0.14 mV) against 0.6 mV; 1.36 mV at the switch nodes, 0.038 deg at 35.6 mV a degree (the sampler bench's reading moves 11.23 mV over 7 ns of current-zero offset at tt).
   * - R16
     - Whole-circuit runs took 874 to 1448 s on one thread against a 600 s budget.
     - costs the CI aim
     - Segmented string DAC (3980 equations to 480), drain and source resistance dropped on every device but the bank switches and the class-D output, select buffers as kit inv_1, a settled start.
     - run time printed by every bench; CI time in the README
     - Missed: a whole-circuit run took 1300 to 1440 s on one thread in the CI run (lock 1378 s for its 360 us), against 600 s; CI took 26 minutes on 8 cores, and its 10874 s of CPU time make about 91 minutes on 2 cores. Listed on ``signoff/pending`` as ``runtime``.
   * - R17
     - Estimated wire loads were on the digital paths only.
     - costs fidelity
     - Estimated wire capacitance on every analog net of every schematic (the DAC's through its generator). The slice core is drawn, and its extraction replaces its estimate.
     - every bench
     - Done in bias, opamp, tri, servo, clkloss, dac, lsgate, lsdrv, gatedrv, classd, swn, swp, vmid, divider, strongarm and sample; the slice core is simulated from its extraction (872 fF of wiring) in every bench of ``signoff run``.
   * - R18
     - The servo and triangle state survive power-down only as capacitor charge, which leaks at ff, 85 C.
     - can block wake after a long power-down
     - The longest power-down is stated as 30 ms, the longest that the droop bench measured and the drooped wake confirmed. Only three charges are kept: the triangle's (SUM), the servo's filter and its integral; the hold, first-stage and VTRI nodes are clamped. At ff, 85 C they droop by 0.57, 1.5 and 0.01 mV a ms with the clock running (SUM 1.5 mV a ms with it held low); at tt they drift up by 0.2 mV a ms.
     - ``benches/droop.sp`` (ff and tt, 30 ms) and ``benches/wake_droop.sp`` (ff), in ``records/retention.toml``
     - Met for 30 ms: from the states of a 1, 10 and 30 ms power-down at ff (30 ms also with the clock held low) the wake takes 50.02 to 50.04 us against 250 us, as from a 100 us power-down. Longer power-downs are not measured; from the rates, the triangle charge would lose a tenth of its value in about 60 ms.
   * - R19
     - A window shorter than the gate path was strobed and counted as seen although its switch never opened.
     - can block wake
     - A level-shifted copy of each real gate (OPENN, OPENP from the sample cell) marks the window as seen, and only a seen window is strobed and counted.
     - sampler bench (4 ns windows); ``tests/logic/tb_logic.sv`` (cases "short window without OPEN" and "short window then a full one")
     - In the sampler bench a 4 ns window leaves OPEN below 1 uV and makes no strobe (below 5 uV) at tt, ss and ff; both logic cases pass.
   * - R20
     - A second closure overwrote the decision, and two WINP falls in one half-cycle read as no window.
     - blocks lock while any re-crossing remains
     - One capture is armed at each WIN rise and disarmed at the first capture; the seen flag is set by OPEN and cleared at the count.
     - ``tests/logic/tb_logic.sv`` (case "double window, only the first decision counts"); windows per cycle in the step bench
     - The logic case passes; the step bench opens one window per switch per cycle at tt, ss and ff.
   * - S1
     - The slices' delay changes with the DAC code by up to 4.5 to 6 ns across the range (tap source resistance against the slice input), which moves the windows against DR.
     - costs margin
     - DR's matched delay is trimmed at the operating codes, and DR against the window centres is printed by every whole-circuit bench.
     - lock, step and wake benches
     - See R14.
   * - S2
     - The DAC had no mismatch run.
     - minor
     - None needed: in a 10-seed mismatch run of ``benches/dac.sp`` at tt made during the review (not recorded), the two taps stayed monotonic and differed from their mirror by at most 0.78 LSB.
     - none recorded
     - Open as a record; the corners work adds the recorded run.
