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
        tri + opamp + servo ─► VTRI ─┬─► slice (N) ─► WINN ─► lsgate ─► gatedrv ─► swn ─┐ │
         (0.2 VDDA mean)             │                                       │          SWN─C_N─┐
                                     └─► slice (P) ─► WINP ─► lsgate ─► gatedrv ─► swp ─┐        T
            dac ─► VTUNEP, VTUNEN ─────────┘                                 │          SWP─C_P─┘
                                                                             │   (switches to VMID)
          first stage and gate of each driver ─► sample ─► hold, reset ──────┘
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
loads, the logic in Icarus through d_cosim), made by `signoff run signoff/tapcoiltune.toml` at tt
(1.8 V, 25 C), ss (1.62 V, -40 C, gate 4.5 V, drive 1.98 V) and ff (1.98 V, 85 C, gate 5.5 V,
drive 1.62 V). Nothing is extracted yet.

| Row | Limit | Result | Bench, corner | Status |
|---|---|---|---|---|
| lock_phase_typ | 87.5 to 92.5 deg | 93.46 deg | lock, tt | missed |
| phase | 87.5 to 92.5 deg | 102.96 to 103.44 deg | step, tt ss ff | missed |
| relock | at most 300 us | no relock in 354 us | step, tt ss ff | missed |
| node_low | at least -0.3 V | 0.79 V | step, worst at ss | met |
| node_high | at most 0.3 V | -0.59 V | step, worst at ss | met |
| core_current | at most 400 uA | 151.6 uA | step, tt | met |
| offset_n | sigma at most 2.5 mV | 1.56 mV | offset, tt, 30 samples | met |
| offset_p | sigma at most 2.5 mV | 1.63 mV | offset, tt, 30 samples | met |
| pd_current | at most 2 uA | 0.61 to 0.94 uA | wake, tt ss ff | met |
| wake | at most 250 us | 58 to 98 us | wake, tt ss ff | met |
| opamp_phase_margin | at least 45 deg | 66.9 to 78.8 deg | opamp, tt ss ff | met |
| servo_phase_margin | at least 45 deg | 51.1 to 51.6 deg | servo, tt ss ff | met |
| bias_startup | at most 20 us | 0.30 to 1.01 us | bias, tt ss ff | met |
| servo_startup | at most 500 us | 157 to 248 us | servo, tt ss ff | met |

The loop does not yet lock. From the mid code at 125 kHz the code rests at 127 with the phase at
93.5 deg, and after the 123 to 127 kHz step it stays at the preloaded code. The NMOS window samples
"down" while the PMOS window samples "up", so the counts cancel; the window centres stand about
100 ns apart against their CLK edges while the triangle mean still settles after the preloaded
start. The wake bench starts from a code near lock and holds 89.3 to 89.4 deg, so its pass says
little about the loop. These rows are on `signoff/pending` with the reason. The model, the
logic's own benches and flow, and the drawn slice core are not built yet.

Currents in the step bench at tt: gate rail 8.6 uA, drive rail 2.56 mA. The core figure holds the
analog blocks and the standard-cell buffers of the logic; the logic itself runs in Icarus and draws
nothing in these runs. The strobe-to-closure figures that the step bench prints pair the wrong
edges and are not valid; a whole-circuit run at tt (lock deck, first 60 us) put the strobe 0 to
13 ns before the gate crossed VGATE/2.

Run times on one thread (signoff run): lock 874 s, step 1099 to 1448 s, wake 930 to 1082 s, so the
whole-circuit runs miss the 10-minute budget. CI (`.ci/run` in a clean clone with an empty HOME,
8 cores) took 26 minutes in its last run.

## Requirements

You need, on PATH: `ngspice` (45, with d_cosim and Icarus support), `xschem`, Icarus Verilog
(`iverilog`, `vvp`), `tclsh`, `make`, and the sign-off command `signoff`, with the sky130A kit in
`$PDK_ROOT` (default /opt/pdk). `signoff` is the project's sign-off: its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

## Use

Run the main job, the typical lock bench of the whole circuit:

    make && signoff sim signoff/tapcoiltune.toml lock --corner tt

Run the tests (measurement tests, then `signoff run` on every configuration in signoff/ and the
pending list); `.ci/run` calls this:

    make test

Runs that are too long for CI are recorded with `make records` (clock stop at tt).

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one block a file, netlisted into build/netlist by `make` |
| spice/ | ttune_core.spice (analog blocks) and ttune_top.spice (with the logic through d_cosim) |
| rtl/ | ttune_integrator, ttune_sequencer and ttune_logic in SystemVerilog |
| benches/ | ngspice decks; benches/rtl holds the preloaded logic wrapper of the long benches |
| tools/ | tank-phase and run-time measurements (Tcl), with tests in tests/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
