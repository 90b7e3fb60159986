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
| GAIN[2:0] | in | core | gear ceiling, x1/8 (0) to x16 (7); use 6 (x8) with the tank below |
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

The figures below come from the last CI run (`.ci/run` in a clean clone, commit 067539a), which ran
`signoff run signoff/tapcoiltune.toml` at tt (1.8 V, 25 C), ss (1.62 V, -40 C, gate 4.5 V, drive
1.98 V) and ff (1.98 V, 85 C, gate 5.5 V, drive 1.62 V) and signed it off (SIGNOFF PASS, 33 of 33
rows). The release bar, `signoff run signoff/tapcoiltune.toml --release` in the same clone, also
ends in SIGNOFF PASS with the same figures, as does `signoff/slicecore.toml` under `--release`; in a
clone with nothing beside it the comparison with the locked limits is not applicable. Every block
is simulated from its schematic (kit devices with junction areas and estimated wire loads, the
logic in Icarus through d_cosim) except the slice core, which is simulated from its extracted
layout (capacitance only); the Source column says which. doc/datasheet.rst gives the same results
for users.

| Row | Limit | Result | Bench, corner | Source | Status |
|---|---|---|---|---|---|
| lock_phase_typ | 87.5 to 92.5 deg | 90.23 deg | lock, tt | schematic, extracted core | met |
| phase | 87.5 to 92.5 deg | 90.22 (tt), 89.16 (ss), 90.16 (ff) deg | step | schematic, extracted core | met |
| phase_stretch | 89 to 91 deg (stretch) | 89.16 to 90.22 deg | step, tt ss ff | schematic, extracted core | printed: met |
| relock | at most 300 us | 173.3 (tt), 165.4 (ss), 157.5 (ff) us | step | schematic, extracted core | met |
| node_low | at least -0.3 V | 0.49 V | step, worst at ss | schematic, extracted core | met |
| node_high | at most 0.3 V | -0.50 V | step, worst at ss | schematic, extracted core | met |
| core_current | at most 400 uA | 157.6 uA | step, tt | schematic, extracted core | met |
| offset_n | sigma at most 2.5 mV | 1.26 mV | offset, tt, 30 samples | extracted core, schematic DAC | met |
| offset_p | sigma at most 2.5 mV | 1.32 mV | offset, tt, 30 samples | extracted core, schematic DAC | met |
| pd_current | at most 2 uA | 0.82 (tt), 0.74 (ss), 1.00 (ff) uA | wake | schematic, extracted core | met |
| wake | at most 250 us | 50.05 (tt), 50.08 (ss), 50.04 (ff) us | wake | schematic, extracted core | met |
| opamp_phase_margin | at least 45 deg | 66.2 to 78.5 deg | opamp, tt ss ff | schematic | met |
| servo_phase_margin | at least 45 deg | 51.1 to 51.6 deg | servo, tt ss ff | schematic | met |
| bias_startup | at most 20 us | 0.26 to 0.37 us | bias, tt ss ff | schematic | met |
| servo_startup | at most 500 us | 157 to 248 us | servo, tt ss ff | schematic | met |
| model_code | at most 2 LSB | 0 (tt), 0 (ss), 0.44 (ff) LSB | model | model against schematic, extracted core | met |
| logic_bench | 0 failures | 0 of 31 checks | logic | model around the RTL | met |
| logic_reset | 0 unknown outputs | 0 | logic | RTL | met |
| flow_violations | 0 | 0 | flow | routed layout of the logic | met |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 0.244, 0.847 ns | flow | routed layout of the logic | met |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 0.252, 0.295 ns | flow | routed layout of the logic | met |

The project adds these rows at every corner (own rows, same run): timing over the last 8 cycles
of the step bench, the DAC's taps at both ends of the code range (`benches/model/taps.sp`), which
set the codes that the model counts in, and the nodes through a clock stop with EN high (the
clocklow and clockhigh benches, below).

