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
run of `.ci/run` (macro bench, `benches/macro/macro.py`, on the schematic
netlists with estimated wire loads), except where a row names another run. No
layout is drawn yet. Rows marked open stand in `signoff/pending`.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Status |
|---|---|---|---|---|---|---|
| Function (function_ok) | 1 | 1 | 1 | 1 | 1 | met |
| Trim code found | 2 to 13 | 6 | 12 | 5 | 4 | |
| Tank from mid-rail after calibration (tank_transistor) | within 4% of VDD | +0.2% | +0.4% | -0.6% | -0.9% | met |
| Saving against the reference | at least 8% | -28.6% | -25.6% | -28.8% | -27.1% | open, out of reach by analysis |
| Slew, 10 to 90%, rise / fall | at most 200 ps | 147 / 138 ps | 194 / 174 ps | 181 / 180 ps | 129 / 136 ps | met |
| Duty cycle | 47 to 53% | 50.7% | 51.9% | 48.7% | 50.1% | met |
| Wake-up | at most 40 ns | 6.2 ns | 6.6 ns | 6.6 ns | 4.0 ns | met |
| Power-down current | at most 10 uA at ff | 4.4 uA | 3.7 uA | 3.6 uA | 7.0 uA | met |
| Active power | at most 4.5 mW at tt | 3.31 mW | | | | met |
| Energy a cycle: pulse generator, pre-drivers, core, sense (pJ) | | 0.69, 2.00, 3.91, 0.01 | 0.52, 1.52, 3.09, 0.01 | 0.56, 1.61, 3.19, 0.01 | 0.89, 2.59, 4.69, 0.02 | |
| Charge pushed back into the tank a cycle (backflow_fc) | | 50 fC | 27 fC | 37 fC | 30 fC | |
| Overshoot at the far end | | 67 mV | 48 mV | 59 mV | 73 mV | |
| Tank time constant, wake deck (tank_tau_ns) | | 36 ns | not fitted | 6.6 ns (fit on a small step) | 39 ns | |

The saving rows compare with the reference that was committed when CI ran
(P/N 3.8, taper 5, 5.15 pJ at tt, sized to a 154 ps worse edge). The macro's
worse edge is now 147 ps, so that run's slew_match row read 4.9% and failed.
`make reference` has since re-sized the reference to 147.2 ps (5.24 pJ at tt,
`doc/reference_sweep.rst`), which puts the saving at typical near -26.5% by the
two runs' energies. With ideal timing the bound at this slew is about +4%
(note: Ideal-timing bound of the saving). The gap is the pulse generator and
the gate drivers: 2.69 pJ a cycle against the bound's 1.28 pJ. The attempts are
in `doc/attempts/saving.rst`.

The pulse generator's block rows (both windows, gap, overlap, switch gate swing
and the hand-over, at codes 0, 7, 8 and 15) run at four corners. Code 0 gives no
falling window at ss_m40C_1v62, and at code 15 the falling window opens before
the pull-up is off at tt and ff; both are open.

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
| `make check` | the tests (`pytest`), then `signoff run signoff/sailclock.toml`; this is the test command that CI runs |
| `make cal`, `make layout` | not built yet; each stops with a message that names what is missing |

CI (`.ci/run`) installs its Python packages, prints `signoff/pending`, runs
`make check` and prints the CPU time of all it ran. A clean run took 7 minutes
on 8 cores, most of it in the four corners of the macro bench (about 7 minutes
each, in parallel). The planted fault now runs on the pulse generator bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `core.spice` and `sailclock.spice` are the levels above |
| `rtl/` | `sailclock_cal.sv`, the trim search |
| `benches/` | the macro and start-up benches (`macro/`), block benches (`blocks/`), the reference sizer, and the sweeps (`sweep/`) |
| `sailclock/` | `measure.py`, the bench's measurement module |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`faults/`) |
| `doc/` | datasheet, design review, failures, attempts |

## Status

Open items stand in `signoff/pending`, which CI prints. The behavioural model,
the logic bench and flow, and the drawn core are not built yet.
