# ostinato-biquad

A self-tuning current-mode universal biquad for the current input of a microcontroller's SAR ADC,
on IHP SG13G2. The filter has its centre frequency at 1.00 MHz with Q = 1 and gives LP, BP and HP
current outputs. Two dual-X current conveyors (DXCCII) drive two NMOS triode resistors between
their balanced Xp and Xn terminals, so the even-order terms of each resistor cancel. At start-up
a SAR controller sets the resistors' shared gate voltage until a replica time constant matches
the 4 MHz clock. The code is then held. At a held code f0 moves about -0.31 % per kelvin
(schematic, design review R28), so it stays within 5 % of 1.00 MHz only within about 15 K of the
temperature at which it calibrated. Asserting reset (rst_n low) again calibrates anew. Until
calibration is done, the sensor current at iin is steered into a follower of vref, so the filter
rests while the replica samples it.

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

Figures from the clean-clone `.ci/run` on commit 2ffb7ee under `taskset -c 0,1` (its `signoff
run`, run G below), each at the named corner without mismatch unless samples are named. Every
figure is made with vref at 1.20 V, driven through 2 kohm, and 10 uA into ibias, and no row is
shown at another reference. vcm follows vref, so the gate voltage that 1.00 MHz needs rises with
it nearly volt for volt. All are simulated on the schematic: SPICE netlists with junction areas
and estimated wire loads. No layout exists yet and the model is not built, so no figure comes
from an extraction or the model. Where a row holds four mismatch samples, signoff judges the
samples; the nominal figure beside them comes from the bench's own log of the same run. The
commits after 2ffb7ee change no circuit or bench: they add records and the README's figures.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| BP f0 after calibration (MHz) | 1.005 | 1.007 | 1.010 | 1.015 | 0.95 to 1.05 | calibrate, schematic, run G |
| BP f0, four mismatch samples (MHz) | 1.012 to 1.023 | 1.012 to 1.018 | 1.009 to 1.016 | 1.010 to 1.035 | 0.95 to 1.05 | calibrate, schematic, run G |
| BP Q | 0.989 | 0.977 | 1.017 | 0.975 | 0.9 to 1.1 | calibrate, schematic, run G |
| BP Q, four mismatch samples | 0.990 to 1.003 | 0.977 to 0.989 | 1.018 to 1.029 | 0.973 to 0.989 | 0.9 to 1.1 | calibrate, schematic, run G |
| LP DC gain (dB) | -0.006 | -0.006 | -0.010 | -0.004 | -0.5 to 0.5 | calibrate, schematic, run G |
| LP DC gain, four mismatch samples (dB) | -0.138 to 0.175 | -0.136 to 0.178 | -0.137 to 0.157 | -0.140 to 0.198 | -0.5 to 0.5 | calibrate, schematic, run G |
| BP peak gain, HP gain at 10 MHz (dB), 2 pF source | -1.06, -1.12 | -1.16, -1.05 | -0.71, -0.81 | -1.30, -1.47 | reported | calibrate, schematic, run G |
| calibrated code, and the code whose f0 is nearest 1.00 MHz | 29, 29 | 20, 20 | 56, 55 | 10, 9 | within one code | calibrate, schematic, run G |
| BP f0 at the reset code 32 (MHz) | 1.041 | 1.188 | 0.797 | 1.382 | reported | calibrate, schematic, run G |
| calibration time after reset release (us) | 17.13 | 17.13 | 17.13 | 17.13 | <= 40 | calibrate, schematic, run G |
| VDD current after calibration (mA) | 0.478 |  |  |  | <= 0.8 at tt | calibrate, schematic, run G |
| transient iterations of the costliest calibration without mismatch | 59,385 | 60,073 | 53,535 | 63,410 | <= 45,000 (review R13) | calibrate, schematic, run G |
| transient iterations, four mismatch samples | 58,375 to 59,685 | 59,265 to 76,648 | 53,893 to 55,174 | 64,278 to 75,664 | <= 45,000 (review R13) | calibrate, schematic, run G |
| calibrations that ran again, nominal run (sensor runs included); four samples | 0; 0 to 0 | 0; 0 to 1 | 0; 0 to 0 | 0; 0 to 1 | 0 (review R23) | calibrate, schematic, run G |
| folding-node excursion after the ramp (V); four samples | 0.246; 0.232 to 0.249 | 0.246; 0.245 to 0.267 | 0.275; 0.265 to 0.276 | 0.227; 0.217 to 0.241 | <= 0.3 (review R22) | calibrate, schematic, run G |
| overload: folding-node excursion (V) | 0.248 | 0.251 | 0.285 | 0.214 | <= 0.3 (review R22) | overload, schematic, run G |
| overload: LP back within 100 nA (us) | 1.98 | 2.24 | 2.05 | 2.01 | <= 2.5 (review R22) | overload, schematic, run G |
| LP THD, 10 uA peak at 200 kHz (dBc) | -63.2 | -62.2 | -58.5 | -60.6 | <= -40, extracted core | thd, schematic, run G |
| LP HD2 (dBc) | -64.5 | -63.9 | -58.9 | -77.0 | <= -60 (review R11) | thd, schematic, run G |
| dynamic range, no input and with 10 uA DC (dB) | 58.77, 58.45 | 59.64, 59.31 | 58.19, 57.93 | 59.42, 59.03 | >= 60 schematic (review R24); >= 58 extracted core | noise, schematic, run G |
| LP noise of conveyor 1 and 2 (nA) | 5.65, 5.46 | 5.11, 4.94 | 5.91, 5.89 | 5.34, 5.04 | <= 4.5 each (review R24) | noise, schematic, run G |
| X overshoot, 10 mV Y step (%) | 0.46 | 0.12 | 0.01 | 5.86 | <= 10 | dxcc_step, schematic, run G |
| DXCCII Rx at 1 MHz (ohm) | 300 | 258 | 443 | 192 | <= 100 (plan) | dxcc_char, schematic, run G |
| DXCCII input noise at 1 MHz (nV/rtHz) | 11.3 | 9.1 | 13.6 | 9.0 | <= 10 (plan) | dxcc_char, schematic, run G |
| DXCCII Y range (mV) | 286 | 200 | 266 | 183 | >= 150 | dxcc_char, schematic, run G |
| DXCCII supply current (uA) | 210.3 | 208.3 | 207.4 | 215.0 | <= 230 (plan) | dxcc_char, schematic, run G |
| copy-error HD2 (dBc), nominal; worst of four samples | -65.0; -54.3 | -65.0;  | -61.7;  | -66.2;  | <= -60 (plan) | dxcc_lin, schematic, run G |
| vg loop phase margin, worse of filter in circuit and bypassed (deg) | 83.3 | 89.8 | 86.7 | 79.3 | >= 60 | vg_loop, schematic, run G |
| DAC one-code settling; 32-code step to a quarter code (ns) | 215.5; 97.1 | 227.8; 110.5 | 246.0; 118.7 | 188.0; 78.5 | <= 250; <= 500 (review R23) | dac_step, schematic, run G |
| DAC f0 step per code (%) | 1.25 | 1.52 | 0.92 | 1.63 | <= 2 (plan) | dac_step, schematic, run G |
| replica decay constant error (%) | 1.30 | 1.29 | 1.53 | 0.89 | <= 1 (review R5) | replica, schematic, run G |
| run window minus T (ns) | 0.063 | 0.071 | 0.089 | 0.047 | <= 0.75 (plan) | runwin, schematic, run G |
| dump follower drive (uA) | 20.6 | 20.5 | 20.5 | 20.7 | >= 15 | dump, schematic, run G |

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
ends 17.1 us after reset release. The replica's top switches take their gate from a driver that
turns them on over about 15 ns: with the level shifter's 0.3 ns edge their gate charge and the
bottom plates' step lifted m1 and m2 by 0.18 V at every sample edge and drove the folding nodes
to 0.31 V in some ff_cold samples (runs/fold_excursion.rst).