| Row | Limit | Result | Status |
|---|---|---|---|
| window_skew | -18 to 18 ns | 2.7 (tt), 4.8 (ss), 4.3 (ff) ns | met |
| dr_offset | -18 to 18 ns | -9.9 (tt), 11.2 (ss), -17.5 (ff) ns | met |
| reset_ripple | at most 2 mV | 0.91 to 1.40 mV | met |
| tri_mean | -2 to 2 mV | -0.01 to 0.12 mV | met |
| windows per cycle, each switch | exactly 1 | 1 at every corner | met |
| dac_lsb_p, dac_lsb_n | 0.97 to 1.03 of VDDA/3326 | 0.995 to 1.003 | met |
| dac_vrefm | 0.195 to 0.205 of VDDA | 0.2001 to 0.2005 | met |
| clocklow_node_low, clocklow_node_high | at least -0.3 V, at most VGATE + 0.3 V | 0.90 V, VGATE + 0.09 V (ss) | met |
| clockhigh_node_low, clockhigh_node_high | at least -0.3 V, at most VGATE + 0.3 V | -0.10 V (ss), VGATE - 0.90 V (ss) | met |

The planted faults are each caught in the same run: the DAC string's bottom end drawn 35.06 um
long in place of 53.06 (`tests/faults/dac_bottom_length.patch`) puts VREFM at 0.169 to 0.170 of
VDDA; the model bench's block runs on a copy with that fault at tt move the model's locked code
from 90 to 0 (phase 79.7 deg), because the triangle then sits 40 mV below VREFM; the op-amp's Miller capacitor drawn 2.12 um wide in place of 21.2
(`opamp_miller_width.patch`) leaves 9.3 to 18.1 deg of phase margin; and an integrator that counts
an unseen window up (`integrator_unseen_up.patch`) fails 2 checks of the logic bench. The layout
fault of the slice core is in its own configuration (below).

Currents in the step bench at tt: gate rail 12.3 uA, drive rail 2.73 mA. The core figure holds the
analog blocks and the standard-cell buffers of the logic; the logic itself runs in Icarus and draws
nothing in these runs.

The phase is the fundamental of V_DR against that of V_C, one drive cycle at a time, and the row
figure is its mean over the last 8 cycles (`tools/tankphase.tcl`). The fundamental is used rather
than a crossing because V_C carries the bank's switching steps. A relock or wake time counts only
with at least 8 cycles in the band before the record ends, so the step bench (38 cycles after the
step) reads a relock later than 236 us as a failure, and the wake bench (130 us after EN) a wake
later than 66 us. The whole-circuit benches run at a 10 ns maximum step from a settled start: an
operating point with the triangle, op-amp and servo states of `benches/lib/start.spice` and the
tank rung up; the step and wake benches preload the code locked at their corner. The benches set
GAIN to 6 (x8), the ceiling for this tank. The wake bench powers down for 64 us; the retention
records below cover power-downs of up to 30 ms.

The clocklow and clockhigh benches run the whole circuit at 123 kHz from a settled start with the
code near the corner's lock (124 at ss) and hold CLK low after a falling edge, or high after a
rising edge, for 6 periods while EN stays high. The clock-loss one-shot powers the IP down 21.0 to
26.5 us after the stop with the code kept. When CLK returns, the wake connects the triangle and
servo inputs three cycles after the bias and holds the drive for 32 more cycles while the servo
recovers from the stopped clock (doc/failures.rst). The phase is back within 2.5 deg 317.1 us
(CLK held low) and 321.2 us (held high) after CLK returns at every corner, and the record runs
400 us after the return, so a wake later than about 335 us fails. The nodes' extremes come during
the stop, before the one-shot trips: SWN rises to VGATE + 0.09 V with CLK held low and SWP falls to
-0.10 V with CLK held high, both at ss.

Timing over the last 8 cycles of each whole-circuit bench (`tools/timing.tcl`, same run):

