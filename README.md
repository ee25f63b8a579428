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

Figures from the clean-clone `.ci/run` on commit 5c583a2 under `taskset -c 0,1` (its `signoff
run`, run D below), each at the named corner without mismatch unless samples are named. All are
simulated on the schematic: SPICE netlists with junction areas and estimated wire loads. No
layout exists yet and the model is not built, so no figure comes from an extraction or the
model. Where a row holds four mismatch samples, signoff judges the samples; the nominal figure
beside them comes from the bench's own log of the same run. The commits after 5c583a2 change no
circuit or bench: they add records, the README's figures and two rows over the runs without
mismatch (tran_retried_nominal, cal_fold_excursion_nominal), whose figures are in run D's logs.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| BP f0 after calibration (MHz) | 1.005 | 0.992 | 1.001 | 1.015 | 0.95 to 1.05 | calibrate, schematic, run D |
| BP f0, four mismatch samples (MHz) | 1.003 to 1.010 | 0.997 to 1.006 | 1.004 to 1.012 | 1.005 to 1.017 | 0.95 to 1.05 | calibrate, schematic, run D |
| BP Q | 0.989 | 0.976 | 1.015 | 0.975 | 0.9 to 1.1 | calibrate, schematic, run D |
| BP Q, four mismatch samples | 0.989 to 1.000 | 0.975 to 0.987 | 1.017 to 1.025 | 0.973 to 0.987 | 0.9 to 1.1 | calibrate, schematic, run D |
| LP DC gain (dB) | -0.006 | -0.006 | -0.010 | -0.004 | -0.5 to 0.5 | calibrate, schematic, run D |
| LP DC gain, four mismatch samples (dB) | -0.136 to 0.174 | -0.134 to 0.176 | -0.135 to 0.156 | -0.138 to 0.196 | -0.5 to 0.5 | calibrate, schematic, run D |
| BP peak gain, HP gain at 10 MHz (dB), 2 pF source | -1.06, -1.12 | -1.17, -1.06 | -0.73, -0.82 | -1.30, -1.47 | reported | calibrate, schematic, run D |
| calibrated code, and the code whose f0 is nearest 1.00 MHz | 29, 29 | 19, 20 | 55, 55 | 10, 9 | within one code | calibrate, schematic, run D |
| BP f0 at the reset code 32 (MHz) | 1.041 | 1.188 | 0.797 | 1.382 | reported | calibrate, schematic, run D |
| calibration time after reset release (us) | 17.13 | 17.13 | 17.13 | 17.13 | <= 40 | calibrate, schematic, run D |
| VDD current after calibration (mA) | 0.478 |  |  |  | <= 0.8 at tt | calibrate, schematic, run D |
| transient iterations of the costliest calibration without mismatch | 57,000 | 70,368 | 51,912 | 60,458 | <= 45,000 (review R13) | calibrate, schematic, run D |
| transient iterations, four mismatch samples | 56,560 to 57,741 | 57,439 to 70,144 | 52,154 to 53,133 | 61,425 to 73,031 | <= 45,000 (review R13) | calibrate, schematic, run D |
| calibrations that ran again, nominal run (sensor runs included); four samples | 0; 0 to 0 | 1; 0 to 1 | 0; 0 to 0 | 0; 0 to 1 | 0 (review R23) | calibrate, schematic, run D |
| folding-node excursion after the ramp (V); four samples | 0.283; 0.279 to 0.298 | 0.271; 0.265 to 0.280 | 0.275; 0.266 to 0.280 | 0.273; 0.264 to 0.291 | <= 0.3 (review R22) | calibrate, schematic, run D |
| overload: folding-node excursion (V) | 0.248 | 0.251 | 0.285 | 0.214 | <= 0.3 (review R22) | overload, schematic, run D |
| overload: LP back within 100 nA (us) | 1.98 | 2.24 | 2.05 | 2.01 | <= 2.5 (review R22) | overload, schematic, run D |
| LP THD, 10 uA peak at 200 kHz (dBc) | -63.2 | -62.2 | -58.5 | -60.6 | <= -40, extracted core | thd, schematic, run D |
| LP HD2 (dBc) | -64.5 | -63.9 | -58.9 | -77.0 | <= -60 (review R11) | thd, schematic, run D |
| dynamic range, no input and with 10 uA DC (dB) | 58.77, 58.45 | 59.64, 59.31 | 58.19, 57.93 | 59.42, 59.03 | >= 60 schematic (review R24); >= 58 extracted core | noise, schematic, run D |
| LP noise of conveyor 1 and 2 (nA) | 5.65, 5.46 | 5.11, 4.94 | 5.91, 5.89 | 5.34, 5.04 | <= 4.5 each (review R24) | noise, schematic, run D |
| X overshoot, 10 mV Y step (%) | 0.46 | 0.12 | 0.01 | 5.86 | <= 10 | dxcc_step, schematic, run D |
| DXCCII Rx at 1 MHz (ohm) | 300 | 258 | 443 | 192 | <= 100 (plan) | dxcc_char, schematic, run D |
| DXCCII input noise at 1 MHz (nV/rtHz) | 11.3 | 9.1 | 13.6 | 9.0 | <= 10 (plan) | dxcc_char, schematic, run D |
| DXCCII Y range (mV) | 286 | 200 | 266 | 183 | >= 150 | dxcc_char, schematic, run D |
| DXCCII supply current (uA) | 210.3 | 208.3 | 207.4 | 215.0 | <= 230 (plan) | dxcc_char, schematic, run D |
| copy-error HD2 (dBc), nominal; worst of four samples | -65.0; -54.3 | -65.0;  | -61.7;  | -66.2;  | <= -60 (plan) | dxcc_lin, schematic, run D |
| vg loop phase margin, worse of filter in circuit and bypassed (deg) | 83.3 | 89.8 | 86.7 | 79.3 | >= 60 | vg_loop, schematic, run D |
| DAC one-code settling; 32-code step to a quarter code (ns) | 215.5; 97.1 | 227.8; 110.5 | 246.0; 118.7 | 188.0; 78.5 | <= 250; <= 500 (review R23) | dac_step, schematic, run D |
| DAC f0 step per code (%) | 1.25 | 1.52 | 0.92 | 1.63 | <= 2 (plan) | dac_step, schematic, run D |
| replica decay constant error (%) | 1.65 | 1.75 | 1.90 | 1.19 | <= 1 (review R5) | replica, schematic, run D |
| run window minus T (ns) | 0.063 | 0.071 | 0.089 | 0.047 | <= 0.75 (plan) | runwin, schematic, run D |
| dump follower drive (uA) | 20.6 | 20.5 | 20.5 | 20.7 | >= 15 | dump, schematic, run D |

