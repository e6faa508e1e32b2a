# letlock-sband-synth

An integer-N charge-pump PLL for a satellite-link radio on IHP SG13G2. It makes
a 2.5 GHz differential local oscillator from a 50 MHz reference (N = 50) with
1.2 V core devices, and at start-up it picks one of 16 VCO capacitor bands by
a binary search before the loop closes. Every analog block is a transistor
schematic of kit devices, the band search is SystemVerilog that runs inside
ngspice through d_cosim, and the phase noise is an estimate from a superposed
budget of each block's `.noise` spectrum.

## 1 Block diagram

```
 ref_in ─► refbuf ─► pfd ─► cp ─► lpf ─┬─► vctrl ─► vco_core + vco_ind ─► vco_buf ─► lo_p, lo_n
                      ▲                │ vhold (vcal, 0.55 V)                │
                      │                                                      ▼
                      └──── div5 ◄──── div5 ◄──── cml2cmos ◄──── div2 ◄──────┘
                            (fb)         │ div10 (250 MHz)
                                         ▼
            ref_ck ─────────────► cal_ctrl (SystemVerilog) ─► band[3:0], hold, div_rst
```

## 2 Results

The table below holds the figures measured so far. Every figure is from the
schematic netlists with estimated wire loads (nothing is drawn yet) and names
the run that made it: `signoff sim signoff/pll.toml BENCH --corner CORNER`
during design, where the corner is typical (tt, 1.20 V, 27 C), slow (ss,
1.08 V, 85 C), cold (ss, 1.08 V, -40 C) or fast (ff, 1.32 V, -40 C). The CI
run prints every row at every corner that the limits name.

| row | limit | figure | run |
|---|---|---|---|
| lo_freq_tt | 2500 MHz within 0.25 MHz | 2500.17 MHz | loop_tran, tt, schematic |
| cal_cycles | 80 cycles or fewer | 74 | loop_tran, tt, schematic |
| cal_vctrl | 0.3 to 0.8 V | 0.530 V (band 6) | loop_tran, tt, schematic |
| lock_cycles | 100 cycles or fewer | 71 | loop_tran, tt, schematic |
| power | 12 mW or less | 6.32 mW | loop_tran, tt, schematic |
| ref_spur (stretch) | -60 dBc or lower | -73.0 dBc | loop_tran, tt, schematic |
| band_overlap | 2 or more | 2.66 to 2.80 | vco_bands, all four corners, schematic |
| band_low | 2.40 GHz or lower | 2.200 to 2.217 GHz | vco_bands, all four corners, schematic |
| band_high | 2.60 GHz or higher | 2.731 to 2.889 GHz | vco_bands, all four corners, schematic |
| band_tune_down (project) | one spacing or more | 1.30 to 1.44 spacings | vco_bands, all four corners, schematic |
| band_tune_up (project) | 31.25 MHz or more | 34.7 to 47.5 MHz | vco_bands, all four corners, schematic |
| vco_noise | -108 dBc/Hz or lower at slow | -112.6 dBc/Hz | vco_noise, slow, schematic |
| cp_mismatch | 5% or less | 0.046 to 0.075% | cp_dc, all four corners, schematic |
| cp_mismatch_mc | 5% or less, 30 samples | 1.57% | cp_dc, tt, 30 mismatch samples, schematic |
| cp_amp_pm | 45 deg or more | 74.8 to 83.4 deg | cp_stab, all four corners, schematic |
| jitter | 3 ps or less at slow | 0.71 ps | budget, slow, model (loop arithmetic) on schematic block runs |

The whole-loop run at typical took 30 minutes on one thread. A hand run of
the same deck at cold calibrated in 74 cycles to band 7, locked in 88
cycles at 0.485 V and 2500.02 MHz, and took 28 minutes. Its first phase
error after the divider restart was -0.15 ns. The budget's loop margin with
the pump current, Kvco and control-input capacitance that it measures is
58 deg at slow, and its largest terms are the pump (0.54 ps) and the
reference path (0.28 ps). The model rows, the logic bench and flow, the
layout and the planted faults are not built yet and stand in
`signoff/pending`.

## 3 Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in `signoff/pll.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending`
the verdict is `SIGNOFF OPEN`, which is not a sign-off. The pending list gives
each open row with its reason and best figure.

## 4 Use

The tools are the ones on this machine: xschem, ngspice 45 with d_cosim,
Icarus Verilog, Tcl 8.6 with tcllib, GNU make, and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`).

| command | what it does |
|---|---|
| `make lock` | builds the netlists and the logic, then runs the whole loop at typical and prints its figures |
| `make check` | the test command: builds everything, runs the tcltest suites, then `signoff run signoff/pll.toml` |
| `make test` | the tcltest suites alone |
| `make schematics` | writes the leaf schematics and the band bench again from `gen/` |
| `.ci/run` | CI: installs what it needs, runs `make check`, prints the open items, the whole-loop wall time and one count line |

## 5 Files

| folder | content |
|---|---|
| `cells/` | leaf schematics (xschem), generated from the device lists in `gen/` |
| `gen/` | device lists with each size's reason, and the schematic writer |
| `spice/` | the top level `pll_core.spice` |
| `rtl/` | `cal_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, their Tcl post scripts, and the command benches `vco_noise` and `budget` |
| `tcl/` | measurements, the Leeson fitter, the loop and jitter arithmetic |
| `tests/` | tcltest suites; `cases/` for inputs the project writes |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, design notes of each block group |
