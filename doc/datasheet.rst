tapcoiltune datasheet
=====================

tapcoiltune is a 125 kHz inductive-link transmit driver for a SKY130 microcontroller. It drives
an external series coil from a class-D stage and keeps the coil on resonance, within 2.5 degrees,
while the drive frequency, the process, the supplies and the temperature move. It tunes by
quadrature symmetric phase-switched fractional capacitance: two bank capacitors under the coil's
fixed capacitor are each switched open for a window centred on a peak of the tank voltage, and
the width of the windows sets the effective capacitance. The windows come from a triangle in
quadrature with the drive, sliced by two comparators against the levels of an 8-bit DAC. Just
before each switch closes, the sign of its voltage is sampled, and an up/down integrator moves
the DAC code until the signs average zero. That is the zero-voltage closure of both switches,
which is resonance.

The technique is that of *A Self-Tuning Resonant-Inductive-Link Transmit Driver Using Quadrature
Symmetric Phase Switched Fractional Capacitance* (ISSCC 2018, paper 22.1) and of *Adaptive Tuning
of Resonant Inductive Power and Communication Links* (PhD thesis, University of Southampton,
2019), sections 3.1.2, 3.2 and 5.3.

Connecting it
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Direction
     - Domain
     - Function
   * - CLK
     - in
     - core
     - drive clock, 123 to 127 kHz, 50% duty
   * - EN
     - in
     - core
     - 1 runs, 0 powers down; taken at a CLK rising edge
   * - RST_N
     - in
     - core
     - logic reset, low active; sets the code to 128 and clears the first-wake flag
   * - GAIN[2:0]
     - in
     - core
     - gear ceiling of the integrator, x1/8 (0) to x16 (7)
   * - LOAD, CODE_IN[7:0]
     - in
     - core
     - loads CODE_IN into the code at a CLK rising edge
   * - CODE[7:0]
     - out
     - core
     - tuning code
   * - DR
     - out
     - drive
     - class-D output to the coil
   * - SWN, SWP
     - inout
     - gate
     - switch nodes, the bottoms of C_N and C_P
   * - VMID
     - inout
     - gate
     - half the gate rail, decoupled by an external 1 uF
   * - VDDA, VDDD
     - supply
     -
     - analog and digital core, 1.62 to 1.98 V
   * - VDRV
     - supply
     -
     - class-D rail, 1.62 to 1.98 V
   * - VGATE
     - supply
     -
     - gate rail, 4.5 to 5.5 V
   * - VSS
     - supply
     -
     - ground

The tank is external. The coil (1 mH with 120 ohm of loss) runs from DR to V_C, C_FIX (2 nF) from
V_C to T, and C_N and C_P (6 nF each) from T to SWN and SWP. Put 1 uF from VMID to ground and
10 Mohm from T to VMID, which holds the DC level of T. The driver and the switches add about 11 ohm,
for a Q of 6 in all. V_C swings about 7.6 V peak and T about 1.1 V. The temperature range is -40
to 85 C.

Operating it
------------

After the rails are up, hold RST_N low for at least one CLK rising edge, with EN and LOAD low,
then release it and raise EN. The first wake
after a reset charges VMID for 2^13 CLK cycles (65 ms at 125 kHz) with the drive held low,
because VMID starts at 0 V. The drive then starts at the reset code, and the loop locks within a
few hundred microseconds. Set GAIN to 6 (x8) with the tank above: the gear rules were set for that
ceiling, and in the model a higher one relocks no faster (see the plots and ``make modelsweep``).

To save power, lower EN. The IP powers down at the next CLK rising edge with the drive low, both
switches closed and the bias, string and op-amp off, and it keeps its code and the servo's state.
Keep CLK running for two cycles after EN falls. When you raise EN again, the analog blocks start,
three CLK cycles later the drive and switches are released, and the count waits 8 cycles while the
tank rings up. If CLK stops for about three periods, the IP powers down by itself and keeps its
code. It wakes more slowly when CLK returns, because the servo must first recover from the stopped
clock. The drive stays held for 32 more cycles while the servo settles, and the phase is back
within 2.5 deg 321.2 us after CLK returns at the worst corner, ss (clockhigh bench, schematic with
the extracted slice core).