The conveyor was redesigned for noise and matching: every output and copy device has 3 kohm of
rppd in its source and is larger, and the compensation was retuned. The price is Rx (300 ohm at
tt); C1 and C2 recentre the f0 and Q that it moves, and the design notes give the trade. Each
folding node of the conveyors has a clamp that senses it with an NMOS gate, so that an overload
at iin (200 uA for 2 us) moves no folding node by more than 0.3 V and LP is back within 100 nA
1.98 to 2.24 us after it. After the supply ramp the Xn stage's folded branch can pass its sink's
whole current (a wider mirror cascode and a follower from vdd on pb1 that is off at rest), so no
folding node moves by more than 0.3 V in the nominal and sample calibrations of CI. The sinks'
degeneration is 0.2 V, which keeps the Y range at 183 mV or more at every corner and crossing. The
filter's resistor gates sit behind a 4 kHz low-pass (vgf), which keeps the DAC's noise out of R2
when the sensor drives DC. The controller decides in four clock periods, and the calibration
ends 17.1 us after reset release.

Still open, each with its reason in `signoff/pending`: each conveyor gives 4.9 to 5.9 nA of LP
noise against the 4.5 nA that a 60 dB schematic dynamic range needs (58.2 dB at ss_hot; nine
attempts in runs/lp_noise_conveyor.rst); a calibration transient costs 51,900 to 73,000
iterations against 45,000, the top of that range where a run stopped once and ran again; three
of the sixteen sample calibrations and the ss_cold sensor run with DC stop once on a timestep
too small, in or just after the supply ramp (runs/tran_retried.rst); and in the 30-sample run at
ff_cold four samples move a folding node by 0.303 to 0.307 V, and two calibrate two codes from
the static search's code (runs/mismatch_30.rst).

The calibrated code is measured by the transient; f0, Q and the LP gain by a static .ac run at that
code. Each static run has one code and starts from node sets of the transient's end state, with
the level-shifter latches and select lines of every bit that differs from the calibrated code
moved to the run's code. The thd and noise benches do not calibrate: each finds the code whose BP
f0 is nearest 1.00 MHz by a short .ac search and measures there, starting in the same way from
the end state of a short supply ramp of the static deck. The
THD and dynamic-range rows count only on the extracted core, which is not drawn yet, so both stay
open whatever the schematic gives. Rows still open stand in `signoff/pending` with their reasons.

