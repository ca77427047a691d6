# lieu-chop

lieu-chop is a chopper-stabilized, capacitively coupled biopotential amplifier
(CCIA) for ECG and EEG electrodes, on IHP SG13G2 from one 1.2 V supply. Its
gain of 100 (40 dB) is set by Cin/Cfb. The input chopper moves the electrode
signal to 100 kHz ahead of the input capacitors, the demodulator sits between
the two OTA stages, and a Gm-C DC servo cancels up to +-60 mV of electrode
offset through its own chopper and capacitors. The netlists are SPICE on the
kit's sg13_lv MOS, cap_cmim and rhigh, sized from gm/ID tables that the
project sweeps in ngspice at each corner. They are hand-written, except
`analog/cap_array.sp` and `analog/servo.sp`, which scripts type out.

## 1 Block diagram

```
        CLK --> clockgen --> CH/CHB (choppers), PS/PX (chop_in, chop_srv), P1/P2 (cmfb), SRV (servo)
                                     +------------ Cfb <-- chop_fb <--------------------+
 INP -5k-+                           |                                                  |
         chop_in --> Cin --> GP/GN --> ota_pair + cascodes --> chop_dm --> stage2+Cc --> OUTP/OUTN
 INN -5k-+                  ^  pseudo_res to VG (replica-biased)                |    ^     |
                            +-- Cdsl <-- chop_srv <-- buffers <-- servo (Gm + OTA-C) <-+    |
                                                                      cmfb (SC) <-------+
        bias (beta multiplier + start-up) --> every block
```

The first stage is a current-reuse pair whose NMOS half drains into
cascodes, with capacitors across the PMOS pair's gate-drain capacitance, so
its gain holds at least 49 dB at every corner. The summing nodes are biased
through PMOS pseudo-resistors of 0.11 to 0.47 Gohm, whose gate drive comes
from a replica. The servo's integrator drives SOP and SON through one
class-AB unity-gain buffer a side, and chop_srv switches on chop_in's phases
through a path whose time constant matches the Cin path's.

## 2 Results

The table below gives each row of the specification and of the project with
the figures of one run of `.ci/run` on a clean clone of commit 6e953a5 on
2026-12-25. chop_in, cap_array and ota_pair are simulated from their
C-only extraction, and every other cell from its schematic with estimated
wire loads. No figure comes from the real-number model, which is not built
yet.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Gain at +-50 mV, typical (function_typical) | 39 to 41 dB | 39.90 dB at -50 mV, 39.90 dB at +50 mV | met |
| Gain at +-50 mV, every corner (function_corners) | 39 to 41 dB | 39.68 dB (ff_hot) to 39.90 dB (tt) | met |
| Gain (gain) | 39.5 to 40.5 dB | 39.68 dB (ff_hot) to 39.90 dB (tt) | met |
| THD at +-50 mV | at most -60 dB | -75.7 to -80.6 dB at tt, -66.8 at ss_cold, -68.9 at ss_hot, -51.9 at ff_hot | open at ff_hot |
| Power at +-50 mV, tt | at most 30 uW | 14.07 uW | met |
| Noise, 1 Hz to 1 kHz (chopped estimate) | at most 2 uVrms | 2.39 at ss_cold, 2.42 at ss_hot, 1.73 at ff_hot; no figure at tt | open |
| Phase margin | at least 55 deg | 89.8 to 90.2 deg (fc 4.28 kHz at ss_cold, 10.8 kHz at ff_hot) | met |
| CM phase margin | at least 45 deg | 80.9 deg at ff_hot; no figure at tt, ss_cold, ss_hot | open |
| Start-up current | at least 10 nA | 206.8 nA at ss_cold to 628.6 nA at ff_hot | met |
| Start-up time | at most 200 us | 40.8 us at ss_cold (1 us ramp) | met |
| Offset, abs(mean) + 3 sigma, 24 samples | at most 50 uV | 3245 uV (sigma about 1.08 mV) | open |
| Ripple, abs(mean) + 3 sigma, 24 samples | at most 50 mVpp | 31.58 mVpp (mean 12.4 mVpp) | met |
| First-stage gain (project) | at least 46 dB | 49.2 dB at ff_hot to 59.7 dB at tt | met |
| Output drift over the tone window (project) | +-5 mV | -1.05 to 2.45 mV, but 15.4 mV at ff_hot and +50 mV | open at ff_hot |
| Servo step settling (project) | at most 0.5 us | 0.15 us (ff_hot) to 0.41 us (ss_cold); no figure at ss_cold and -50 mV | open at ss_cold |
| Servo baseband noise (project) | at most 0.3 uVrms | 10.1 to 11.7 uVrms; no figure at tt | open |
| Second-stage baseband noise (project) | at most 0.3 uVrms | 0.14 at ss_cold, 0.29 at ss_hot, 2.70 at ff_hot; no figure at tt | open |
| Reset release (project) | at most 100 uV | 27.3 to 282.7 uV | open |
| Servo polarity (project) | at least 0 1/s | 0.62 (ss_cold) to 2.43 1/s (ff_hot) | met |
| Own LU.b and wide-metal rules | 0 | 0 violations | met |

