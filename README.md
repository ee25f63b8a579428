# ostinato-biquad

A self-tuning current-mode universal biquad for the current input of a microcontroller's SAR ADC,
on IHP SG13G2. The filter has its centre frequency at 1.00 MHz with Q = 1 and gives LP, BP and HP
current outputs. Two dual-X current conveyors (DXCCII) drive two NMOS triode resistors between
their balanced Xp and Xn terminals, so the even-order terms of each resistor cancel. At start-up
a SAR controller sets the resistors' shared gate voltage until a replica time constant matches
the 4 MHz clock. Until calibration is done, the sensor current at iin is steered into a
follower of vref, so the filter rests while the replica samples it.

```
 iin -+-[after done]-+- n1 --> Y  dxcc 1  Xp --R1a--m1--R1b-- Xn      Zo1 -> ibp
      |              |                    Zn1, Zn2 -> n1    Zp1 -> n2
      |             C1 (to ihp)
      +-[until done]-> dump (follower of vref)
                 n2 --> Y  dxcc 2  Xp --R2a--m2--R2b-- Xn  Zp2 -> ilp
                 |
                C2
 vref -> dac (rppd string on a VT-tracking diode, 6-bit PMOS tree, Miller buffer) -> vg -> all gates
 replica (4 halves, Ca, Cb, kick divider) samples m1, m2 until done -> comparator -> cal_ctrl (SystemVerilog)
```

## Results

Figures from the clean-clone `.ci/run` on commit 4a853bd (its `signoff run`, the run recorded in
the budget below), each at the named corner without mismatch unless a sample is named. All are
simulated on the schematic: SPICE netlists with junction areas and estimated wire loads. No layout
exists yet and the model is not built, so no figure comes from an extraction or the model. The
clean-clone run on f6ef9d4 (README and notes only since) printed every figure the same.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| BP f0 after calibration (MHz), bench calibrate | 1.004 | 1.006 | 1.008 | 1.014 | 0.95 to 1.05 | calibrate, schematic, CI 4a853bd |
| BP f0, four mismatch samples (MHz) | 1.013, 0.965, 0.998, 0.997 | 1.008, 0.960, 0.998, 0.997 | 1.012, 0.978, 1.003, 1.000 | 1.010, 0.946, 1.006, 0.993 | 0.95 to 1.05 | calibrate, schematic, CI 4a853bd |
| BP Q | 1.001 | 0.996 | 1.013 | 0.995 | 0.9 to 1.1 | calibrate, schematic, CI 4a853bd |
| BP Q, four mismatch samples | 1.010, 0.988, 0.963, 0.959 | 0.998, 0.982, 0.949, 0.942 | 1.021, 1.006, 0.980, 0.974 | 1.002, 0.975, 0.947, 0.945 | 0.9 to 1.1 | calibrate, schematic, CI 4a853bd |
| LP DC gain (dB) | -0.010 | -0.011 | -0.013 | -0.010 | -0.5 to 0.5 | calibrate, schematic, CI 4a853bd |
| calibrated code, and the code whose f0 is nearest 1.00 MHz | 28, 28 | 19, 19 | 55, 54 | 9, 8 | within one code | calibrate, schematic, CI 4a853bd |
| final code, margin to the ends | 28 | 19 | 8 | 9 | margin >= 4 | calibrate, schematic, CI 4a853bd |
| BP f0 at the reset code 32 (MHz) | 1.052 | 1.200 | 0.806 | 1.396 | reported | calibrate, schematic, CI 4a853bd |
| calibration time after reset release (us) | 23.25 | 23.25 | 23.25 | 23.25 | <= 40 | calibrate, schematic, CI 4a853bd |
| VDD current after calibration (mA) | 0.486 | | | | <= 0.8 at tt | calibrate, schematic, CI 4a853bd |
| transient iterations of one calibration | 73,769 | 74,717 | 68,127 | 77,632 | <= 45,000 (review R13) | calibrate, schematic, CI 4a853bd |
| sensor from power-up, 10 uA DC and 10 uA peak at 200 kHz: code shift | 0, 0 | 0, 0 | | | 0 | calibrate, schematic, CI 4a853bd |
| LP THD, 10 uA peak at 200 kHz (dBc), bench thd | -64.2 | -61.4 | -68.1 | -57.3 | <= -40, extracted core | thd, schematic, CI 4a853bd |
| LP HD2 and HD3 (dBc) | -64.8, -73.2 | -62.0, -70.5 | -68.2, -82.2 | -61.8, -59.2 | HD2 <= -60 (review R11) | thd, schematic, CI 4a853bd |
| dynamic range (dB), bench noise | 52.96 | 53.21 | 52.98 | 53.12 | >= 58, extracted core | noise, schematic, CI 4a853bd |
| dump follower drive (uA), bench dump | 20.6 | 20.5 | 20.5 | 20.7 | >= 15 | dump, schematic, CI 4a853bd |
| vg loop phase margin (deg), bench vg_loop | 78.0 | 86.2 | 81.9 | 73.8 | >= 60 | vg_loop, schematic, CI 4a853bd |
| X overshoot, 10 mV Y step (%), bench dxcc_step | 13.3 | 5.4 | 7.1 | 21.0 | <= 10 | dxcc_step, schematic, CI 4a853bd |
| DXCCII Rx at 1 MHz (ohm), bench dxcc_char | 116 | 99.7 | 172 | 74 | <= 100 (plan) | dxcc_char, schematic, CI 4a853bd |
| DXCCII input noise at 1 MHz (nV/rtHz) | 11.0 | 8.9 | 13.1 | 8.7 | <= 10 (plan) | dxcc_char, schematic, CI 4a853bd |
| run window minus T (ns), bench runwin | 0.058 | 0.090 | 0.109 | 0.029 | <= 0.75 (plan) | runwin, schematic, CI 4a853bd |
| DAC f0 step per code (%), bench dac_step | 1.25 | 1.52 | 0.92 | 1.63 | <= 2 (plan) | dac_step, schematic, CI 4a853bd |