Records made outside CI, with the commands that made them, are under `runs/`: the corner
crossings of every block bench (`make crossings`; runs/crossings_2.rst for the blocks changed by
the clamps, the gate filter and the decision timing, runs/crossings_3.rst for the conveyor's
benches after its last changes), f0 and Q against the source capacitance (`make source_cap`),
the 30-sample mismatch runs at tt (commit d083e01) and ff_cold (commit 3352c72) (`make
mismatch`), and the attempts on the calibration cost, the retries and the conveyor noise. At
the crossing of ff transistors, wcs passives and 85 C, which no locked corner reaches, the
DAC's one-code settling reads 253 ns against 250; it stands in `signoff/pending`.

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, code, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test
    make crossings source_cap mismatch   # records outside CI (runs/)

`make` runs the calibrate bench through `signoff sim`, which exits with status 1 while any of the
bench's rows misses. At tt the bench calibrates three times, without input and with the sensor
driving 10 uA DC and 10 uA peak at 200 kHz. One of its rows misses at tt today, cal_iterations
(57,000 transient iterations against 45,000), so `make` prints the right figures (code 29, f0
1.005 MHz, Q 0.989, LP gain -0.006 dB, 17.1 us, 0.478 mA) and still exits with status 2. On a
fresh clone of commit 5c583a2 with an empty HOME, on an otherwise idle machine, it took 623 s of
wall time, the controller's build included; its three transients run one after another.

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; while items stand in
`signoff/pending` it ends with SIGNOFF OPEN. CI (`.ci/run`) builds the controller from source, runs
`make test` and then `signoff run` on every configuration in `signoff/`, and prints its wall time
and the CPU time of its children.

## CI budget

CI must land within 120 minutes on a machine that may have only 2 cores, and within 6,000 s of
wall time there, to leave room for the extraction. The cost of each ngspice run is held as
transient iterations, which do not depend on the machine's load.

| run | count in one CI run | cost of each |
|---|---|---|
| calibration transient, calibrate bench (4 corners, 16 mismatch samples) | 20 | 51,900 to 61,500 transient iterations where it runs through; in run D ss_cold sample 1 and ff_cold samples 1 and 3 stopped in or just after the supply ramp and ran again at a 5 ns ceiling, 70,100 to 73,000 iterations with the stopped attempt |
| calibration transient with the sensor driving iin (DC, AC at tt and ss_cold) | 4 | as above; the ss_cold DC run ran again (70,368 iterations in all) |
| static .ac runs after a calibration, one a code (its code, code 32 and two neighbours), and the sensor's | about 100 | one operating point each |
| supply ramp of the static deck before the searches of thd, noise and overload (4 us) | 12 | about 6,000 transient iterations |
| .ac search of thd, noise and overload, one run a code | 60 | one operating point each |
| thd transient at the searched code (15 us, 2 ns steps, no switching) | 4 | |
| noise at the searched code and two codes either side, with and without 10 uA DC | 40 | |
| overload transient (7 us) | 4 | about 8,000 to 9,500 transient iterations |
| block decks (vg_table to dump, dxcc_lin with four samples at every corner) at every corner, ctrl_reset and both faults | 63 | seconds each |
| whole `.ci/run` on a clean clone, two cores (run D) | 1 | 3,929 s wall, 7,783 s CPU |

Run D is the clean clone of commit 5c583a2 run as `HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`, with no other simulation on the machine after its first five minutes (a calibration
at ss_cold that had started before it finished then). It ended SIGNOFF OPEN: every item that
failed stands on the pending list, and no pending row is without a failure. `.ci/run` printed
`ci wall time: 3929 s` and `ci children cpu: 7783 s (user 7719 s, system 64 s)`, against the
6,000 s limit on two cores; the previous complete two-core record was 7,867 s for commit
73639a2. The saving is the pivot tolerance of the calibration transient (design notes, "Cold
corners spent the transient reordering the matrix"): at ss_cold a transient took 1,286 s of CPU
and now takes about 230 to 290 s for the same iterations.

After run D, commit cbbca99 added the rows tran_retried_nominal and cal_fold_excursion_nominal.
A clean clone of it ran `HOME=$(mktemp -d) bash .ci/run` on all eight cores (run E): SIGNOFF
OPEN, with tran_retried_nominal failing at ss_cold under its pending row and
cal_fold_excursion_nominal met; wall 1,153 s, CPU 8,750 s. Run D stands as the two-core record.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
