# lieu-chop

lieu-chop is a chopper-stabilized, capacitively coupled biopotential amplifier
(CCIA) for ECG and EEG electrodes, on IHP SG13G2 from one 1.2 V supply. Its
gain of 100 (40 dB) is set by Cin/Cfb. The input chopper moves the electrode
signal to 100 kHz ahead of the input capacitors, the demodulator sits between
the two OTA stages, and a Gm-C DC servo cancels up to +-60 mV of electrode
offset through its own chopper and capacitors. The netlists are SPICE on the
kit's sg13_lv MOS, cap_cmim and rhigh, sized from gm/ID tables that the
project sweeps in ngspice at each corner. They are hand-written, except
`analog/cap_array.sp`, which a script types out.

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
from a replica. While HOLD is high, chop_in shorts the Cin plates and holds
them at VCM, so the release of hold steps no common mode onto the summing
nodes. The servo's integrator drives SOP and SON through one class-AB
unity-gain buffer a side, and chop_srv switches on chop_in's phases through
a path whose time constant matches the Cin path's.

## 2 Results

The table below gives each row of the specification and of the project.
The figures come from one `signoff run signoff/ccia.toml` of commit 5771636
on 2026-12-25, except where a row names a `signoff sim` of a later commit.
The later commits take back the servo's held-off cut of 5771636 and keep
ngspice's truncation tolerance in `mismatch`. chop_in, cap_array and
ota_pair are simulated from their C-only extraction, and every other cell
from its schematic with estimated wire loads. No figure comes from the
real-number model, which is not built yet.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Gain at +-50 mV, typical (function_typical) | 39 to 41 dB | 39.90 dB at -50 mV (`signoff sim` of tone, servo of 051ce92), 39.90 dB at +50 mV | met |
| Gain at +-50 mV, every corner (function_corners) | 39 to 41 dB | 39.68 dB (ff_hot) to 39.90 dB (tt) | met |
| Gain (gain) | 39.5 to 40.5 dB | 39.68 dB (ff_hot) to 39.90 dB (tt) | met |
| THD at +-50 mV | at most -60 dB | -75.7 and -81.3 dB at tt, -66.4 at ss_cold, -68.9 at ss_hot, -51.9 at ff_hot | open at ff_hot |
| Power at +-50 mV, tt | at most 30 uW | 13.67 uW | met |
| Noise, 1 Hz to 1 kHz (chopped estimate) | at most 2 uVrms | 1.83 at ss_cold, 1.85 at ss_hot, 1.28 at ff_hot (`signoff sim` of 3049164 and 051ce92); no figure at tt | open at tt |
| Phase margin | at least 55 deg | 89.8 to 90.2 deg | met |
| CM phase margin | at least 45 deg | 80.9 deg at ff_hot (`.ci/run` of 6e953a5); no figure at tt and at the ss corners | open |
| Start-up current | at least 10 nA | 206.8 nA at ss_cold to 628.6 nA at ff_hot | met |
| Start-up time | at most 200 us | 40.8 us at ss_cold (1 us ramp) | met |
| Offset, abs(mean) + 3 sigma, 24 samples | at most 50 uV | samples -1229 to 1345 uV (15 samples, `signoff sim` of 051ce92) | open |
| Ripple, abs(mean) + 3 sigma, 24 samples | at most 50 mVpp | 0.5 to 23.0 mVpp in those samples; 31.58 mVpp at 3 sigma in the `.ci/run` of 6e953a5 | met |
| First-stage gain (project) | at least 46 dB | 49.2 dB at ff_hot to 59.7 dB at tt | met |
| Output drift over the tone window (project) | +-5 mV | -1.1 to 2.5 mV, but 15.5 mV at ff_hot and +50 mV | open at ff_hot |
| Servo step settling (project) | at most 0.5 us | 0.15 us (ff_hot) to 0.41 us (ss_cold); no figure at ss_cold and -50 mV | open at ss_cold |
| Servo baseband noise (project) | at most 0.3 uVrms | 10.1 to 11.7 uVrms | open |
| Second-stage baseband noise (project) | at most 0.3 uVrms | 0.062 at ss_cold, 0.049 at ss_hot, 0.151 at ff_hot; no figure at tt | open at tt |
| Reset release (project) | at most 100 uV | 21.9 uV at tt and +50 mV, 25.6 and 168.4 uV at ss_hot (`signoff sim` of 1a35783) | open at ss_hot |
| Servo polarity (project) | at least 0 1/s | 0.59 (ss_cold) to 2.42 1/s (ff_hot) | met |
| Own LU.b and wide-metal rules | 0 | 0 violations | met |

Every open row, with its reason, is listed in `signoff/pending`, which every
CI run prints. The residue of GP - GN after each chopping edge is 35 to 38
mV at its peak and 400 to 850 mV ns in area, against 175 mV and 2697 mV ns
in the first cut. The drawn cells pass DRC and LVS and their own rows are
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
| `make netlists` | Types out `analog/cap_array.sp` from its script in `scripts/`. |

The run of `.ci/run` on a clean clone of commit 6e953a5 on 2026-12-25 took
49.7 minutes and 312 CPU-minutes (user plus sys) on 8 cores. The benches
have since taken shorter time steps and a shorter servo edge run, and the
feedback-clock fault is caught by the servo polarity row. A `signoff run
signoff/ccia.toml` of commit 5771636 took 27.8 minutes and 182 CPU-minutes,
its three planted faults 4.5 minutes of it. The run of `.ci/run` on a
clean clone of commit cc26575 took 32.6 minutes and 224 CPU-minutes, still
over the 30 minutes and 200 CPU-minutes aimed at.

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
| `scripts/` | Generator of the capacitor array's netlist |
| `signoff/` | Sign-off configurations, the locked limits, and the pending list |
| `crossings/` | The crossing corners, run outside CI |
| `doc/` | Design review, design failures, crossings and pictures of the drawn cells |
