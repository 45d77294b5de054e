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
 pd     -->           windows, 4 starved trim stages) --+-- win_r, win_fb ----------+
 trim[3:0] -->                                          +-- drive_up, drive_dn      |
                                                        |                           |
                              driver_pre (tapered) <----+                           |
                                 | up_n, dn                                         |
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

Every figure below comes from `signoff run signoff/sailclock.toml` on the
schematic netlists with estimated wire loads: the macro bench
(`benches/macro/macro.py`), and for the first-pulse row the `pulsegen_pd` deck.
No layout is drawn yet. Rows marked open stand in `signoff/pending`.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ss_100C_1v62 | ff_100C_1v98 | Status |
|---|---|---|---|---|---|---|
| Function (function_ok) | 1 | 1 | 0 | 0 | 1 | met at typical, open at the ss corners |
| Saving against the reference | at least 8% | -167% | -168% | -169% | -170% | open; three recorded attempts found no sizing that meets it |
| Slew, 10 to 90% | at most 200 ps | 185 ps | 130 ps | 241 ps | 177 ps | open at ss_100C_1v62 |
| Duty cycle | 47 to 53% | 51.6% | 53.2% | 51.7% | 50.7% | open at ss_m40C_1v62 |
| Wake-up | at most 40 ns | 6.3 ns | 6.9 ns | 59.8 ns | 4.1 ns | open at ss_100C_1v62 |
| Power-down current | at most 10 uA at ff | 4.6 uA | 3.8 uA | 3.8 uA | 5.8 uA | met |
| Active power | at most 4.5 mW at tt | 6.77 mW | | | | open |
| Reference slew against the macro's | within 3% at tt | 0.3% | | | | met |
| First pulse after pd release, six phases (pulse generator and core) | at least 950 ps | 1025 ps | 1044 ps | 1030 ps | 1011 ps | met |
| Tank after calibration, behavioural model | within 4% of VDD | | | | | not built (model) |
| Trim code found | 1 to 14 | 3 | 0 | 7 | 9 | |
| Tank from mid-rail after calibration, transistors | | -6.1% | +55.7% | -20.9% | -2.5% | |

The saving's best figure at typical is -167% (13.5 pJ a cycle against the
reference's 5.07 pJ at equal slew). The feasibility sweep and its three
recorded attempts are in `doc/attempts/saving.rst`; the datasheet explains where
the energy goes.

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
| `make reference` | sizes the reference driver to the macro's slew at typical and rewrites `cells/reference.spice` |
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
| `tests/` | pytest tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, failures, attempts |

## Status

Open items stand in `signoff/pending`, which CI prints. The behavioural model,
the logic bench and flow, and the drawn core are not built yet.