If you know the code for a frequency, load it with LOAD and CODE_IN; the gear starts again from
its floor. CODE is valid at every CLK rising edge.

Outside 123 to 127 kHz the code saturates: at 120 kHz it reaches 255 within 233 us and the phase
rests at 80.2 deg, at 132 kHz it goes to 0, and no node leaves its limits (outrange record, tt,
schematic with the extracted slice core). Back in range the loop locks again in 64 us.

Results
-------

Each figure names the run that made it and its source: the real-number model, the schematic
(kit devices with junction areas and estimated wire loads, the logic in Icarus), or the extracted
layout. Every schematic run of the whole circuit carries the slice core as its extracted layout.
Corners are tt (1.8 V, 25 C), ss (1.62 V, -40 C, gate 4.5 V, drive 1.98 V) and ff (1.98 V, 85 C,
gate 5.5 V, drive 1.62 V).

Runs are those of the last CI run of ``signoff run signoff/tapcoiltune.toml`` and
``signoff/slicecore.toml``, except the two ``make modelsweep`` rows, which are the model alone with
the block figures of tt.

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 14 12 12

   * - Parameter
     - Condition
     - Result
     - Limit
     - Source
     - Run
   * - Phase, V_DR to V_C, locked at 125 kHz
     - tt, from the mid code
     - 90.23 deg
     - 87.5 to 92.5 deg
     - schematic
     - lock bench
   * - Phase after a 123 to 127 kHz step
     - tt / ss / ff
     - 90.22 / 89.16 / 90.16 deg
     - 87.5 to 92.5 deg
     - schematic
     - step bench
   * - Re-lock after the step
     - tt / ss / ff
     - 173.3 / 165.4 / 157.5 us
     - at most 300 us
     - schematic
     - step bench
   * - T, SWN and SWP, lowest
     - worst corner (ss)
     - 0.49 V
     - at least -0.3 V
     - schematic
     - step bench
   * - T, SWN and SWP, highest, less VGATE
     - worst corner (ss)
     - -0.50 V
     - at most 0.3 V
     - schematic
     - step bench
   * - Core-rail current, running
     - tt
     - 157.6 uA
     - at most 400 uA
     - schematic
     - step bench
   * - Gate-rail and drive-rail current, running
     - tt
     - 12.3 uA and 2.73 mA
     - reported
     - schematic
     - step bench
   * - Power-down current, analog, drive and gate rails
     - tt / ss / ff
     - 0.82 / 0.74 / 1.00 uA
     - at most 2 uA
     - schematic
     - wake bench
   * - Wake, EN to within 2.5 deg
     - tt / ss / ff
     - 50.05 / 50.08 / 50.04 us
     - at most 250 us
     - schematic
     - wake bench
   * - Wake after a 6-period clock stop, CLK back to within 2.5 deg
     - CLK held low / high, tt ss ff
     - 317.1 / 321.2 us
     - reported
     - schematic
     - clocklow, clockhigh benches
   * - T, SWN and SWP through a clock stop, lowest / highest less VGATE
     - worst corner (ss)
     - -0.10 / 0.09 V
     - at least -0.3 / at most 0.3 V
     - schematic
     - clocklow, clockhigh benches
   * - Slice comparator offset, sigma
     - tt, 30 samples, N / P
     - 1.26 / 1.32 mV
     - at most 2.5 mV
     - extracted
     - offset bench
   * - Slice comparator delay
     - tt / ss / ff, worst
     - 34.7 / 33.7 / 38.2 ns
     - at most 45 ns
     - extracted
     - core_trip bench
   * - DAC LSB
     - tt / ss / ff
     - 0.541 / 0.488 / 0.592 mV (VDDA/3326 within 0.5%)
     - 0.97 to 1.03 of VDDA/3326
     - schematic
     - taps bench
   * - Op-amp phase margin
     - tt ss ff
     - 66.2 to 78.5 deg
     - at least 45 deg
     - schematic
     - opamp bench
   * - Servo phase margin
     - tt ss ff
     - 51.1 to 51.6 deg
     - at least 45 deg
     - schematic
     - servo bench
   * - Bias start-up
     - tt ss ff
     - 0.26 to 0.37 us
     - at most 20 us
     - schematic
     - bias bench
   * - Servo start-up, cold
     - tt ss ff
     - 157 to 248 us
     - at most 500 us
     - schematic
     - servo bench
   * - Locked code, model against transistors
     - tt / ss / ff
     - 0 / 0 / 0.44 LSB
     - at most 2 LSB
     - model and schematic
     - model bench
   * - Locked phase across 123 to 127 kHz
     - every GAIN
     - 89.5 to 90.2 deg
     - 87.5 to 92.5 deg
     - model
     - make modelsweep
   * - Re-lock, 123 to 127 kHz, against GAIN
     - GAIN 4 / 5 / 6 / 7
     - 299 / 197 / 181 / 181 us
     - at most 300 us
     - model
     - make modelsweep
   * - Logic bench, failed checks
     - 31 checks
     - 0
     - 0
     - model around the RTL
     - logic bench
   * - Unknown outputs after reset
     - RST_N low from time zero
     - 0
     - 0
     - RTL
     - logic bench
   * - Logic layout: routing violations, setup and hold slack
     - slow / fast corners, 5% derate
     - 0; 0.244 and 0.847 / 0.252 and 0.295 ns
     - 0; at least 0 ns
     - routed layout
     - flow bench

