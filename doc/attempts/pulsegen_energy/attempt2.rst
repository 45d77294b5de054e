Pulse generator energy, attempt 2: a smaller pull-up command
============================================================

| Run | ``signoff sim signoff/sailclock.toml pulsegen --corner NAME --at code=4,8,12`` and ``make energy`` |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.655 pJ at tt_27C_1v80, code 8; not kept |

The pull-up's command NAND at 1.5 um and its gate driver at a fan-out of 4.5,
on the release's pulse generator. The rising slew at ss_m40C_1v62 went to
207 ps, over the slew row's 200 ps, so the variant was not kept.
