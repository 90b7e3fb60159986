Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (R1 to R8). A second
reading of the plan found four more cases (C1 to C4). Each finding is listed with its failing case,
its severity, the fix or the reason for none, the test or run that covers it, and its result now.
Every figure names the run that made it and is from the schematic, with the slice core from its
extracted layout once it was drawn (K1 onwards, and the rows updated with them): "signoff run" is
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
     - step bench (phase, relock, limit cycle), wake bench, step bench with 5 mismatch samples, model sweep of lock against GAIN (``make modelsweep``), logic bench case with a lagging plant
     - The step bench relocks in 173.3 (tt), 165.4 (ss) and 157.5 us (ff), and the lock bench reaches code 89 to 90 from the mid code (CI run); the limit cycle was 0 to 0.5 LSB in the previous CI run's 46-cycle step runs. With 5 mismatch samples at tt it relocks in 142 to 173 us (``make stepmismatch``). The model, with the block figures of tt, locks within 0.5 deg of 90 deg with no limit cycle at every GAIN and relocks in 181 us at GAIN 6 (x8) and 299 us at GAIN 4; the logic bench's plant with twice the envelope lag settles at 90.03 deg with no limit cycle.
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
     - A VMID charger runs during the first wake after RST_N, with the drive held for 2^13 CLK cycles; keepers set the power-up state of the gate and drive shifters (K3).
     - ``make records``: coldcharge (ss: rails ramped together in 10 us, VMID from 0 V, the first 2 ms of the charge) and coldlock (tt: VMID where the charge leaves it, a 4-cycle charge in a build of the logic, the release and the lock from the reset code); the output-stage bench charges VMID alone (crossed)
     - Met: during the ramp and the charge T, SWN and SWP stay between -1.2 mV and 0.70 V with the drive held, and VMID rises with a 9 ms time constant (26.7 to 38.4 ms to 2% in the output-stage bench, within the 65 ms charge). After the release the loop locks from code 128 to 91 with the tank starting at rest, within 2.5 deg from 286 us after the reset, with the nodes between 1.16 V and VGATE + 0.06 V. The whole 65 ms in one whole-circuit run was not made: it would take hours.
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
     - The sequencer test passes the clock-loss cases. In the clock-stop run at tt (``make records``, extracted core) the clock stops for 60 us while enabled: the one-shot forces power-down 24.4 us after the last edge with the code kept (90 before and after), and the phase is back within 2.5 deg 304.05 us after EN, which now settles the servo first (K15; 89.79 deg at the end).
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
     - Every whole-circuit deck runs at 10 ns, and the lockfine record confirms the lock figures (R9). Missed: the half-step run moves window edges by 3.6 to 7.5 ns, DR by 4.8 ns and the strobe by 7.5 ns, against 2 ns (doc/failures.rst gives the cause), and reordering the deck's elements alone moves them by up to 6.8 ns; again with the drawn core, the gate edges move 5.5 to 6.5 ns, DR 7.3 ns and the strobe and releases 7.1 to 7.4 ns; listed on ``signoff/pending`` as ``halfstep_edges``.
   * - R14
     - DR came about 22 ns after the switch-window centres at tt, 1 deg.
     - costs margin
     - The drive's matched delay in ``lsdrv`` is trimmed to the window centres of the drawn slice core: 69 kohm (L = 107 um) for the rise, 68 kohm (L = 106 um) for the fall. Its RC follows the resistor and capacitor corners, so DR moves 31 ns from ss to ff against the windows, and the trim centres that spread.
     - step bench: DR against the window centres at the switch gates, row dr_offset (at most 18 ns either way)
     - Met at every corner: DR comes 14.0 and 4.6 ns (ss), -6.8 and -7.6 ns (tt) and -14.5 and -17.0 ns (ff) after the NMOS and PMOS window centres in the step bench, and within -14.3 to 15.1 ns in the wake bench (CI run). The earlier trims are in doc/failures.rst.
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
     - Missed: a whole-circuit run took 671 to 1396 s on one thread in the CI run, against 600 s, after the benches were shortened (doc/failures.rst); CI took 1466 s on 8 cores, within its 30-minute aim, and about 10,100 s of CPU time, about 85 minutes on 2 cores. Listed on ``signoff/pending`` as ``runtime``.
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
     - None needed.
     - ``make dacmismatch`` (the DAC bench at tt, 10 fixed-seed samples, with the drawn core as its load)
     - Met: both taps are monotonic in every sample, with INL at most 0.37 (P) and 0.43 LSB (N), DNL at most 0.12 LSB, and the offset g at 38.1 to 38.7 LSB.
   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - K1
     - The drawn slice core delays its comparators 28 to 38 ns against 16 to 18 ns on the schematic (about 40 fF on each first-stage drain, a 60 kohm node), which moves the windows 12 to 20 ns later than DR.
     - costs margin
     - The drive path's matched delay is trimmed to the drawn core (R14), and the core's delay is a row of its own configuration.
     - step bench (dr_offset row); ``signoff/slicecore.toml`` row core_delay (at most 45 ns)
     - DR within -17.0 to +14.0 ns of the window centres at every corner (CI run); core delay 34.7 (tt), 33.7 (ss) and 38.2 ns (ff), extracted.
   * - K2
     - With the first drive trim (77 and 73 um) DR pulsed back for 3 to 5 ns at 6 of 96 edges of the ff step run, which read as half-length drive cycles.
     - can corrupt relock
     - Not found: the drive path alone into the tank shows no pulse at 10 ns or 10 ps. The final trim shows none at any corner.
     - step bench, the phase figure per cycle
     - No short DR cycle in the final step runs.
   * - K3
     - At a cold start with the rails ramped together in 10 us, the gate and drive level shifters powered up in either state while VDDA was below their input thresholds: DR rose with VDRV and dropped, both switches opened, and T, SWN and SWP rang to -0.64 V at ss.
     - blocks first power-up (node rows)
     - A 2 uA keeper (pfet_g5v0d10v5, W/L 0.42/20) holds each gate shifter's latch with its window shut, and a 1.5 uA keeper (pfet_01v8_hvt, 0.42/8) holds the drive shifter's latch with DR low, until VDDA takes over. Neither draws current in power-down.
     - ``benches/coldcharge.sp`` (records, ss)
     - See R5.
   * - K4
     - In the cold-start bench the code dropped from 128 to 0 in one step when counting began, and rested at 15.
     - bench only
     - The co-simulation's first 0 on RST_N comes with no edge, and the capture toggles reset only on an edge, so they stayed unknown; in silicon the asynchronous reset acts on the level. The bench drops RST_N once after time zero.
     - ``benches/lib/cold.spice``
     - The logic's own reset test (the model's work) must show no unknown output from a reset held from time zero.
   * - K5
     - The bias bench read a start-up of 14.4 (tt) and 16.6 us (ff), and 1000 us at ss and 1.98 V (crossed).
     - bench only
     - Trapezoidal ringing in the currents read through the bench's sensing sources; the bench integrates with gear.
     - bias bench, CI run and crossed
     - 0.31 us at tt, 0.25 to 0.37 us at the crossed and locked corners.
   * - K6
     - The output-stage bench stopped at every corner: it still used the sample cell's former ports.
     - bench only
     - The bench leaves the sample cell out, which the sampler bench covers.
     - ``benches/outstage.sp`` (crossed)
     - Runs at every crossed corner: gate path 6.9 to 12.1 ns, switch 5.7 to 11.0 ohm, VMID charged in 26.7 to 38.4 ms.
   * - K7
     - At 120 kHz, below the tuning range, the code rested at 93 with the phase at 73.2 deg instead of climbing to the top of its range; both windows kept opening and their decisions balanced.
     - minor (outside the range)
     - Second attempt, with the decisions saved: the present circuit climbs from 90 to 196 within the 24 cycles at 120 kHz and does not rest, so the rest came from the circuit before the shifter keepers. With 40 cycles at 120 kHz it saturates at 255 after 233 us, at 80.2 deg. The climb starts about 140 us after the step, where the model's starts after 75 us: one N decision was taken from the hold pulse at the window's opening, because OPENN and that pulse fell on the same 10 ns step, and it reset the gear's run. That pulse and OPEN lie about 5 ns apart in the circuit, less than the whole-circuit step resolves. At 132 kHz the code saturates at 0, no node passes its limits, and back at 125 kHz the loop relocks in 64 us.
     - ``benches/outrange.sp`` (records, tt, with its decisions saved, 40 cycles at 120 kHz)
     - Met: the code saturates at 255 below the range and at 0 above it, and the loop relocks in 64 us at 125 kHz. The decision taken from the hold pulse (1 of 80) is a step-resolution effect, recorded in doc/failures.rst.
   * - K8
     - With 5 mismatch samples at tt the triangle mean sits -28.6 to +28.5 mV from VREFM over the last 8 cycles of the step bench (0.04 to 0.14 mV without mismatch).
     - costs margin
     - Cause found at the second attempt: the servo amplifier's input offset. The servo block alone with 5 mismatch samples at tt holds the mean at 344.9 to 372.0 mV (sigma 12.7 mV) against 360 mV from an ideal source. The offset is common to both windows, and the phase holds 89.82 to 90.07 deg. Meeting 2 mV at 3 sigma would need about 300 times the servo's input area, or offset cancellation.
     - ``make stepmismatch``; servo bench with 5 mismatch samples at tt
     - Listed on ``signoff/pending`` as ``tri_mean_mismatch``.
   * - K9
     - No slip of the drawn core that LVS passes moves a figure enough for a bench to catch: a load half 1% short moves the trip by 0.4 mV, a dummy strapped whole to D1N slows one comparator by 2 to 2.5 ns, and a dummy gate on D1N (8 ns) is refused by LVS.
     - the planted layout fault
     - The fault draws a load half 36 um long in place of 63, which the trip bench catches (LVS flags it too).
     - ``signoff/slicecore.toml`` faults
     - Caught at every corner: 11.5 to 14.6 mV against the 1 mV row.
   * - K10
     - Crossed corners: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V (both with the gate rail at 4.5 and 5.5 V), ss transistors with low passives, ff with high ones, sf and fs.
     - check
     - None needed: no block stops working or misses a row there. The lowest margins are the servo's phase margin (49.9 deg at ss, 1.98 V) and the sampler's hold lead (2.85 ns at ss with low passives, still ahead of conduction); the drive delay is 69.1 ns at ff with high passives against 53.4 ns at tt.
     - crossed: bias, opamp, servo, dac (two corners), slice_trip, sampler, outstage; 47 runs
     - See the results table of the README.

   * - K11
     - The Icarus reset test, with RST_N low from time zero, left RELN and RELP unknown from the first wake on, and the code fell from 128 to 0 at the first count.
     - blocks a reset held from power-up in simulation
     - The window captures, clocked by analog events alone, take their reset from a CLK flop that RST_N sets asynchronously and a CLK edge releases (``rtl/ttune_logic.sv``).
     - logic bench (``benches/logic/tb_reset.sv``, row logic_reset); the whole-circuit benches
     - No output unknown after the reset, after the first cycles, after the first wake or after counting starts.
   * - K12
     - The model bench's transistor lock, started from the step and wake benches' codes, was still drifting after its 10 cycles and read 2.06 LSB from the model at ff.
     - costs the model row
     - The transistor lock starts from the model's code; a model more than 2 LSB off shows as the run that the gear carries away from it.
     - model bench at tt, ss and ff
     - See the results table of the README.
   * - K13
     - Fewer, wider fingers in the slice core (82 transistors in place of 128) sped the whole circuit by 6% in the transient and slowed the NMOS comparator by 8 ns.
     - check
     - Not kept (doc/failures.rst); the benches were shortened instead.
     - 40 us of the lock deck at tt, and ``signoff run signoff/slicecore.toml``
     - Reverted.
   * - K14
     - In the flow, SIGN reaches the decision flip-flops too late after DONE (setup -0.51 ns at ss, 100 C).
     - blocks the slack rows
     - A delay cell on DONE after the clock tree (``flow/post_cts.tcl``).
     - flow bench
     - See the flow section of the README.
   * - K15
     - CLK stopped 6 periods, EN high: drive released with the servo wound up; SWP reached VGATE + 0.756 V at ss.
     - blocks node rows
     - Wake after a loss settles the servo first.
     - clocklow, clockhigh benches
     - Met, tt ss ff.
