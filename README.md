# sailclock

sailclock is a switched-capacitor quasi-adiabatic clock driver macro for 500 MHz
clock spines on SKY130 (1.62 to 1.98 V, -40 to 100 C). It drives a spine of 1 pF
of sinks and 0.2 pF of wire. The figures hold for 0.2 pF and 25 Ohm of wire in
four RC sections with the sinks spread along them, read at the far end. On each
output edge a transmission gate first ties the spine to a 20 pF tank held near
VDD/2, and only then does the last buffer stage finish the edge, so the supply
delivers only the part of the swing above the hand-over level. A 4-bit trim of
the falling-edge window balances the tank at mid-rail. A StrongARM comparator
and a successive-approximation search set the trim, and precharge switches hold
the tank at mid-rail in power-down.

**Known issues.** The macro spends more energy a cycle than the plain
reference driver it is measured against (the saving row is unmet, and out of
reach by analysis at this slew: the bound with ideal timing is about +4%).
At tt it spends about 6.3 pJ a cycle against the timing path's budget of
5.8 pJ, and the pulse generator about 0.41 pJ against its 0.3 pJ.
`.ci/run` ends in SIGNOFF OPEN, but it spends about 500 CPU-minutes against a
budget of 150 (`signoff/pending`, ci-time). Only SIGNOFF PASS is signed off.

## Getting started

1. Clone: `git clone` this repository; the design needs nothing outside it
   but the tools below.
2. Install: the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and its
   `ivlng` code model, Icarus Verilog, Magic, Netgen, KLayout with its Python
   module (`$PYTHON_EXE`), Yosys, OpenROAD with the stock flow under
   `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`, the project's
   sign-off command. `signoff` is a tool the project needs and does not
   contain; only a run whose last line is `SIGNOFF PASS` is signed off.
3. Run: `make typ` (the macro at typical, the quick check) or `make check`
   (the tests and the whole sign-off, what CI runs through `.ci/run`).
4. Outputs: `build/signoff/sailclock/report.json` holds the verdict and every
   figure, `build/signoff/sailclock/spec/values.csv` the rows' values, and each
   bench's decks and logs lie beside them; `python3 doc/rows.py
   build/signoff/sailclock/spec/values.csv --run "..."` writes the page of rows.

```
 clk_in --> pulsegen (front NAND, pd synchroniser, gate NOR,      
 pd     -->           delay line, binary-weighted trim)  +                           |
 trim[3:0] -->                                          +-- open_r, open_fb         |
                                                        +-- up_cmd, dn_cmd          |
                 +------------------------------ sailclock_core --------------------v--+
                 | driver_pre (taper 4, own supply vdd_pre) -> up_n, dn, win_r, win_fb  |
                 | driver_out (split gates) ---- out -------------------------------------> clk_out
                 | tgate (nfet_01v8_lvt on rising, pfet_01v8 on falling) between out, tank |
                 | tank (20 x 1 pF cap_mim_m3_1)     precharge (pre, pre_b) tank to vmid   |
                 +--------------------------------------------------|-------------------+
 divider (res_high_po, 2 pF) -- vmid -------------------------------+
                            \-- vtap (half a trim step above vmid, 2 pF)
 tank -- filter (10 kOhm, 2 pF) --> comparator (StrongARM, cmp_clk) <-- vtap --> cmp_out
 cmp_out --> sailclock_cal (rtl/sailclock_cal.sv) --> trim[3:0], cmp_clk
