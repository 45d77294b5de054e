# sailclock

sailclock is a switched-capacitor quasi-adiabatic clock driver macro for 500 MHz
clock spines on SKY130 (1.62 to 1.98 V, -40 to 100 C). It drives a spine of
1 pF of sinks and 0.2 pF of wire. On each output edge a transmission gate first
ties the spine to a 20 pF tank held near VDD/2, and only then does the last
buffer stage finish the edge, so the supply delivers only the part of the swing
above the hand-over level. A 4-bit trim of the falling-edge window balances the
tank at mid-rail. A StrongARM comparator and a successive-approximation search
set the trim, and precharge switches hold the tank at mid-rail in power-down.

```
 clk_in --> pulsegen (front gate, pd synchroniser, latch clock gate,
 pd     -->           delay line, 4 starved trim stages)+                           |
 trim[3:0] -->                                          +-- open_r, open_fb         |
                                                        +-- up_cmd, dn_cmd          |
                              driver_pre (tapered) <----+                           |
                                 | up_n, dn, win_r, win_fb                          |
                 +---------------v------ sailclock_core ----------------------------v--+
                 | driver_out (split gates) ---- out -------------------------------------> clk_out
                 | tgate (nfet_01v8_lvt on rising, pfet_01v8 on falling) between out, tank |
                 | tank (20 x 1 pF cap_mim_m3_1)     precharge (pre, pre_b) tank to vmid   |
                 +--------------------------------------------------|-------------------+
 divider (res_high_po, 2 pF) -- vmid -------------------------------+
 tank -- filter (10 kOhm, 2 pF) --> comparator (StrongARM, cmp_clk) <-- vmid --> cmp_out
 cmp_out --> sailclock_cal (rtl/sailclock_cal.sv) --> trim[3:0], cmp_clk
```

## Results

Every figure below comes from `signoff run signoff/sailclock.toml` in a clean
run of `.ci/run`: the macro bench (`benches/macro/macro.py`) and the start-up
bench (`benches/macro/startup.py`), with the drawn core as Magic extracts it
(capacitance only) and the other blocks as schematics with estimated wire loads
between them. The figure in parentheses is the same row on the schematic core,
from the clean CI run of commit 3e275a3, before the core was drawn. signoff's
own table (`spec/values.csv`) marks these rows schematic, because the blocks
other than the core are still schematics. Rows marked open stand in
`signoff/pending`.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Status |
|---|---|---|---|---|---|---|
| Function (function_ok) | 1 | 1 (1) | 1 (1) | 1 (1) | 1 (1) | met |
| Trim code found | 2 to 13 | 7 (7) | 12 (12) | 7 (7) | 8 (8) | |
| Tank from mid-rail after calibration (tank_transistor) | within 4% of VDD | -2.5% (-2.0%) | -0.4% (-1.2%) | +0.7% (+0.6%) | -2.1% (-1.5%) | met |
| Saving against the reference | at least 8% | -33.6% (-28.1%) | -30.3% (-24.7%) | -32.6% (-27.0%) | -30.8% (-25.6%) | open, out of reach by analysis |
| Slew, 10 to 90%, rise / fall | at most 200 ps | 147 / 139 ps (144 / 135) | 195 / 173 ps (192 / 167) | 181 / 186 ps (176 / 180) | 128 / 139 ps (125 / 135) | met |
| Duty cycle | 47 to 53% | 51.0% (50.9%) | 52.3% (52.2%) | 49.8% (49.7%) | 50.3% (50.3%) | met |
| Wake-up, worst of three release phases | at most 40 ns | 6.2 ns (6.2) | 6.5 ns (6.5) | 6.5 ns (6.5) | 5.2 ns (5.2) | met |
| Power-down current | at most 10 uA at ff | 4.3 uA (4.2) | 3.5 uA (3.5) | 3.3 uA (3.3) | 6.8 uA (6.7) | met |
| Active power | at most 4.5 mW at tt | 3.50 mW (3.36) | | | | met |
| Reference slew against the macro's | within 3% at tt | 0.3% (2.2%) | | | | met |
| Start-up, power-on to the tank within 10% of mid-rail | at most 20 us (project row) | 5.6 us (5.4) | 6.6 us (6.4) | 7.0 us (6.8) | 4.7 us (4.5) | met |
| Energy a cycle: pulse generator, pre-drivers, core, sense (pJ) | | 0.70, 2.12, 4.14, 0.01 (0.70, 1.99, 3.99, 0.01) | 0.53, 1.61, 3.27, 0.01 (0.53, 1.50, 3.14, 0.01) | 0.57, 1.70, 3.34, 0.01 (0.57, 1.60, 3.21, 0.01) | 0.91, 2.74, 4.95, 0.02 (0.91, 2.58, 4.76, 0.02) | |
| Charge pushed back into the tank a cycle (backflow_fc) | | 58 fC (55) | 43 fC (38) | 32 fC (27) | 22 fC (21) | |
| Overshoot at the far end | | 69 mV (66) | 47 mV (44) | 55 mV (54) | 84 mV (82) | |
| Tank time constant, 3% step above the calibrated level | | 78 ns (52) | 92 ns (53) | 69 ns (65) | 56 ns (51) | |

