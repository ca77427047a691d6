# lieu-chop

lieu-chop is a chopper-stabilized, capacitively coupled biopotential amplifier
(CCIA) for ECG and EEG electrodes, on IHP SG13G2 from one 1.2 V supply. Its
gain of 100 (40 dB) is set by Cin/Cfb. The input chopper moves the electrode
signal to 100 kHz ahead of the input capacitors, the demodulator sits between
the two OTA stages, and a Gm-C DC servo cancels +-50 mV of electrode
offset through its own chopper and capacitors. The netlists are SPICE on the
kit's sg13_lv MOS, cap_cmim and rhigh, sized from gm/ID tables that the
project sweeps in ngspice at each corner. They are hand-written, except
`analog/cap_array.sp`, which a script types out.

## 1 Block diagram

```
        CLK --> clockgen --> CH/CHB (choppers), PS/PX (chop_in), SPS/SPX (chop_srv), P1/P2 (cmfb), SRV (servo)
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
its gain holds at least 51 dB at every corner. Each second-stage driver
string is a short device in saturation over two long ones in triode, so
the stage's gain holds over the whole output swing at 1.08 V. The summing
nodes are biased through PMOS pseudo-resistors of 0.11 to 0.47 Gohm, whose
gate drive comes from a replica. While HOLD is high, chop_in shorts the Cin
plates and holds them at VCM, so the release of hold steps no common mode
onto the summing nodes. The servo divides the currents of a degenerated nA
pair by 2048 in an 8:1 mirror and a three-section MOS ladder, integrates them on five 8 pF
units a side, and drives SOP and SON through one class-AB unity-gain buffer a side,
80 MOS in all. chop_srv switches on copies of chop_in's phase gates, within
0.09 ns of chop_in's edges, through a path whose time constant matches the
Cin path's. While the servo is held off, chop_srv opens and ties the Cdsl
plates to VCM, so the buffers' offsets do not reach the summing nodes.

## 2 Results

The table below gives each row of the specification and of the project.
The figures come from the `.ci/run` of commit ffaa03f on a clean clone on
2026-12-27, whose `signoff run signoff/ccia.toml` ended SIGNOFF OPEN and
whose three cell configurations ended SIGNOFF PASS. chop_in, cap_array and
ota_pair are simulated from their C-only extraction, and every other cell
from its schematic with estimated wire loads. The THD row's figures at the
crossings come from `make crossings-tone` at commit 11c547e on 2026-12-26,
whose netlists are those of ffaa03f. No figure comes from the real-number
model, which is not built yet.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Gain at +-50 mV, typical (function_typical) | 39 to 41 dB | 39.85 dB at -50 and +50 mV | met |
| Gain at +-50 mV, every corner (function_corners) | 39 to 41 dB | 39.63 dB (ss_cold) to 39.88 dB (ff_hot) | met |
| Gain (gain) | 39.5 to 40.5 dB | 39.63 dB (ss_cold) to 39.88 dB (ff_hot) | met |
| THD at +-50 mV | at most -60 dB | -71.7 and -77.2 dB at tt, -63.6 and -66.8 at ss_cold, -67.9 and -71.5 at ss_hot, -62.7 and -63.0 at ff_hot; -60.6 (tt_hot_low) to -78.7 dB at ten crossings, -48.0 and -48.2 at ff_wcs | met at the four locked corners and at the ten other crossings that `make crossings-tone` runs; fails at ff_wcs (listed) |
| Power at +-50 mV, tt | at most 30 uW | 13.19 uW | met |
| Noise, 1 Hz to 1 kHz, chopped estimate (noise) | at most 2 uVrms | 1.46 at tt, 1.76 at ss_cold, 1.79 at ss_hot, 1.27 at ff_hot | met |
| In-band noise total, estimate with the baseband terms (project) | at most 2 uVrms | 10.82 at tt, 10.51 at ss_cold, 11.97 at ss_hot, 12.22 at ff_hot | open |
| Phase margin | at least 55 deg | 90.0 to 90.5 deg | met |
| CM phase margin | at least 45 deg | 81.4 deg (ff_hot) to 83.6 deg (ss_hot) | met |
| Start-up current | at least 10 nA | 206.8 nA at ss_cold to 628.6 nA at ff_hot | met |
| Start-up time | at most 200 us | 40.8 us at ss_cold (1 us ramp) | met |
| Offset, abs(mean) + 3 sigma, 24 samples | at most 50 uV | 2.61 uV (samples from -1.30 to 1.84 uV) | met |
| Ripple, abs(mean) + 3 sigma, 24 samples | at most 50 mVpp | 5.30 mVpp (samples from 0.11 to 5.46 mVpp) | met |
| First-stage gain (project) | at least 46 dB | 51.7 dB at ff_hot to 59.6 dB at tt | met |
| Output drift over the tone window (project) | +-5 mV | -1.86 to 1.85 mV | met |
| Servo step settling (project) | at most 0.5 us | 0.175 us (ff_hot) to 0.43 us (ss_cold) | met |
| Servo baseband noise (project) | at most 0.3 uVrms | 10.36 to 12.15 uVrms | open |
| Second-stage baseband noise (project) | at most 0.3 uVrms | 0.032 at tt, 0.055 at ss_cold, 0.045 at ss_hot, 0.096 at ff_hot | met |
| Reset release (project) | at most 100 uV | 6.13 uV (ff_hot, +50 mV) to 89.3 uV (ff_hot, -50 mV) | met |
| Servo polarity (project) | at least 0 1/s | 1.04 (ss_cold) to 2.69 1/s (ff_hot) | met |
| Own LU.b and wide-metal rules | 0 | 0 violations | met |

The amplifier's noise is its in-band total, 10.5 to 12.2 uVrms over the
corners, because every servo device still sits ahead of chop_srv and its
1/f noise stays in the band. The chopped estimate alone is not the
amplifier's noise. Every open row, with its reason, is listed in
`signoff/pending`, which every CI run prints. The reset-release row still
judges an amplifier that rails with the servo held off (R31 of the design
review). In the same run the residue of GP - GN after each chopping edge
is 32.5 to 38.2 mV at its peak and 355 to 976 mV ns in area, and on the
chip's own bias the servo's Gm is 4.56 pS at ss_cold to 11.6 pS at ff_hot,
which puts the high-pass corner at 0.18 to 0.46 Hz. The figures at the
crossings, with the commit of each run, are in `doc/crossings.rst`.

The drawn cells pass DRC and LVS, and each is judged on figures that its
extraction moves. The following table gives their rows at the four corners,
from the same run.

| Cell | Row | Limit | Figure |
|---|---|---|---|
| chop_in | On-resistance at VCM | at most 5 kohm | 0.80 to 3.24 kohm |
| chop_in | Edge feedthrough, OP less ON | +-0.3 fF | -0.093 to 0.093 fF |
| chop_in | Edge feedthrough onto OP or ON | at most 5 fF | 1.41 to 3.41 fF |
| chop_in | Plate load | at most 40 fF | 29.6 to 31.6 fF |
| cap_array | Cin/Cfb as a gain | 40.07 to 40.27 dB | 40.12 to 40.15 dB |
| cap_array | Cin match, GP less GN | +-0.3 % | -0.0005 % |
| cap_array | Own load, GP less GN | +-3 fF | 0.65 fF |
| ota_pair | gm1 at 2 uA tails | 24.8 to 80 uS | 39.9 to 49.8 uS |
| ota_pair | Gate load on GP or GN | at most 1150 fF | 972 to 1044 fF |
| ota_pair | Gate load, GP less GN | +-1 fF | -0.19 fF |

## 3 Use

The make targets are given in the following table.

| Command | What it does |
|---|---|
| `make` | Runs the tone testbench of the whole amplifier at typical and prints its figures. |
| `make test` | Runs the unit tests, draws the core, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR. |
| `make layout` | Draws chop_in, cap_array and ota_pair into `build/gds/` with `layout/draw.py`. |
| `make images` | Writes the PNG pictures of the drawn cells in `doc/`. |
| `make crossings` | Runs each block's shortest testbench at the crossing corners of `crossings/ccia.toml`, outside CI. The figures are in `doc/crossings.rst`. |
| `make crossings-tone` | Runs the tone testbench at eleven crossings of process, supply, temperature and passives, outside CI. The figures are in `doc/crossings.rst`. |
| `make gmid` | Writes the gm/ID tables to `build/gmid/`. |
| `make netlists` | Types out `analog/cap_array.sp` from its script in `scripts/`. |

The run of `.ci/run` on a clean clone of commit ffaa03f on 2026-12-27, with
an empty HOME, took 33.5 minutes and 231.7 CPU-minutes (user plus sys) on 8
cores, against the 30 minutes and 200 CPU-minutes aimed at, and the same
run of dd9a673, whose later changes are text alone, took 34.5 minutes and
241.9 CPU-minutes with the same figures. In the run of ffaa03f each of the
eight tone runs took about 8.5 minutes, and each of the 24 mismatch samples
2.5 to 3.9 minutes. The same netlists took 57.6 minutes and 402 CPU-minutes
in the run of bfc09c0 on 2026-12-26, so the machine's speed moves the time
by nearly a factor of two. The runs before the second stage's driver
strings were mended took 26.8 to 29.3 minutes and 186.4 to 204.8 CPU-
minutes.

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
| `layout/` | The drawing script of the core, its PCell helper, the own rules check, the centroid reader and the picture script |
| `gmid/` | gm/ID sweep of sg13_lv MOS at each corner |
| `scripts/` | Generator of the capacitor array's netlist |
| `signoff/` | Sign-off configurations, the locked limits, and the pending list |
| `crossings/` | The crossing corners, run outside CI |
| `doc/` | Design review, design failures, crossings and pictures of the drawn cells |
