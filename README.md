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

The table below holds the figures of a `.ci/run` on a clean clone of commit
ed4bceb with an empty HOME (`signoff run signoff/pll.toml`). The VCO core is
simulated from its drawn layout's merged extraction (`make layout`) in every
bench; every other block is a schematic netlist with estimated wire loads.
signoff's own table calls the rows "schematic" because the configuration is
of kind models. The jitter is the budget's loop model built from those
block runs. Ranges cover the corners typical (tt, 1.20 V, 27 C), slow (ss,
1.08 V, 85 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C) where
the limits name them.

| row | limit | figure | bench, corners |
|---|---|---|---|
| lo_freq_tt | 2500 MHz within 0.25 MHz | 2500.008 MHz | loop_tran, tt |
| lo_freq | 2500 MHz within 0.25 MHz | 2499.963 to 2500.042 MHz | loop_tran, all four |
| cal_cycles | 80 cycles or fewer | 74 | loop_tran, all four |
| cal_vctrl | 0.3 to 0.8 V | 0.435 to 0.649 V | loop_tran, all four |
| lock_cycles | 100 cycles or fewer | 57 | loop_tran, tt |
| power | 12 mW or less | 6.25 mW | loop_tran, tt |
| ref_spur (stretch) | -60 dBc or lower | -83.3 to -71.6 dBc | loop_tran, all four |
| band_overlap | 2 or more | 3.01 to 3.38 | vco_bands, all four, extracted core |
| band_low | 2.40 GHz or lower | 2.214 to 2.231 GHz | vco_bands, all four, extracted core |
| band_high | 2.60 GHz or higher | 2.693 to 2.831 GHz | vco_bands, all four, extracted core |
| band_tune_down (project) | one spacing or more | 1.52 to 1.70 spacings | vco_bands, all four, extracted core |
| band_tune_up (project) | 31.25 MHz or more | 35.7 to 43.9 MHz | vco_bands, all four, extracted core |
| vco_noise | -108 dBc/Hz or lower | -113.5 dBc/Hz | vco_noise, slow, extracted core |
| vco_noise_extracted | -108 dBc/Hz or lower | -113.5 dBc/Hz | vco_noise in `signoff/vco_core.toml`, slow, extracted core |
| cp_mismatch | 5% or less | 0.048 to 0.075% | cp_dc, all four |
| cp_mismatch_mc | 5% or less, 30 samples | 1.78% worst | cp_dc, tt |
| cp_amp_pm | 45 deg or more | 86.3 to 94.5 deg | cp_stab, all four |
| follower_pm (project) | 45 deg or more | 85.4 to 91.5 deg | cp_stab, all four |
| cp_gain_error (project) | 10% or less | 7.2 to 9.8%; fast 13.8%, not met | cp_charge, all four |
| cp_zero_charge (project) | 3 fC or less | 0.64 to 2.94 fC; slow 3.27 fC, not met | cp_charge, all four |
| cp_gain_error_mc, cp_zero_charge_mc (project) | as above, 30 samples | up to 27.4% and 6.57 fC, not met | cp_charge, tt |
| jitter | 3 ps or less | 0.67 ps | budget, slow (model) |
| vco_tail_margin (project) | 50 mV or more | 100 to 459 mV | vco_op, all four, extracted core |
| vco_core_current (project) | 2.55 to 3.45 mA | 2.69 to 3.16 mA | vco_op, all four, extracted core |
| vco_start (project) | 100 ns or less | 4.9 to 8.5 ns | vco_op, all four, extracted core |
| hold_switch_ron (project) | 500 ohm or less | 56 to 304 ohm | hold_ron, all four |
| pfd_reset_width (project) | 150 to 400 ps | 160 to 381 ps | pfd_reset, all four |
| div_ratio_low, div_ratio_high (project) | 50 | 50.000 | div_range, all four |

The drawn core passes DRC and LVS in `signoff run signoff/vco_core.toml`,
which ended SIGNOFF PASS with its planted layout fault caught. In the same
CI run `loop_tran`, now with a 10 ps step limit, took 48.2 minutes at
typical, 46.8 at slow, 48.1 at cold and 48.3 at fast, and the whole
`.ci/run` took 51 minutes. The first phase error after the divider restart
was 0.24 to 0.45 ns. The planted pump fault cannot show a catch while
`cp_gain_error` misses at fast, so it stands in `signoff/pending` with the
pump rows. The model rows, the logic bench and flow, and their two planted
faults are not built yet. The datasheet-only benches `vco_push` and
`bank_step` have no rows, so `signoff run` does not run them; their
figures are hand runs of `signoff sim` in the VCO notes and the design
review.

## 3 Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in `signoff/pll.limits.toml` and `signoff/vco_core.limits.toml`. Only a last line of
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
| `make loop-accuracy` | `make lock`, then the same deck with a 5 ps step limit, and both runs' figures side by side (about two hours) |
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
