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

RESULTS_TABLE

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
