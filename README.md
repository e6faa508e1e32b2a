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

The datasheet, `doc/datasheet.rst`, holds every figure with the run that
made it and says whether it comes from the extracted VCO core, a schematic
or the loop model, together with the calibration sequence, the phase-noise
budget, supply pushing, area, plots and the open items. The design notes of
each block group are in `doc/notes/`, and the design review with the cover
of each finding in `doc/design_review.rst`.

A `.ci/run` on a clean clone of commit 7981eee with an empty HOME passed in
55 minutes on eight cores, with 291.9 minutes of CPU time (280 tests
passed, none failed), while `make crossings` shared the machine.
`signoff run signoff/pll.toml` ended `SIGNOFF OPEN`, with the rows of the
datasheet's open items pending (the pump's two mismatch rows, VCO pushing
at 50 MHz and the model's agreement goal) and its three planted faults
caught, and `signoff run signoff/vco_core.toml` ended `SIGNOFF PASS`. The
whole loop runs on a packaged supply (a bond wire and the `decap` cell),
and `loop_tran` took 42.4, 41.7, 42.5 and 43.9 minutes at tt, slow, cold and fast. The
datasheet's figures come from that run. A last clean-clone run at commit
aa56a81, alone on the machine, gave the same figures, green in 51 minutes
with 282.8 CPU minutes.

## 3 Sign-off

The project needs the `signoff` command, which judges every bench against the
locked limits in `signoff/pll.limits.toml` and `signoff/vco_core.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. While rows or parts stand in `signoff/pending`
the verdict is `SIGNOFF OPEN`, which is not a sign-off. The pending list gives
each open row with its reason and best figure.

## 4 Use

The tools are the ones on this machine: xschem, ngspice 45 with d_cosim,
Icarus Verilog, Magic, netgen, KLayout with its Python module, Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), Tcl 8.6 with tcllib, GNU make, gnuplot (Debian
`gnuplot-nox`, for the plots only), and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`).

| command | what it does |
|---|---|
| `make lock` | builds the netlists, the logic and the drawn core, then runs the whole loop at typical and prints its figures |
| `make check` | the test command: builds everything, runs the tcltest suites, then `signoff run` on `signoff/pll.toml` and `signoff/vco_core.toml` |
| `make test` | the tcltest suites alone |
| `make layout` | draws the VCO core with Magic into `build/layout/`, extracts it with `signoff extract`, merges its fingers and prints the tank wiring capacitance |
| `make layout-png` | writes the layout picture `doc/vco_core_layout.png` |
| `make loop-accuracy` | `make lock`, then the same deck with a 5 ps step limit, and both runs' figures side by side (about two hours) |
| `make crossings` | every bench but `loop_tran` and `lpf_ac` once at the five corner crossings, with a table of their rows |
| `make noise-check` | the budget's VCO estimate against a transient with seeded noise at the slow corner (about 20 minutes) |
| `make plots` | the datasheet plots from a CI run folder and a `make lock` run (`RUN` variables in the Makefile) |
| `.ci/run` | CI: installs what it needs, runs `make check`, prints the open items, each whole-loop run's wall time, the faults stage's time, its own wall and CPU time and one count line |

## 5 Files

| folder | content |
|---|---|
| `cells/` | leaf schematics (xschem), the sources of every analog cell |
| `spice/` | the top level `pll_core.spice` |
| `rtl/` | `cal_ctrl.sv` and its d_cosim wrapper |
| `model/` | the real-number model of the loop and its grid of starting phases |
| `flow/` | the ORFS set-up and script that route `cal_ctrl`, fill it and time it at the slow and fast corners |
| `benches/` | ngspice decks, their Tcl post scripts, the command benches `vco_noise`, `budget` and `model`, and the scripts of the longer runs |
| `layout/` | Magic script of the VCO core, the finger merge of its extraction, and two KLayout helpers (EXTBlock, picture) |
| `tcl/` | measurements, the Leeson fitter, the loop and jitter arithmetic |
| `tests/` | tcltest suites; `logic/` for the logic bench and reset test; `cases/` for inputs the project writes; `faults/` for the planted faults |
| `signoff/` | the two configurations, the locked limits copies and `pending` |
| `doc/` | datasheet, design review, design notes of each block group, plots and their scripts (`plots/`) |
