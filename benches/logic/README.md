# Logic benches

Two Icarus benches check the logic. `tb_model.sv` drives the model with the real logic
(`model_top`, see `model/README.md`) through one case a run, and each check prints PASS or FAIL
with its figure. `tb_reset.sv` runs `ttune_logic` alone through reset. `logicbench.tcl` compiles
both, runs every case with `model/typical.params` into `$SIGNOFF_DIR` (or `build/logic`), reports
progress on stderr, and prints two figures:

| Figure | Meaning |
|---|---|
| `failures` | failed checks of the model cases |
| `reset_unknown_outputs` | output bits of `ttune_logic` seen as x or z at any reset check |

It exits non-zero when a bench fails to compile or a run fails or ends without its checks. The
whole bench takes about 20 s.

## Model cases

Every case starts at time zero from the model's settled start, with the code loaded through LOAD.

| Case | Setup | Check and tolerance |
|---|---|---|
| `lag` | tank envelope 30.6 us, twice the nominal (`+coil_resistance=53.7`, Q 12), 125 kHz from code 128 at GAIN 7, 150 cycles | code never at 0 or 255; phase of the last 8 cycles within 90 +/- 2.5 deg; code peak-to-peak over the last 8 cycles at most 3 LSB (the phase budget's 0.3 deg limit-cycle line at 0.1 deg a code) |
| `saturate_low` | 132 kHz, above the tank's 130 kHz top, from 128 at GAIN 7 | code reaches 0 and stays there (tolerance 0); no step over 128 LSB in one cycle |
| `saturate_high` | 118 kHz, below the tank's 121.6 kHz floor | the same at 255 |
| `no_window` | triangle of 40 mV (`+tri_amplitude=0.04`), from 128 at GAIN 2 | code never rises while no window opens; the first window opens within 2 LSB of the code whose VTUNEP trip point equals the triangle's peak |
| `load` | 127 kHz from 128 at GAIN 6, LOAD of 200 after 100 us | code 200 at the LOAD edge (tolerance 0); gear back to 0 from above it; at most 2 LSB of movement in the next 8 cycles (16 counts of 1/8 LSB) |
| `power_down` | locked at 125 kHz, EN low for 100 us | outputs unchanged until the next rising edge; BIAS_EN_N, INT_EN_N and RUN_N high at it; no DR edge while down; at wake BIAS_EN_N low at the first edge, INT_EN_N and RUN_N low 3 cycles later (tolerance 0); code kept; code held for the 8 cycles after the release; phase within 2.5 deg within 250 us |
| `clock_loss` | locked at 125 kHz, CLK held low for 60 us | LOSS at `clock_loss_time` after the last edge (+/- 0.5 us); BIAS_EN_N, INT_EN_N and RUN_N high at LOSS and LOSS ended; then the wake checks of `power_down` from the clock's return, with INT_EN_N low at the first edge and RUN_N low the sequencer's 30 settling cycles later (tolerance 0), and the phase allowed those cycles more |

## Reset test

Every input of `ttune_logic` is held at a known level from time zero, RST_N is low from time zero
with CLK running, and RST_N rises at 20 us with EN high. The outputs are checked after the
release, after the first two CLK cycles, two cycles after the first wake releases RUN, and two
cycles after counting begins. The window, hold and decision inputs stay low, so the capture
flip-flops clocked by WINN, WINP and DONE see no edge and are reset only by an RST_N falling edge,
which a reset held from time zero does not give.

With the present logic, RELN and RELP are x from the release of RUN on
(`reset_unknown_outputs = 2`). The capture toggles stay x, so the release (`pending && run`) is x
and a window can never arm. The count then takes an unknown sign, the integrator's integer
arithmetic turns the unknown result into 0, and CODE falls from 128 to 0 at the first count
instead of 127. A capture reset taken through a CLK
flip-flop (asserted by RST_N, released at a CLK edge) gives the captures a falling edge at the
first CLK edge of the reset and clears every unknown output.
