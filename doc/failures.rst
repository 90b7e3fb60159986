Design failures
===============

Each entry gives what failed, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failure
     - Cause
     - Fix
   * - Every window decision counted twice in the first d_cosim runs, so the logic's toggles cancelled.
     - An ``adc_bridge`` with ``in_low`` below ``in_high`` passes through the unknown state, and Icarus sees two rising edges (0 to X, X to 1).
     - Both thresholds are set to VDD/2 in ``ttune_top.spice``.
   * - The whole-circuit benches ran the transient twice, and the second run lost the logic ("This VVP simulation has already run", port counts 0).
     - In batch mode ngspice runs the deck's ``.tran`` and then the ``run`` of the control block again, and a d_cosim instance cannot start twice.
     - The analysis is given once, as ``tran`` inside the control block, with no ``.tran`` line.
   * - The beta-multiplier bias reference spread -28% to +37% over corners.
     - Its current follows both the resistor and the mobility.
     - The reference is the Vgs of a strong-inversion nfet across res_high_po, which stays within 6%.
   * - The bias start-up latched at ss.
     - The start-up nfet pulled the pfet gates low and held the reference node below its release level.
     - The start-up injects current from the pfet side into the reference node and its resistor instead.
   * - A pfet_01v8 of W/L 0.42/20 stopped the simulation at ss.
     - That bin of the kit's model has a negative Pclm at ss.
     - Two 0.42/10 devices in series are used instead.
   * - The bias cell drew more than 50 nA in power-down at ff, 85 C.
     - Wide lvt pfets leak about 20 nA each at 85 C.
     - Standard-Vt header switches sit on the sources of the lvt pfets in bias, op-amp and servo.
   * - SUM moved 57 mV in 20 us of power-down at ff, 85 C.
     - Minimum-length pfet_01v8 in the CLK transmission gate leaks 57 nA hot.
     - Every pfet that holds off a voltage in power-down is L = 0.35.
   * - The op-amp loop gain stayed at +5 dB up to 100 MHz.
     - A 20 kohm nulling resistor, far above 1/gm of the second stage, cancelled the Miller pole split.
     - The nulling resistor is 2.6 kohm.
   * - The first servo integrator left a 17 mV offset on the triangle mean.
     - The gm-C integrator had a DC gain of only about 75 through the output conductance of the mirror copies.
     - A Miller integrator with its input held at the mirror-diode voltage replaces it.
   * - The servo hold amplifier clipped at 0.78 V.
     - A single stage ran out of tail headroom below the hold voltage it needed.
     - The hold amplifier has two stages with a near rail-to-rail output.
   * - The servo took 517 us to settle at ss from a hold capacitor at the rail.
     - The integral path wound up against a weaker proportional path.
     - The proportional copy was doubled, the tail current raised and the hold capacitor cut to 3.75 pF.
   * - A deck with both .ac and .tran printed no .ac measures.
     - In batch mode ngspice evaluates the .meas lines of the last analysis only.
     - The servo phase margin is measured by tone injection in the closed loop, in the transient.
   * - A bench integrator ignored its .ic.
     - A capacitor node with no DC path failed the operating point silently.
     - The bench adds 1e12 ohm to ground on that node.
   * - The slice delay differed by up to 9 ns between rising and falling outputs at ss and ff.
     - The first detector compared against a mirrored current whose ratio drifted with corner, which also left 0.45 mV of built-in offset.
     - Each stage is detected against a matched copy of itself with resistive loads, so it balances at its own reference.
   * - The slice had 0.5 mV of offset at ff.
     - The decision stage balanced near VDDA less a Vsg while the inverter after it trips at VDDA/2, and the gain ahead of it was too low.
     - The gain ahead of the decision stage was raised (300 kohm load, L = 1.5 mirrors).
   * - A slice drew 86 uA with its output high.
     - The level-shift device on the mirror-diode side conducted hard when its input swung up.
     - It moved to the output side, where the mirrored 5 uA limits it.
   * - A slice leaked 140 nA in power-down at ff.
     - The minimum-length output pfet and the lvt tails leak hot.
     - The output inverter is L = 0.35, and the bias diode and tails are regular-threshold devices.
   * - The DAC took 1.8 us to settle a full-scale step at tt, and more at ss.
     - A 1 pF capacitor on each tap drew its charge through the whole string, and VREFM dipped 24 mV.
     - The tap capacitors were removed and 3.6 pF went onto VREFM.
   * - The whole-circuit benches printed every parameter measure twice, the second time as failed, and the node and current rows had no value.
     - After the control block's ``tran``, batch mode evaluates the deck's ``.meas`` lines once more, and the parameter measures cannot be substituted then.
     - The control block ends with ``rusage all`` and ``quit``; ``rusage`` prints the analysis time that ``quit`` would otherwise skip.
   * - The whole circuit stopped with "could not find a valid modelname" in the PMOS switch.
     - The kit bins pfet_g5v0d10v5 by total width, and no bin holds one device of 2000 um.
     - The switch is 100 devices of 20 um (``mult=100``); they share one mismatch draw, which a switch does not mind.
   * - A whole-circuit run of 400 us did not finish in 15 minutes.
     - XSPICE cuts trtol to 1, which tripled the time points, and the idle tap switches of the string were evaluated at every iteration.
     - ``.option xtrtol=7 bypass=1`` in the whole-circuit decks; the runs still take 15 to 24 minutes.
   * - The loop did not lock: from the mid code the code rested at 127 to 129 with the phase at 93.5 deg, and it stayed at the preloaded code after the step.
     - In the whole-circuit decks the StrongARM's small-input decision followed the time step: at steps of 0.5 ns and more it sat balanced through the strobe and the closing switch's kick decided it. SIGN also changed between the decision and the CLK edge that counted it.
     - A hold switch driven from the gate driver's first stage isolates the divided nodes before the switch conducts, the logic strobes the StrongARM through a bridge and a kit buffer (a breakpoint), and each decision goes into its own flip-flop at DONE. The loop now locks at tt (lock bench, 89.19 deg in the CI run).
   * - A whole-circuit run of 20 us at a 10 ns step took 166 s, and the 300 us lock 1818 s.
     - The string DAC's two 16 x 16 tap selectors (544 switches with drain and source resistance, 607 resistors) made 3980 of the circuit's 7059 equations.
     - A segmented string: 16 coarse segments and a 16-unit fine string switched across the selected one, 48 switches a side, 480 equations.
   * - The DAC's code sweep showed -0.12 LSB of DNL after the first code of every segment at ss.
     - At the default reltol of 1e-3 a column switch that carries no current left its tap 0.35 mV off.
     - The DC sweep of ``benches/dac.sp`` runs at reltol 1e-6.
   * - The first DAC sweep read half the LSB.
     - The select sources had no DC value, so their level at time zero turned two rows on during the sweep.
     - Every select source has ``dc 0``.
   * - In d_cosim the logic's state stayed unknown (code and releases read X).
     - ngspice's Icarus interface sets every input to 0 at start-up and passes the pin values only at the first time step, so RST_N has no falling edge and no flip-flop is reset.
     - The preload wrapper of the benches sets every state flip-flop, and takes CODE_IN once RST_N reads 1.
   * - The whole-circuit operating point found every analog block powered down and both DAC taps at 0 V.
     - d_cosim holds its outputs at 0 until its first time step and then delays them by 1 ns, and the enables were active high.
     - The logic's outputs toward the analog blocks rest at 0 with the blocks running and no tap selected (active-low enables, selects inverted at the bridge), and the benches give the taps of the preloaded code as initial conditions.
   * - A settle run of the triangle block did not finish in 30 minutes.
     - Its two copies of the old DAC made it as costly as the whole circuit.
     - With the segmented DAC the same run takes 21 minutes.
   * - The 64 select buffers cost more than half of a whole-circuit run (40 us took 129 s with them and 54 s with them replaced by resistors in a copy).
     - Every kit standard-cell transistor brings about five equations (drain, source and body nodes), and buf_1 has four.
     - The selects go through kit inv_1 cells, which halves their transistors.
   * - The step and wake runs at tt ended with "Error: time reversal" from the Icarus interface, which voids a run.
     - Once in a few hundred microseconds ngspice shortened a step to 8 ps before a time that Icarus had already reached, and the interface checks the two clocks to one precision step of 1 ps.
     - The logic's timescale precision is 1 ns, so rounding below that is not reported.
   * - In the half-step run (``make halfstep``: 40 us of the lock deck at tt, 10 ns against 5 ns maximum step) window, strobe and DR edges moved by up to 7.5 ns, where 2 ns was the aim.
     - The slices cross a triangle of 0.1 mV/ns, and at the default reltol of 1e-3 VTRI is solved to about 0.36 mV, 3.6 ns of edge; with reltol 1e-4 the window edges agreed within 0.8 ns at 10, 5 and 2 ns steps. DR's edges come from the drive delay's RC ramp into a latch and still moved 7 to 9 ns at 10 ns with reltol 1e-4; they settle only at 5 ns and below.
     - None within the run-time budget: reltol 1e-4 costs 1.9 times and a 5 ns step about twice again. The same 40 us at the same 10 ns step, with the bench's elements in another order (the shared bench harness), moved the edges by up to 6.8 ns as well, so the edge times carry that much solver noise at reltol 1e-3. The lock phase is checked at 5 ns and reltol 1e-4 by the ``lockfine`` record instead, and the edge figure stays on ``signoff/pending`` (``halfstep_edges``).
   * - From the mid code the 250 us lock bench still swung near its end (code 71 to 143 over the last 8 cycles, a limit cycle of 36 LSB), although its mean phase was 90.9 deg.
     - The gear climbs to x16 over 38 codes before the tank, which answers about two cycles late, reports the crossing: the code overshot to 47, and each reversal lowers the gear one step only.
     - The lock bench runs 360 us, so that its last 8 cycles come after the code settles; the gear is retuned in the entry below.
   * - The whole-circuit benches print a hold-to-closure lead of 1.2 to 9.9 ns, against 3.4 to 4.6 ns in the sampler bench.
     - The whole-circuit figure times the gate crossing VMID +/- 1 V on a 10 ns grid, not the switch's conduction, and the edges there are resolved only to the half-step figure above.
     - The lead is taken from the sampler bench, which probes each switch's conduction and agrees at a 10 ps step; the whole-circuit figure is printed for reference.
   * - The fine sampler bench at ff read a hold-to-conduction lead of -2.1 ns in one of 29 NMOS windows (failed_events 1).
     - The conduction probe is a switch finger held at 50 mV by a source; its current rings between -4 and +4 times its threshold at the 10 ns steps ahead of each fine stretch, and the saved waveform of that window shows the hold 3.3 ns before the gate leaves 0 V.
     - Kept as a listed miss of that record; the probe is to be read by its channel current, free of the ringing, when the sampler benches run at the crossed corners.
   * - The step bench relocked in 267.8 us at ss (220.5 at tt), over the 250 us that leaves margin under the 300 us row. From 152 (tt) the code crept for 100 us, then crossed to the floor at 16 LSB a count and came back in reversals of one gear step each.
     - At a gear ceiling of x16 the code moves 64 LSB in the tank's answer time. A model of the step trace (tank envelope lag of 1.5 drive cycles and 3 half-cycles of delay, which reproduces the code trace after the first reversal) needs, at every corner's span, a lower ceiling and a rise that waits for a long run but then climbs at once.
     - The benches set GAIN to 6 (x8), and ``ttune_integrator`` takes RUN_RISE 16, RISE_EVERY 1 and BACK_STEPS 4. The model settles the three corners' spans in 17 to 25 cycles against 29 to 32, and the step bench relocks in 165, 173 and 158 us (ss, tt, ff) with a limit cycle of 0 to 1 LSB (first attempt met).
   * - DR came 24.7 ns after the NMOS window centre at ss in the step bench (limit 18 ns), 1.1 ns at ff.
     - The drive path's matched delay is an RC ramp of res_high_po into a MIM, which follows the resistor and capacitor corners (slow at ss, fast at ff) more than the slice and gate path do.
     - First attempt: R1 and R2 of ``lsdrv`` cut to 77 and 73 um, which put DR within -13 and +11 ns of both centres with the schematic slices. The drawn slice core then doubled the slice delay (next entry) and moved the windows 12 to 20 ns later, so the second attempt sets 107 and 106 um: DR within -17.0 and +14.0 ns of the window centres at every corner (CI run, extracted core).
   * - With the shorter drive delay (77 and 73 um), DR pulsed back for 3 to 5 ns at 6 of 96 edges of the ff step run, and each pulse made a half-length drive cycle in the phase figure (relock read 275.6 us).
     - Not found. The drive level shifter and class-D stage alone into the tank at ff showed no such pulse at a 10 ns step with the whole circuit's options (400 us) or at 10 ps (2 us), and the 107 and 106 um runs show none at any corner.
     - The final trim is longer than the first landing's, and the phase figure shows any half-length cycle as a phase near -90 deg.
   * - The drawn slice core delays its comparators 28 to 38 ns against 16 to 18 ns on the schematic.
     - The common-centroid input row spans the cell, so each first-stage drain (a 60 kohm node) carries about 40 fF of wiring.
     - The drive path is trimmed to the drawn core (entry above), and the analog configuration holds the core's delay to 45 ns (row core_delay).
   * - The bias bench read a start-up of 14.4 (tt) and 16.6 us (ff) against 0.3 to 1.0 us before, and 1000 us at ss and 1.98 V.
     - Trapezoidal integration rang point to point in the currents read through the bench's zero-volt sources, by up to 8%, so the last entry into 5% came late or never.
     - The bench integrates with gear, as the op-amp and servo benches do: 0.31 us at tt, 0.25 to 0.37 us at the other corners.
   * - The output-stage bench stopped at every corner with "Too few parameters for subcircuit type sample".
     - The sample cell gained ports with the hold and OPEN outputs, and the bench kept the old list; it is outside CI, so nothing ran it.
     - The bench leaves the sample cell out, which the sampler bench covers, and runs at every crossed corner.
   * - No slip of the drawn core that LVS passes moved a figure enough to be caught by a bench: a load half 1% short moved the trip by 0.4 mV, a dummy with all three terminals on D1N slowed one comparator by 2 to 2.5 ns, and a dummy gate on D1N (8 ns) is refused by LVS.
     - With capacitance-only extraction and LVS sizes to 1%, only a length or a capacitance can change, and the trip bench's rising and falling mean cancels timing.
     - The planted fault is a load half drawn 36 um long in place of 63, which the trip bench catches at every corner (11.5 to 14.6 mV against 1 mV), and which LVS flags as well.
   * - At a cold start with the rails ramped together in 10 us, T, SWN and SWP rang to -0.64 V at ss (coldcharge record).
     - Below VDDA's input thresholds nothing sets the latches of the gate and drive level shifters, which power up with VGATE and VDRV in either state: DR followed VDRV to 0.57 V and dropped once VDDA took over, which rang the tank, and both switches were open at that moment.
     - A weak keeper on each latch (2 uA on the gate shifters, 1.5 uA on the drive shifter) sets the power-down state until VDDA rises: the nodes stay between -1.2 mV and 0.70 V.
   * - In the cold-start lock bench the code fell from 128 to 0 in one step when counting began, then rested at 15 with the phase at 81.4 deg.
     - RST_N started at 0, and the co-simulation's first value comes with no edge, so the capture toggles, which reset only on an edge in simulation, stayed unknown and made the count unknown.
     - The bench drops RST_N once after time zero, which matches the level-sensitive reset of silicon.

   * - Drawing the slice core's pairs and mirrors with fewer, wider fingers (82 transistors in its extraction in place of 128) sped the 40 us lock run by 14% (157 s against 183 s), of which 6% in the transient, but slowed the NMOS comparator by 8 ns (37.5 against 29.8 ns at tt), and the 25 um fingers broke the latch-up rule LU.3 until a second well tap was added.
     - The extracted core's cost in a transient lies less in its transistor count than the count suggested: the schematic core runs the same 40 us in 128 s. The extra delay came from the longer wiring of the taller rows.
     - Not kept: the change would have needed the drive path trimmed again and every corner run again for 6%. The benches were shortened instead (next entry).
   * - CI ran 15907 s of simulation in all, about 133 minutes on 2 cores, before the model bench added three whole-circuit locks of its own.
     - The lock, step and wake benches ran 360, 380.5 and 450 us, long after the gear retune had made the loop settle, and each offset sample swept 0.4 V at 0.1 mV/ns.
     - The lock bench runs 224 us (the phase is within 0.5 deg of 90 from the 22nd cycle), the step bench 38 cycles after the step and the wake bench 64 us of power-down and 130 us after it. A relock or wake measure now needs 8 cycles in the band before the record ends, so a longer relock (above 236 us) or wake (above 66 us) fails instead of reading short. The offset sweep crosses each tap at 0.1 mV/ns and runs at 1 mV/ns between them: 31 s a sample in place of 62 to 80 s, with the same sigma (1.26 and 1.32 mV). The same data cut to the shorter lengths gave phases within 0.3 deg of the long runs, and DR within 17.5 ns of the window centres at ff, where 36 cycles gave 17.9 ns.
   * - The model bench's DAC taps read an LSB of -1.4e-8 V.
     - The offsets g of the string moved into the slice core with its layout, so a DAC without the core leaves the string open between VREFM and the coarse strings.
     - The taps bench carries a slice core with each DAC, as the circuit does.
   * - In the first model bench at ss and ff the transistor lock, started from the code of the step and wake benches, read 65.6 (model 64) and 124.9 (model 127): 2.06 LSB at ff against 2.
     - Those codes were set from an earlier CI run, and the circuit has moved since; in 10 cycles the loop drifts at the floor gear by 0.25 LSB a cycle, so the run ends on the way.
     - The transistor lock starts from the model's code, and a model more than 2 LSB off is seen as the run that the gear carries away from it.
   * - The Icarus reset test read RELN and RELP unknown after a reset held from time zero, and the code fell from 128 to 0 at the first count.
     - The window captures are clocked by analog events alone and reset on RST_N's falling edge, which a reset held from power-up never gives in simulation, so their toggles stayed unknown. In silicon the reset is a level and the captures would clear.
     - The captures take their reset from a CLK flop that RST_N sets asynchronously, so they see a reset edge at the first CLK edge of the reset and are released at a CLK edge.
   * - The model's tank under semi-implicit Euler moved its locked code with the step (93, 94 and 97 at 5, 10 and 20 ns).
     - Half a step of lag between the coil current and the capacitor charges.
     - Fourth-order Runge-Kutta between events, with the tank advanced exactly to every DR, switch and sampler edge: the same codes at 20 and 10 ns.
   * - The model's clock-loss detector forced a power-down in its first run, and its phase measure put one cycle 0.22 deg off where a DR edge fell on a tank step.
     - The detector was armed before its delay was read; the edge was taken one step late.
     - Both mended; ``model/tb_phase.sv`` checks the phase measure at 90 and 70 deg first in the logic bench.
   * - In the flow, SIGN missed setup at the decision flip-flops by 0.51 ns (ss, 100 C) and 0.11 ns (ff, -40 C).
     - The StrongARM raises DONE only three gates after SIGN, less than SIGN's own path and setup through the placed logic. A plain input delay on SIGN made the flow add a 1 ns hold buffer to it, which made setup worse.
     - ``flow/post_cts.tcl`` puts a delay cell (dlygate4sd3_1) on DONE after the clock tree and keeps the resizer off it, and SIGN is constrained against the DONE edge it comes with: 0.24 ns of setup slack at the slow corners and 0.25 ns at the fast ones. A longer DONE chain in the StrongARM would make the cell unnecessary.
   * - Below the tuning range (120 kHz) the whole circuit began to climb about 65 us later than the model, and in its first run read a rest at code 93.
     - One N decision was taken from the hold pulse that follows the release at the window's opening: OPENN and that pulse came on the same 10 ns step, so the window counted as seen before the pulse, and the real decision at its close was ignored. The gear's run started again. In the circuit the two are about 5 ns apart. The first run was made before the shifter keepers.
     - Not mended: it acts only where a 10 ns step cannot order the two edges (1 of 80 decisions), and the present circuit climbs. The record runs 40 cycles at 120 kHz, in which the code saturates at 255 after 233 us.
   * - After CLK stopped low for 6 periods with EN high, SWP reached VGATE + 0.756 V at ss (clocklow bench), and the phase came back within 2.5 deg only 187 us after CLK returned.
     - The triangle and its servo kept integrating the stopped clock until the clock-loss one-shot forced power-down 26.4 us later, so the triangle ran to its rail and the servo wound up. Power-down kept that state, and the wake released the drive three cycles after CLK returned: the servo unwound with the windows running, and the triangle mean overshot to 241 mV below VREFM. The clock-stop record had lowered EN during the stop and measured no node.
     - The sequencer marks the triangle and servo state stale as their inputs connect, and clears the mark only at a power-down from EN out of HOLD or ACTIVE. A wake with the mark set connects the inputs three cycles after the bias, as before, and holds the drive and the count for 32 more cycles while the servo settles (252 us at 127 kHz, against the servo's 248 us cold start at the worst corner). At ss the triangle mean is within 1 mV of VREFM when the drive is released.
