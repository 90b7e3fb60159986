# tapcoiltune

tapcoiltune is a self-tuning 125 kHz inductive-link transmit driver for a SKY130 microcontroller,
designed at transistor level. It drives an external series coil (in-circuit Q of 6) from a class-D
stage and holds it on resonance by quadrature symmetric phase-switched fractional capacitance. A
triangle in quadrature with the drive is sliced by two comparators against DAC levels. The slices
open an NMOS and a PMOS switch on two bank capacitors, the sign of each switch voltage is sampled
just before the switch closes, and an up/down digital integrator moves the levels until the signs
average zero. It powers down with its code and servo state kept and wakes in two steps.

The technique is that of *A Self-Tuning Resonant-Inductive-Link Transmit Driver Using Quadrature
Symmetric Phase Switched Fractional Capacitance* (ISSCC 2018, paper 22.1) and of *Adaptive Tuning
of Resonant Inductive Power and Communication Links* (PhD thesis, University of Southampton, 2019),
sections 3.1.2, 3.2 and 5.3.

## Block diagram

```
             CLK ──┬──────────────► lsdrv ─► classd ─► DR ──[ coil 1 mH ]── V_C
                   │            (matched delay)                             │
                   ▼                                                      C_FIX
        tri + opamp + servo ─► VTRI ─┬─► slicecore N ─► WINN ─► lsgate ─► gatedrv ─► swn ─┐ │
         (0.2 VDDA mean)             │                                      │           SWN─C_N─┐
                                     └─► slicecore P ─► WINP ─► lsgate ─► gatedrv ─► swp ─┐        T
            dac ─► VTUNEP, VTUNEN ─────────┘  (drawn, with the             │           SWP─C_P─┘
                                              string's offset g)            │   (switches to VMID)
          first stage and gate of each driver ─► sample ─► hold, reset ─────┘
                                                   │  OPENN/P, HELDN/P
     SWN, SWP ─► divider (k = 2/7, own reset       ▼
                 reference) ─► strongarm ─► SIGN, DONE ─► ttune_logic ─► RELN/P, STROBE
                                                          (capture, integrator, sequencer)
              ─► row and column selects of the dac, bias, integrator and drive enables
     bias: 5 uA references    clkloss: forces power-down when CLK stops    vmid: VGATE/2 and charger
```

Each switch's sign is sampled as follows. The logic releases the divider's reset at the window's
start (RELN, RELP). The sample cell holds the divided switch nodes from the gate driver's first
stage, 3.4 to 4.6 ns before the switch conducts again, and raises HELD. The logic then strobes
the StrongARM through a kit buffer and captures SIGN at DONE into that window's own flip-flop. A
window counts only if its real gate opened (OPENN, OPENP).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | core | drive clock, 123 to 127 kHz |
| EN | in | core | 1 active, 0 power-down, taken at a CLK rising edge |
| RST_N | in | core | logic reset, clears the code and the first-wake flag |
| GAIN[2:0] | in | core | gear ceiling, x1/8 (0) to x16 (7) |
| LOAD, CODE_IN[7:0] | in | core | preload of the tuning code at a CLK rising edge |
| CODE[7:0] | out | core | tuning code |
| DR | out | drive | class-D output to the coil |
| SWN, SWP | inout | gate | switch nodes, the bottoms of C_N and C_P |
| VMID | inout | gate | half the gate rail, external 1 uF |
| VDDA, VDDD | supply | | analog and digital core, 1.62 to 1.98 V |
| VDRV | supply | | class-D rail, 1.62 to 1.98 V |
| VGATE | supply | | gate rail, 4.5 to 5.5 V |
| VSS | supply | | ground |

The external tank is L = 1 mH with 120 ohm of loss, C_FIX = 2 nF, C_N = C_P = 6 nF, 1 uF from VMID
to ground, and 10 Mohm from T to VMID, which holds the DC level of T. The driver and switches add
about 11 ohm, for 131 ohm and a Q of 6 in all. CLK must keep running for two cycles after EN falls.

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire
loads, the logic in Icarus through d_cosim). The rows come from the CI run of
`signoff run signoff/tapcoiltune.toml` at tt (1.8 V, 25 C), ss (1.62 V, -40 C, gate 4.5 V, drive
1.98 V) and ff (1.98 V, 85 C, gate 5.5 V, drive 1.62 V). Nothing is extracted yet.