| Bench, corner | Triangle mean error | Window skew | DR after the N / P window centre | Reset step VTRI | Windows per cycle | Code movement |
|---|---|---|---|---|---|---|
| lock, tt | 0.10 mV | 2.9 ns | -9.0 / -5.4 ns | 0.94 mV | 1 | 13 LSB |
| step, tt | 0.09 mV | 2.7 ns | -8.4 / -9.9 ns | 1.40 mV | 1 | 4 LSB |
| step, ss | -0.01 mV | 4.8 ns | 11.2 / 7.1 ns | 1.06 mV | 1 | 3 LSB |
| step, ff | 0.12 mV | 4.3 ns | -13.5 / -17.5 ns | 0.91 mV | 1 | 1 LSB |
| wake, tt | 0.58 mV | 5.3 ns | -5.5 / -7.8 ns | 0.84 mV | 1 | 0 LSB |
| wake, ss | 0.68 mV | 5.0 ns | 14.3 / 6.5 ns | 0.77 mV | 1 | 0.5 LSB |
| wake, ff | 0.45 mV | 2.4 ns | -13.4 / -11.7 ns | 1.11 mV | 1 | 0 LSB |

The window skew is the offset of the two window centres from half a period apart. Edge times
in these runs carry up to about 7 ns of solver noise (half-step record below). DR's matched delay
is an RC ramp, which moves about 31 ns against the windows from ss to ff, and the trim centres that
spread in the 18 ns budget. The reset step of VTRI is an upper bound: the divider resets at the
count edges, where the triangle turns, and the measure's straight-line fit counts the turn. The
code movement is the code's span over the last 8 cycles. The shortened lock and step benches end
while the gear still winds down, so it holds the last steps of settling as well as the limit
cycle: the lock bench moves 13 LSB (about 1 deg of tank phase at 0.1 deg a code, within the band),
and the step bench 1 to 4 LSB. With the gear settled the limit cycle is 0 to 0.5 LSB (the 380 us
step runs of the previous CI run, and 0 LSB in the model at every GAIN). After wake the triangle
mean is within 0.28 to 0.53 mV of VREFM one cycle after the hold, and the code stays within 1 LSB
of its preloaded value (90 at tt, 66 of 67 at ss, 124 at ff).

The hold-to-closure figure of the whole-circuit benches is not resolved at their 10 ns step; the
sampler bench's 3.4 to 4.6 ns (below) is the figure that holds.

### Records

These runs stay outside CI and are recorded here; "records" is
`signoff sim records/records.toml BENCH --corner C`. The runs marked "drawn core" simulate the
extracted slice core; the step-mismatch and out-of-range runs among them were made
before the level shifters' power-up keepers (review K3), which set only the power-up state and move
DR by up to 1.5 ns. The others were made on the schematic before the core was drawn (the sampler,
DAC and settled-start runs do not contain the core, or carry it as a load).
The half-step and fine-lock runs were made before the whole-circuit decks shared one harness
(`benches/lib/whole.spice`): the same circuit with its elements in another order. Every
whole-circuit record but the clock stop predates the window captures' reset flop (review K11) and
the servo's settling after a clock loss (review K15). Neither acts in those runs: the first acts
only while RST_N is low, the second only after a clock loss. The step-mismatch run used the step
bench at its former length (46 cycles after the step).