Still open, each with its reason in `signoff/pending`: each conveyor gives 4.9 to 5.9 nA of LP
noise against the 4.5 nA that a 60 dB schematic dynamic range needs (58.2 dB at ss_hot; nine
attempts in runs/lp_noise_conveyor.rst); a calibration transient costs 53,500 to 76,600
iterations against 45,000, the top of that range where a run stopped once and ran again;
ss_cold sample 2 and ff_cold sample 2 stop once on a timestep too small, in or just after the
supply ramp (runs/tran_retried.rst); and the replica's decay constant lies 1.30 to 1.53 % from
R_rep C_rep / 2 against 1 %.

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
benches after its last changes, runs/crossings_4.rst for the replica after its gate driver), f0
and Q against the source capacitance (`make source_cap`), the 30-sample mismatch runs at tt
(commits d083e01 and 2ffb7ee) and ff_cold (commits 3352c72 and 2ffb7ee) (`make mismatch`), and
the attempts on the calibration cost, the retries, the folding nodes at the sample edge and the
conveyor noise. At the crossing of ff transistors, wcs passives and 85 C, which no locked corner
reaches, the DAC's one-code settling reads 253 ns against 250; it stands in `signoff/pending`.
In the 30-sample runs on 2ffb7ee the calibrated code lies two above the static search's code in
4 tt and 7 ff_cold samples, which also stands there.

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, code, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test
    make crossings source_cap mismatch   # records outside CI (runs/)