| Row | Limit | Result | Bench, corner | Status |
|---|---|---|---|---|
| lock_phase_typ | 87.5 to 92.5 deg | 89.19 deg | lock, tt | met |
| phase | 87.5 to 92.5 deg | 89.42 (tt), 88.83 (ss), 89.40 (ff) deg | step | met |
| phase_stretch | 89 to 91 deg (stretch) | 88.83 to 89.42 deg | step, tt ss ff | printed: out at ss |
| relock | at most 300 us | 220.5 (tt), 267.8 (ss), 196.9 (ff) us | step | met |
| node_low | at least -0.3 V | 0.47 V | step, worst at ss | met |
| node_high | at most 0.3 V | -0.49 V | step, worst at ss | met |
| core_current | at most 400 uA | 157.9 uA | step, tt | met |
| offset_n | sigma at most 2.5 mV | 1.72 mV | offset, tt, 30 samples | met |
| offset_p | sigma at most 2.5 mV | 1.31 mV | offset, tt, 30 samples | met |
| pd_current | at most 2 uA | 0.68 to 0.97 uA | wake, tt ss ff | met |
| wake | at most 250 us | 50.04 to 50.07 us | wake, tt ss ff | met |
| opamp_phase_margin | at least 45 deg | 66.2 to 78.5 deg | opamp, tt ss ff | met |
| servo_phase_margin | at least 45 deg | 51.1 to 51.6 deg | servo, tt ss ff | met |
| bias_startup | at most 20 us | 0.45 (ss), 14.4 (tt), 16.6 (ff) us | bias | met |
| servo_startup | at most 500 us | 157 to 248 us | servo, tt ss ff | met |
| model_code, logic_bench, logic_reset, flow_violations, four slack rows | | not built yet | | pending |

Currents in the step bench at tt: gate rail 8.9 uA, drive rail 2.73 mA. The core figure holds the
analog blocks and the standard-cell buffers of the logic; the logic itself runs in Icarus and draws
nothing in these runs. The bias start-up at tt and ff is close to its limit: the bias bench loads
the reference with the op-amp, servo and clock-loss cells, and the current delivered enters its
final 5% late.

The phase is the fundamental of V_DR against that of V_C, one drive cycle at a time, and the row
figure is its mean over the last 8 cycles (`tools/tankphase.tcl`). The fundamental is used rather
than a crossing because V_C carries the bank's switching steps. The whole-circuit benches run at a
10 ns maximum step from a settled start: an operating point with the triangle, op-amp and servo
states of `benches/lib/start.spice` and the tank rung up; the step and wake benches preload the
code locked at their corner.

Timing over the last 8 cycles of each whole-circuit bench (`tools/timing.tcl`, same run):

| Bench, corner | Triangle mean error | Window skew | DR after the N / P window centre | Reset step VTRI / VHALF | Windows per cycle | Limit cycle |
|---|---|---|---|---|---|---|
| lock, tt | 0.02 mV | -1.1 ns | 5.0 / 0.6 ns | 0.81 / 0.017 mV | 1 | 6.5 LSB |
| step, tt | 0.04 mV | 0.1 ns | 8.6 / 3.3 ns | 1.18 / 0.021 mV | 1 | 6 LSB |
| step, ss | -0.04 mV | -0.6 ns | 24.7 / 18.5 ns | 0.67 / 0.009 mV | 1 | 8 LSB |
| step, ff | 0.14 mV | -1.4 ns | 1.1 / -4.7 ns | 1.43 / 0.025 mV | 1 | 0.5 LSB |
| wake, tt | 0.02 mV | 1.4 ns | 5.8 / -0.2 ns | 1.05 / 0.014 mV | 1 | 0 LSB |
| wake, ss | -0.05 mV | -0.4 ns | 20.2 / 17.0 ns | 1.08 / 0.017 mV | 1 | 0.5 LSB |
| wake, ff | 0.03 mV | -3.4 ns | -3.2 / -4.0 ns | 1.26 / 0.016 mV | 1 | 0.5 LSB |

