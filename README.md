# lieu-chop

lieu-chop is a chopper-stabilized, capacitively coupled biopotential amplifier
(CCIA) for ECG and EEG electrodes, on IHP SG13G2 from one 1.2 V supply. Its
gain of 100 (40 dB) is set by Cin/Cfb. The input chopper moves the electrode
signal to 100 kHz ahead of the input capacitors, the demodulator sits between
the two OTA stages, and a Gm-C DC servo cancels up to +-60 mV of electrode
offset through its own chopper and capacitors. The netlists are hand-written
SPICE on the kit's sg13_lv MOS, cap_cmim and rhigh, sized from gm/ID tables
that the project sweeps in ngspice at each corner.

## 1 Block diagram

```
        CLK --> clockgen --> CH/CHB (4 choppers), P1/P2 (cmfb), SRV (servo)
                                     +------------ Cfb <-- chop_fb <-------------+
 INP -5k-+                           |                                           |
         chop_in --> Cin --> GP/GN --> ota_pair/stage1 --> chop_dm --> stage2+Cc --> OUTP/OUTN
 INN -5k-+                  ^  pseudo_res to VG                       |    ^     |
                            +-- Cdsl <-- chop_srv <-- servo (Gm + OTA-C) <-+    |     |
                                                                   cmfb (SC) <--+
        bias (beta multiplier + start-up) --> every block
```

## 2 Results

The first cut runs as transistors at the typical corner. The table below
gives each row of the specification with the figure of the run that made it.
Every figure is from the schematic netlists, with estimated wire loads, and
none is from an extracted layout yet.

RESULTS_TABLE

Rows still open, and the reason for each, are listed in `signoff/pending`,
which every CI run prints.

## 3 Use

| Command | What it does |
|---|---|
| `make` | Runs the tone testbench of the whole amplifier at typical and prints its gain, THD and power. |
| `make test` | Runs the project's unit tests, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR. |

`make gmid` writes the gm/ID tables to `build/gmid/`, and `make netlists`
types out the two generated netlists, `analog/cap_array.sp` and
`analog/servo.sp`, from their scripts in `scripts/`.

## 4 Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3 with NumPy and pytest, GNU make, and the machine's `signoff`
command, which is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a cell; `ota.sp` and `ccia.sp` hold instances only |
| `bench/` | ngspice testbenches and their shared presets |
| `measure/` | Waveform measurements used by the testbenches, with tests in `tests/` |
| `gmid/` | gm/ID sweep of sg13_lv MOS at each corner |
| `scripts/` | Generators of the regular netlists |
| `signoff/` | Sign-off configuration, the locked limits, and the pending list |
| `doc/` | Design review and design failures |
