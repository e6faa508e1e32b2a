# letlock-sband-synth

An integer-N charge-pump PLL for a satellite-link radio on IHP SG13G2. It makes
a 2.5 GHz differential local oscillator from a 50 MHz reference (N = 50) with
1.2 V core devices, and at start-up it picks one of 16 VCO capacitor bands by
a binary search before the loop closes. Every analog block is a transistor
schematic of kit devices, the VCO core is drawn in Magic and simulated from
its extraction, the band search is SystemVerilog that runs inside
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

The table below holds the figures of the CI run of `signoff run
signoff/pll.toml` on a clean clone. Every figure is from the schematic
netlists with estimated wire loads (nothing is drawn yet), except the jitter,
which the budget's loop model computes from schematic block runs. Ranges
cover the corners typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C) where the limits name them.

| row | limit | figure | bench, corners |
|---|---|---|---|
| lo_freq_tt | 2500 MHz within 0.25 MHz | 2500.167 MHz | loop_tran, tt |
| lo_freq | 2500 MHz within 0.25 MHz | 2499.997 to 2500.167 MHz; fast 2500.416 MHz, not met | loop_tran, all four |
| cal_cycles | 80 cycles or fewer | 74 | loop_tran, all four |
| cal_vctrl | 0.3 to 0.8 V | 0.485 to 0.569 V | loop_tran, all four |
| lock_cycles | 100 cycles or fewer | 71 | loop_tran, tt |
| power | 12 mW or less | 6.32 mW | loop_tran, tt |
| ref_spur (stretch) | -60 dBc or lower | -73.0 to -65.3 dBc; fast -53.8 dBc | loop_tran, all four |
| band_overlap | 2 or more | 2.66 to 2.80 | vco_bands, all four |
| band_low | 2.40 GHz or lower | 2.200 to 2.217 GHz | vco_bands, all four |
| band_high | 2.60 GHz or higher | 2.731 to 2.889 GHz | vco_bands, all four |
| band_tune_down (project) | one spacing or more | 1.30 to 1.44 spacings | vco_bands, all four |
| band_tune_up (project) | 31.25 MHz or more | 34.7 to 47.5 MHz | vco_bands, all four |
| vco_noise | -108 dBc/Hz or lower | -112.6 dBc/Hz | vco_noise, slow |
| cp_mismatch | 5% or less | 0.046 to 0.075% | cp_dc, all four |
| cp_mismatch_mc | 5% or less, 30 samples | 1.57% worst | cp_dc, tt |
| cp_amp_pm | 45 deg or more | 74.8 to 83.4 deg | cp_stab, all four |
| jitter | 3 ps or less | 0.71 ps | budget, slow (model) |
| vco_tail_margin (project) | 50 mV or more | 92 to 450 mV | vco_op, all four |
| vco_core_current (project) | 2.55 to 3.45 mA | 2.78 to 3.31 mA | vco_op, all four |
| hold_switch_ron (project) | 500 ohm or less | 56 to 304 ohm | hold_ron, all four |
| pfd_reset_width (project) | 150 to 400 ps | 159 to 379 ps | pfd_reset, all four |
| div_ratio_low, div_ratio_high (project) | 50 | 50.000 | div_range, all four |

Each whole-loop run took 23 to 28 minutes on one thread in that CI run.
At fast the loop had not settled by the end of the run, so `lo_freq` stands
in `signoff/pending` with its figure. At typical the first phase
error after the divider restart was -0.15 ns. In the same run the budget's
loop model, with the pump current, Kvco and control-input capacitance that
it simulates, gives a margin of 58 deg at slow, and its largest terms are the pump (0.54 ps) and the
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
Icarus Verilog, Magic, netgen, KLayout with its Python module, Tcl 8.6 with
tcllib, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`).

| command | what it does |
|---|---|
| `make lock` | builds the netlists, the logic and the drawn core, then runs the whole loop at typical and prints its figures |
| `make check` | the test command: builds everything, runs the tcltest suites, then `signoff run` on `signoff/pll.toml` and `signoff/vco_core.toml` |
| `make test` | the tcltest suites alone |
| `make layout` | draws the VCO core with Magic into `build/layout/`, extracts it with `signoff extract`, merges its fingers and prints the tank wiring capacitance |
| `make layout-png` | writes the layout picture `doc/vco_core_layout.png` |
| `make loop-accuracy` | `make lock`, then the same deck with gear, reltol 1e-4 and a 10 ps step limit, and both runs' figures side by side (about two hours) |
| `make crossings` | every bench but `loop_tran` and `lpf_ac` once at the five corner crossings, with a table of their rows |
| `.ci/run` | CI: installs what it needs, runs `make check`, prints the open items, the whole-loop wall time and one count line |

## 5 Files

| folder | content |
|---|---|
| `cells/` | leaf schematics (xschem), the sources of every analog cell |
| `spice/` | the top level `pll_core.spice` |
| `rtl/` | `cal_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, their Tcl post scripts, the command benches `vco_noise` and `budget`, and the scripts of the longer runs |
| `layout/` | Magic script of the VCO core, the finger merge of its extraction, and two KLayout helpers (EXTBlock, picture) |
| `tcl/` | measurements, the Leeson fitter, the loop and jitter arithmetic |
| `tests/` | tcltest suites; `cases/` for inputs the project writes; `faults/` for the planted faults |
| `signoff/` | the two configurations, the locked limits copies and `pending` |
| `doc/` | design review, design notes of each block group |