The window skew is the offset of the two window centres from half a period apart. Edge times
in these runs carry up to about 7 ns of solver noise (half-step record below). The reset step
of VTRI is an upper bound: the divider resets at the count edges, where the triangle turns, and the
measure's straight-line fit counts the turn. After wake the triangle mean is within 0.21 to 0.34 mV
of VREFM one cycle after the hold, and the code moves 1 (tt), 4 (ss) and 2 LSB (ff). From the mid
code the lock bench overshoots to code 47 and settles within 4 LSB of 88 after about 37 cycles.
DR is more than 18 ns after both window centres at ss in the step bench, and after the NMOS one
in the wake bench.

The hold-to-closure figure of the whole-circuit benches is not resolved at their 10 ns step; the
sampler bench's 3.4 to 4.6 ns (below) is the figure that holds.

### Records

These runs stay outside CI and are recorded here; "records" is
`signoff sim records/records.toml BENCH --corner C`. The half-step and fine-lock runs were made before
the whole-circuit decks shared one harness (`benches/lib/whole.spice`): the same circuit with its
elements in another order.

| Run | Command | Result |
|---|---|---|
| sampler, 10 ns step | records, sampler, tt ss ff | decision flips at -0.62 to -0.80 mV of switch-node reading; hold 3.4 to 4.6 ns before conduction; 1 mV decided in 15.8 to 20.5 ns; a 4 ns window neither opens OPEN nor strobes; own reference ripple 8.9 to 10.2 mV |
| sampler, 10 ps step | records, sampler_fine, tt ss ff | flips at -0.67 to -0.84 mV; lead within 0.01 ns and decision times within 0.35 ns of the 10 ns run; at ff one of 29 NMOS windows is a measurement miss (doc/failures.rst) |
| sampler offset | `make mismatch`, 30 samples at tt | input-referred sigma 0.397 mV, 1.36 mV at the switch nodes, 0.038 deg |
| half step | `make halfstep`, 40 us of the lock deck at tt | window, strobe and DR edges move up to 7.5 ns between 10 and 5 ns (aim 2 ns): missed; the same step with the deck's elements reordered moves them up to 6.8 ns |
| fine lock | records, lockfine, tt (5 ns, reltol 1e-4, 250 us) | 90.86 deg against 90.87 deg at 10 ns; the same code for 29 cycles |
| clock stop | `make records`, tt | power-down forced 24.4 us after the clock stops, code kept; back within 2.5 deg 136 us after EN |
| DAC | records, dac, tt ss ff | LSB 0.49 to 0.59 mV, INL at most 0.106 LSB, DNL at most 0.112 LSB, monotonic; 1.3 to 2.0 us full-scale settling |
| slice trip points | records, slice_trip, ss | every level from 0.1 to 0.7 V trips within 0.049 mV, 17.7 to 18.8 ns |
| settled start | `make start` (records, settle, tt ss ff) | the states of `benches/lib/start.spice`; servo hold drift below 0.03 mV |

### Run time

Each whole-circuit run took 1300 to 1440 s on one thread in the CI run (lock 1378 s for its
360 us, step 1304 to 1440 s, wake 1300 to 1406 s), against the 600 s aim: missed, and listed on
`signoff/pending`. The levers taken so far are the segmented DAC (3980 of the circuit's equations
down to 480), no drain and source resistance on small devices, kit inv_1 cells for the DAC
selects and a settled start; the review of the first landing measured the 10 ns step at 1.2 to
1.4 times the cost of 100 ns. CI (`.ci/run` in a clean clone with an empty HOME, 8 cores) took
1540 s (26 minutes) in its last run. Its runs add up to 10874 s of CPU time, so on 2 cores CI
takes about 91 minutes.

## Slice core layout

![slice core](doc/slicecore.png)