| Run | Command | Result |
|---|---|---|
| model sweep | `make modelsweep` (model, block figures of tt) | see "Model and logic benches"; every GAIN locks at 89.5 to 90.2 deg with no limit cycle, relock 181 us at GAIN 6 |
| step with mismatch, drawn core | `make stepmismatch`, 5 samples at tt | phase 89.82 to 90.07 deg, relock 142 to 173 us, DR -15.6 to -8.3 ns from the window centres, one window per switch per cycle; the triangle mean sits -28.6 to +28.5 mV from VREFM (pending: the servo amplifier's offset, review K8) |
| clock stop, drawn core | `make records`, tt | CLK held low for 60 us with EN lowered during the stop: power-down forced 24.4 us after the clock stops, code kept (90); the wake from EN settles the servo for 32 cycles with the drive held, and the phase is back within 2.5 deg 304.05 us after EN (89.79 deg at the end) |
| cold start, charge, drawn core | `make records`, coldcharge, ss | rails ramped together in 10 us from 0 V, VMID from 0 V: T, SWN and SWP stay between -1.2 mV and 0.70 V, the drive is held (DR below 11 uV), the charger starts 50 us in and VMID reaches 0.44 V of 2.25 V after 2 ms (time constant 9 ms); -0.64 V before the shifter keepers (review K3) |
| cold start, lock, drawn core | `make records`, coldlock, tt | reset released 20 us in, a 4-cycle charge with VMID at VGATE/2, drive released at 82 us; from the reset code 128 and the tank at rest it locks at code 91 and stays within 2.5 deg from 286 us after the reset (89.87 deg at the end); T, SWN and SWP between 1.16 V and VGATE + 0.06 V |
| outside the range, drawn core | `make records`, outrange, tt | 120 kHz for 40 cycles: the code climbs from 90 and saturates at 255 after 233 us, where the phase rests at 80.2 deg because the tank cannot tune lower (it starts to climb about 140 us after the step, review K7); 132 kHz: code 0; nodes between 0.83 V and VGATE - 0.83 V throughout; back at 125 kHz relocked in 64 us, 89.94 deg, code 90. An earlier 24-cycle run, before the shifter keepers, read a rest at 93 |
| retention | `records/retention.toml`, droop at ff and tt, wake_droop at ff | droop at ff, 85 C: triangle charge 0.57, servo filter 1.5, integral 0.01 mV a ms (triangle 1.5 mV a ms with the clock held low); wake from the state of a 1, 10 or 30 ms power-down 50.02 to 50.04 us (1 and 30 ms with the schematic core, 10 and 30 ms with the drawn core, all before the keepers) |
| crossed corners | `records/crossed.toml`, 8 corners | every block bench works and meets its rows (review K10) |
| DAC with mismatch | `make dacmismatch`, 10 samples at tt, drawn core as the load | both taps monotonic in every sample; INL at most 0.37 (P) and 0.43 LSB (N), DNL at most 0.12 LSB; offset g 38.1 to 38.7 LSB |
| sampler, 10 ns step | records, sampler, tt ss ff | decision flips at -0.62 to -0.80 mV of switch-node reading; hold 3.4 to 4.6 ns before conduction; 1 mV decided in 15.8 to 20.5 ns; a 4 ns window neither opens OPEN nor strobes; own reference ripple 8.9 to 10.2 mV |
| sampler, 10 ps step | records, sampler_fine, tt ss ff | flips at -0.67 to -0.84 mV; lead within 0.01 ns and decision times within 0.35 ns of the 10 ns run; at ff one of 29 NMOS windows is a measurement miss (doc/failures.rst) |
| sampler offset | `make mismatch`, 30 samples at tt | input-referred sigma 0.397 mV, 1.36 mV at the switch nodes, 0.038 deg |
| half step | `make halfstep`, 40 us of the lock deck at tt, drawn core | gate, strobe, release and DR edges move 5.5 to 7.4 ns between 10 and 5 ns (aim 2 ns): missed; 7.5 ns before the core was drawn, and the same step with the deck's elements reordered moved them up to 6.8 ns |
| fine lock | records, lockfine, tt (5 ns, reltol 1e-4, 250 us) | 90.86 deg against 90.87 deg at 10 ns; the same code for 29 cycles |
| DAC | records, dac, tt ss ff | LSB 0.49 to 0.59 mV, INL at most 0.106 LSB, DNL at most 0.112 LSB, monotonic; 1.3 to 2.0 us full-scale settling |
| slice trip points | records, slice_trip, ss | every level from 0.1 to 0.7 V trips within 0.049 mV, 17.7 to 18.8 ns |
| settled start | `make start` (records, settle, tt ss ff) | the states of `benches/lib/start.spice`; servo hold drift below 0.03 mV |

Crossed corners (`records/crossed.toml`, one run of each block bench, schematic; the DAC and
slice runs at the two first corners, and the DAC only there):

| Corner | Bias start-up | Op-amp / servo margin | Servo start-up | Slice trip, delay | Sampler flip N / P, hold lead | Output stage |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, gate 4.5 and 5.5 V | 0.31 us | 79.9 / 49.9 deg | 223 us | 0.020 mV, 15.6 to 16.1 ns | -0.80 / -0.82 mV, 3.4 ns | gates reach both rails |
| ff, 85 C, 1.62 V, gate 4.5 and 5.5 V | 1.93 us | 65.7 / 52.0 deg | 149 us | 0.050 mV, 16.6 to 17.9 ns | -0.73 / -0.82 mV, 3.7 ns | drive delay 44.8 ns |
| ss, low passives, -40 C, 1.62 V | 0.30 us | 70.7 / 51.3 deg | 173 us | 0.139 mV, 13.6 to 16.5 ns | -0.32 / -0.61 mV, 2.85 ns | drive delay 47.3 ns |
| ff, high passives, 85 C, 1.98 V | 0.25 us | 73.1 / 51.2 deg | 236 us | 0.011 mV, 18.9 to 19.3 ns | -0.82 / -0.96 mV, 4.6 ns | drive delay 69.1 ns |
| sf, 25 C, 1.8 V | 0.35 us | 72.6 / 51.8 deg | 181 us | 0.063 mV, 15.9 to 17.3 ns | -0.65 / -0.60 mV, 3.6 ns | drive delay 48.3 ns |
| fs, 25 C, 1.8 V | 3.83 us | 70.2 / 51.2 deg | 173 us | 0.092 mV, 16.3 to 18.4 ns | -0.69 / -0.56 mV, 3.7 ns | drive delay 58.9 ns |

Every block works at every crossing. The bias start-up at ss, 1.98 V and ff with high passives is
from the bench with gear integration (review K5); the slice figures are from its schematic, before
the core was drawn. The drive delay moves 15.7 ns later at ff with high passives than at tt, while
the gate path moves less than 1 ns, so DR there is estimated at about 10 ns after the window centres
(no whole-circuit run was made at the crossings). Power-down current stays below 13 nA in every
block bench, and the VMID divider draws 0.60 to 0.98 uA.

Power-down keeps its state for at least 30 ms: the droop over 30 ms at ff, 85 C (the leakiest
corner) leaves a wake of 50.04 us. Longer power-downs are not characterised; if you need them,
lock again after wake (allow the relock time of the step row).

### Run time

In the CI run at 067539a (8 cores, the machine to itself) CI took 1466 s, within the 30-minute aim;
a second clean-clone run at 8bfc8d8, after the model bench's clean-up, gave the same figures in
1681 s. The
whole-circuit runs took 1303 to 1396 s (step), 671 to 727 s (wake) and 974 s (lock) on one
thread, and the model bench's 80 us transistor lock 338 to 370 s, against the 600 s aim for one
run: missed, and listed on `signoff/pending`. Its simulations add up to 9420 s of CPU time and the
flow to 501 s, about 10,100 s in all, which is about 85 minutes on 2 cores. The previous CI run took
2482 s and 15907 s of CPU time before the benches were shortened (doc/failures.rst), and lacked the
model, logic and flow benches. The extracted slice core costs about a quarter of each whole-circuit
run's time against its schematic (40 us of the lock deck at tt: 161 s against 128 s).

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

| Row | Limit | Result (extracted, CI run of `signoff run signoff/slicecore.toml`) |
|---|---|---|
| core_trip | -1 to 1 mV | 0.078 (tt), 0.159 (ss), 0.146 mV (ff) |
| core_delay | at most 45 ns | 34.7 (tt), 33.7 (ss), 38.2 ns (ff) |

Its planted fault draws one load half 36 um long in place of 63 um
(`tests/faults/slicecore_short_load.patch`); the trip bench reads 11.5 to 14.6 mV at the three
corners (same CI run), and LVS flags the merged length too.

## Model and logic benches

`model/` holds a real-number SystemVerilog model of the core around the real logic: triangle and
servo, DAC taps, slices, gate paths, sampler, drive, the tank (coil current and capacitor charges,
with the charge shared at each closing switch) and the clock-loss one-shot, with `ttune_logic`
itself as the integrator (model/README.md). A drive cycle takes about 30 ms to simulate, so a
640 us lock runs in 2.5 s.

The command bench `model` (`benches/model/model.tcl`) measures the model's parameters at each
corner from block runs through signoff's header and cells: the triangle block at 125 kHz
(amplitude, mean, lag), the DAC taps at both ends of the code range, the slice core with the DAC
(offsets and delays, `benches/offset.sp`), and the gate, hold and drive paths with the switch and
driver resistances. It writes them into a parameter file with the tank and the sampler figures of
`model/typical.params`, runs the model from the mid code at 125 kHz for 640 us, then runs the
whole circuit for 80 us from the model's code and compares the codes over the last 4 cycles.

| Corner | Triangle half-swing, mean | LSB | Slice delay N / P, rising | Drive delay | Model code, phase | Transistor code | Error |
|---|---|---|---|---|---|---|---|
| tt | 208.1 mV, 361.2 mV | 0.541 mV | 29.8 / 33.1 ns | 52.5 ns | 90, 89.93 deg | 90.00 | 0 LSB |
| ss | 154.2 mV, 325.6 mV | 0.488 mV | 27.8 / 30.7 ns | 74.3 ns | 64, 89.23 deg | 64.00 | 0 LSB |
| ff | 286.5 mV, 396.6 mV | 0.592 mV | 31.2 / 35.4 ns | 40.8 ns | 127, 90.36 deg | 126.56 | 0.44 LSB |

The figures come from the model bench in the CI run (model, with the block figures of each corner
from the schematic and the extracted slice core; the transistor lock from the schematic with the
extracted core). The bench takes 7 to 8 minutes a corner, 6 of them in the transistor lock. The
model's phase at its own lock, 89.2 deg at ss and 90.4 deg at ff, follows the step bench's 89.2 and
90.2 deg.

`make modelsweep` runs the model alone, with the block figures of tt, at 123 to 127 kHz from the mid
code and through a 123 to 127 kHz step for every GAIN (records/model_sweep.csv):

| GAIN | 123 kHz | 124 kHz | 125 kHz | 126 kHz | 127 kHz | relock 123 to 127 kHz |
|---|---|---|---|---|---|---|
| 0 (x0.125) | 164 (89.53 deg) | 124 (89.84 deg) | 91 (90.02 deg) | 62 (90.14 deg) | 35 (90.16 deg) | 3410 us |
| 1 (x0.25) | 164 (89.53 deg) | 124 (89.84 deg) | 91 (90.02 deg) | 61 (90.04 deg) | 35 (90.16 deg) | 1748 us |
| 2 (x0.5) | 165 (89.60 deg) | 123 (89.75 deg) | 90 (89.93 deg) | 61 (90.04 deg) | 34 (90.05 deg) | 929 us |
| 3 (x1) | 165 (89.60 deg) | 123 (89.75 deg) | 91 (90.02 deg) | 62 (90.14 deg) | 35 (90.16 deg) | 504 us |
| 4 (x2) | 164 (89.53 deg) | 123 (89.75 deg) | 90 (89.93 deg) | 61 (90.04 deg) | 34 (90.05 deg) | 299 us |
| 5 (x4) | 165 (89.60 deg) | 124 (89.84 deg) | 91 (90.02 deg) | 61 (90.04 deg) | 35 (90.16 deg) | 197 us |
| 6 (x8) | 164 (89.53 deg) | 123 (89.75 deg) | 90 (89.93 deg) | 61 (90.04 deg) | 34 (90.05 deg) | 181 us |
| 7 (x16) | 164 (89.53 deg) | 124 (89.84 deg) | 91 (90.02 deg) | 61 (90.04 deg) | 35 (90.16 deg) | 181 us |

Every ceiling locks within 0.5 deg of 90 with no limit cycle; the relock falls within 300 us from
GAIN 4 (x2, 299 us) up and stops improving at GAIN 6 (x8), the ceiling that the benches use. The model's
123 kHz code (164) lies above the code that the step bench preloads there (152), so the model's
relock starts further away than the circuit's.

The command bench `logic` (`benches/logic/logicbench.tcl`, about 20 s) runs two Icarus benches.
Around the model, `tb_model.sv` checks a plant with twice the envelope lag, a code saturated at
both ends, a window that never opens, LOAD, power-down and wake, and clock loss (31 checks,
benches/logic/README.md). `tb_reset.sv` runs `ttune_logic` alone with RST_N low from time zero and
counts the output bits that are unknown after the reset and after the first wake. The window
capture cases of `tests/logic/tb_logic.sv` and the sequencer cases run in `make check`.

## Logic through the flow

`flow/flow.tcl` takes `ttune_logic` with its integrator and sequencer through the stock
OpenROAD-flow-scripts on sky130hd (sky130_fd_sc_hd), as the command bench `flow` of
`signoff/tapcoiltune.toml`. It synthesises with the slang front end, places at 30% utilisation
(1080 cells with 265 taps, 7231 um2 of cells in a 150.1 x 150.1 um die), repairs timing at two slow
(ss, 1.60 V, 100 C and -40 C) and two fast corners (ff, 1.95 V, -40 C and 100 C; the kit ships no
1.62 or 1.98 V library), routes, and extracts with OpenRCX. OpenSTA then times the routed netlist
with that SPEF one corner at a time, with propagated clocks and a 5% derate (0.95 early, 1.05
late), and the bench prints the worse corner of each group. The flow's own `make lvs` fails as
installed and is left out, as is a KLayout DRC of its GDS: the violations figure is the router's
own count.

| Row | Limit | Result (flow bench, CI run) |
|---|---|---|
| flow_violations | 0 | 0 |
| setup_slack_slow | at least 0 ns | 0.244 ns (ss, -40 C) |
| hold_slack_slow | at least 0 ns | 0.847 ns (ss, -40 C) |
| setup_slack_fast | at least 0 ns | 0.252 ns (ff, -40 C) |
| hold_slack_fast | at least 0 ns | 0.295 ns (ff, -40 C) |

`flow/constraint.sdc` clocks the logic by CLK at 127 kHz (7874 ns), whose two edges are also the
count edges of the captures, and by the analog events that clock the captures: WINN, WINP, OPENN,
OPENP, HELDN and HELDP at the drive period, and DONE at a quarter of it, the least spacing of two
decisions. Ports are timed 20 ns from CLK, and SIGN against the DONE edge that it comes with. The
crossings between the count edges and the capture events are bounded to 1 us, because the
handshake puts a quarter period between them. The worst setup path is SIGN into the decision
flip-flop, which needs a delay cell on DONE (`flow/post_cts.tcl`, doc/failures.rst). The flow runs
on two threads in about 6 minutes.

Release RST_N with EN and LOAD low: the constraints assume it. The whole-circuit benches run the
logic in Icarus with no gate delay, so the logic's own delays (WINN to RELN 0.7 to 2.4 ns, HELDN
to STROBE 0.6 to 2.3 ns) are not in them.

