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

Figures from the clean-clone `.ci/run` on commit d083e01 (its `signoff run`), each at the named
corner without mismatch unless a sample is named. All are simulated on the schematic: SPICE
netlists with junction areas and estimated wire loads. No layout exists yet and the model is not
built, so no figure comes from an extraction or the model.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| BP f0 after calibration (MHz), bench calibrate | 0.999 | 1.000 | 1.016 | 1.006 | 0.95 to 1.05 | calibrate, schematic, CI d083e01 |
| BP f0, four mismatch samples (MHz) | 1.003, 0.991, 1.008, 1.003 | 1.005, 0.991, 0.997, 1.004 | 1.008, 0.999, 1.005, 1.008 | 1.012, 0.996, 1.001, 1.012 | 0.95 to 1.05 | calibrate, schematic, CI d083e01 |
| BP Q | 0.993 | 0.983 | 1.022 | 0.979 | 0.9 to 1.1 | calibrate, schematic, CI d083e01 |
| BP Q, four mismatch samples | 0.984, 0.994, 0.989, 0.987 | 0.974, 0.985, 0.978, 0.978 | 1.013, 1.021, 1.016, 1.014 | 0.969, 0.981, 0.974, 0.974 | 0.9 to 1.1 | calibrate, schematic, CI d083e01 |
| LP DC gain (dB) | -0.006 | -0.006 | -0.009 | -0.004 | -0.5 to 0.5 | calibrate, schematic, CI d083e01 |
| LP DC gain, four mismatch samples (dB) | -0.218, -0.017, 0.010, 0.142 | -0.209, -0.031, 0.008, 0.127 | -0.208, -0.015, 0.006, 0.132 | -0.226, -0.025, 0.014, 0.147 | -0.5 to 0.5 | calibrate, schematic, CI d083e01 |
| BP peak gain, HP gain at 10 MHz (dB), 2 pF source | -1.02, -1.07 | -1.08, -0.98 | -0.65, -0.78 | -1.25, -1.40 | reported | calibrate, schematic, CI d083e01 |
| calibrated code, and the code whose f0 is nearest 1.00 MHz | 28, 28 | 19, 19 | 56, 54 | 9, 9 | within one code | calibrate, schematic, CI d083e01 |
| BP f0 at the reset code 32 (MHz) | 1.048 | 1.197 | 0.802 | 1.392 | reported | calibrate, schematic, CI d083e01 |
| calibration time after reset release (us) | 23.25 | 23.25 | 23.25 | 23.25 | <= 40 | calibrate, schematic, CI d083e01 |
| VDD current after calibration (mA) | 0.466 | | | | <= 0.8 at tt | calibrate, schematic, CI d083e01 |
| transient iterations of one calibration, all attempts | 106,049 | 158,616 | 68,977 | 160,457 | <= 45,000 (review R13) | calibrate, schematic, CI d083e01 |
| LP THD, 10 uA peak at 200 kHz (dBc), bench thd | -62.1 | -62.0 | -58.0 | -58.8 | <= -40, extracted core | thd, schematic, CI d083e01 |
| LP HD2 and HD3 (dBc) | -63.8, -68.4 | -64.5, -66.2 | -58.4, -76.2 | -73.9, -59.0 | HD2 <= -60 (review R11) | thd, schematic, CI d083e01 |
| dynamic range (dB), bench noise | 58.91 | 59.70 | 58.32 | 59.53 | >= 58, extracted core | noise, schematic, CI d083e01 |
| LP noise of conveyor 1 and 2 (nA) | 5.55, 5.35 | 5.07, 4.89 | 5.81, 5.77 | 5.26, 4.97 | <= 6 each (review R12) | noise, schematic, CI d083e01 |
| X overshoot, 10 mV Y step (%), bench dxcc_step | 0.5 | 0.07 | 0.01 | 3.3 | <= 10 | dxcc_step, schematic, CI d083e01 |
| DXCCII Rx at 1 MHz (ohm), bench dxcc_char | 300 | 259 | 443 | 192 | <= 100 (plan) | dxcc_char, schematic, CI d083e01 |
| DXCCII input noise at 1 MHz (nV/rtHz) | 11.0 | 8.9 | 13.2 | 8.7 | <= 10 (plan) | dxcc_char, schematic, CI d083e01 |
| DXCCII supply current (uA) | 206 | 205 | 203 | 210 | <= 230 (plan) | dxcc_char, schematic, CI d083e01 |
| Zp against -Zn, four mismatch samples (%), bench dxcc_lin | 0.56 to 1.96 | 0.56 to 1.65 | 0.52 to 1.92 | 0.60 to 1.92 | <= 2.33 (0.2 dB, review R16) | dxcc_lin, schematic, CI d083e01 |
| copy-error HD2 (dBc), nominal; worst of four samples at tt | -64.5; -56.6 | -64.9 | -61.9 | -65.4 | <= -60 (plan) | dxcc_lin, schematic, CI d083e01 |
| vg loop phase margin (deg), bench vg_loop | 78.0 | 86.2 | 81.9 | 73.8 | >= 60 | vg_loop, schematic, CI d083e01 |
| dump follower drive (uA), bench dump | 20.6 | 20.5 | 20.5 | 20.7 | >= 15 | dump, schematic, CI d083e01 |
| run window minus T (ns), bench runwin | 0.058 | 0.090 | 0.109 | 0.029 | <= 0.75 (plan) | runwin, schematic, CI d083e01 |
| DAC f0 step per code (%), bench dac_step | 1.25 | 1.52 | 0.92 | 1.63 | <= 2 (plan) | dac_step, schematic, CI d083e01 |