The two slice comparators and the string's offset resistors are drawn as one common-centroid
core, `slicecore`, by `layout/slicecore.tcl` (Magic, about 2 s; `make layout`). The core is
121.5 x 144.3 um. The whole-circuit and offset benches simulate its extraction (capacitance only,
872 fF of wiring), so its schematic carries no estimated wire loads.

| Group | Placement |
|---|---|
| input pairs M1, M2 (N and P) | one row of halves, M1N M2N M1P M2P / M2P M1P M2N M1N, same orientation, a dummy at each end |
| loads R1, R2 (N and P) | 63 um halves in series, in the same order, sharing the pairs' centroid |
| offset resistors RNG, RPG | two halves each, RNG RPG RPG RNG, VREFM taken between them |
| second stages M3/M4, M5/M6 | side by side in the same orientation; RX and RY folded beside each comparator |

The core's boundary in the string lies at NC0 and PC0, the first coarse taps on each side of VREFM.
RNG and RPG set the offset g on each side of VREFM, so their mismatch, like the pairs' offsets,
makes the two windows unequal: they are matched with the comparators. The coarse and fine strings
and their selectors stay in the DAC, where their errors are DAC steps that the loop integrates.

`signoff/slicecore.toml` signs the core off as a drawn block (DRC in KLayout and Magic, LVS in
netgen, extraction) with two rows on the core alone from `benches/core_trip.sp`:

| Row | Limit | Result (extracted) |
|---|---|---|
| core_trip | -1 to 1 mV | 0.078 (tt), 0.159 (ss), 0.146 mV (ff) |
| core_delay | at most 45 ns | 34.7 (tt), 33.7 (ss), 38.2 ns (ff) |

Its planted fault draws one load half 36 um long in place of 63 um
(`tests/faults/slicecore_short_load.patch`); the trip bench reads 11.5 to 14.6 mV at the three
corners, and LVS flags the merged length too.

## Requirements

You need, on PATH: `ngspice` (45, with d_cosim and Icarus support), `xschem`, Icarus Verilog
(`iverilog`, `vvp`), `magic`, `tclsh`, `make`, and the sign-off command `signoff`, with the sky130A
kit in `$PDK_ROOT` (default /opt/pdk). `klayout` redraws the layout picture (`make png`) only. `signoff` is the project's sign-off: its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

## Use

Run the main job, the typical lock bench of the whole circuit:

    make && signoff sim signoff/tapcoiltune.toml lock --corner tt

Run the tests (measurement tests, then `signoff run` on every configuration in signoff/ and the
pending list); `.ci/run` calls this:

    make test

Runs that are too long for CI are recorded with these targets, and the others of the records
table with `signoff sim records/records.toml BENCH --corner C`:

| Target | Runs |
|---|---|
| `make -j4 records` | clock stop, cold start (charge at ss, lock at tt) and a drive outside the tuning range, at tt |
| `make stepmismatch` | the step bench at tt with 5 fixed-seed mismatch samples |
| `make mismatch` | sampler offset, 30 samples at tt |
| `make dacmismatch` | the DAC bench at tt with 10 samples |
| `make halfstep` | window, strobe and DR edges at half the step |
| `make start` | settled start of the whole-circuit benches |

The crossed corners of the block benches are in `records/crossed.toml`, and the power-down droop
and the wake from a drooped state in `records/retention.toml`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one block a file, netlisted into build/netlist by `make` |
| layout/ | the slice core's layout script (Magic) and its picture script (KLayout) |
| spice/ | ttune_core.spice (analog blocks) and ttune_top.spice (with the logic through d_cosim) |
| rtl/ | ttune_integrator, ttune_sequencer and ttune_logic in SystemVerilog |
| benches/ | ngspice decks; benches/rtl holds the preloaded logic wrapper of the long benches |
| tools/ | tank phase, timing, edges, offset spread, settled start and run time (Tcl), with tests in tests/ |
| records/ | benches recorded outside CI |
| signoff/ | configurations (models for the whole IP, analog for the slice core), the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug |
| doc/ | design review, design failures, the slice core picture |