```

## Results

This version draws the pre-driver in the core, tapers its chains and drops the
tank's dummy units. The figures below name their runs; "this CI run" is the
clean `.ci/run` of commit 4a44a12, which ended in SIGNOFF FAIL on one row:
the reference, sized for the previous design's 147 ps, was 3.1% faster than
the macro's 152.1 ps (slew_match). The reference has since been sized again
for 152.1 ps (see below), and no CI run has yet been made on that change. Every
bench simulates the drawn core as Magic extracts it (capacitance only) and the
other blocks as schematics with estimated wire loads.

| Figure | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Run |
|---|---|---|---|---|---|
| Falling window at code 0, 8, 15 | 233, 297, 353 ps | 445, 504, 570 ps | 333, 418, 500 ps | 160, 217, 264 ps | pulse-generator bench, 16 codes (1) |
| Window step, least and most | 7.9, 8.2 ps | 6.6, 9.9 ps | 10.2, 12.2 ps | 6.7, 7.6 ps | pulse-generator bench, 16 codes (1) |
| Duty at the far end over codes 0 to 15 (limit 47 to 53%) | within 48.9 to 51.5% at the four corners | | | | pulse-generator bench, 16 codes (1) |
| Code found by the search (nominal) | 10 | 6 | 10 | 9 | this CI run, model bench |
| Tank after the search, nominal (limit 4%) | +0.06% | -0.30% | -0.13% | +0.01% | this CI run, model bench |
| Tank after the search, five mismatch samples | -0.85 to +0.51% | -0.03 to +0.65% | -0.72 to +0.79% | -0.42 to +0.37% | this CI run, model bench |
| Tank step at the found code (limit 1.0 to 1.5%) | 1.40% | 1.03% | 1.46% | 1.25% | this CI run, model bench |
| Worst step against the mean step (limit 0.25) | 0.98 | 0.75 | 0.84 | 0.96 | this CI run, model bench |
| Error stack: half step, ripple, offset, divider (limit 4%) | 0.82% | 0.66% | 0.88% | 0.71% | this CI run, model bench |
| Code found on transistors (the search at tt, else the model's held) | 10 | 6 | 10 | 9 | this CI run, macro bench |
| Energy a cycle: macro, of which pulse generator, pre-driver, core | 6.25: 0.41, 1.74, 4.06 pJ | 5.00: 0.32, 1.31, 3.34 pJ | 5.02: 0.33, 1.39, 3.27 pJ | 7.84: 0.53, 2.31, 4.95 pJ | this CI run, macro bench |
| Tank's share of the spine's charge | 13.4% | 10.9% | 12.9% | 12.7% | this CI run, macro bench |
| Saving against the previous reference (limit 8%; out of reach) | -19.2% | -19.7% | -17.9% | -18.6% | this CI run, macro bench |
| Slew rise / fall (limit 200 ps) | 152 / 140 ps | 197 / 161 ps | 194 / 187 ps | 133 / 139 ps | this CI run, macro bench |
| Duty at the far end (limit 47 to 53%) | 50.1% | 51.3% | 49.2% | 49.9% | this CI run, macro bench |
| Tank after calibration, transistors (limit 4%) | +0.11% | +0.12% | +0.10% | -0.73% | this CI run, macro bench |
| Tank time constant, measured deck | 91.4 ns | 130.6 ns | 97.9 ns | 67.1 ns | this CI run, macro bench |
| Wake-up, worst of three release phases (limit 40 ns) | 4.1 ns | 4.5 ns | 4.5 ns | 3.9 ns | this CI run, macro bench |
| Power-down current (limit 10 uA at ff) | - | - | - | 8.47 uA | this CI run, macro bench |
| Start-up, tank within 10% of mid-rail (limit 20 us) | 5.97 us | 7.08 us | 7.55 us | 4.97 us | this CI run, startup bench |
| Tank's drift over the first bit's wait (limit 0.2%) | +0.007% | -0.003% | -0.002% | -0.000% (2) | this CI run, startup bench |
| Pulse generator, power-down current | 0.014 uA | 0.004 uA | 0.040 uA | 2.25 uA | this CI run, pulsegen_pd bench |
| First output pulse after pd, six release phases (limit 950 ps) | 1004 ps | 1026 ps | 983 ps | 998 ps | this CI run, pulsegen_pd bench |

(1) `signoff sim signoff/sailclock.toml pulsegen --corner
tt_27C_1v80,ss_m40C_1v62,ss_100C_1v62,ff_100C_1v98 --at code=0,...,15`, run
on this version outside CI; every code is live and the window grows with the
code at the four corners. The four range crossings of `make trim` were not
run on this version, so the page "Trim table" still shows the previous one.

At tt_27C_1v80 the macro bench ran the search on transistors (10 ps step) beside
its held-code decks, and it found code 10, the model's. The power-down deck
runs at ff_100C_1v98 only, where the specification sets the current.

(2) The drift at ff_100C_1v98 is read from one period's mean on the start-up
deck's 1 ns step. It was +0.196% in the previous version's CI run
(doc/failures.rst, "Start-up drift read from one period"), and the cause is
not mended.

The pulse generator spends 0.412 pJ a cycle at tt_27C_1v80, code 8 (`make
energy`, extracted core with its pre-driver): front gate 0.049 pJ, delay line
0.105, trim 0.074, and the four command NANDs with the chains' inputs and
wires that they charge 0.184. The budget is 0.3 pJ; five attempts are
recorded (doc/attempts/pulsegen_energy/).

The trim's range was sized from 30 mismatch samples at tt_27C_1v80 and
ss_m40C_1v62 on the previous version, run once outside CI (page "Trim range
against mismatch"); it has not been run again on this one.

In this CI run's macro bench at tt_27C_1v80, code 10, the macro spent 6.25 pJ
a cycle against the previous reference's 5.24 pJ (-19.2%). Sized again for the
macro's 152.1 ps (`python3 benches/reference/size.py --slew-ps 152.1`), the
reference spends 5.18 pJ with a worse edge of 152.0 ps (the macro bench's
reference deck at tt, run alone), so the saving at tt is -20.5% (saving
attempt 11). The bound with ideal timing at this slew is about +4% (note:
Ideal-timing bound of the saving). The timing path's budget is 5.81 pJ at tt
(architecture, section "Energy of the timing path"), and `signoff/pending`
gives each group's excess (drive-energy).

| Logic row | Limit | Figure | Run |
|---|---|---|---|
| Failed checks of the logic bench (`benches/logic/logic_tb.sv`) | 0 | 0 | this CI run |
| Outputs unknown after reset, Icarus (`benches/logic/reset_tb.sv`) | 0 | 0 | this CI run |

## Layout

![Drawn core](doc/core_layout.png)

The drawn core (`layout/core.py`) is 117.8 by 109.5 um, 12,894 um2 (the area
figure of `signoff run signoff/core.toml` in this CI run, which ended in
SIGNOFF PASS for the core), against 25,776 um2 before the tank lost its ring of 22 dummy
units. Most of it is the tank: 20 units of 1 pF cap_mim_m3_1. The pre-driver,
the last stage, the transmission gate and the precharge switches sit in one
double row above the array, each gate driver beside the device it drives, and
the pulse generator is to abut the row's top edge. That run finds no DRC error
in the kit's KLayout deck or in Magic's full rules, matches the layout against
`cells/core.spice` (43 devices), and runs the core bench, whose worse-edge
slew is 152, 197, 194 and 138 ps at tt_27C_1v80, ss_m40C_1v62, ss_100C_1v62
and ff_100C_1v98 (extracted core, code 8, this CI run). The datasheet gives
the floorplan, ports and rails.

## Using it

The tools are those of "Getting started". `make typ` is the quick check and
`make check` the full one.

| Command | What it runs |
|---|---|
| `make typ` | the whole macro and the reference at tt, 1.8 V, 27 C; prints saving, slew and tank voltage |
| `make corner C=ss V=1.62 T=-40` | the macro bench at one corner of the configuration, and the comparator's 5-sample mismatch run |
| `make wake` | the pulse generator and core through power-down and wake-up, with the release swept over a period |
| `make reference` | sweeps the reference's P/N ratio and taper for least energy at the macro's worse-edge slew at typical, rewrites `cells/reference.spice` and records the sweep in `doc/reference_sweep.rst` |
| `make sweep` | the feasibility sweep of the last stage and transmission gate |
| `make crossings` | the block benches at the four range crossings, outside CI (`signoff/crossings.toml`, recorded in `doc/crossings.rst`) |
| `make energy` | the pulse generator's energy a cycle by sub-block at typical (`benches/sweep/pulsegen_energy.py`) |
| `make drive C=tt V=1.80 T=27` | each block group's energy, the tank's share of the spine's charge, the slews and the gate nets' edges at one corner, code held, in a 65 ns deck (`benches/sweep/drive.py`, about 2 minutes) |
| `make trim` | the pulse-generator bench at all 16 codes at four corners and the four crossings, written to `doc/trim.rst` by `doc/trim_table.py` |
| `make layout` | draws the core into `build/gds`, runs `signoff run signoff/core.toml` and writes the layout pictures in `doc/` |
| `make check` | the tests (`pytest`), then `signoff run signoff/core.toml` and `signoff run signoff/sailclock.toml`; this is the test command that CI runs |
| `make cal C=ss V=1.62 T=-40` | the block characterisation at one corner and the calibration search on the behavioural model, printing each strobe |
| `make model-params` | the block characterisation at typical, written to `model/typical.svh` for the model's own benches |

CI (`.ci/run`) installs its Python packages, checks its tools, prints
`signoff/pending`, runs `make check` and prints the CPU time of all it ran.
The clean run on commit 4a44a12 took 109 minutes on 8 cores and 552
CPU-minutes of user time, against the aim of 30 minutes and 150 CPU-minutes.
It caught every planted fault (3 of 3, and the core's one) and ended in
SIGNOFF FAIL on the slew_match row, which the reference sized again since
then addresses; no CI run has been made on that change yet.
The macro bench and the start-up bench take most of it. At each corner the
macro bench characterises the blocks, searches on the model, and then runs
side by side a held-code deck (the tank released 3% above its balance, its
time constant fitted, and the last 20 cycles measured), the reference and the
capacitance probe in decks of their own, three wake-up decks, and at ff the
power-down deck with the gate-level search. At tt it also runs the search on
transistors. The start-up bench records 18 us of power-down and 3.7 us of
clocked transient to the search's first strobe. The model bench runs 24 times
(five samples and the nominal one at each corner), and the planted divider
fault runs its 20 samples again.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `core.spice` and `sailclock.spice` are the levels above |
| `layout/` | `core.py`, which draws the core with klayout.db, and `picture.py`, which renders it |
| `rtl/` | `sailclock_cal.sv`, the trim search |
| `model/` | the behavioural model (`sailclock_model.sv`), its run with the search (`sailclock_run.sv`) and its typical figures (`typical.svh`, written by `make model-params`) |
| `benches/` | the macro and start-up benches (`macro/`), the model bench (`model/`), the logic bench and reset test (`logic/`), the stock flow on the search and its gate-level netlist for ngspice (`flow/`), block benches (`blocks/`), the reference sizer, and the sweeps (`sweep/`) |
| `sailclock/` | `measure.py`, the benches' measurement module, and `characterise.py`, the model's block figures |
| `signoff/` | the configurations of the macro (`sailclock.toml`) and the drawn core (`core.toml`), the locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`faults/`) |
| `doc/` | datasheet, the rows at four corners (`rows.rst`, written by `doc/rows.py`), the trim table (`trim.rst`, by `doc/trim_table.py`), the trim range against mismatch (`mismatch.rst`, by `doc/mismatch_table.py`), design review, failures, attempts (one file each), and the plot scripts |

## Status

Open items stand in `signoff/pending`, which CI prints: the saving row (out of
reach by analysis), the timing path's and the pulse generator's energy
budgets, and CI's CPU time.