Plots
-----

.. figure:: phase_vs_drive.png

   Locked phase against drive frequency for every gear ceiling (model with the block figures of
   tt, ``make modelsweep``). Every setting locks within 0.5 deg of 90 deg.

.. figure:: relock.png

   Phase and code after the drive steps from 123 to 127 kHz (step bench at tt, schematic with the
   extracted slice core, CI run).

.. figure:: wake.png

   Phase and code around a 64 us power-down (wake bench at tt, schematic with the extracted slice
   core, CI run).

.. figure:: offset_histogram.png

   Trip point less tap of each slice comparator, 30 fixed-seed mismatch samples at tt (offset
   bench, extracted slice core, CI run).

.. figure:: slicecore.png

   The slice core, 121.5 x 144.3 um: both comparators and the string's offset resistors in one
   common-centroid layout (``layout/slicecore.tcl``).

The plots are generated by ``doc/plots.py`` (``make plots``) from the model sweep and the last
``signoff run``.

Limits of this characterisation
-------------------------------

These cases are open and listed on ``signoff/pending`` with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What is known
   * - Triangle mean with mismatch
     - With 5 fixed-seed mismatch samples at tt the triangle mean sits up to 28.6 mV from VREFM (step bench), against 0.1 mV without mismatch, set by the servo amplifier's offset; the phase holds 89.82 to 90.07 deg.
   * - Edge timing in the whole-circuit runs
     - Gate, strobe and DR edges move by up to 7.4 ns between a 10 ns and a 5 ns maximum step; the phase at 5 ns and a tighter tolerance agrees within 0.01 deg (lockfine record).

The crossed corners (ss and ff at the other end of the core rail, ss and ff with the other
passives, sf and fs) were run on every block bench and no block failed, but no whole-circuit run
was made there. Power-downs longer than 30 ms are not characterised; after one, let the loop lock
again (allow the relock time). The slice offsets are from mismatch; ngspice's devices make no
noise in a transient, and no noise figure is given.

