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
 clk_in --> pulsegen (front NAND, pd synchroniser, gate NOR,      
 pd     -->           delay line, binary-weighted trim)  +                           |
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
                            \-- vtap (half a trim step above vmid, 2 pF)
 tank -- filter (10 kOhm, 2 pF) --> comparator (StrongARM, cmp_clk) <-- vtap --> cmp_out
 cmp_out --> sailclock_cal (rtl/sailclock_cal.sv) --> trim[3:0], cmp_clk
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 6c922b1,
which runs `signoff run signoff/sailclock.toml`: the macro bench
(`benches/macro/macro.py`), the start-up bench, the model bench
(`benches/model/model.py`), the logic bench and the flow script. The benches
simulate the drawn core as Magic extracts it (capacitance only) and the other
blocks as schematics with estimated wire loads between them. signoff's own table
(`spec/values.csv`) marks the transistor rows schematic, because the blocks
other than the core are still schematics. The macro bench runs the search on
transistors at tt_27C_1v80, and on the behavioural model at the other corners,
whose code its transistor deck then holds. Rows marked open stand in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the same figures
with more detail, and `doc/rows.rst` every row at every corner.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Status |
|---|---|---|---|---|---|---|
| Function (function_ok) | 1 | 1 | 1 | 1 | 1 | met |
| Saving against the reference | at least 8% | -33.6% | -30.3% | -33.2% | -30.4% | open, out of reach by analysis |
| Slew, 10 to 90%, rise / fall | at most 200 ps | 147 / 139 ps | 195 / 173 ps | 181 / 185 ps | 127 / 140 ps | met |
| Duty cycle | 47 to 53% | 50.9% | 52.3% | 49.8% | 50.3% | met |
| Wake-up, worst of three release phases | at most 40 ns | 6.2 ns | 6.5 ns | 6.5 ns | 5.2 ns | met |
| Power-down current, search as its gate-level netlist | at most 10 uA at ff | 5.2 uA | 4.3 uA | 4.2 uA | 7.9 uA | met |
| Active power | at most 4.5 mW at tt | 3.50 mW | | | | met |
| Trim code found | | 7 (transistors) | 12 (model) | 6 (model) | 9 (model) | |
| Tank after calibration, transistors (tank_transistor) | within 4% of VDD | -2.5% | -0.5% | -1.5% | -0.2% | met |
| Tank after calibration, model, five samples (tank_calibrated) | within 4% of VDD | -1.6 to -0.5% | -0.8 to 0.0% | -1.6 to +0.1% | -1.4 to -0.4% | met |
| Tank before trim, model (tank_untrimmed) | printed | +0.5% | -3.4% | +3.2% | -1.9% | |
| Saving, model less transistors (model_agreement) | within 3 pp | +0.2 pp | +0.6 pp | -0.3 pp | -0.0 pp | met |
| Reference slew against the macro's | within 3% at tt | 0.3% | | | | met |
| Start-up, power-on to the tank within 10% of mid-rail | at most 20 us (project row) | 5.6 us | 6.6 us | 7.0 us | 4.7 us | met |
| Energy a cycle: pulse generator, pre-drivers, core, sense (pJ) | | 0.70, 2.12, 4.14, 0.01 | 0.53, 1.61, 3.27, 0.01 | 0.57, 1.70, 3.37, 0.01 | 0.91, 2.74, 4.92, 0.02 | |
| Tank time constant, 3% step above the calibrated level | | 57 ns | 92 ns | 66 ns | 57 ns | |

| Logic row | Limit | Figure | Status |
|---|---|---|---|
| Failed checks of the logic bench (`benches/logic/logic_tb.sv`) | 0 | 0 of 43 checks | met |
| Outputs unknown after reset, Icarus (`benches/logic/reset_tb.sv`) | 0 | 0 | met |
| Routing violations, stock OpenROAD flow on sky130hd | 0 | 0 | met |
| Worst slack at the slow corner (ss_100C_1v60 Liberty), 5% derate | at least 0 | 0.41 ns | met |
| Worst slack at the fast corner (ff_n40C_1v95 Liberty), 5% derate | at least 0 | 0.17 ns | met |

At tt the macro spends 7.01 pJ a cycle against the reference's 5.24 pJ at the
same worse-edge slew (P/N 3.8, taper 5, `make reference`), a saving of -33.6%.
With ideal timing the bound at this slew is about +4% (note: Ideal-timing
bound of the saving). The gap is the pulse generator and the gate drivers:
2.82 pJ a cycle against the bound's 1.28 pJ. The attempts are recorded on the
saving's attempt page.

The pulse generator's block rows (both windows, gap, overlap, switch gate swing
and the hand-over, at codes 0, 7, 8 and 15) run at four corners on the
extracted core. Code 0 gives no falling window at ss_m40C_1v62, where the
search ends at code 12, and that row is open.

Both planted faults of this version are caught: the divider drawn with its
upper half at half length moves the model's tank after calibration out of its
limit, and a search that never clears a trial bit fails the logic bench.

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

CI (`.ci/run`) installs its Python packages, checks its tools, prints
`signoff/pending`, runs `make check` and prints the CPU time of all it ran.
The clean run on commit 6c922b1 took 30 minutes on 8 cores and 156 CPU-minutes
in all. The longest part is the macro bench at tt_27C_1v80, which runs the
block characterisation, the full search on transistors, the measured cycles, a
power-down deck with the gate-level search, three wake-up decks and a step deck
for the tank's time constant. The model bench runs 24 times (five samples and
the nominal one at each corner), and the planted divider fault runs its 20
samples again.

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
| `doc/` | datasheet, the rows at four corners (`rows.rst`, written by `doc/rows.py`), design review, failures, attempts, and the plot scripts |

## Status

Open items stand in `signoff/pending`, which CI prints: the saving row (out of
reach by analysis), the switch gate's swing and window at code 0 at
ss_m40C_1v62, the pulse generator's energy budget and the low trim codes.
