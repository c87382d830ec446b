# LATOS

LATOS is the 2.48 GHz carrier source of a body-area-network transmitter in IHP SG13G2. An
inverter-based Pierce oscillator runs on an off-chip FBAR and drives a tuned common-source buffer
whose 5 nH tank feeds the power-amplifier input. At every power-up a small calibrator steps the
buffer's 4-bit capacitor bank toward peak swing. It compares each new envelope with the previous
one twice, straight and with the comparator inputs swapped, so the comparator's offset cancels.
The tank therefore lands on the carrier whatever the corner or the wiring adds.

```
   resonator (off chip)        trim<3:0>
 xi --0.3nH--[ BVD ]--0.3nH-- xo   |
  |                           |    |                     vdd_buf
  +----------[ pierce_osc ]---+----+                        |  5 nH, Q 10
                 | osc                                      |
                 +--||--[ tuned_buffer ]--------------------+-- tank --> PA input (0.4 pF || 2 kohm)
                                 |  code<3:0>      [ cap_bank ]   |
                                 |                               ||
                                 |                      [ env_detector ]
                                 |                               | env
                                 |                 [ track_hold a ]  [ track_hold b ]
                                 |                                \  /
                                 |                            swap crossbar
                                 |                          [ strongarm ] --> dec
                                 +----------- [ latos_cal (SystemVerilog) ] <-- clk 50 MHz, en, rst_n
```

## Results

RESULTS_TABLE

## Running it

The whole-circuit calibration at the typical corner (start-up, 64-clock wait, hill-climb, then
every fixed code in manual mode) prints its figures:

    make calibrate

The tests (pytest on the measurement package, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

Both need the machine's tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`),
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. `.ci/run` installs the Python
packages and the Debian packages it uses, checks that the rest is present, builds everything from
source and runs `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
Until then every unmet row and every part not yet built stands in `signoff/pending` with its
reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written ngspice subcircuits, and the top level `latos.spice` |
| `models/` | off-chip parts: resonator, bondwires, pads, tank coil, PA input |
| `rtl/` | `latos_cal.sv`, the calibration state machine, and its self-checking testbench |
| `benches/` | ngspice testbenches and the scripts that read their raw files |
| `sizing/` | gm/ID tables from the kit's models, and a sizing script for each block |
| `latos/` | the measurement package (raw files, amplitude, tone search) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | plan review, and `doc/notes/` with each design failure, its cause and fix |
