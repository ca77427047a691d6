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
none is from an extracted layout or the model yet. A complete sign-off run has
not finished yet, so no row is closed at every corner.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Gain, 50 mV offset (function_typical) | 39 to 41 dB | 39.74 dB at -50 mV; the +50 mV run stops at a chopping edge | tt | tone, signoff run of 2026-12-24 (stopped before its end) |
| Gain, no offset | 39.5 to 40.5 dB | 39.65 dB | tt | tone, signoff sim at tt, 1.5 ms version of the bench |
| THD, 50 mV offset | at most -60 dB | -43.5 dB | tt | tone, signoff run of 2026-12-24 |
| Power | at most 30 uW | 8.3 uW | tt | tone, signoff run of 2026-12-24 |
| Noise, 1 Hz to 1 kHz (estimate) | at most 2 uVrms | 1.55 uVrms (1.61 with the electrodes) | tt | noise, signoff run of 2026-12-24 |
| Phase margin | at least 55 deg | 91.0 deg, fc 6.55 kHz | tt | loop, signoff sim at tt |
| CM phase margin | at least 45 deg | 81.5 deg | tt | cmloop, scratch configuration at tt |
| Start-up current | at least 10 nA | 336 nA | tt | startup, signoff sim at tt |
| Start-up time | at most 200 us | 24 us (1 us ramp) | tt | startup, signoff sim at tt |
| Offset, abs(mean) + 3 sigma | at most 50 uV | samples from -61 to 59 uV | tt | mismatch, 10 samples of a signoff run of 2026-12-24 |
| Ripple, abs(mean) + 3 sigma | at most 50 mVpp | samples from 2.9 to 19.4 mVpp | tt | mismatch, 10 samples of a signoff run of 2026-12-24 |
| Reset release (own row) | at most 100 uV | 4.9 uV at +50 mV | tt | release, signoff sim at tt |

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