At tt the macro spends 7.01 pJ a cycle against the reference's 5.24 pJ at the
same worse-edge slew (P/N 3.8, taper 5, `make reference`), a saving of -33.6%.
With ideal timing the bound at this slew is about +4% (note: Ideal-timing
bound of the saving). The gap is the pulse generator and the gate drivers:
2.82 pJ a cycle against the bound's 1.28 pJ. The drawn core's wiring costs
about 0.30 pJ a cycle against the schematic's estimates, as the page on design
failures describes (section What extraction of the drawn core moved). The
attempts are recorded on the saving's attempt page.

The pulse generator's block rows (both windows, gap, overlap, switch gate swing
and the hand-over, at codes 0, 7, 8 and 15) run at four corners on the
extracted core. Code 0 gives no falling window at ss_m40C_1v62, where the
search ends at code 12, and that row is open.

## Layout

![Drawn core](doc/core_layout.png)

The drawn core (`layout/core.py`) is 164.6 by 156.6 um, 25,782 um2 (the area
figure of `signoff run signoff/core.toml` in the clean CI run), most of
it the tank: 20 units of 1 pF cap_mim_m3_1 in a ring of 22 dummy units. The
last stage, the transmission gate and the precharge switches sit above the
middle of the array, as the datasheet's detail picture shows. `signoff run
signoff/core.toml` finds no DRC error in the kit's KLayout deck or in Magic's
full rules, matches the layout against `cells/core.spice`, and runs the core
bench, whose worse-edge slew is 146, 195, 188 and 139 ps at the four corners
(extracted core, code 8). The datasheet gives the floorplan, ports and rails.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and its `ivlng`
code model, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the
project's sign-off command. `signoff` is a tool the project needs and does not
contain; only a run that ends in `SIGNOFF PASS` is signed off.

| Command | What it runs |
|---|---|
| `make typ` | the whole macro and the reference at tt, 1.8 V, 27 C; prints saving, slew and tank voltage |
| `make corner C=ss V=1.62 T=-40` | the macro bench at one corner of the configuration, and the comparator's 5-sample mismatch run |
| `make wake` | the pulse generator and core through power-down and wake-up, with the release swept over a period |
| `make reference` | sweeps the reference's P/N ratio and taper for least energy at the macro's worse-edge slew at typical, rewrites `cells/reference.spice` and records the sweep in `doc/reference_sweep.rst` |
| `make sweep` | the feasibility sweep of the last stage and transmission gate |
| `make crossings` | the block benches at the four range crossings, outside CI (`signoff/crossings.toml`, recorded in `doc/crossings.rst`) |
| `make energy` | the pulse generator's energy a cycle by sub-block at typical (`benches/sweep/pulsegen_energy.py`) |
| `make layout` | draws the core into `build/gds`, runs `signoff run signoff/core.toml` and writes the layout pictures in `doc/` |
| `make check` | the tests (`pytest`), then `signoff run signoff/core.toml` and `signoff run signoff/sailclock.toml`; this is the test command that CI runs |
| `make cal C=ss V=1.62 T=-40` | the block characterisation at one corner and the calibration search on the behavioural model, printing each strobe |
| `make model-params` | the block characterisation at typical, written to `model/typical.svh` for the model's own benches |

CI (`.ci/run`) installs its Python packages, prints `signoff/pending`, runs
`make check` and prints the CPU time of all it ran. A clean run took 20 minutes
on 8 cores and 135 CPU-minutes in all. Most of it is the macro bench, about 19
minutes a corner in parallel (the search, the measured cycles, three wake-up
decks and a step deck for the tank's time constant), and the start-up bench.
The drawn core's own sign-off takes under a minute. The planted circuit fault
runs on the pulse generator bench and the planted layout fault on LVS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `core.spice` and `sailclock.spice` are the levels above |
| `layout/` | `core.py`, which draws the core with klayout.db, and `picture.py`, which renders it |
| `rtl/` | `sailclock_cal.sv`, the trim search |
| `benches/` | the macro and start-up benches (`macro/`), block benches (`blocks/`), the reference sizer, and the sweeps (`sweep/`) |
| `sailclock/` | `measure.py`, the bench's measurement module |
| `signoff/` | the configurations of the macro (`sailclock.toml`) and the drawn core (`core.toml`), the locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`faults/`) |
| `doc/` | datasheet, design review, failures, attempts |

## Status

Open items stand in `signoff/pending`, which CI prints. The behavioural model
and the logic bench and flow are not built yet.