`make` runs the calibrate bench through `signoff sim`, which exits with status 1 while any of the
bench's rows misses. At tt the bench calibrates three times, without input and with the sensor
driving 10 uA DC and 10 uA peak at 200 kHz. One of its rows misses at tt today, cal_iterations
(59,385 transient iterations against 45,000), so `make` prints the right figures (code 29, f0
1.005 MHz, Q 0.989, LP gain -0.006 dB, 17.1 us, 0.478 mA) and still exits with status 2. On a
fresh clone of commit 5c583a2 with an empty HOME, on an otherwise idle machine, it took 623 s of
wall time, the controller's build included; its three transients run one after another. It was
not timed again after the replica's gate driver, which adds about 4 % to the iterations at tt.

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; while items stand in
`signoff/pending` it ends with SIGNOFF OPEN. CI (`.ci/run`) builds the controller from source, runs
`make test` and then `signoff run` on every configuration in `signoff/`, and prints its wall time
and the CPU time of its children.

## CI budget

CI must land within 120 minutes on a machine that may have only 2 cores. Seconds differ by up to
1.8 times between machines of the same kind for the same work, so the budget is held in
transient iterations, which depend on neither the machine nor its load. The calibrate bench
carries most of CI's CPU time, and its 20 printed counts sum to 1,217,164 in runs G, I and J. The
plan allows that sum to grow at most 1.15 times with the drawn conveyors and 1.3 times with the
extracted core. No cell is drawn yet, so no extraction's cost ratio has been measured; it is
measured on a short ss_cold copy of the calibration before any bench moves onto a drawn cell.

| run | count in one CI run | cost of each |
|---|---|---|
| calibration transient, calibrate bench (4 corners, 16 mismatch samples) | 20 | 53,500 to 65,100 transient iterations where it runs through; in run G ss_cold sample 2 and ff_cold sample 2 stopped in or just after the supply ramp (2.82 and 1.17 us) and ran again at a 5 ns ceiling, 76,648 and 75,664 iterations with the stopped attempt |
| sum of the calibration transients' printed counts, calibrate bench (runs G, I and J) | 20 | 1,217,164 transient iterations, 1.00 times the plan's base for the schematic |
| calibration transient with the sensor driving iin (DC, AC at tt and ss_cold) | 4 | 58,603 to 60,073 transient iterations; none ran again in run G |
| static .ac runs after a calibration, one a code (its code, code 32 and two neighbours), and the sensor's | about 100 | one operating point each |
| supply ramp of the static deck before the searches of thd, noise and overload (4 us) | 12 | about 6,000 transient iterations |
| .ac search of thd, noise and overload, one run a code | 60 | one operating point each |
| thd transient at the searched code (15 us, 2 ns steps, no switching) | 4 | |
| noise at the searched code and two codes either side, with and without 10 uA DC | 40 | |
| overload transient (7 us) | 4 | about 8,000 to 9,500 transient iterations |
| block decks (vg_table to dump, dxcc_lin with four samples at every corner) at every corner, ctrl_reset and both faults | 63 | seconds each |
| whole `.ci/run` on a clean clone, two cores (run G) | 1 | 4,578 s wall, 8,991 s CPU |
| whole `.ci/run` on a clean clone, two cores, on another machine (run I) | 1 | 8,252 s wall, 16,357 s CPU |
| whole `.ci/run` on a clean clone, two cores, on the machine of run I (run J) | 1 | 6,674 s wall, 13,210 s CPU |

Run G is the clean clone of commit 2ffb7ee run as `HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`. It ended SIGNOFF OPEN: every item that failed stands on the pending list, and no
pending row is without a failure. `.ci/run` printed `ci wall time: 4578 s` and `ci children cpu:
8991 s (user 8921 s, system 70 s)`, against the 6,000 s limit on two cores. The other six cores
were not idle: the 30-sample calibrations at ff_cold and then at tt (`make mismatch`'s runs, on
five and four cores) ran beside it for nearly all of it, and a two-core run of the
circuit before the replica's gate driver (run F, clean clone of 8008d5a, with other simulations
on the remaining cores) took 4,444 s wall and 8,722 s CPU against run D's 3,929 s and 7,783 s on
a quieter machine for the same iterations. The replica's gate driver adds 3 to 5 % to the
calibration transients' iterations (59,385 against 57,000 at tt). Run D, the clean clone of
commit 5c583a2, is the record on a quiet machine; its saving over the 7,867 s of commit 73639a2
is the pivot tolerance of the calibration transient (design notes, "Cold corners spent the
transient reordering the matrix").

Run I is the clean clone of commit b3bec02, which changes only the README after 2ffb7ee, run the
same way on another machine with its other six cores idle. It ended SIGNOFF OPEN with exit 0,
and `.ci/run` printed `ci wall time: 8252 s` and `ci children cpu: 16357 s (user 16235 s, system
122 s)`, past 120 minutes. Every calibration transient took exactly as many iterations as in
run G, stopped attempts included, so each iteration cost this machine 1.8 times the CPU time of
run G's. Run J, the clean clone of commit 2c70593 (README, pending list and design review only),
ran the same way on the same machine, again with the other six cores idle, and ended SIGNOFF OPEN
with exit 0 after `ci wall time: 6674 s` and `ci children cpu: 13210 s (user 13106 s, system
104 s)`, with the same summed iterations.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
