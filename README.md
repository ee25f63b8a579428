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

RESULTS_TABLE

## Use

Set up and run on a fresh machine (ngspice 45, Icarus 13, the IHP kit under `$PDK_ROOT` and the
`signoff` command are on the machine image):

    make          # calibrates the whole circuit at tt; prints f0, Q, LP gain, calibration time, supply current
    make test     # unit tests of the measurement code, the controller's unit bench and its d_cosim smoke test

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; while items stand in
`signoff/pending` it ends with SIGNOFF OPEN. CI (`.ci/run`) builds the controller from source, runs
`make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block; filter_core and biquad are the levels above |
| benches/ | ngspice decks, and the command bench that calibrates the whole circuit |
| rtl/ | cal_ctrl.sv, its d_cosim wrapper and Makefile |
| signoff/ | biquad.toml, the locked limits and the pending list |
| tests/ | unit tests, test cases and the controller's bench |
| doc/ | design review, design notes |
