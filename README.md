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

The figures below come from the macro bench (`benches/macro/macro.py`) run as
`signoff sim signoff/sailclock.toml macro --corner NAME`, one corner at a
time, on the schematic netlists with estimated wire loads. The tt_27C_1v80 run
used the pull-up at 146 um; the other three used 146 um as well, before it was
widened to 156 um for the rising slew at ss_m40C_1v62 (the pulse generator
bench gives 194 ps there at 156 um). The reference column of the saving is
the least-energy reference of `make reference` (5.15 pJ at tt). No layout is
drawn yet. Rows marked open stand in `signoff/pending`, and `signoff run`
prints every row at every corner.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Status |
|---|---|---|---|---|---|---|
| Trim code found | 2 to 13 (issue) | 4 | 12 | 4 | 3 | |
| Tank from mid-rail after calibration, transistors | within 4% of VDD | -1.2% | +0.8% | -1.7% | -0.2% | met |
| Saving against the reference | at least 8% | -29% | | | | open, out of reach by analysis |
| Slew, 10 to 90% | at most 200 ps | 155 ps | 202 ps | 191 ps | 136 ps | ss_m40C_1v62 before the pull-up was widened |
| Duty cycle | 47 to 53% | 50.6% | 51.8% | 48.7% | 50.2% | met |
| Wake-up | at most 40 ns | 6.2 ns | no wake (slew) | 6.6 ns | 4.0 ns | ss_m40C_1v62 follows the slew |
| Power-down current | at most 10 uA at ff | 4.5 uA | 3.7 uA | 3.6 uA | 6.9 uA | met |
| Active power | at most 4.5 mW at tt | 3.33 mW | | | | met |
| Energy a cycle: pulse generator, pre-drivers, core, sense (pJ) | | 0.70, 1.96, 3.95, 0.01 | 0.54, 1.49, 3.08, 0.01 | 0.58, 1.58, 3.21, 0.01 | 0.92, 2.54, 4.72, 0.02 | |
| Charge pushed back into the tank a cycle | | 79 fC | 24 fC | 52 fC | 56 fC | |
| Overshoot at the far end | | 65 mV | 46 mV | 56 mV | 74 mV | |
| Tank time constant (wake deck) | | 39 ns | not fitted | 41 ns | not fitted | |

At tt the macro spends 6.65 pJ a cycle against the reference's 5.15 pJ at the
same worse-edge slew, a saving of -29%. With ideal timing the bound at that
slew is about +4% (note: Ideal-timing bound of the saving); the gap is the
pulse generator and the gate drivers (2.66 pJ against the bound's 1.28 pJ).
The attempts are in `doc/attempts/saving.rst`.

These dev runs measured 70 ns after the search, which left the tank drifting
by 0.27 to 0.35% of VDD over the measured cycles, so function_ok read 0 at all
but ff. The bench now waits 150 ns, about 3.7 tank time constants at tt.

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
| `make check` | the tests (`pytest`), then `signoff run signoff/sailclock.toml`; this is the test command that CI runs |
| `make cal`, `make layout` | not built yet; each stops with a message that names what is missing |

CI (`.ci/run`) installs its Python packages, prints `signoff/pending` and runs
`make check`. A clean run took 18 minutes on 8 cores, most of it in the four corners of the macro bench (about 9 minutes each, in parallel) and the planted fault's rerun at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `core.spice` and `sailclock.spice` are the levels above |
| `rtl/` | `sailclock_cal.sv`, the trim search |
| `benches/` | the macro bench (`macro/`), block benches (`blocks/`), the reference sizer and the feasibility sweep |
| `sailclock/` | `measure.py`, the bench's measurement module |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`faults/`) |
| `doc/` | datasheet, design review, failures, attempts |

## Status

Open items stand in `signoff/pending`, which CI prints. The behavioural model,
the logic bench and flow, and the drawn core are not built yet.