The conveyor was redesigned for noise and matching: every output and copy device has 3 kohm of
rppd in its source and is larger, and the compensation was retuned. The price is Rx (300 ohm at
tt); C1 and C2 recentre the f0 and Q that it moves, and the design notes give the trade. Each
folding node of the conveyors has a clamp that senses it with an NMOS gate, so that an overload
at iin (200 uA for 2 us) moves no folding node by more than 0.3 V and LP is back within 100 nA
2.0 to 2.3 us after it. The filter's resistor gates sit behind a 4 kHz low-pass (vgf), which
keeps the DAC's noise out of R2 when the sensor drives DC. The controller decides in four clock
periods, and the calibration ends 17.1 us after reset release.

Still open, each with its reason in `signoff/pending`: each conveyor gives 5.4 to 5.9 nA of LP
noise against the 4.5 nA that a 60 dB schematic dynamic range needs (58.2 dB at ss_hot; nine
attempts in runs/lp_noise_conveyor.rst); a calibration transient costs 51,000 to 61,000 iterations
against 45,000; two ss_cold mismatch samples stop once on a timestep too small just after the
supply ramp; and there the second conveyor's fb1 falls about 0.3 to 0.4 V, which the clamps do
not hold.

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
the clamps, the gate filter and the decision timing), f0 and Q against the source capacitance
(`make source_cap`), the 30-sample mismatch runs at tt and ff_cold (`make mismatch`), and the
attempts on the calibration cost and the conveyor noise. At the crossing of ff transistors, wcs
passives and 85 C, which no locked corner reaches, the conveyor's Y range reads 98.7 mV against
150 and the DAC's one-code settling 253 ns against 250; both stand in `signoff/pending`.

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, code, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test
    make crossings source_cap mismatch   # records outside CI (runs/)

`make` runs the calibrate bench through `signoff sim`, which exits with status 1 while any of the
bench's rows misses. At tt the bench calibrates three times, without input and with the sensor
driving 10 uA DC and 10 uA peak at 200 kHz. Two of its rows miss at tt today, cal_iterations
(about 56,000 transient iterations against 45,000) and cal_fold_excursion, so `make` prints the
right figures and still exits 1 (MAKE_TIME).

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
| calibration transient, calibrate bench (4 corners, 16 mismatch samples) | 20 | 51,000 to 61,000 transient iterations; two ss_cold samples stop at 2.34 us and run again with the careful step control (CAREFUL_COST) |
| calibration transient with the sensor driving iin (DC, AC at tt and ss_cold) | 4 | as above |
| static .ac runs after a calibration, one a code (its code, code 32 and two neighbours) | 96 | one operating point each |
| supply ramp of the static deck before the searches of thd, noise and overload (4 us) | 12 | about 6,000 transient iterations |
| .ac search of thd, noise and overload, one run a code | 60 | one operating point each |
| thd transient at the searched code (15 us, 2 ns steps, no switching) | 4 | |
| noise at the searched code and two codes either side, with and without 10 uA DC | 40 | |
| overload transient (7 us) | 4 | about 8,000 to 9,500 transient iterations |
| block decks (vg_table to dump, dxcc_lin with four samples at every corner) at every corner, ctrl_reset and both faults | 63 | seconds each |
| whole `.ci/run` on a clean clone of CI_COMMIT, two cores (`taskset -c 0,1`, empty HOME) | 1 | CI_TIMES |

CI_NOTE

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
