# ostinato-biquad

A self-tuning current-mode universal biquad for the current input of a microcontroller's SAR ADC,
on IHP SG13G2. The filter has its centre frequency at 1.00 MHz with Q = 1 and gives LP, BP and HP
current outputs. Two dual-X current conveyors (DXCCII) drive two NMOS triode resistors between
their balanced Xp and Xn terminals, so the even-order terms of each resistor cancel. At start-up
a SAR controller sets the resistors' shared gate voltage until a replica time constant matches
the 4 MHz clock.

```
 iin ->+-- n1 --> Y  dxcc 1  Xp --R1a--m1--R1b-- Xn      Zo1 -> ibp
       |                     Zn1, Zn2 -> n1    Zp1 -> n2
      C1 (to ihp)
               n2 --> Y  dxcc 2  Xp --R2a--m2--R2b-- Xn  Zp2 -> ilp
               |
              C2
 vref -> dac (rppd string on a VT-tracking diode, 6-bit PMOS tree, Miller buffer) -> vg -> all gates
 replica (4 halves, Ca, Cb, kick divider) samples m1, m2 -> comparator -> cal_ctrl (SystemVerilog)
```

## Results

Figures from `.ci/run` (its `signoff run signoff/biquad.toml`) on a clean clone of this design,
each at the named corner without mismatch unless a sample is named, and from `signoff sim` of the
same benches. All are simulated on the schematic.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| BP f0 after calibration (MHz), bench calibrate | 1.017 | 1.022 | 1.018 | 1.015 | 0.95 to 1.05 |
| BP f0, four mismatch samples (MHz) | 1.032, 0.976, none, 1.017 | none, 0.979, 1.006, none | 1.025, 0.989, 1.012, 1.012 | 1.032, none, none, none | 0.95 to 1.05 |
| BP Q | 1.003 | 0.996 | 1.013 | 0.994 | 0.9 to 1.1 |
| LP DC gain (dB) | -0.005 | -0.006 | -0.004 | -0.007 | -0.5 to 0.5 |
| final code, margin to the ends | 29 | 20 | 56, 7 | 9 | margin >= 4 |
| BP f0 at the reset code 32 (MHz) | 1.054 | 1.202 | 0.808 | 1.398 | reported |
| calibration time after reset release (us) | 23.25 | 23.25 | 23.25 | 23.25 | <= 40 |
| VDD current after calibration (mA) | 0.486 | | | | <= 0.8 at tt |
| CPU time of one calibration transient (s) | 564 | 1698 | 533 | 916 | <= 180 (design review) |
| LP THD, 10 uA peak at 200 kHz (dBc), bench thd | -42.4 | -42.3 | -46.3 | -38.2 | <= -40, extracted core |
| dynamic range (dB), bench noise | 52.9 | 53.2 | 52.9 | 53.1 | >= 58, extracted core |
| vg loop phase margin (deg), bench vg_loop | 78.0 | 86.2 | 81.8 | 73.8 | >= 60 |
| X overshoot, 10 mV Y step (%), bench dxcc_step | 13.3 | 5.4 | 7.1 | 21.0 | <= 10 |
| DXCCII Rx at 1 MHz (ohm), bench dxcc_char | 116 | 99.7 | 172 | 74 | <= 100 (plan) |
| DXCCII input noise at 1 MHz (nV/rtHz) | 11.0 | 8.9 | 13.1 | 8.7 | <= 10 (plan) |
| run window minus T (ns), bench runwin | 0.058 | 0.090 | 0.109 | 0.029 | <= 0.75 (plan) |
| DAC f0 step per code (%), bench dac_step | 1.25 | 1.52 | 0.92 | 1.63 | <= 2 (plan) |

THD and dynamic range come from the second (static) decks of the thd and noise benches, run at each
corner's calibrated code. The LP noise splits as 11 nA from each conveyor, 1.8 to 2.4 nA from the
resistors and 0.5 to 0.6 nA from vcm.

A mismatch sample marked none gave no figure: its static run after calibration found no
operating point (gmin stepping, source stepping and the transient fallback all failed). The THD
and dynamic-range rows count only on the extracted core, which is not drawn yet, so both stay
open whatever the schematic gives.

Every figure in the table is simulated on the schematic (SPICE netlists with junction areas and
estimated wire loads; no layout exists yet). None comes from the model, which is not built yet.
Rows still open stand in `signoff/pending` with their reasons.

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; while items stand in
`signoff/pending` it ends with SIGNOFF OPEN. CI (`.ci/run`) builds the controller from source, runs
`make test` and then `signoff run` on every configuration in `signoff/`.

CI takes far longer than its 30-minute aim. The clean-clone run on 8 cores behind the table had
finished 14 of its 28 calibration transients after 40 minutes and was still running, in the thd
and noise benches of the cold corners, after 60; a whole run is not recorded yet. The transients (4 corners, 16 mismatch samples, and one inside
each thd and noise run) take 465 to 592 s of CPU at tt and ss_hot, 916 s at ff_cold and 1698 s
at ss_cold, so a whole run should take about 100 minutes, inside CI's 120-minute limit.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
