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

The first cut runs as transistors at every corner. The table below gives
each row of the specification with the figures of the sign-off run of
2026-12-25 (`signoff run signoff/ccia.toml` on the schematic netlists with
estimated wire loads). No figure is from an extracted layout or from the
model yet.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| Gain, 50 mV offset (function_typical) | 39 to 41 dB | 39.75 dB at -50 mV, 39.67 dB at +50 mV | tt | met |
| Gain, 50 mV offset (function_corners) | 39 to 41 dB | 34.59 dB at ss_cold, 38.44 dB at ff_hot, 39.42 dB at ss_hot | all | open |
| Gain, no offset | 39.5 to 40.5 dB | 39.65 dB at tt, 39.47 at ss_cold, 39.46 at ss_hot, 38.50 at ff_hot | all | open |
| THD, 50 mV offset | at most -60 dB | -43.5 dB at tt, -19.2 dB at ss_cold | all | open |
| Power | at most 30 uW | 8.39 uW (no offset) | tt | met |
| Noise, 1 Hz to 1 kHz (chopped estimate) | at most 2 uVrms | 1.62 uVrms at tt (1.68 with the electrodes), 1.95 at ss_hot; no figure at ff_hot | all | open |
| Phase margin | at least 55 deg | 90.96 deg at tt (fc 6.55 kHz), 91.00 deg at ss_cold (fc 4.32 kHz) | all | met |
| CM phase margin | at least 45 deg | 80.95 deg at ff_hot, 81.48 deg at tt | all | met |
| Start-up current | at least 10 nA | 206.8 nA at ss_cold, 335.6 nA at tt | all | met |
| Start-up time | at most 200 us | 40.8 us at ss_cold, 24.0 us at tt (1 us ramp) | all | met |
| Offset, abs(mean) + 3 sigma | at most 50 uV | 126 uV over 24 samples | tt | open |
| Ripple, abs(mean) + 3 sigma | at most 50 mVpp | 19.6 mVpp over 24 samples | tt | met |
| Reset release (own row) | at most 100 uV | 7.19 uV at -50 mV, 7.15 uV at +50 mV | tt | met |
| Servo polarity (own row) | at least 0 1/s | 0.895 1/s | tt | met |

Every open row, and the reason for each, is listed in `signoff/pending`,
which every CI run prints. The worst corner is given where a row is open.
The servo's baseband noise (4.5 uVrms at tt) is outside the chopped
estimate and stays an open design finding.

## 3 Use

| Command | What it does |
|---|---|
| `make` | Runs the tone testbench of the whole amplifier at typical and prints its gain, THD and power. |
| `make test` | Runs the project's unit tests, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR. |

CI takes longer than the 40 minutes aimed at. Three runs on clean clones
on 2026-12-25 took 47, 41.5 and 59.5 minutes on 8 cores. The spec check
took 37, 29 and 44 minutes, most of it in the twelve 1.2 ms tone runs, and
the planted faults took 10, 12 and 16 minutes more for two tone runs and a
polarity run. In `signoff sim` runs of 2026-12-25, a step limit of 100 ns
(at tt, ss_cold and ff_hot) or 200 ns (at tt and ss_cold) in place of 50 ns
gave the same tone figures within 0.01 dB but no shorter run. A 100 us run
of the tone deck at tt with ngspice's `rusage` shows where the time goes.
It takes about four Newton iterations a time point at 1.7 ms each, and most
time points fall around the chopping edges.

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
