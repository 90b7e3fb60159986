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
   * - The loop does not lock: from the mid code the code rests at 127 with the phase at 93.5 deg, and it stays at the preloaded code after the step.
     - The NMOS window samples down and the PMOS window up, so the counts cancel. Their centres stand about 100 ns apart against the CLK edges while the triangle mean is still settling after the preloaded start.
     - Open. The next steps are a preloaded servo state, a check of the window symmetry against the triangle slopes, and a new run.