## Requirements

You need, on PATH: `ngspice` (45, with d_cosim and Icarus support), `xschem`, Icarus Verilog
(`iverilog`, `vvp`), `magic`, OpenROAD with OpenSTA (`openroad`, `sta`) and Yosys, `tclsh`,
`make`, and the sign-off command `signoff`, with the sky130A kit in `$PDK_ROOT` (default /opt/pdk)
and OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow). `klayout` redraws the layout
picture (`make png`) and matplotlib the datasheet plots (`make plots`); nothing else needs them.
`signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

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
| `make modelsweep` | the model alone at 123 to 127 kHz and a 123 to 127 kHz relock, for every GAIN (records/model_sweep.csv) |
| `make plots` | the datasheet plots, from the model sweep and the last `signoff run` |

The crossed corners of the block benches are in `records/crossed.toml`, and the power-down droop
and the wake from a drooped state in `records/retention.toml`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one block a file, netlisted into build/netlist by `make` |
| layout/ | the slice core's layout script (Magic) and its picture script (KLayout) |
| spice/ | ttune_core.spice (analog blocks) and ttune_top.spice (with the logic through d_cosim) |
| rtl/ | ttune_integrator, ttune_sequencer and ttune_logic in SystemVerilog |
| model/ | the real-number model of the core around the logic, its typical parameters and its gain sweep |
| flow/ | the logic through OpenROAD-flow-scripts, with its constraints |
| benches/ | ngspice decks; benches/rtl holds the preloaded logic wrapper of the long benches, benches/model the model bench and its block decks, benches/logic the logic benches |
| tools/ | tank phase, timing, edges, offset spread, settled start and run time (Tcl), with tests in tests/ |
| records/ | benches recorded outside CI |
| signoff/ | configurations (models for the whole IP, analog for the slice core), the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug |
| doc/ | datasheet with its plots and their script, design review, design failures |