Every open row, with its reason, is listed in `signoff/pending`, which every
CI run prints. The residue of GP - GN after each chopping edge fell from a
175 mV peak and 2697 mV ns of area in the first cut to 33 to 38 mV and 408
to 847 mV ns. In the same run the drawn cells pass DRC and LVS and their own rows are
met at every corner: chop_in's on-resistance is at most 3.24 kohm,
cap_array's Cin/Cfb is 40.17 dB on the extraction, and ota_pair's gm1 is
at least 39.8 uS.

## 3 Use

The make targets are given in the following table.

| Command | What it does |
|---|---|
| `make` | Runs the tone testbench of the whole amplifier at typical and prints its figures. |
| `make test` | Runs the unit tests, draws the core, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR. |
| `make layout` | Draws chop_in, cap_array and ota_pair into `build/gds/` with `layout/draw.py`. |
| `make images` | Writes the PNG pictures of the drawn cells in `doc/`. |
| `make crossings` | Runs each block's shortest testbench at the crossing corners of `crossings/ccia.toml`, outside CI. The figures are in `doc/crossings.rst`. |
| `make gmid` | Writes the gm/ID tables to `build/gmid/`. |
| `make netlists` | Types out `analog/cap_array.sp`, `analog/servo.sp` and `bench/servo_open.inc` from their scripts in `scripts/`. |

CI is over the 30 minutes and 200 CPU-minutes aimed at. The run of `.ci/run`
on a clean clone of commit 6e953a5 on 2026-12-25 took 49.7 minutes and
312 CPU-minutes (user plus sys) on 8 cores. Its spec check took 37.6
minutes and the three planted faults 11.3 minutes, and every fault was
caught. The eight 1.2 ms tone runs take about 12 minutes each and the 24
mismatch samples about 4 minutes each, and the servo still holds about
170 MOS.

## 4 Tools

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`,
KLayout with the kit's PCells, Python 3 with NumPy, pytest and gdstk, GNU
make, and the machine's `signoff` command, which is the project's sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list.

## 5 Layout of the repository

The folders are given in the following table.

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a cell; `ota.sp` and `ccia.sp` hold instances only |
| `bench/` | ngspice testbenches and their shared presets |
| `measure/` | Waveform measurements used by the testbenches, with tests in `tests/` |
| `layout/` | The drawing script of the core, its PCell helper, the own rules check and the picture script |
| `gmid/` | gm/ID sweep of sg13_lv MOS at each corner |
| `scripts/` | Generators of the regular netlists |
| `signoff/` | Sign-off configurations, the locked limits, and the pending list |
| `crossings/` | The crossing corners, run outside CI |
| `doc/` | Design review, design failures, crossings and pictures of the drawn cells |