Every mismatch sample gives its figures. Sample 2 reads low at every corner, with its calibrated code three or four below the code whose f0 is nearest 1.00 MHz,
so the filter's own integrator gain moves with mismatch in a way the replica cannot follow. The
conveyor's Z copies (review R16) are the suspected cause; their redesign comes next. The
calibration transients of ss_cold sample 2 and ff_cold sample 4 stopped in the supply ramp and
ran again with the careful step control (95,797 and 104,825 iterations in all).
The LP noise splits as 11 nA from each conveyor, 1.7 to 2.3 nA from the resistors and 0.7 to
0.8 nA from vcm.

The calibrated code is measured by the transient; f0, Q and the LP gain by a static .ac run at that
code. Each static run has one code and starts from node sets of the transient's end state, with
the level-shifter latches and select lines of every bit that differs from the calibrated code
moved to the run's code. The thd and noise benches do not calibrate: each finds the code whose BP
f0 is nearest 1.00 MHz by a short .ac search and measures there, starting in the same way from
the end state of a short supply ramp of the static deck. The
THD and dynamic-range rows count only on the extracted core, which is not drawn yet, so both stay
open whatever the schematic gives. Rows still open stand in `signoff/pending` with their reasons.

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, code, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test

`make` runs the calibrate bench through `signoff sim`, which exits with status 1 while any of the
bench's rows misses. At tt the bench calibrates three times, without input and with the sensor
driving 10 uA DC and 10 uA peak at 200 kHz. The cost row cal_iterations (about 74,000 transient
iterations at tt against 45,000) misses today, so `make` prints the right figures and still exits 1.

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; while items stand in
`signoff/pending` it ends with SIGNOFF OPEN. CI (`.ci/run`) builds the controller from source, runs
`make test` and then `signoff run` on every configuration in `signoff/`, and prints its wall time
and the CPU time of its children.

## CI budget

CI must land within 120 minutes on a machine that may have only 2 cores, so its ngspice work is
budgeted at about 7,000 core-seconds and the cost of each run is held as ngspice transient
iterations, which do not depend on the machine's load.

| run | count in one CI run | cost of each |
|---|---|---|
| calibration transient, calibrate bench (4 corners, 16 mismatch samples) | 20 | 67,898 to 85,855 transient iterations; 95,797 and 104,825 where the careful second run was needed |
| calibration transient with the sensor driving iin (DC, AC at tt and ss_cold) | 4 | 73,460 to 74,453 transient iterations |
| static .ac runs after a calibration, one a code (its code, code 32 and two neighbours) | 80 | one operating point each, 3 to 7 s |
| further .ac runs of the calibrate bench's search, and of the sensor's f0 | 11 | one operating point each |
| supply ramp of the static deck before the search of thd and noise (4 us, one run-clock edge) | 8 | about 6,000 transient iterations |
| .ac search of thd and noise, one run a code | 40 | one operating point each |
| thd transient at the searched code (15 us, 2 ns steps, no switching) | 4 | |
| noise at the searched code | 4 | |
| block decks (vg_table to dump) at every corner, ctrl_reset and its fault | 42 | seconds each |
| whole `.ci/run` on a clean clone of 4a853bd (8 cores, empty HOME) | 1 | printed: wall 1,905 s, children's CPU 10,176 s |
| whole `.ci/run` on a clean clone of f6ef9d4 (8 cores, empty HOME) | 1 | printed: wall 2,031 s, children's CPU 10,838 s |

The cost of CI is set by the 24 calibration transients, each still above the budget of 45,000
iterations. The clean-clone `.ci/run` behind the results printed a wall time of 1,905 s and
10,176 s of CPU for its children on this 8-core machine, with every core busy for most of the run.
The calibration transients took 8,189 s of that CPU (ngspice's own analysis time, the two
stopped first attempts included). On 2 cores whose speed matches these under full load, the same
work needs about 5,100 s of wall time (5,400 s from the run on f6ef9d4), inside the 7,200 s
that CI allows; no 2-core machine was tried, so this is an estimate; cutting the iterations
further is still needed. The run before it (3d7d50f) needed 12,508 s of CPU, most of the
difference being static runs whose operating point failed slowly (see the design notes), and the
one before that 27,400 s, which did not land on 2 cores.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
